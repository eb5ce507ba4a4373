# Whole-circuit load run time

A load at tt takes about 16 minutes of one core (load bench, schematic), against the plan's 5 minutes. The circuit holds about 1100 BSIM4 devices, and each Newton iteration costs about 9 ms of device evaluation. Between edges the time step sits at its 20 ns ceiling, but every edge of the timing unit, the sequencer outputs, the kit buffers and the sense decision takes 50 to 80 time points at 5 to 7 iterations each, about 300 time points per bit.

Solver settings were tried on a 4 us window of the whole circuit at tt, each alone: a 50 ns step ceiling, reltol 2e-3, gear integration, xmu 0.3 and 0.1, trtol 7, KLU and device bypass. None cut the analysis time by more than 10%, and gear, xmu and KLU made it longer. The bench now runs one load instead of two. It starts from the state that done leaves, with the bias and both wordline rails at vssa, and releases reset after exactly the minimum reset width, so the single load is the one after the shortest reset. The start-up of the bias from a dead supply is shown in the timing bench instead.
