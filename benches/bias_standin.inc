* the timing unit held in reset, supplying only vbn: the closed top switch, the ten resistor segments,
* the diode, the decoupling gate, the gates of both stage sources and the open park device, with 14 ff
* for the extracted wiring of vbn
xbias_switch rtop 0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_res0 rtop bias1 0 sky130_fd_pr__res_xhigh_po_0p35 l=66
xbias_res1 bias1 bias2 0 sky130_fd_pr__res_xhigh_po_0p35 l=66
xbias_res2 bias2 bias3 0 sky130_fd_pr__res_xhigh_po_0p35 l=66
xbias_res3 bias3 bias4 0 sky130_fd_pr__res_xhigh_po_0p35 l=66
xbias_res4 bias4 bias5 0 sky130_fd_pr__res_xhigh_po_0p35 l=66
xbias_res5 bias5 bias6 0 sky130_fd_pr__res_xhigh_po_0p35 l=66
xbias_res6 bias6 bias7 0 sky130_fd_pr__res_xhigh_po_0p35 l=66
xbias_res7 bias7 bias8 0 sky130_fd_pr__res_xhigh_po_0p35 l=66
xbias_res8 bias8 bias9 0 sky130_fd_pr__res_xhigh_po_0p35 l=66
xbias_res9 bias9 vbn 0 sky130_fd_pr__res_xhigh_po_0p35 l=66
xbias_diode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_decap 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_source1 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbias_source2 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbias_park vbn 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cvbn vbn 0 14f
