# Model stage threshold taken after the snap

The first form of the model bench's timing run took each stage's switching threshold as the level of the stage output when its restoring gate's output crossed half rail, and its slope between 80% and 20% of the way down to that level. At tt (extracted timing unit) this gave thresholds of 0.07 to 0.09 V and a precharge logic time of -55 ns. The waveforms of that run showed why: once the restoring gate starts to rise, the snap device bypasses the stage source and pulls the output from about 0.55 V to ground within 10 ns, so the half-rail point lies after the snap, and the lower end of the slope fell into the part of the ramp where the source leaves saturation.

The threshold is now the stage output's level when the restoring gate's output has risen by a tenth of vdda, and the slope is the average from 97% of vdda to that level. The thresholds came out at 0.57 to 0.58 V, next to vbn (0.57 V) as the restoring gate's sizing intends, and the logic times at 41 to 99 ns. The model's load time at tt was then 38.15 us against 37.43 us from the transistors (model bench, tt, extracted core), and a run of the timing deck at a 0.2 ns step in place of 0.5 ns moved the ramp slopes by less than 0.1%.
