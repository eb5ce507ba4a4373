# Kit cell loaded in place of the sense amplifier

The first GDS written by layout/sense_amp.tcl showed 115 errors in Magic's full DRC, all within a few microns of the origin and none near the drawn devices. Magic's GDS writer reported that it copied the output for cell sense_amp from the kit's sky130_sram_macros library.

The kit's Magic startup file puts the reference libraries on Magic's search path, and the SRAM macros contain a cell named sense_amp. `load sense_amp` read that cell instead of starting an empty one, and the script drew on top of it. The script now runs `cellname create sense_amp` before `load`, so the cell exists in memory and nothing is read from the search path. DRC then found no errors.
