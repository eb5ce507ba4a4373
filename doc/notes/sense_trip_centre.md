# Sense amplifier trip off the read window's centre

## Failure

The shifted programmed cell reads at 1.33 to 1.46 times the reference cell's current and the shifted virgin cell at 0.52 to 0.56 times it, so the read window's log-centre, the square root of their product, lies at 0.86 to 0.87 of the reference at every corner. With the pfet mirror of the reference at 1:1 the sense amplifier tripped at 1.05 to 1.15 of the reference, and the programmed side kept 0.20 to 0.26 of natural-log margin against 0.65 to 0.77 on the virgin side.

The bench that measured the trip ran every corner with the phases of tt and a fixed 0.72 uA reference source. At ff_hot the macro reads with an evaluate of 190 ns and a reference current near 0.95 uA, so the trip row, the model's trip ratio and the planted mirror fault were judged at an operating point the macro never reads at.

## Fix

The trip is now searched at the operating point of a read. The read-path bench measures its own timing unit's phases, reads the shifted cells against the reference cell through the row drivers, the column mux and the sense amplifier, and notes the reference cell's floating gate, its wordline and the selectline in the gap before a read of its row. benches/sensetrip.sp then starts the sense amplifier at the end of a precharge with those three levels held, drives the data bitline with a copy of the reference column's current through a current-controlled source, and bisects the copy's ratio from 0.55 to 1.8 down to 0.5% (eight reads). The reads change only the source's gain with `alter`, so the circuit is loaded once and a mismatch sample keeps its draw. With the row drivers themselves in the deck, held in evaluate, a search took 3.5 s of one core at tt; with the wordline and selectline held by sources at the measured levels it takes 1.5 s and gives the same trip at all five corners (readpath without mismatch, both decks on the same machine one after the other).

The mirror's output device moved from 3.5/7 to 2.4/7 against its 3.5/7 diode. Trips over the output width (readpath and the earlier stand-alone trip deck, commit d41c781 and before, extracted sense_amp, no mismatch):

| xpm | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 3.5/7 | 1.115 | 1.049 | 1.146 | 1.089 | 1.120 |
| 2.8/7 | 0.979 | 0.922 | 0.997 | 0.952 | 0.974 |
| 2.3/7 | 0.888 | 0.829 | 0.897 | 0.848 | 0.872 |
| 2.4/7 | 0.918 | 0.856 | 0.926 | 0.876 | 0.901 |

The trip does not follow the mirror ratio in proportion, because part of it is the charge that dec must lose within evaluate. At 2.4/7 the smaller margin at the worst corner is 0.426 (programmed side at sf_cold) against 0.443 on the virgin side there, within one bisection step of the balance. The output device's area fell from 24.5 to 16.8 um2, so its threshold mismatch rose from 1.2 to 1.4 mV.

## Bench failures met

The trip deck starts each read from an operating point with its row already selected, and four ways of getting that operating point wrong gave a wrong trip without any error from ngspice.

| seen | cause | fix |
|---|---|---|
| reference current of 1 nA, trip at the top of the bracket | the operating point was taken in a precharge, where the gates of the coarse rail's sinks float, so wlx sat at 1.25 V | the row drivers were held in evaluate with wlx on wlr, and only the sense amplifier starts in a precharge. The row drivers have since left the deck for sources at the read's levels |
| reference current of 0.17 nA with the wordline at the read level | the floating gates' initial conditions are idle levels, and an operating point with the row selected holds them there, out of reach of the wordline's coupling | the read-path run measures the reference cell's floating gate while its row is read, and the trip deck starts it there |
| trip at 0.997 where the same circuit gave 0.909 | the merged columns keep row 12 apart, and its floating gates had no initial condition, so the operating point put them anywhere and their cells conducted | every row but the one read is merged, and the bench fails when a floating gate of a merged column has no initial condition |
| no trip inside the bracket at two corners | the row drivers' latch that lets the fine switch close has two states with pre and sae both low | the deck started the latch cleared, as a precharge leaves it, until the row drivers left the deck |

## Fault

The planted mirror fault of the 1:1 design (output 1.36 times too wide) moves a centred trip by less than half of the half window, so it is now a slip that a netlist or layout mistake gives: the output copied at twice its width, as a multiplier of two would make it. The trip then moves to 1.28 to 1.43, onto the shifted programmed cell, 86 to 102% of the half window from the centre (sense_trip allows 50%).

## Margin in sigma

Each sample of readpath prints both margins, and the rows margin_sigma_programmed and margin_sigma_virgin take their spread over mean across the 50 samples of each corner. The trip alone spreads by about 3% (0.872 to 0.943 over six samples at tt), mostly from the pfet mirror, and the cells' ratio to the reference by about 1%. In `signoff sim signoff/maaload.toml readpath` on commit d41c781 (extracted core, 50 samples at each corner, the stored state of the schematic column) the worst side kept 11.3 sigma (sf_cold). With the stored state of the drawn column, whose window is narrower, the CI run of commit d5b3eb2, whose trip deck still held the row drivers, gave at least 9.4 sigma on either side (programmed, sf_cold). The CI run of commit 38408ab, with the wordline and selectline held by sources, gave at least 8.7 sigma (virgin, ss_cold) and 10.1 on the programmed side (sf_cold). The deck change moves the order of the mismatch draws, so the two runs are different sets of 50 samples a corner, and a spread taken over 50 samples is itself uncertain by about 10%. read_margin read 0 of 250 wrong in both.
