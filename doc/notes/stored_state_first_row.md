# First row of the stored-state characterisation

The first characterisation of the stored state on the extracted column stopped because its coarse table of read current against floating-gate offset was not monotonic. The table holds 80 offsets from -0.95 V to -0.25 V, placed in five columns of sixteen rows and read row by row at tt. On the extracted column the reference column read 0.0923 uA in row 0 and 0.1000 uA in row 1, although row 0 held the lower offset. The same deck on the schematic read 0.1318 and 0.1246 uA there.

## Cause

Row 0 is the first row read after rd_en rises. With rd_en low the selectline is at 0 V and every sense node rests near 0.2 V, so the first cell read must lift its sense node to the diode level of about 0.53 V by itself. Each later row starts with the node already near its level. In the first row's 0.5 us window the extracted cell at 0.09 uA had lifted the node to only 0.51 V, and its current still rose by 15% in the last 100 ns. The schematic cell at the same offset carries 0.13 uA and had settled within 0.3% by the end of the window. The extracted cell carries less at the same offset (see Floating-gate wiring in the drawn column), which is why only the extracted table failed.

The other suspects were ruled out in the same deck.

| suspect | finding |
|---|---|
| position-dependent coupling | with every cell at an offset of -0.9 V, the 16 rows read 1.9507 to 1.9521 uA (0.07%) |
| floating-gate names | every fgN of the extracted netlist is the gate of the floating-gate device behind the access device on wlN and of the coupling device on wlN, and the operating point puts each `.ic` value on its own net (1.4171 V on row 0 of the reference column, 1.8 V less its offset of 0.3829 V) |
| wordline and selectline | every wordline is at vdda at the operating point and at 0.744 V when read, and all columns share one selectline |
| the grid mixing positions | neighbouring points of the table come from different rows and columns, which is harmless once every read has settled |

## Fix

The first row is now read for 2 us and every other row for 0.5 us, with precharge rising at each row change as before. Every cell's current is also averaged over a window 100 ns before the last one, and a change of more than 1% between the two windows fails the run. With both, the coarse and fine tables on the extracted column are monotonic, and no cell moves by more than 0.5% between the windows.

## Read order and position

The floating gates of rows that wait for their read drift slowly. When rd_en raises the selectline to vdda, the node between the access and floating-gate devices of every idle cell is lifted through the access device to about 1.93 V and then leaks slowly back toward vdda. The floating gate follows that node by about 7% of its motion, so it falls by about 2 mV over the 9 us of the check run, and a virgin cell read late carries 1.3% more current than one read first. The programmed-to-virgin ratio therefore falls from 10.11 in the first row read to 9.99 in the last. With the rows read in reverse order the ratio falls from row 15 to row 0 in the same way, and the schematic column shows the same pattern (8.84 to 8.72 at these offsets), so this is the read order and not the layout.

To separate position from read order, the characterisation also reads each row alone as the first row after rd_en. Rows 1 to 15 then agree within 0.01%, and row 0 reads a ratio 0.23% lower. Row 0's floating gate couples 0.206 fF to the selectline against 0.216 fF in the other rows, because it lies next to the dummy row, whose selectline is tied to vdda. With that one capacitor set to the value of the other rows, row 0 reads 10.135 instead of 10.113, as the others do.

The stored state is set on the mean of the 16 rows read in order. The generated include lists both sets of ratios.
