# Cost of the read-path bench's phase run

readpath measures the phases of its own timing unit in a first transient before the read. With the whole read path in the circuit, that transient cost 30 s of one core at tt, two thirds of a sample, for a 5 us window at a 2 ns step. The timing bench showed that the unit's phases hold within 1% at a 2 ns step only with trtol=1 (Time step study of the timing bench), which made the same window dearer still.

The first full cycle after reset release matched the second within 0.2% at tt, ss_cold and ff_hot (runs of the first transient alone, schematic read path, extracted timing unit), because the bias starts settled in the operating point. The bench now measures that first cycle in a 2.5 us window, which holds the slowest drawn unit at ss_cold (2.04 us) with room for mismatch, at a 2 ns step with trtol=1. A run that stopped on a count of clk edges, taken from ddt of clk, stopped one edge early at a 1 ns step and was dropped. The phases moved by less than 0.1% against a 1 ns step at tt, ff_hot and fs_hot.

Even then the phase run cost about 17 s of a 25 s sample, because the whole read path sat in the circuit while only the timing unit moved. readpath is now a command bench (benches/readpath.py) that runs two decks with the same header, netlists and seed from signoff: benches/readpath_phases.sp holds the timing unit with its loads and measures and derates the phases, and benches/readpath.sp reads with them. A sample then took 17.5 s at tt instead of about 42 s (same machine, schematic column_mux with the drawn cells). In two mismatch samples at ff_hot the unit's vbn agreed between the passes within 0.35 mV, against 3 mV from sample to sample, so the phases and the read come from the same corner and seed but not from exactly the same draw of the unit.
