# Cost of a read-path sample

A readpath sample is two ngspice runs with the same header, netlists and seed from signoff. The phase pass holds the timing unit with its loads and measures its first full cycle, and the read pass reads rows 3 and 12 of the data column against the reference column through the row drivers, the column mux and the sense amplifier with those phases. CI runs the bench 255 times (50 mismatch samples at each of the five corners and a nominal run at each), so the cost of one sample counts many times over.

## Where the time went

The read pass held 493 kit devices and 1,597 capacitors, 2,692 circuit equations, and took 2,915 Newton iterations and 1.1 s of parsing and subcircuit expansion at tt. Most of those devices had no part in the scored reads. The timing unit is held in reset in the read pass and only supplies vbn, and fourteen of the sixteen row drivers and fourteen of the sixteen cells of every column stay deselected for the whole run. The phase pass ran its 2.5 us window to the end, although the cycle that it measures ends at 1.33 us at tt.

## Read pass

The timing unit is replaced by a stand-in of its bias branch as it sits in reset, made of the timing unit's own devices: the closed top switch, the ten res_xhigh_po segments, the diode, the decoupling gate, the gates of both stage sources and the open park device, with 14 fF for the extracted wiring of vbn. The shorter stand-in of the cellstate bench (resistor, diode and decoupling gate) moved sin by 8.8 mV at ff_hot.

The row drivers and the four columns are simulated with their idle rows merged. For each sample the bench takes both blocks from signoff's netlist (the extracted column and the schematic row drivers) or, where that netlist leaves a block out, from its schematic. It flattens them and renames every node of an idle row to the matching node of row 0. The idle rows' devices then stand in parallel on the same nodes and are written as one device with m=14 and mult=14, so that its mismatch is that of fourteen devices. Parallel capacitors are summed, and the dummies, whose terminals all sit on one net, are dropped. Every other device is kept as drawn, the cells of rows 3 and 12 with their extracted capacitance among them. The merge is exact only while every idle row select is on ground, every idle wordline on one net (wlidle) and every idle cell of a column holds the same state, and a unit test checks the deck's instances for the first two.

The idle wordlines must stay driven by their drivers. A trial that tied them to vdda moved sin by 43 mV after rd_en and sense_settle by 14 ns at ff_hot. The rise of the selectline kicks a deselected wordline by about 20 mV through the access devices, and the floating gates of the deselected cells keep part of that kick (10.6 mV on a programmed cell at ff_hot), which changes their leakage into the bitline. The merged driver gives the same kick. Schematic cells in place of the unselected drawn columns were also tried and dropped, because a schematic cell reads a different current from the drawn one and moved sin by 5 mV while xnext was selected.

Each stand-in was checked against the full read deck at ff_hot with no mismatch, with only that stand-in changed, over the whole run (0 to 3.28 us), on the union of both runs' time points (read deck of signoff sim, commit 984c8ad, extracted core).

| stand-in | sin | sref | wlr (xrows.wlr) |
|---|---|---|---|
| timing-unit bias stand-in | 0.013 mV | 0.005 mV | 0.005 mV |
| row drivers with the idle rows merged | 0.0004 mV | 0.0002 mV | below 0.0001 mV |
| columns with the idle rows merged | 0.052 mV | 0.006 mV | 0.001 mV |
| all three | 0.052 mV | 0.007 mV | 0.005 mV |
| all three, 2 ns step in both decks | 0.008 mV | 0.005 mV | 0.005 mV |

## Phase pass

The phase pass ends at the second rise of clk. ngspice's autostop ends the transient once a measure of that edge has its crossing, and that crossing is the one that gives tc2, so the run cannot stop before the measured cycle is complete. The time points up to the stop are those of the whole window, and the phases came out the same as with the whole window, to every printed digit, at all five corners at 2 ns and 1 ns steps (nominal, extracted core). Against the 1 ns step they moved by at most 0.15% (tpre at tt). The earlier stop on a count of clk edges from ddt (Cost of the read-path bench's phase run) could disagree with the measure, because it counted edges by a different rule.

## Settling measure

Run at finer steps, sense_settle at ff_hot moved with the step: 48.2 ns at the deck's 20 ns ceiling, then 35.2, 36.6, 35.2 and 34.1 ns at 10, 5, 2 and 1 ns, and the full deck gave the same at 5 and 2 ns. The measure took the last sample outside the 5 mV band as the end of settling, and the step grows to 20 ns while sin settles. The exit from the band is now interpolated between the last sample outside it and the next, which gives 34.3, 34.0, 33.7, 33.6 and 33.7 ns at the same steps. The row's figure at ff_hot therefore falls from 48.2 to 34.3 ns with no change to the circuit.

## Results

Runs of commit bb444ff with signoff sim, extracted core (row drivers and column mux as schematics) and, for core_read, the read_core configuration (extracted).

| row | limit | result | where |
|---|---|---|---|
| read_margin | 0 wrong reads | 0 in 250 samples | 50 samples at each corner |
| read_nominal | 0 wrong reads | 0 | every corner |
| sense_settle | at least 0 | 34.3 ns | ff_hot (43.1 fs_hot, 108.7 tt, 127.7 sf_cold, 228.9 ss_cold) |
| core_read | 0 wrong reads | 0 | every corner |

## Cost

| at tt | before (984c8ad) | after (bb444ff) |
|---|---|---|
| phase pass | 1.7 to 2.1 s | 1.0 to 1.4 s |
| read pass | 6.0 to 8.5 s | 2.1 to 2.9 s |
| sample | 7.7 to 10.4 s | 3.2 to 4.2 s |
| kit devices, capacitors (read pass) | 493, 1,597 | 201, 380 |
| circuit equations (read pass) | 2,692 | 1,077 |
| Newton iterations (phase pass, read pass) | 6,122, 2,915 | 3,121, 2,913 |
| parsing and expansion (read pass) | 1.1 s | 0.4 s |

Times are user plus system time of one core from /usr/bin/time, for the tt decks that signoff sim wrote for each commit (extracted core), run with ngspice in five pairs, the old sample then the new one, on an 8-core machine with other simulations on the remaining cores. The new sample took 38 to 49% of the old one in the same pair. The whole bench, 255 runs through signoff sim on the same machine, took 14.8 core-minutes of user time against 37.1.
