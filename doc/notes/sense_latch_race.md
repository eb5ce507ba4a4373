# Sense latch lost the decision as evaluate ended

The first whole-circuit loads at tt (schematic) read 7 and then 1 to 4 bits wrong, at scattered positions, although every decision node had settled the right way by the end of evaluate. The latch output q changed in the step in which sae fell.

The first suspect was the decision node. When sae fell, the enable switch cut the data mirror from dec, but the pmos mirror kept pushing the reference current into it, and dec rose by about 0.8 V in the 6 ns before precharge while the latch was closing. A pfet on saeb now cuts the reference side as well, so dec stays where evaluate left it. The loads still failed after that change.

The second cause was charge sharing in the clocked feedback inverter. Its clocked devices sat next to q, so the node between each clocked device and its data device kept the level of the previous bit whenever q changed during evaluate, and it was connected to q as sae fell. Moving the clocked devices to the rails removed that path, but a run of the first ten bits at tt still lost bit 6, and a run at ff_hot lost bit 40. In both, ngspice took a single step of 4 to 5 ns that carried sae through its whole fall, and the cross-coupled latch came out of that step in its other stable state. A tighter charge tolerance (chgtol 1e-15) made the loads about 1.5 times slower and did not prevent it at ff_hot.

The output stage now has no feedback. The transmission gate writes q, and q holds the decision on its own gate capacitance until the sequencer samples dout at the next rise of pre, 5 to 16 ns later. A node with a single stable state cannot be thrown into another one, whatever the step.
