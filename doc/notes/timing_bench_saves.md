# Timing bench lost its saved currents

The first timing bench printed bias_ua = 0 at tt. Its second transient, after alterparam and reset, no longer held @r.xtiming.xres0.x0.rend1[i], because reset drops the save list, and the average over an empty vector came out as zero. The save line now follows the reset as well. The same run showed that a vector defined before reset is gone after it, so the bench computes its threshold again after the second transient. The bench now takes the bias current from the supply while reset holds the unit, because the drawn cell's extraction keeps no device of the schematic's name to probe.
