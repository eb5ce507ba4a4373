# Timing unit standby leakage at the hot corner

The first version of cells/timing_unit.spice drew 215 nA from vdda after done in the timing bench at ff_hot (schematic), against 0.65 nA at tt. An operating point with done high showed that almost all of it was subthreshold leakage of the off pfets at l=0.15, and that a w=0.84 pfet leaked about ten times as much as a w=0.42 one (76 nA against 7.8 nA in that run). A sweep of single off pfets at ff and 105 C gave 8 nA at w=0.42 l=0.15 and 0.14 nA at l=0.25. Every logic pfet now has l=0.25, and the bias switch too. The timing bench at ff_hot now gives 1.5 nA of standby current.
