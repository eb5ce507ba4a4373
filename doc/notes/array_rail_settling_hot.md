# Read-level rail settling at low supply, slow process and heat

wlr must be back within 1 mV of its level after a row change before the precharge ends, and the precharge that silicon gives is the simulated one shortened by the temperature law of res_xhigh_po. The wordline bench takes the derated precharge of its corner from its own timing unit (the read-path bench's phase deck), drives pre with that length or with the shortest allowed 125 ns where that is shorter, and prints the derated precharge left after wlr settles (settle_slack_ns, row wordline_settle_derated). The fine switch closes after pre falls, so any charge that the coarse rail has left on the wordline by then lands on wlr.

At ss, 1.5 V, 105 C with the passives high (crossing slow_hot_1v5_high, derated precharge 218.6 ns), the first circuit settled 232 ns after a row change with the row 1.7 ns after pre, and 275 ns once the switches of wlx no longer overlapped and the row came with pre's edge, 57 ns after the derated precharge had ended (wordline bench, schematic row drivers, extracted column). The coarse rail's sinks are slowest here: the bias current is smallest at the low supply with the resistors high, and the kick on their gates buys the least at 105 C.

## Failures met

| seen | cause | fix |
|---|---|---|
| the selected wordline was still 17 mV above wlr and wlc 16 mV above it when precharge ended, and the fine switch stepped wlr by 1.1 mV | at 1.5 V wlr sits near 0.59 V, where the regular nfets of the row's pass gate and of the coarse switch hardly conduct at slow process and 105 C, so the wordline took 67 ns to fall from 90% to 10% of its swing | the pass nfet of every row and the coarse switch's nfet are nfet_01v8_lvt. A deselected row holds its pass nfet's gate 0.6 V or more below wlx, so the lower threshold adds no leakage. The wordline then falls in 43 to 49 ns and is within 10 mV of wlr at the end of a 125 ns precharge |
| wlr rose by 0.4 to 0.7 mV during every precharge after a row change, and by 2 mV at tt at the first row after rd_en | the wlc diodes shared the cut switch of the wlr diodes. A dump cut the wlc diodes off, the drop across the shared switch fell, and wlr followed its diodes' source | the wlc diodes have a cut switch of their own, w=1.34 for the density of the w=2 switch of wlr's larger current, and wlr stays within 0.1 mV through precharge |

Two changes were tried and dropped. Doubling the coarse rail's diodes and sinks with a larger kick capacitor added two bias currents to the read and left wlr short of its level after the minimum reset. A wider coarse nfet cancelled the wordline's residue at this crossing with its own channel charge at opening, which would have put that charge on wlr where the residue is small.

## Result

| run | wlr_step_mv | wlr_settle_ns | settle_slack_ns |
|---|---|---|---|
| tt | 0.70 | 0 | 236.3 |
| ss_cold | 0.62 | 0 | 352.6 |
| ff_hot | 0.86 | 0 | 154.4 |
| sf_cold | 0.49 | 0 | 223.2 |
| fs_hot | 0.69 | 0 | 167.1 |
| slow_hot_1v5_high | 1.03 | 7.6 | 211.0 |

The crossing's figures come from its first row after rd_en. After each row change wlr moves by at most 0.66 mV there. The other eight crossings give at most 0.81 mV with no settling, and at least 161.7 ns of derated precharge left (ss, 1.8 V, 105 C, passives low). All of these are wordline bench runs on the schematic row drivers with the extracted column, on the commit that brought these changes.
