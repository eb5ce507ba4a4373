# Timing unit non-overlap gap at the hot corners

The timing bench (schematic) gave a gap of 2.3 ns between pre and sae at ff_hot and 2.6 ns at fs_hot, against 6.9 ns at ss_cold. The gap is the time that the non-overlap gate takes to raise its output through its two series pfets, and at l=2 these were fast at 1.98 V and 105 C. The series pfets of both gates now have l=4. The timing bench then gives 5.4 ns at ff_hot, 6.3 ns at fs_hot, 7.5 ns at tt and 15.8 ns at ss_cold (schematic), and the period at each of these corners moved by less than 0.3%. The slower edge into the output buffers raised the supply current at ff_hot from 1.72 uA to 1.90 uA. The non-overlap gates were later given l=8 pfets and inputs from the latch and the other output only (Timing unit set and reset pulses).
