# Row changes in the read-path bench

readpath reads nine periods, one cell a period, with every row and column select switching 1.5 ns after pre rises, as the array's selects follow pre in the macro. Five of the reads are scored by wrong_reads, and sense_settle takes the least precharge left after the four scored row and column changes.

| cycle | row | column | cell | scored read |
|---|---|---|---|---|
| 0 | 3 | data | shifted virgin | first read after rd_en |
| 1 | 3 | second | programmed | |
| 2 | 4 | second | shifted virgin | row change, sin steps down |
| 3 | 3 | second | programmed | |
| 4 | 3 | data | shifted virgin | column change after three parked periods, sin steps down |
| 5 | 12 | second | virgin | |
| 6 | 12 | data | shifted programmed | column change, sin steps up |
| 7 | 4 | data | virgin | |
| 8 | 12 | data | shifted programmed | row change, sin steps up |

Before the row changes were added, the bench's only row change went from a shifted virgin read to an unscored virgin one, and the load bench's words put equal bits on both sides of every row change, so no bench scored the first read of a new row after a change of data. The macro changes rows from column 3 to a column 0 that has been parked for three periods, so its new bitline starts near the park level. The bench keeps the column across a row change instead, which leaves the bitline and sin at the last read's level, so sin has to step the whole way. Every scored read needs a cell of the opposite state at its typical current before it, so nine periods is the shortest sequence that holds all five reads. The row change down sits inside the three periods in which the data column is parked, so the column change down keeps its three parked periods.

Row 4 is driven only for these reads, so the read pass now merges thirteen idle rows. The idle rows of the second data column are programmed like every other idle data cell, where they were virgin before. That moved no settling figure by more than 0.04 ns at ff_hot.

## Results

Runs of commit 454d3f8 with signoff sim, extracted core with the row drivers and column mux as schematics. The settling figures are in ns.

| corner | wrong reads | row change down | column change down | column change up | row change up | sense_settle before |
|---|---|---|---|---|---|---|
| tt | 0 | 101.8 | 109.9 | 135.9 | 118.2 | 110.2 |
| ss_cold | 0 | 217.4 | 286.9 | 231.1 | 205.9 | 230.9 |
| ff_hot | 0 | 30.6 | 36.1 | 57.4 | 46.2 | 36.3 |
| sf_cold | 0 | 113.2 | 129.1 | 133.2 | 116.4 | 129.4 |
| fs_hot | 0 | 39.4 | 44.0 | 70.8 | 57.6 | 44.1 |

sense_settle falls to 30.6 ns at ff_hot, set by the row change down. A programmed cell leaves sin about 120 mV above the level of a shifted virgin one at tt, and the sense diode comes down from there on the smaller current. No sample of read_margin read wrong at tt or ff_hot (50 each). The least settling in those samples was 82.2 ns at tt and 22.0 ns at ff_hot, both in sample 42 (seed 42) and at the row change down.

At a 2 ns step ceiling instead of 20 ns, sense_settle came out 100.4 ns at tt and 29.3 ns at ff_hot, and sample 42 at ff_hot gave 21.0 ns (21.1 ns at 5 ns), with every read unchanged.

The figures above are of the reference mirror at 1:1. With its output at 2.4/3.5, which centres the trip (note Sense amplifier trip off the read window's centre), the same bench read all five cells right at every corner without mismatch, and sense_settle came out 34.2 ns at ff_hot, again at the row change down (signoff sim on the merge of both changes, extracted core).

## Cost

| at tt | before (8a3a49b) | after (454d3f8) |
|---|---|---|
| sample | 2.84 to 3.23 s | 3.48 to 3.61 s |
| read pass | 1.95 to 2.06 s | 2.56 to 2.70 s |
| time points (read pass) | 770 | 981 |
| circuit equations (read pass) | 1,077 | 1,175 |

Times are user plus system time of one core from /usr/bin/time, for the tt decks that signoff sim wrote for each commit, run with ngspice in five pairs, the old sample then the new one. The new sample took 110 to 124% of the old one in the same pair. The phase pass is unchanged. The time points of the read pass sit mostly at the edges of pre and sae, about 97 a period, so the cost grows with the number of periods.
