# Break before make on the shared wordline node

The shared wordline node wlx is switched to the coarse rail wlc during precharge and to the read-level rail wlr during evaluate. The two switches form a non-overlapping pair. Each one closes only after the other has opened and a slow stage after it has switched. The slow stage is an inverter of l=4 devices on a w=2 l=2 MOS load, followed by a fast inverter. The fine switch closes after pre falls and opens when sae falls, so wlr is cut off a whole non-overlap gap of the timing unit (24 to 74 ns derated) before pre rises. A latch set by sae and cleared by pre tells the gap after evaluate from the gap before it. The coarse switch closes on pre's rising edge and opens on its falling edge. With sae held low, as in the cell bench, the fine switch opens one gate after pre rises.

In the wordline bench with the row at pre's edge, both switches are open together for at least 3.8 ns at pre's fall (wlx_gap_ns, 3.76 ns at fs, 1.98 V, -40 C with the passives high), and for the whole gap before pre rises. wlr moves by at most 0.87 mV on a row change at the five corners and the nine crossings (wlr_step_mv, schematic row drivers, extracted column). The largest figure of the new crossing, 1.03 mV at ss, 1.5 V, 105 C with the passives high, is the first row after rd_en, when wlr is still short of its level after the minimum reset, and it is back within 1 mV 7.6 ns later.

## Failures met

| seen | cause | fix |
|---|---|---|
| wlc and wlr joined through wlx at the start of every precharge | the coarse switch was enabled by pre and rd_en, and the fine switch by rd_en and not coarse, so the coarse switch closed about three gate delays before the fine switch opened | the non-overlapping pair above |
| with the fine switch opening from pre alone, a row that arrived with pre's edge put 0.27 mV on wlr through the fine switch's pfet (ff, 1.8 V, 105 C, passives high, 0.2 ns maximum step) | the row's pass gate turns on within its own edge, while the fine switch needed one gate after pre for its nfet and two for its pfet. The race was decided by the step: at the bench's default step ngspice crossed both edges in 1 ns steps and showed a 3.7 mV step and 180 ns of settling, and at tt a 0.5 ns grid of time points gave 1.55 mV where a 0.25 ns grid gave 0.84 mV | the fine switch opens when sae falls, a non-overlap gap before pre rises. An nfet-only fine switch that opened one gate after pre left 0.17 mV at the crossing but stepped wlr by 1.5 mV at tt with its uncompensated channel charge, and was dropped |

## Row timing

The wordline bench drives pre, sae and every row through the same kit buffer from sources that switch together, so the new row crosses half rail 0.05 to 0.5 ns before pre does (row_lag_ns). The analog side is judged with a row that reaches the row drivers no earlier than pre's rising edge, and it keeps a whole non-overlap gap of margin beyond that. In the read-path bench's phase deck (extracted timing unit with its loads in the macro), pre rises after clk by 0.34 ns at ff_hot, 0.44 ns at fs_hot, 0.61 ns at tt, 1.56 ns at sf_cold and 1.74 ns at ss_cold, and by 0.45 to 0.55 ns at the crossings at 1.8 and 1.98 V.

The sequencer's SDC gives the row outputs a minimum output delay of -0.8 ns, so a row changes no earlier than 0.8 ns after clk. A first value of -2 ns, which covers 1.5 V as well, failed the flow bench with -1.00 ns of hold slack at the fast library: the rows leave about 1.0 ns after clk there, and no hold buffer was added because it would have broken setup at the slow library, where the setup slack was 0.75 ns. The same run gave 1.41 ns of hold slack at the slow library, so the rows leave at least 3.4 ns after clk at 1.44 V, beyond the 1.74 ns of pre's lag at 1.5 V.

## Whole circuit

A load of the checkerboard at tt (load bench, schematic row drivers and column mux, extracted read core) read the word with no bit error and no co-simulation fault, in 37.48 us, with the rows 1.46 ns after pre (select_lag_ns). It drew 7.47 uA from vdda, 0.60 uA more than the 6.87 uA before these changes.

Most of the extra current is the new switch logic. In a deck of the row drivers alone at tt (schematic, bias stand-in, 592 ns period, row 0 and row 1 in turn, each pfet source of the logic on a supply of its own), the row drivers draw 0.41 uA more than the previous circuit. The two slow stages take 0.21 uA, almost all of it the charge of their l=4 gates and w=2 l=2 loads, twice a period. The three-input gates of fineb and coarseb take 0.16 uA and the latch and the fast inverters 0.08 uA. A smaller load was not tried, because the longer devices that would keep the stage's delay carry about the same gate charge. After done the lvt coarse nfet stands between wlx at vdda and wlc parked at vssa with its gate at vssa, and its subthreshold leakage raises the standby current at ff_hot from 14.1 to 24.5 nA, against the stretch limit of 1 uA (load bench, CI run of commit aa85456, extracted core). At tt standby stays at 2.4 nA.
