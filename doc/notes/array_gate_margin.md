# Gate-referred margin of the cell bench

The first cellstate bench divided the smallest cell-to-reference current difference by the gain of the reference cell against its stored offset, and gave margin_mv = 83.0 at tt (schematic). A stored offset does not reach the floating gate in full during the read. The coupling device sits in depletion at the read level while the floating-gate channel is inverted, so a 20 mV difference between two stored offsets became 11.8 mV between the floating gates as they were read, and the incremental coupling ratio was 0.35 for a programmed cell, 0.46 for the reference and 0.55 for a virgin cell. The bench now compares the floating-gate voltages of the shifted cells and the reference cell during the read, which is the offset a sense mirror or a threshold mismatch must overcome. It gives margin_mv = 43.8 at tt.
