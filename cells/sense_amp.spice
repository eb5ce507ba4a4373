.subckt sense_amp sin sref pre sae done dout vdda vssa

* data input diode and mirror
* 4/8 holds sin at 0.60 to 0.71 v at 1 ua over corners, so the column switch keeps its drive.
* its gm/id is 1.7 to 1.8 times the floating-gate device's (sizing tables, 0.72 and 2 ua, tt),
* so the area goes up to 32 um2 to keep each device's mismatch, referred to the floating gate,
* at about 1.1 mv
* drawn as two 2/8 fingers each, interleaved with xnm between dummies
xnd sin sin vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm dm sin vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xne dec sae dm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* outside evaluate the mirrored current is dumped to vdda, so dm never collapses to vssa.
* a collapsed dm drives xnm into triode, and its channel charge then kicks sin by tens of mv
* as soon as sae closes
xndump vdda saeb dm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference input diode and mirror
* same devices as the data side; the reference branch runs whenever a row is read,
* because the pmos mirror gate below would take longer than a precharge phase to settle from off
* drawn like the data pair
xnrd sref sref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrm pg sref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror of the reference current
* the diode at 3.5/7 holds 24.5 um2 (5.86 mv um gives 1.2 mv sigma) at the floating-gate device's
* w/l, so it runs at the same gm/id and leaves pg at least 0.4 v of nfet headroom at 1.5 v. a 2/12
* pair needed 1.47 v of vsg at sf_cold and pulled pg to vssa.
* the output copies 2.4/3.5 of the reference current, which puts the trip at 0.85 to 0.92 of the
* reference over the corners, on the log-centre of the shifted cells' read currents (0.86 to 0.87).
* at 1:1 the trip sat at 1.05 to 1.15, and the shifted programmed cell kept a third of the window
* drawn as two fingers each (1.75/7 diode, 1.2/7 output), interleaved between dummies
xpd pg pg vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=7 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpm pe pg vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=7 ad=0.696 as=0.696 pd=5.38 ps=5.38
* switched with sae like the data side, so dec holds still while the latch closes.
* left on, the reference current lifted dec by 0.8 v in the 6 ns before precharge and
* the latch sometimes took the new level
xpe dec saeb pe vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge of the decision node to vdda
* a virgin cell then leaves dec where it is, and a programmed one pulls it down by icell - iref
xpre dec preb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpi preb pre vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xni preb pre vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* decision inverter
* long nfet moves the threshold up, so a programmed cell needs less swing on dec
xpd1 decb dec vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd1 decb dec vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output latch, transparent while sae is high
* q holds the decision on its own capacitance, with no feedback. the sequencer samples dout at the
* next rise of pre, 5 to 16 ns after sae falls, and a node with only one stable state cannot be
* thrown to the wrong one while sae switches. a clocked feedback latch here lost its state in the
* whole-circuit runs
xpsi saeb sae vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsi saeb sae vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn decb sae q vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp decb saeb q vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 8 ff of gate, so the switch's charge injection and junction leakage move q little
* before the sample
xhold vssa q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* after done nothing drives q, which would leak to mid-rail within milliseconds and draw
* shoot-through current, so done parks it at vssa. done rises only after the last sample
xparkq q done vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpq qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnq qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output driver
* l=0.25 here and in the precharge inverter, whose pfets are off after done, because at l=0.15
* they leaked 80 na at ff_hot
xpo dout qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.23 as=0.23 pd=2.26 ps=2.26
xno dout qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
