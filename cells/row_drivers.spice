.subckt row_driver row wl wlx vdda vssa
xinv_p selb row vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n selb row vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the wordline swings between vdda and wlr, 0.6 to 1.1 v, where neither device alone conducts at every corner.
* lvt, because at 1.5 v, 105 c and slow process a regular nfet with its source near 0.6 v hardly conducts, and
* the selected wordline then reached wlc too late to settle within the shortest precharge. a deselected row
* holds its gate 0.6 v or more below wlx, so the lower threshold adds no leakage
xpass_n wl row wlx vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=0.25, because fifteen deselected rows leak through this device into wlx
xpass_p wl selb wlx vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* on deselection the pull-up meets the pass gate's pfet for one inverter delay, and that charge
* lands on wlx, which is then cut off from wlr. l=0.25, because the selected row's pull-up leaks
* into wlr, and at ff_hot with l=0.15 that moved wlr by 1 mV each time wlx changed rails
xpullup wl row vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends row_driver

.subckt row_drivers row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 rd_en pre sae vbn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sl vdda vssa

* read enable
xenp rd_enb rd_en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn rd_enb rd_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* selectline switch, parked at vssa while rd_en is low
* w=32 holds the drop near 1 mv with five cells reading, as in the wordline bench, and the macro reads
* two at a time. l=0.25, because at l=0.15 this device alone leaked 1.8 ua after done at ff_hot
xslp sl rd_enb vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsln sl rd_enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias detector
* pk is high while rd_en is low and vbn is off, which parks both rails at vssa with their diodes cut off.
* four always-on l=20 pull-ups in series keep the mirror ahead by a wide ratio at fs, 1.98 v, -40 c with
* the resistor high, where two of them against a 3 ib mirror left only 1.2. the mirror need not match,
* so it is shorter than the bias diode and loads the start of vbn less. a small switch on rd_en stands
* between the long devices and pk, because with their own gates on rd_en they kicked pk high and parked
* both rails as rd_en rose, and an nfet on rd_en holds pk low during the load
xdetp pk rd_en pu1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetr1 pu1 vssa pu2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetr2 pu2 vssa pu3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetr3 pu3 vssa pu4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetr4 pu4 vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetn pk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdete pk rd_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read-level rail wlr = vdda - v_r
* six diodes of the floating-gate device's length on three bias copies. the dumps land on wlc, so
* 1 pf of mim is enough. with 0.5 pf the few mv that wlc has left at ff, 105 c and a 1.5 v supply
* stepped wlr by more than 1 mv, and with 1.5 pf the rail's slow diodes took too long to settle it
xcut ds pk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode0 wlr wlr ds vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode1 wlr wlr ds vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode2 wlr wlr ds vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode3 wlr wlr ds vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode4 wlr wlr ds vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode5 wlr wlr ds vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink0 wlr vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1 wlr vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 wlr vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark wlr pk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcwlr wlr vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* coarse rail wlc, a copy of wlr that takes a falling wordline's charge
* diodes and sinks at the density of the wlr ones, so wlc rests at wlr. during the coarse phase the
* sink gates float on a mim from wlc, so a dumped wordline lifts them with it and the sinks pull
* wlc back down as a diode would, hard at first and to within a few mv of its rest level. in every
* other phase the gates are refreshed from vbn
* the diodes have a cut switch of their own, at the density of the wlr one. on a shared one the
* dump cut off the wlc diodes, the drop across the switch fell and wlr rose by up to 1 mv
xcutc dsc pk vdda vdda sky130_fd_pr__pfet_01v8 w=1.34 l=0.25 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xdiodec0 wlc wlc dsc vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodec1 wlc wlc dsc vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodec2 wlc wlc dsc vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodec3 wlc wlc dsc vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkc0 wlc sinkg vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkc1 wlc sinkg vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick wlc sinkg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* lvt, because at 1.5 v and -40 c a regular nfet with its gate at vdda hardly passes vbn
xrefresh sinkg coarseb vbs vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkc wlc pk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the gates and the mim reach vbn through a long device, so they neither load its start nor pass a
* refresh step to the wlr sinks. l=20 made the sink gates settle too late after the start at ss_cold
xisolate_s vbn vdda vbs vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase of the shared wordline node wlx
* wlx is on wlc during precharge and on wlr during evaluate, and never on both. each switch closes
* only once the other has opened and a slow stage after it has switched, so the rails are never
* joined through wlx. the fine switch closes after pre falls and opens as soon as evaluate ends,
* a non-overlap gap of the timing unit before pre rises, so a row that changes with pre's edge
* finds wlr already cut off. with sae held low it opens from pre alone, one gate after pre rises.
* with rd_en low both switches are open and wlx is held at vdda
xpreb_p preb pre vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpreb_n preb pre vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* evaluated, set by sae and cleared by pre
xevaluated_pa evaluated_a pre vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xevaluated_pb evaluated evaluatedb evaluated_a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xevaluated_na evaluated pre vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xevaluated_nb evaluated evaluatedb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xevaluatedb_pa evaluatedb_a sae vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xevaluatedb_pb evaluatedb evaluated evaluatedb_a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xevaluatedb_na evaluatedb sae vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xevaluatedb_nb evaluatedb evaluated vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fineb = not (preb and rd_en and coarse_open and (evaluatedb or sae))
xfineb_pa fineb preb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfineb_pb fineb rd_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfineb_pc fineb coarse_open vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfineb_pd fineb_d evaluatedb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfineb_pe fineb sae fineb_d vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfineb_na fineb preb fineb_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfineb_nb fineb_a rd_en fineb_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfineb_nc fineb_b coarse_open fineb_c vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfineb_nd fineb_c evaluatedb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfineb_ne fineb_c sae vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fine = not (pre or fineb)
xfine_pa fine_a pre vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine_pb fine fineb fine_a vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine_na fine pre vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfine_nb fine fineb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* coarseb = not (pre and rd_en and fine_open)
xcoarseb_pa coarseb pre vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarseb_pb coarseb rd_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarseb_pc coarseb fine_open vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarseb_na coarseb fine_open coarseb_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarseb_nb coarseb_a rd_en coarseb_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarseb_nc coarseb_b pre vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse_p coarse coarseb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcoarse_n coarse coarseb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* open state of each switch, its pfet gate through a slow inverter and a fast one
* the slow inverter charges a mos load through l=4 devices, which sets the gap between the switches
xfine_slow_p fine_late fineb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine_slow_n fine_late fineb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine_load vssa fine_late vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine_open_p fine_open fine_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine_open_n fine_open fine_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse_slow_p coarse_late coarseb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse_slow_n coarse_late coarseb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse_load vssa coarse_late vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcoarse_open_p coarse_open coarse_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcoarse_open_n coarse_open coarse_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switches of wlx, l=0.25 pfets because after done they hold off vdda against the parked rails
* the coarse nfet is lvt for the same reason as the rows' pass nfets
xtoc_n wlx coarse wlc vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtoc_p wlx coarseb wlc vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the fine switch carries only what the coarse rail left, so it is small and injects little into wlr
xtor_n wlx fine wlr vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtor_p wlx fineb wlr vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkx wlx rd_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rows
xrow0 row0 wl0 wlx vdda vssa row_driver
xrow1 row1 wl1 wlx vdda vssa row_driver
xrow2 row2 wl2 wlx vdda vssa row_driver
xrow3 row3 wl3 wlx vdda vssa row_driver
xrow4 row4 wl4 wlx vdda vssa row_driver
xrow5 row5 wl5 wlx vdda vssa row_driver
xrow6 row6 wl6 wlx vdda vssa row_driver
xrow7 row7 wl7 wlx vdda vssa row_driver
xrow8 row8 wl8 wlx vdda vssa row_driver
xrow9 row9 wl9 wlx vdda vssa row_driver
xrow10 row10 wl10 wlx vdda vssa row_driver
xrow11 row11 wl11 wlx vdda vssa row_driver
xrow12 row12 wl12 wlx vdda vssa row_driver
xrow13 row13 wl13 wlx vdda vssa row_driver
xrow14 row14 wl14 wlx vdda vssa row_driver
xrow15 row15 wl15 wlx vdda vssa row_driver

* wire loads
* wlr, wlc, wlx and rd_en each run the 130 um height of the driver column in met1 (0.15 ff/um)
cwlr wlr vssa 20f
cwlc wlc vssa 20f
cwlx wlx vssa 20f
crd_en rd_en vssa 20f
.ends
