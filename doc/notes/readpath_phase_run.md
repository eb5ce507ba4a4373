# Cost of the read-path bench's phase run

readpath measures the phases of its own timing unit in a first transient before the read. With the whole read path in the circuit, that transient cost 30 s of one core at tt, two thirds of a sample, for a 5 us window at a 2 ns step. The timing bench showed that the unit's phases hold within 1% at a 2 ns step only with trtol=1 (Time step study of the timing bench), which made the same window dearer still.

The first full cycle after reset release matched the second within 0.2% at tt, ss_cold and ff_hot (runs of the first transient alone, schematic read path, extracted timing unit), because the bias starts settled in the operating point. The bench now measures that first cycle in a 2.5 us window, which holds the slowest drawn unit at ss_cold (2.04 us) with room for mismatch, at a 2 ns step with trtol=1. A run that stopped on a count of clk edges, taken from ddt of clk, stopped one edge early at a 1 ns step and was dropped. The phases moved by less than 0.1% against a 1 ns step at tt, ff_hot and fs_hot.
