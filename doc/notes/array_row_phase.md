# Shared coarse and fine phase of the row drivers

The first row drivers gave every row its own coarse and fine transmission gates, a delay and the logic between them, 22 devices a row. The coarse rail wlc rested below wlr by a fixed diode offset, while the charge that a falling wordline dumps into it grows with the wordline swing, so the wordline joined wlr from 15 to 26 mV away. wlr then took 101 to 169 ns to come back within 1 mV (wordline bench, schematic), because its l=4 diodes run in strong inversion and give the 1.5 pF rail a time constant near 300 ns.

The drivers now share one node wlx. Each row is an inverter, a pass gate to wlx and a pull-up (5 devices). Each precharge puts wlx on wlc and each evaluate puts it on wlr, so every switch of wlx falls on an edge of pre and a new wordline always lands on wlc first. wlc has diodes and sinks at the density of the wlr ones, so it rests at wlr, and the sink gates float on a 10 by 10 um mim from wlc during the coarse phase. A dumped wordline then lifts the gates with it, and the sinks pull wlc back to within a few mV of wlr before the fine switch closes. The rows are gated by rd_en in the sequencer. The macro went from 4,996 to 3,731 circuit equations.

Failures met on the way, each in the wordline bench (schematic):

| seen | cause | fix |
|---|---|---|
| wlr stepped by 1.5 mV in every precharge | the delay's current source had its drain switched, and its gate charge kicked vbn, which biases the wlr sinks | the delay ran from a pfet on its own diode, and was later dropped when wlx moved to the edges of pre, which also cut the iterations of a 6 us whole-circuit run by 8% |
| the kicked sinks never settled at ss_cold | an nfet with its gate at 1.5 V hardly passes vbn at -40 C, so the refresh switch was off | the refresh switch and the isolation device are nfet_01v8_lvt |
| wlr start took 1.6 to 2.8 us | the mim and the sink gates hung on vbn during its start, and wlc's rise kicked them | they reach vbn through an l=5 lvt device |
| wlr fell to 0.14 V as rd_en rose (ff_hot) | the gates of the detector's l=20 pull-ups coupled the rising rd_en onto pk, which parked both rails | the long devices sit behind a small switch, and an nfet on rd_en holds pk low |
| wlr jumped by 1.2 mV at every end of the coarse phase | charge of the w=2 fine switch | the fine switch is w=0.42 |
| wlr wandered by 1.5 mV with the 1.5 pF rail | wlr's time constant | 0.5 pF, since the dumps no longer reach wlr |
| wlr moved by 1 mV each time wlx changed rails at ff_hot | the selected row's pull-up at l=0.15 leaked into wlr through wlx | pull-ups at l=0.25 |
| wordline_settle 172 ns at ff, 1.5 V, 105 C, resistors high (crossing run) | wlc was still 7 mV above wlr when precharge ended, and 0.5 pF turned that into a 1.2 mV step | 1 pF, which gives 4 ns there and 105 ns at ff_hot |

The kicked coarse rail and its start lengthen the time the rails need after bias starts: wlr_start_us is 2.23 at ss_cold against 1.35 before. The minimum reset is now 3 us, and the load and wordline benches release reset or rd_en after exactly that.
