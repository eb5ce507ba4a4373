# Floating-gate wiring in the drawn column

With the stored-state offsets characterised on the schematic, the extracted column reads lower currents than the schematic at tt. The cellstate bench through read_core (extracted otp_column, schematic row_drivers, tt) gave iprog_ua = 1.961, ivirgin_ua = 0.176 (ratio 11.2), iref_ua = 0.686 and margin_mv = 44.5. The same bench on the schematic without wire loads (maaload, tt) gave 2.032, 0.210 (ratio 9.66), 0.741 and 43.7.

Each extracted floating gate carries 4.3 fF of wiring: 2.0 fF to its own wordline, 1.2 fF to the substrate, 0.35 fF to vdda, and 0.7 fF to the bitline, the selectline and the node between its two devices. The benches set the floating gates with `.ic` at the operating point, where rd_en is low, the selectline sits at 0 V and the bitline near 0.2 V. When the selectline rises to vdda and the bitline to its read level, the gate follows them through that 0.7 fF. In a copy of the extracted run, fg3 of the data column rose from 1.241 V to 1.261 V between 0.1 us and 0.9 us while its row was idle. With the floating gates' capacitors to the bitline, the selectline and the internal node deleted from that copy, the currents came to 2.077 and 0.203 uA. With every floating-gate wiring capacitor deleted, they came to 2.032 and 0.211 uA, equal to the schematic. The device sizes and junction areas of the extraction therefore do not move the figures, and the gate's wiring does.

The offsets are now characterised on the extracted column (`make cases`, through the stored_state bench of signoff/cases.toml). The cellstate bench through read_core at tt then gives iprog_ua = 2.000, ivirgin_ua = 0.199 (ratio 10.04), iref_ua = 0.725 and margin_mv = 42.7.
