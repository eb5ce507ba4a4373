# Sense input too high for the column switch

The first sense amplifier used nfet diodes and mirrors of w=1 l=10, at a gm/ID no higher than the floating-gate device's. At 1 uA they hold the sense input at 0.85 V (tt) to 1.07 V (fs_hot), from an operating-point sweep of the diode alone. The nfet column switch has its gate at vdda, so at a 1.5 V supply it was left with no drive, and in readpath at tt the bitline still sat 56 mV above sin at the end of evaluate.

The diodes and mirrors are now w=4 l=8. Their gm/ID is 1.7 to 1.8 times the floating-gate device's (gm/ID tables at 0.72 and 2 uA, tt), so each is 32 um2 to keep its mismatch, referred to the floating gate, at about 1.1 mV. At 1 uA the sense input sits at 0.60 to 0.71 V over the corners.
