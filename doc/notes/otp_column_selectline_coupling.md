# Selectline beside the vdda line

In the first drawn column the selectline's metal2 line ran 0.22 um from the vdda line over the whole column height. Extraction gave sl 42.0 fF, 21.7 fF of it to vdda, against the 20 fF estimate. The selectline line now runs over the floating-gate device, about 1.5 um from the vdda line, and a short metal2 jog in each bit cell joins it to the access source. The extracted selectline is 35.1 fF, 10.6 fF of it to vdda. The bitline keeps its place over its own contacts, because a jog there would add capacitance on the sensed net.
