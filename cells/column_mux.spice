.subckt column_mux col0 col1 col2 col3 rd_en sl vbn bl0 bl1 bl2 bl3 blr sl0 sl1 sl2 sl3 slr sin sref vdda vssa

* select inverters
* l=0.25 pfets, because one of them is off after done and leaks fifty times less than at l=0.15
xi0p colb0 col0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0n colb0 col0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p colb1 col1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1n colb1 col1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p colb2 col2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n colb2 col2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p colb3 col3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3n colb3 col3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* data transmission gates
* the sense input sits at 0.60 to 0.71 v, so at a 1.5 v supply and -40 c the nfet alone is
* near threshold and would limit the cell current. the pfet carries it there, with the
* bitline settling some hundreds of mv above sin
xs0n bl0 col0 sin vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0p bl0 colb0 sin vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n bl1 col1 sin vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p bl1 colb1 sin vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n bl2 col2 sin vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p bl2 colb2 sin vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n bl3 col3 sin vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p bl3 colb3 sin vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* parking of the unselected bitlines
* an unselected bitline would charge to vdda through its cell, and on selection its charge would
* land on sin at the start of precharge. a transmission gate on the inverted select holds it on
* the park node instead, near the level that it will be read at
xp0n bl0 colb0 park vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0p bl0 col0 park vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1n bl1 colb1 park vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1p bl1 col1 park vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2n bl2 colb2 park vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2p bl2 col2 park vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3n bl3 colb3 park vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3p bl3 col3 park vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* park level
* the parked cells have no selectline, so a quarter of the timing bias holds the park instead. the
* diode runs at about the sense diode's current density at the reference current, so the park sits
* near sref. parking on sref itself loaded the reference input, which then started too slowly for
* the first read after rd_en at sf_cold. vbn is off after done, so the park costs nothing in standby
xparkbias parkg vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xparkmirror_d parkg parkg vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkmirror park parkg vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark park park vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* selectline of each data column, on only while the column is read
* with a shared selectline the three unselected cells of the row conducted into the park for the
* whole load, three times the read current. the pfet passes the read, w=4 keeps its drop to about
* 2 mv at 3 ua, small beside the access device's. l=0.25 because three of them are off during the
* load. the nfet lets the selected column follow sl down after done
xq0p sl colb0 sl0 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq0n sl col0 sl0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr0 sl0 colb0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1p sl colb1 sl1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq1n sl col1 sl1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1 sl1 colb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2p sl colb2 sl2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq2n sl col2 sl2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2 sl2 colb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq3p sl colb3 sl3 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq3n sl col3 sl3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3 sl3 colb3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference twins, always on
* same devices as a data column's gates, so both sense inputs see the same drops and junctions
xsrn blr vdda sref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrp blr vssa sref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqrp sl vssa slr vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqrn sl vdda slr vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense inputs parked at vssa while rd_en is low
* left alone after done they decayed over tens of us, and the reference input kept the pfet mirror
* of the sense amplifier drawing current from vdda. l=1 keeps their leakage into the inputs during a
* read to a fraction of a percent at ff_hot, and it is the same on both inputs
xidle_p idle rd_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidle_n idle rd_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparksin sin idle vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparksref sref idle vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
* sense input runs about 40 um from the mux to the sense amplifier at 0.1 ff/um
cwsin sin vssa 4f
cwsref sref vssa 4f
cwpark park vssa 4f
.ends
