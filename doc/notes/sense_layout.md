# Sense amplifier layout

The sense amplifier is drawn by layout/sense_amp.tcl with the kit's Magic device generators, one generated cell for each finger or logic device, and wired on metal1 and metal2 with metal3 trunks between the channels. The cell is 56.2 um by 25.27 um (1432 um2). Its rows, from the bottom, are the data nfet mirror, the reference nfet mirror, the logic row and the pfet reference mirror. A substrate tap rail on vssa lies under each nfet mirror row and under the logic channel, and an n-well tap rail on vdda lies above the pfet mirror. The three vssa rails are joined by metal1 at both cell edges.

## Mirrors

Each mirror device is split into two equal fingers, 2/8 for the nfets and 1.75/7 for the pfets. A row holds dummy, diode, mirror, mirror, diode, dummy, so the diode and its mirror share one centroid, and every drain faces the row centre. The data row (xnd, xnm) and the reference row (xnrd, xnrm) are the same drawing in the same orientation. The diode drains join the gate bar beside each finger. A dummy has its gate, source and drain on the rail of its row.

The schematic keeps one device for each mirror transistor. netgen merges the two fingers of each into one device of the schematic's width and drops the shorted dummies, so the 24 schematic devices match 36 drawn ones.

## Logic row and dec

The logic row has its nfets on the left and its pfets on the right in one tapped well. The devices that set and read dec (xne, xnd1, xpd1, xpre, xpe) sit at the boundary, and the inverters that switch with pre, sae and q are at the two ends. Sources and drains go down into the channel below the row and gates up into the channel above it, on metal2 tracks that share a track wherever their spans leave 1 um free.

dec never enters the gate channel. A metal1 bar joins the gates of xnd1 and xpd1, and a metal1 riser between the two devices takes dec to the track nearest the row, with vdda on the next track. The extracted wiring on dec is 3.2 fF, 1.0 fF of it to vdda and at most 0.35 fF to any one switching net (decb), against the 1 fF that the schematic estimated before the layout.

## Ports

| port | layer | place |
|---|---|---|
| sin, sref | metal2 | left edge, from the gate bars of the two nfet mirror rows |
| pre, sae, done | metal2 | left edge, on the gate channel |
| dout | metal2 | right edge, on the logic channel |
| vdda | metal1 | top rail |
| vssa | metal1 | bottom rail and both edges |

## Results

`signoff run signoff/read_core.toml --only drc,lvs` reports no violation in Magic's full rules or the kit's KLayout deck, and 24 devices and 8 ports matched. readpath was also run through the read_core configuration, in a copy where timing_unit and otp_column had no layout yet and stayed schematics, so that only the sense amplifier was extracted. At `--samples 0` it read both shifted cells correctly at all five corners (wrong_reads = 0).
