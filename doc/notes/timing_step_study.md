# Time step study of the timing bench

The timing bench was run at maximum steps of 0.5, 1, 2, 5 and 10 ns at the five corners, with the circuit of Timing unit set and reset pulses (schematic, `signoff sim signoff/maaload.toml timing --corner CORNER` on copies of the project that differed only in the step of the bench's two `tran` lines). The table gives the largest change of period_us, pre_ns, sae_ns, gap_ns and start_us against the 0.5 ns run, and the shortest set or reset pulse.

| corner | 1 ns | 2 ns | 5 ns | 10 ns | pulse_ns at 0.5 / 2 / 5 ns |
|---|---|---|---|---|---|
| tt | 0.12% | 0.13% | 2.9% (pre_ns) | 3.9% (pre_ns) | 22.7 / 22.6 / 8.0 |
| ss_cold | 0.08% | 0.17% | 0.31% | 0.35% | 50.9 / 50.5 / 50.2 |
| ff_hot | 0.11% | 0.13% | 2.6% (pre_ns) | 11% (gap_ns) | 16.5 / 16.5 / 6.5 |
| sf_cold | 0.12% | 0.21% | 0.37% | 3.2% (pre_ns) | 47.4 / 47.1 / 46.8 |
| fs_hot | 0.09% | 0.14% | 3.3% (pre_ns) | 5.4% (pre_ns) | 18.8 / 18.8 / 7.3 |

Every phase holds within 1% up to 2 ns at every corner, so the bench runs at 2 ns. It took 26 to 42 s a corner there, against 55 to 64 s at 0.5 ns, on a shared machine. At 5 ns and above, at tt and the hot corners, the latch flips up to a step before the pulse that sets or resets it has risen, which the shortest pulse shows as 6 to 8 ns and the timing_pulse row fails. The phases then stay clean but shorten, precharge by up to 3.3% at 5 ns and 6.1% at 10 ns.

The bench sets trtol=1, as the XSPICE devices of the whole-circuit runs force on them. At the default of 7 the step control does not shorten the step at the output edges. The same circuit then gave at 2 ns against 0.5 ns a gap 4.9% short at tt and 3.8% short at ff_hot, and at ff_hot a shortest pulse of 3.9 ns against 16.4 ns (runs of the present bench without its `.options` line).

The first circuit, in the present bench, held its period within 0.1% at 2 ns at tt, but at 10 ns its shortest pulse fell from 9.2 ns to 7.1 ns.
