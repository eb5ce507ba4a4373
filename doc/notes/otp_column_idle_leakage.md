# Column leakage measured on a settling bitline

The cellstate bench's leak_pct at tt followed the bitline capacitance: 1.78 % with the 20 fF wire load, 1.20 % without it (both schematic, maaload) and 2.16 % on the extracted column (read_core). The idle window, 3.19 us to 3.29 us, starts 0.49 us after the last row is deselected. At a few nA the sense diode's conductance is so low that the bitline is still discharging through it then. In a copy of the extracted run lengthened to 6.3 us, the leakage column's current was 6.40 nA in the bench's window, 2.31 nA one microsecond later and 1.07 nA three microseconds later. The figure therefore reads high, which keeps the column_leakage row on the safe side, but it depends on the bitline capacitance as well as on the cells. The bench has not been changed.
