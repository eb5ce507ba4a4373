# Spurious clock edge in the read-path bench

In the 50-sample readpath run at ff_hot (schematic), sample 32 measured two clock periods as 0.51 us instead of about 0.89 us, so the read was placed at the wrong times and a settling measure fell outside the run. The first transient of the bench, which measures the timing unit's phases, ran with a 10 ns step. Rerunning that sample alone gave a spurious rising edge of clk at 1.50 us with the 10 ns step and a regular 0.44 us period with 5 ns, 2 ns and 1 ns steps. The current-starved ramps are slow, so the step grows until a ramp is carried past its switching point in one step. The first transient now runs with a 2 ns step.
