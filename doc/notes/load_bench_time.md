# Whole-circuit load run time

## Where the time goes

The first whole-circuit load took about 16 minutes of one core at tt on an idle machine and 28 minutes on a busy one (load bench, schematic), against the plan's 5 minutes. The circuit held about 1100 BSIM4 devices and 4,996 circuit equations, each Newton iteration cost about 9 ms of device evaluation, and each bit took about 300 time points. Between edges the time step mostly reaches its 20 ns ceiling, but every edge of the timing unit, the sequencer outputs, the kit buffers and the sense decision takes tens of time points at 5 to 7 iterations each. ngspice holds trtol at 1 once XSPICE devices are present (Co-simulation desyncs and the row change), and 27% of the time points were rejected on truncation error, none on Newton failure: on a window of the whole circuit at tt a run with itl4 = 40 gave the same iteration and time-point counts as the default.

A window of the load at tt (extracted core, reset release and six cycles, 7.5 us) shows where the time points sit: about 190 accepted points a cycle, of which 62% are shorter than 1 ns and cover 7% of the time, while 12% sit at the 20 ns ceiling and cover 70% of it. Each of the four edges of the timing unit in a cycle (pre and sae, each way) takes 40 to 60 points, with the sense input's settling after a column change and the sense decision inside them; a restart after a breakpoint of the co-simulation, where the step doubles from tens of picoseconds, comes only about three times a cycle. Between edges, the latch nodes of the timing unit, sae and the buffered column selects ring from point to point by 0.5 to 4 mV, the trapezoidal rule's undamped mode on stiff nodes, and hold the step near 2 ns there. Damping it does not pay: on the same window, xmu = 0.45 and 0.40 gave 1,665 and 1,656 accepted points against 1,702 with the same iterations, and gear 2,586 accepted and 1,041 rejected against 641.

## What was tried

1. Solver settings, each alone, on a 4 us window of the whole circuit at tt: a 50 ns step ceiling, reltol 2e-3, gear integration, xmu 0.3 and 0.1, trtol 7, KLU and device bypass. None cut the analysis time by more than 10%; gear, xmu and KLU made it longer. The loosened ones are not used.
2. The circuit. The row drivers now share one wordline node on two rails (Shared coarse and fine phase of the row drivers) and each row driver is five transistors; the timing unit's latch pulses are its stage outputs. The extracted read core with its wire loads taken out of the schematics leaves 742 MOS devices (otp_column 5 x 54, row drivers 210, kit buffers 22 x 6, timing unit 63, sense amplifier 36, column mux 31) and 3,764 equations. A load at tt now takes 12.9 minutes of one core (12,862 accepted and 5,175 rejected time points, 102,342 iterations, 201 time points and 1,599 iterations a bit) and 14.1 minutes at ss_cold (14,311 and 5,584, 108,109 iterations, 224 time points and 1,689 iterations a bit); ngspice 45 with rusage on the decks that signoff sim wrote for the extracted read core, two runs at a time on an 8-core machine.
3. Gear integration on the whole load at tt, same deck: 20.7 minutes of one core on a loaded machine, 143,109 iterations against 102,342, and the same word, load time within 0.2% and standby current within 0.1%. Gear is not used.

The bench runs one load, from the state that done leaves, with the bias and both wordline rails at vssa, and releases reset after exactly the minimum reset width, so the single load is the one after the shortest reset. The start-up of the bias from a dead supply is shown in the timing bench instead.

## What stays open

The aim of 8 minutes at ss_cold is missed by 6 minutes, and signoff/pending lists it. The kit buffers are part of the architecture, and the remaining devices each serve the read. Ten loads (five corners, two words) are two thirds of CI's CPU time.

## One load bench for the model and the rows

The model bench made a whole-circuit load of its own at each corner, the same circuit and word as one of the load bench's, which put five loads on top of the ten. The load bench now makes the model's block runs, runs the model and then its whole-circuit load at each corner and word, so CI runs eleven loads (both words at the five corners and the all-programmed word at tt) instead of fifteen. On one 8-core machine, one run after the other, CI took 82.9 core-minutes for commit cbde696 against 106.0 for commit f08cc22 (78%). The loads themselves became 9% dearer with the column selectlines: 4.25 min of one core at tt (13,923 accepted and 5,612 rejected time points, 108,553 iterations) against 3.89 min (12,862, 5,175 and 102,380), rusage of the two CI runs' decks run side by side.

A trial on the load bench's deck at tt of commit 984c8ad without the dac bridges of the 64 word outputs, which change only at done, cost 264 s of one core against 271 s with them, run side by side, and was not kept.
