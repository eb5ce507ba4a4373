# Timing unit period at the slow corner

The first sized version ran at 0.605 us at tt and 0.976 us at ss_cold in the timing bench (schematic), a ratio of 1.61 that broke the 0.97 us target. The bias current falls by that ratio from tt to ss_cold, and the restoring inverters, with equal nfet and pfet at l=1, switched low at 1.5 V, so the falling ramps had further to go. The restoring inverters now have an nfet of the bias diode's length (w=1 l=2) and a weak pfet (w=0.42 l=4), so their threshold sits close to the diode's gate voltage. The delay then goes as (vdda - threshold) / (vdda - vgs), which depends less on supply and threshold. A transient of that version gave a ratio of 1.55, and with the final mirror widths the timing bench gives 0.602 us at tt and 0.909 us at ss_cold, a ratio of 1.51.
