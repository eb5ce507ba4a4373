.subckt timing_unit reset done pre sae clk vbn vdda vssa

* bias
* every logic pfet has l=0.25, because an off pfet at l=0.15 leaks about fifty times as much at ff and 105 c
* done opens the resistor at its top and grounds vbn
xbias_switch rtop done vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ten segments of 66 um set 0.25 ua at tt, so the period of the drawn cell comes out near 0.6 us
xres0 rtop r1 vssa sky130_fd_pr__res_xhigh_po_0p35 l=66
xres1 r1 r2 vssa sky130_fd_pr__res_xhigh_po_0p35 l=66
xres2 r2 r3 vssa sky130_fd_pr__res_xhigh_po_0p35 l=66
xres3 r3 r4 vssa sky130_fd_pr__res_xhigh_po_0p35 l=66
xres4 r4 r5 vssa sky130_fd_pr__res_xhigh_po_0p35 l=66
xres5 r5 r6 vssa sky130_fd_pr__res_xhigh_po_0p35 l=66
xres6 r6 r7 vssa sky130_fd_pr__res_xhigh_po_0p35 l=66
xres7 r7 r8 vssa sky130_fd_pr__res_xhigh_po_0p35 l=66
xres8 r8 r9 vssa sky130_fd_pr__res_xhigh_po_0p35 l=66
xres9 r9 vbn vssa sky130_fd_pr__res_xhigh_po_0p35 l=66
* l=2 as in the stage sources and the restoring nfets, so all of them track the same threshold
xbias_diode vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_park vbn done vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 0.2 pf of gate holds vbn within 10 mv while the stage sources switch
xbias_decap vssa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch, q high in evaluate
* weak pfets at l=0.5, so the reset and set nfets at twice their width flip the latch at every corner
xlatch_qp q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_qn q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_qbp qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_qbn qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_latch q reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfeedback_latch q f1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset_latch qb f2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* first stage input, x1 = q
* the nfet at l=4 lets x1 fall over a few ns, so the snap pulls out1 to ground before the stage switch opens
* and f1 always starts from the same level
xin1_p x1 qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin1_n x1 qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage, runs in evaluate
* l=8 recharges out1 slowly once the latch is reset, so f1 lasts tens of ns
xup1 out1 x1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch1 out1 x1 source1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.7 of the diode current
xsource1 source1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
* timing capacitance, with the restoring gates and the drawn wiring it sets about 0.3 us of each phase at tt
xcap1 vssa out1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bypasses the source once f1 rises, so out1 does not stall at the restoring threshold
xsnap1 source1 f1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage restore, reset pulse f1 = not out1
* nfet of the diode's length and a weak pfet put the threshold near vbn, so the delay depends less on supply
xrestore1_p f1 out1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrestore1_n f1 out1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage input, x2 = not (q or reset or done)
* three pfets in series, each at twice the width, done next to x2 so that the stack sits at vdda once stopped
* the nfet on x1 at l=4 for the same reason as in the first stage input
xin2_pa in2_a x1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2_pb in2_b reset in2_a vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2_pc x2 done in2_b vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2_na x2 x1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin2_nb x2 reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin2_nc x2 done vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, runs in precharge, the same as the first
xup2 out2 x2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch2 out2 x2 source2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource2 source2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcap2 vssa out2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnap2 source2 f2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage restore, set pulse f2 = not out2
xrestore2_p f2 out2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrestore2_n f2 out2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* non-overlap, each phase waits for the other output to fall
* it reads only the latch and the outputs, so a set or reset pulse that ends early cannot make a second edge
* series pfets at l=8 set the gap, at least 12 ns at every corner
xpre_pa pre_a x1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_pb pre_i sae pre_a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_na pre_i x1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_nb pre_i sae vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsae_pa sae_a qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsae_pb sae_i pre sae_a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsae_na sae_i qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsae_nb sae_i pre vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
* pre and sae drive the sense amplifier and its wires, so their pfets are doubled
xpreb_p preb pre_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpreb_n preb pre_i vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_p pre preb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_n pre preb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaeb_p saeb sae_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaeb_n saeb sae_i vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsae_p sae saeb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsae_n sae saeb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkb_p clkb pre_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkb_n clkb pre_i vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_p clk clkb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_n clk clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends timing_unit
