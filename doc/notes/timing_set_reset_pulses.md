# Timing unit set and reset pulses

The latch of the timing unit is set by f2 at the end of precharge and reset by f1 at the end of evaluate. In the first circuit f2 ended through the loop that it had started (latch, c2, pre, the non-overlap gate, x2, a fast pull-up on out2, the restoring inverter), and f1 through a recharge of out1 that began a few gate delays after out1 had been snapped low. With the timing bench's sources and a 2 ns step (schematic, trtol=1), the shortest of these pulses at half rail was 9.1 ns at tt, 7.9 ns at fs_hot and 6.9 ns at ff_hot, and the non-overlap gap was 5.5 ns at ff_hot. The design review had already seen the unit's edges move with the simulator's step: a spurious clk edge in a 2 ns mismatch sample at ff_hot, f2 pulses lost at 5 ns, a gap read as 0.12 ns. A pulse of a few ns that ends through the latch is a race, and a slow edge or a mismatch sample can lose it as well as a coarse step.

## Circuit

Both stages are now alike. Each is enabled by a level from the latch (x1 = q in evaluate, x2 = not (q or reset or done) in precharge), and each restoring inverter's output is itself the pulse, f1 = not out1 and f2 = not out2. Once a pulse has flipped the latch, its stage is disabled and an l=8 pfet recharges the stage output, so the pulse lasts until the output is back over the restoring threshold. The stage inputs fall through nfets at l=4, so the snap nfet pulls the stage output to ground before the stage switch opens, and every pulse starts its recharge from the same level. pre and sae are decoded from the latch and from each other only (pre = not (x1 or sae), sae = not (qb or pre)), with l=8 series pfets, so a pulse that ends early or a latch that flips a step early moves an edge but cannot make a second one.

A first form of the change took the gap from the pulses (pre = not (x1 or f1)). Runs of the unit alone with the timing bench's sources then gave pre pulses of about 1 ns at ff_hot with a 1 ns step at the default trtol, and at tt with 10 ns and 20 ns steps at trtol=1 (schematic). In each the latch had flipped a step before its pulse rose, so x1 fell while f1 was still low. That form was dropped.

The unit now has 53 MOS devices instead of 79. The input inverters, the sharpening inverters of both restores, the park nfet of out1, the gated set path, the three-input f2 gate and the c2 inverter are gone, and the first stage input is a single inverter.

## Results

Timing bench, schematic, 2 ns step. Before: the first circuit in the present bench. After: the present circuit. pulse_ns is the shortest set or reset pulse at half rail over every cycle up to done.

| corner | period_us before | after | pre_ns before | after | gap_ns before | after | pulse_ns before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 0.603 | 0.467 | 267 | 208 | 7.2 | 16.5 | 9.1 | 22.6 |
| ss_cold | 0.910 | 0.663 | 418 | 290 | 14.8 | 33.5 | 18.8 | 50.5 |
| ff_hot | 0.476 | 0.376 | 209 | 167 | 5.5 | 12.8 | 6.9 | 16.5 |
| sf_cold | 0.629 | 0.448 | 298 | 185 | 14.1 | 29.8 | 18.1 | 47.1 |
| fs_hot | 0.519 | 0.408 | 226 | 181 | 6.1 | 14.2 | 7.9 | 18.8 |

Every pulse now peaks slightly above vdda, at 105% to 112% of it. Ten mismatch samples at ff_hot gave pulses of 16.4 to 16.8 ns and gaps of 12.4 to 13.0 ns.

The schematic no longer holds the estimated wire loads, and its period is shorter than the drawn cell's, whose extraction adds 7 to 8 fF to each stage output. The timing capacitors went from w=0.8 l=2 to w=0.42 l=1 and the stage sources from w=1.3 to w=1.4 so that the drawn cell runs at the old period. The timing bench on the extracted cell (read_core configuration) gives 0.595 us at tt, 0.911 us at ss_cold and 0.468 us at ff_hot, with pulses of at least 22.8 ns and gaps of at least 21.3 ns, and load_time_derated_us of 69.5 at ss_cold.

The unit's supply current during the load rose from 1.10 uA to 1.64 uA at tt on the schematic and is 1.92 uA on the extracted cell, mostly from the gate area of the l=8 pfets and the shorter period.
