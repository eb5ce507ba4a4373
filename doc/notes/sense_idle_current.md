# Sense amplifier current after done

The senseidle bench runs sense_amp alone through one evaluate that leaves q high, raises done with pre high and sae low, opens the stand-ins of the cell and reference currents, and runs on for 2 ms. xparkq holds q and dout at vssa for the whole time. The figures below come from `signoff sim signoff/maaload.toml senseidle` at each corner, on the schematic of the cell as first drawn, with every pfet at l=0.15.

| corner | q before done (V) | dout_parked_v (V) | idle_na (nA) |
|---|---|---|---|
| tt | 1.82 | 5.0e-6 | 0.29 |
| ss_cold | 1.51 | 9.3e-6 | 0.018 |
| ff_hot | 2.01 | 1.7e-4 | 90.9 |
| sf_cold | 1.51 | 9.2e-6 | 0.018 |
| fs_hot | 2.01 | 1.4e-4 | 72.1 |

Maximum steps of 0.1 us and 10 us gave the same idle current and a parked level under 0.2 mV at ff_hot and tt. With xparkq removed from a copy of the schematic the bench gave 1.8 V at tt and 0.40 V at ff_hot, so the row sense_parked fails without the park.

With every pfet at l=0.15, as the cell was first drawn, an operating point with pre and done high, sae low and the stand-ins open (ff_hot, schematic) drew 91.7 nA from vdda. Almost all of it was subthreshold leakage of three off pfets, each into an nfet that is on.

| device | role after done | leakage at ff_hot, l=0.15 |
|---|---|---|
| xpo (w=0.84) | output pull-up, dout low | 75.9 nA |
| xpi | precharge inverter, pre high | 7.8 nA |
| xpd1 | decision inverter, dec high | 7.8 nA |
| all others | | 0.2 nA |

xpo acts only after q has been written, so a longer channel there cuts most of the current without touching the decision. xpi drives only the gate of xpre. xpd1 sets the threshold of the decision inverter together with xnd1, so a change there would need the read-path bench again. In a copy of the schematic with xpo at l=0.25 the bench gave 15.9 nA at ff_hot, 23.6 nA at fs_hot and 0.053 nA at tt. With xpi at l=0.25 as well it gave 8.1 nA, 12.2 nA and 0.042 nA, and readpath at ss_cold (`--samples 0`) still read both shifted cells correctly. cells/sense_amp.spice and the drawn cell now carry both at l=0.25, and xpd1 is unchanged.
