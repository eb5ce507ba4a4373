# Drawn OTP column

The column is one bit cell, 6.6 um wide and 9.1 um tall, stepped sixteen times with a dummy row at each end, so the column is 6.6 um by 163.8 um (1081 um2). The height is set by the nwell spacing of 1.27 um, which separates the coupling well from the vdda well inside a row and the vdda well from the next row's coupling well. Each cell holds its access and floating-gate devices in one diffusion in the vdda well, where they share the contact of their common node. Its coupling device is turned on its side in a well of its own below them. The floating-gate poly leaves the floating-gate device downwards, passes under the wordline and joins the coupling gate at its right end. Both wells span the full cell width, so the wells of an abutted neighbour column merge with them, each on the same net. Magic's full rules found no error in two columns abutted at 6.6 um.

| net | layer | runs |
|---|---|---|
| bl, sl, vdda, vssa | metal2 | the column's height |
| wl0 to wl15 | metal1 | across the cell, over the floating-gate poly and the coupling device's contacts |
| fg0 to fg15 | poly | labelled in the top cell so that the benches' `.ic` lines reach them |

The dummy rows are the same drawn cell with every terminal tied to vdda (selectline, bitline and internal node by metal1, wordline by a via to the vdda line, floating gate by a poly contact to the wordline). LVS drops their six devices as shorted and matches the 48 devices of the schematic (`signoff run signoff/read_core.toml --only drc,lvs`).

## Extracted capacitance

The table compares Magic's extraction (`signoff extract signoff/read_core.toml otp_column`, C only) with the wire loads that the schematic carried before the layout existed.

| net | estimate | extracted | largest parts |
|---|---|---|---|
| bl | 20 fF | 27.0 fF | 12.4 fF to vssa, 6.0 fF to the wordlines, 5.0 fF to the floating gates |
| sl | 20 fF | 35.1 fF | 10.6 fF to vdda, 8.5 fF to the wordlines, 7.0 fF to vssa, 5.7 fF to the internal nodes |
| wl5 | 4 fF | 7.6 fF | 3.8 fF to vssa, 2.0 fF to its own floating gate |
| fg5 | 0.5 fF | 4.3 fF | 2.0 fF to its wordline, 1.2 fF to vssa |

The bitline and selectline run 164 um in metal2 against the 130 um of metal1 in the estimate. The estimate counted only the wire to substrate, while the extraction adds the coupling to the wordlines, floating gates and internal nodes that the lines pass in every cell, which is 41 % of the bitline's total and 50 % of the selectline's.
