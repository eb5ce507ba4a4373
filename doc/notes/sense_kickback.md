# Sense input kicked at the end of evaluate

In the first sense amplifier the data mirror's drain dm floated down to vssa whenever the enable switch was off. The mirror device then sat in triode, and when sae closed the switch its channel charge was pushed onto sin, which jumped by tens of mV at the start of every evaluate in readpath (schematic, tt). A dump switch now connects dm to vdda while sae is low, so the mirror stays in saturation between evaluations.
