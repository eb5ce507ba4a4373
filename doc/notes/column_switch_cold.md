# Column switch limits the cell current at ss_cold

With the sense input at 0.67 V, readpath at ss_cold (schematic) still showed both bitlines at 1.33 to 1.42 V and sin for a shifted virgin and a shifted programmed cell only 1.6 mV apart. The nfet switch, with 0.83 V of gate drive and its threshold raised by cold, slow process and body effect, carried less than the cell current, so the cells ran out of drain voltage and both currents were set by the switch. Each data switch and the reference twin are now transmission gates, the pfet driven from a local inverter of the column select. The same run then gave 41 mV between the two cells.
