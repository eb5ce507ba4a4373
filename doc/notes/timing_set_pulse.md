# Timing unit set pulse too short

In a first form of the gating of the second stage, x2 was driven from the latch node q, so out2 started to charge as soon as q rose and f2 ended within about 0.6 ns. The waveforms of sizing/delay.py at ff (1.98 V, vbn 0.54 V) and at tt (1.98 V, vbn 0.54 V) showed f2 pulses that did not reach vdd/2 in some cycles, although the latch still set. The second stage is now gated by sae_i, which rises only after pre has fallen, so f2 lasts through the non-overlap logic and swings to the rail in every cycle of those runs. Both pulses were later rebuilt so that each lasts until its own stage has recovered (Timing unit set and reset pulses).
