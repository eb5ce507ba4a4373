# Time step of the timing runs

A timing bench run at tt with `tran 5n` in place of `tran 1n` finished in 14 s instead of 43 s, but the period moved by 2% and the non-overlap gap read 0.12 ns against 2.7 ns (schematic, before the gap was widened). The gap and the f2 pulse last a few ns, and the step control did not resolve them at a 5 ns maximum step. A run at 0.5 ns moved the period by 0.3% and the precharge phase by 0.6% against 1 ns, so the bench kept `tran 1n`, which ran in about 40 s at every corner. It has since moved to trtol=1 and a 2 ns step, as Time step study of the timing bench records.

In sizing/delay.py a 2 ns step missed some f2 pulses at ff (1.98 V, vbn 0.54 V), and fall2 read 163 ns against 128 ns at 1 ns, because the missing edge was timed into the next cycle without an error. The script keeps the 1 ns step, and it now fails when an output edge is missing from a cycle.
