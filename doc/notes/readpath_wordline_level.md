# Read-path bench at the wrong wordline level

## Failure

readpath built its own read-level rail: one diode of w=4 on a w=6 sink, where row_drivers builds six diodes of w=2 on three w=2 sinks. The bench's diode ran at three times the macro's current density, so it read every cell with wlr 119 mV lower than the macro does: 0.626 V against 0.745 V at tt (readpath's read deck at tt, and a window of the load bench at tt, extracted core). Every cell had more gate drive than the macro gives it, and read_margin, read_nominal and sense_settle were judged on a more comfortable read than the product's. Its wordlines also joined wlr directly, with no coarse rail, so at ff_hot a row change stepped wlr by 80 mV where the macro moves it by 3 mV (row wordline_step). The rail had been copied into the bench before the row drivers were rebuilt, and its comment still said "as row_drivers builds it".

## Fix

readpath now reads through the row_drivers block itself (schematic), with every row but the two it reads deselected and the rows and columns changing 3 ns after pre rises, as the sequencer's outputs follow clk in the load bench at tt. wlr then sits at 1.0315 V within 1 mV through a row change at ff_hot (read deck, ff_hot, nominal). The phase pass keeps its small stand-in for the rail's load on vbn; the two passes' vbn agree within 0.28 mV at tt, ff_hot and two mismatch samples.

## What moved

- read_margin: 0 wrong reads in 250 samples, as before (extracted core with schematic row drivers and column mux).
- sense_settle fell from 69.6 ns to -93.4 ns at ff_hot under its old measure, which took the sense input's level at the end of evaluate as the settled level. At ff_hot in cycle 6, sin was within 0.7 mV of its level at the start of evaluate 34 ns before precharge ended, dout resolved about 80 ns into evaluate, and only then did the decision pull sin down by up to 7 mV. The reference is now sin when evaluate starts: 44.7 ns at ff_hot.
- The planted fault reference_ratio (the pfet mirror of the reference copied 1.36 times too wide) was caught by read_nominal at ff_hot with the old rail, and is not caught by it at the macro's wordline level: the shifted programmed cell, 1.385 times the reference current, still reads right at every corner. A wrong mirror ratio eats margin before it makes a wrong read, so it was then caught by a row on the sense amplifier's trip (row sense_trip), which is how the planted mirror fault is caught today.
- A readpath sample then cost 17.2 s of one core at tt (2.8 s phases, 14.4 s read) and 14.7 s at ss_cold, against 10.3 and 12.0 s with the stand-in rail: the row drivers add 130 MOS devices to a read pass of about 350, and a read iteration takes 3.0 ms instead of 1.9 ms.

## Trip of the sense amplifier

With the reference mirror at 1:1, as it was then, the trip sat 7 to 13% above equal currents (sensetrip with fixed phases and a 0.72 uA source, extracted sense_amp, 2% steps). A trial with the mirror at 0.8 put it at 0.95 to 0.99 with read_margin still at 0 wrong reads in 250 samples, but the planted mirror copied 1.36 times too wide then moved the trip only inside the trip row. The trip has since been centred in the read window with the mirror at 2.4/3.5 and a planted slip that doubles the mirror (note Sense amplifier trip off the read window's centre).

A trial to make the read pass cheaper replaced the timing unit by a voltage source at its vbn. It saved 24% of a read pass, but the timing unit's outputs were left with only their load capacitors, the operating point failed its gmin and source stepping, and the floating gates started 0.7 V off their stored state, so the run read a shifted programmed cell wrong for a reason that has nothing to do with the circuit. It was dropped.
