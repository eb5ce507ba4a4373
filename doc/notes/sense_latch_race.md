# Sense latch lost the decision as evaluate ended

The first whole-circuit loads at tt (schematic) read 7 and then 1 to 4 bits wrong, at scattered positions, although every decision node had settled the right way by the end of evaluate. The latch output q changed in the step in which sae fell.

The first suspect was the decision node. When sae fell, the enable switch cut the data mirror from dec, but the pmos mirror kept pushing the reference current into it, and dec rose by about 0.8 V in the 6 ns before precharge while the latch was closing. A pfet on saeb now cuts the reference side as well, so dec stays where evaluate left it. The loads still failed after that change.

The cause was charge sharing in the clocked feedback inverter. Its clocked devices sat next to q, so the node between each clocked device and its data device was left at the level of the previous bit whenever q changed during evaluate. When sae fell and the clocked devices turned on, that node pulled q through the inverter threshold and the latch kept the wrong value. Every failing bit followed a bit of the opposite value. The clocked devices are now at the rails and the data devices next to q, so the stack node that reaches q always sits at the level that q holds.
