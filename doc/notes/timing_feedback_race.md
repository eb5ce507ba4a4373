# Timing unit glitches at the start of precharge

With the weak-pullup restoring inverters, the transient at tt showed f1 and f2 glitching by about 1 ns at the start of every precharge, and n1 at ss_cold dipping back through vdd/2. When f1 rises, the latch resets, x1 falls and out1 starts to charge again while n1 is still on its way up, so n1 turns back. At that time out2 was still low, and f2 was held low only by f1, so a glitch on f1 could set the latch early. Two changes fixed it. A snap nfet under each stage switch, gated by the restored output, pulls the stage output down hard once the restore has started, so the ramp does not stall at the threshold. The second stage is also gated by the evaluate phase (sae_i), so out2 is charged again during evaluate and sits high when the next reset comes, and f2 cannot rise while f1 settles. The second stage is no longer gated by sae_i since the pulses were rebuilt (Timing unit set and reset pulses), and the snap nfets remain.
