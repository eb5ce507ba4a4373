# Read-level rail step from the deselected wordline

The wordline bench at sf_cold (schematic) gave a wlr step of 29.4 mV on a row change, 23.9 mV at ss_cold and 18.0 mV at fs_hot, against 20 mV allowed. The step came from the row being deselected, not from the row being selected. Its sel inverter drives only the pull-up gate, so sel fell about 1.5 ns before late had fallen and lateb had risen, and for that time the pull-up drove the wordline from vdda into wlr through the still-closed fine switch. The sel pull-down of every row is now w=0.42 l=4, so the pull-up turns on only after the fine switch has opened. In the same bench at sf_cold the step on deselection disappeared (wlr stayed within 1 mV while the old row rose).
