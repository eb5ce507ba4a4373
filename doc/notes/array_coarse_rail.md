# Read-level rail settling after the coarse dump

A selected wordline first dumps its charge into the coarse rail wlc and is then switched to wlr. With the wlc diode at w=2 l=4, wlc rested about 35 mV below wlr and rose about 53 mV in the dump at sf_cold, so the wordline joined wlr from about 18 mV above it. The wlr sink then took 175 ns to bring the rail back within 1 mV (wordline bench, sf_cold, schematic).

Two sizes of the wlc diode were tried, both in the wordline bench (schematic).

| wlc diode | corner | wlr_step_mv | wlr_settle_ns |
|---|---|---|---|
| w=2 l=4 | sf_cold | 1.48 | 175 |
| w=1 l=4 | tt | 1.36 | 91 |
| w=1 l=4 | sf_cold | 0.69 | 0 |
| w=1 l=4 | fs_hot | 2.07 | 149 |
| w=1 l=4 | ff_hot | 2.52 | 169 |
| w=0.5 l=4 | tt | 3.33 | 230 |
| w=0.5 l=4 | ss_cold | 1.02 | 108 |
| w=0.5 l=4 | sf_cold | 1.13 | 115 |
| w=0.5 l=4 | fs_hot | 0.75 | 0 |
| w=0.5 l=4 | ff_hot | 1.19 | 64 |

The narrower diode overshoots at tt, because the wordline then joins wlr from below and the diodes restore it no faster than the sink does from above. The design keeps w=1 l=4. Settling to 1 mV stays above the 125 ns precharge phase at the hot corners, so the coarse rail needs a level that follows the dump (for example a sink scaled with the wordline swing) rather than another diode size.

The coarse rail with a fixed offset was later replaced by a shared coarse and fine phase (Shared coarse and fine phase of the row drivers).
