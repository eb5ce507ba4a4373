cell read currents against the reference cell, on the sense-input diodes

.include $ROOT/cells/row_drivers.spice
.include $ROOT/cells/otp_column.spice
.include $ROOT/tests/cases/stored_state.inc

vdda vdda 0 {vdd}

* timing-unit bias stand-in, with the resistor and diode of the timing unit
xbias_res0 vdda bias1 0 sky130_fd_pr__res_xhigh_po_0p35 l=66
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
cvbn vbn 0 5f

* read enable and rows through kit buffers, 5 ns edges through 1 kohm
* rows 0 to 3 are read in turn, 0.6 us each, then no row is selected for 0.6 us
.param t0=0.3u tr=0.6u
ven ensource 0 pwl(0 0 {t0} 0 {t0 + 5n} {vdd})
ren ensource enin 1k
xbuf_en enin 0 0 vdda vdda rd_en sky130_fd_sc_hd__buf_2
vrow0 rowsource0 0 pwl(0 {vdd} {t0 + tr} {vdd} {t0 + tr + 5n} 0)
rrow0 rowsource0 rowin0 1k
xbuf_row0 rowin0 0 0 vdda vdda row0 sky130_fd_sc_hd__buf_2
vrow1 rowsource1 0 pwl(0 0 {t0 + 1*tr} 0 {t0 + 1*tr + 5n} {vdd} {t0 + 2*tr} {vdd} {t0 + 2*tr + 5n} 0)
rrow1 rowsource1 rowin1 1k
xbuf_row1 rowin1 0 0 vdda vdda row1 sky130_fd_sc_hd__buf_2
vrow2 rowsource2 0 pwl(0 0 {t0 + 2*tr} 0 {t0 + 2*tr + 5n} {vdd} {t0 + 3*tr} {vdd} {t0 + 3*tr + 5n} 0)
rrow2 rowsource2 rowin2 1k
xbuf_row2 rowin2 0 0 vdda vdda row2 sky130_fd_sc_hd__buf_2
vrow3 rowsource3 0 pwl(0 0 {t0 + 3*tr} 0 {t0 + 3*tr + 5n} {vdd} {t0 + 4*tr} {vdd} {t0 + 4*tr + 5n} 0)
rrow3 rowsource3 rowin3 1k
xbuf_row3 rowin3 0 0 vdda vdda row3 sky130_fd_sc_hd__buf_2
vrow4 rowsource4 0 0
rrow4 rowsource4 rowin4 1k
xbuf_row4 rowin4 0 0 vdda vdda row4 sky130_fd_sc_hd__buf_2
vrow5 rowsource5 0 0
rrow5 rowsource5 rowin5 1k
xbuf_row5 rowin5 0 0 vdda vdda row5 sky130_fd_sc_hd__buf_2
vrow6 rowsource6 0 0
rrow6 rowsource6 rowin6 1k
xbuf_row6 rowin6 0 0 vdda vdda row6 sky130_fd_sc_hd__buf_2
vrow7 rowsource7 0 0
rrow7 rowsource7 rowin7 1k
xbuf_row7 rowin7 0 0 vdda vdda row7 sky130_fd_sc_hd__buf_2
vrow8 rowsource8 0 0
rrow8 rowsource8 rowin8 1k
xbuf_row8 rowin8 0 0 vdda vdda row8 sky130_fd_sc_hd__buf_2
vrow9 rowsource9 0 0
rrow9 rowsource9 rowin9 1k
xbuf_row9 rowin9 0 0 vdda vdda row9 sky130_fd_sc_hd__buf_2
vrow10 rowsource10 0 0
rrow10 rowsource10 rowin10 1k
xbuf_row10 rowin10 0 0 vdda vdda row10 sky130_fd_sc_hd__buf_2
vrow11 rowsource11 0 0
rrow11 rowsource11 rowin11 1k
xbuf_row11 rowin11 0 0 vdda vdda row11 sky130_fd_sc_hd__buf_2
vrow12 rowsource12 0 0
rrow12 rowsource12 rowin12 1k
xbuf_row12 rowin12 0 0 vdda vdda row12 sky130_fd_sc_hd__buf_2
vrow13 rowsource13 0 0
rrow13 rowsource13 rowin13 1k
xbuf_row13 rowin13 0 0 vdda vdda row13 sky130_fd_sc_hd__buf_2
vrow14 rowsource14 0 0
rrow14 rowsource14 rowin14 1k
xbuf_row14 rowin14 0 0 vdda vdda row14 sky130_fd_sc_hd__buf_2
vrow15 rowsource15 0 0
rrow15 rowsource15 rowin15 1k
xbuf_row15 rowin15 0 0 vdda vdda row15 sky130_fd_sc_hd__buf_2

* precharge as the timing unit gives it, high through the reset and rising with each row change
vpre presource 0 pulse({vdd} 0 {t0 + 125n} 2n 2n {tr - 129n} {tr})
rpre presource pre 1k
cpre pre 0 20f

* sae held low, so the fine switch of the row drivers follows pre alone
xrow row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 rd_en pre 0 vbn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sl vdda 0 row_drivers

* data column, reference column and a column that measures leakage, each on a sense-input diode
xdata bl_data sl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 otp_column
vsense_data bl_data sense_data 0
xdiode_data sense_data sense_data 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref bl_ref sl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 otp_column
vsense_ref bl_ref sense_ref 0
xdiode_ref sense_ref sense_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleak bl_leak sl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 otp_column
vsense_leak bl_leak sense_leak 0
xdiode_leak sense_leak sense_leak 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stored state
* data rows 0 to 3 hold programmed, virgin and both shifted cells, the rest virgin cells
* the leakage column is programmed throughout
.ic v(xdata.fg0)={vdd + fg_prog}
.ic v(xdata.fg1)={vdd + fg_virgin}
.ic v(xdata.fg2)={vdd + fg_prog_shift}
.ic v(xdata.fg3)={vdd + fg_virgin_shift}
.ic v(xdata.fg4)={vdd + fg_virgin}
.ic v(xdata.fg5)={vdd + fg_virgin}
.ic v(xdata.fg6)={vdd + fg_virgin}
.ic v(xdata.fg7)={vdd + fg_virgin}
.ic v(xdata.fg8)={vdd + fg_virgin}
.ic v(xdata.fg9)={vdd + fg_virgin}
.ic v(xdata.fg10)={vdd + fg_virgin}
.ic v(xdata.fg11)={vdd + fg_virgin}
.ic v(xdata.fg12)={vdd + fg_virgin}
.ic v(xdata.fg13)={vdd + fg_virgin}
.ic v(xdata.fg14)={vdd + fg_virgin}
.ic v(xdata.fg15)={vdd + fg_virgin}
.ic v(xref.fg0)={vdd + fg_ref}
.ic v(xref.fg1)={vdd + fg_ref}
.ic v(xref.fg2)={vdd + fg_ref}
.ic v(xref.fg3)={vdd + fg_ref}
.ic v(xref.fg4)={vdd + fg_ref}
.ic v(xref.fg5)={vdd + fg_ref}
.ic v(xref.fg6)={vdd + fg_ref}
.ic v(xref.fg7)={vdd + fg_ref}
.ic v(xref.fg8)={vdd + fg_ref}
.ic v(xref.fg9)={vdd + fg_ref}
.ic v(xref.fg10)={vdd + fg_ref}
.ic v(xref.fg11)={vdd + fg_ref}
.ic v(xref.fg12)={vdd + fg_ref}
.ic v(xref.fg13)={vdd + fg_ref}
.ic v(xref.fg14)={vdd + fg_ref}
.ic v(xref.fg15)={vdd + fg_ref}
.ic v(xleak.fg0)={vdd + fg_prog}
.ic v(xleak.fg1)={vdd + fg_prog}
.ic v(xleak.fg2)={vdd + fg_prog}
.ic v(xleak.fg3)={vdd + fg_prog}
.ic v(xleak.fg4)={vdd + fg_prog}
.ic v(xleak.fg5)={vdd + fg_prog}
.ic v(xleak.fg6)={vdd + fg_prog}
.ic v(xleak.fg7)={vdd + fg_prog}
.ic v(xleak.fg8)={vdd + fg_prog}
.ic v(xleak.fg9)={vdd + fg_prog}
.ic v(xleak.fg10)={vdd + fg_prog}
.ic v(xleak.fg11)={vdd + fg_prog}
.ic v(xleak.fg12)={vdd + fg_prog}
.ic v(xleak.fg13)={vdd + fg_prog}
.ic v(xleak.fg14)={vdd + fg_prog}
.ic v(xleak.fg15)={vdd + fg_prog}

.control
save i(vsense_data) i(vsense_ref) i(vsense_leak) v(xdata.fg0) v(xdata.fg1) v(xdata.fg2) v(xdata.fg3) v(xref.fg0)
+ v(xrow.wlr) v(vdda) v(sl)
tran 2n 3.3u

* averages over the last 100 ns of each row
let from = 0.79u
let to = 0.89u
meas tran data_prog avg i(vsense_data) from=$&from to=$&to
meas tran gate_prog avg v(xdata.fg0) from=$&from to=$&to
meas tran gate_ref avg v(xref.fg0) from=$&from to=$&to
meas tran wlr_read avg v(xrow.wlr) from=$&from to=$&to
meas tran sl_read avg v(sl) from=$&from to=$&to
meas tran ref_prog avg i(vsense_ref) from=$&from to=$&to
meas tran leak_prog avg i(vsense_leak) from=$&from to=$&to
let from = 1.39u
let to = 1.49u
meas tran data_virgin avg i(vsense_data) from=$&from to=$&to
meas tran gate_virgin avg v(xdata.fg1) from=$&from to=$&to
meas tran ref_virgin avg i(vsense_ref) from=$&from to=$&to
meas tran leak_virgin avg i(vsense_leak) from=$&from to=$&to
let from = 1.99u
let to = 2.09u
meas tran data_prog_shift avg i(vsense_data) from=$&from to=$&to
meas tran gate_prog_shift avg v(xdata.fg2) from=$&from to=$&to
meas tran ref_prog_shift avg i(vsense_ref) from=$&from to=$&to
meas tran leak_prog_shift avg i(vsense_leak) from=$&from to=$&to
let from = 2.59u
let to = 2.69u
meas tran data_virgin_shift avg i(vsense_data) from=$&from to=$&to
meas tran gate_virgin_shift avg v(xdata.fg3) from=$&from to=$&to
meas tran ref_virgin_shift avg i(vsense_ref) from=$&from to=$&to
meas tran leak_virgin_shift avg i(vsense_leak) from=$&from to=$&to
let from = 3.19u
let to = 3.29u
meas tran data_idle avg i(vsense_data) from=$&from to=$&to
meas tran ref_idle avg i(vsense_ref) from=$&from to=$&to
meas tran leak_idle avg i(vsense_leak) from=$&from to=$&to

let iprog_ua = data_prog*1e6
let ivirgin_ua = data_virgin*1e6
let iref_ua = ref_prog*1e6
let ratio = data_prog/data_virgin
let iprog_shift_ua = data_prog_shift*1e6
let ivirgin_shift_ua = data_virgin_shift*1e6
print iprog_ua ivirgin_ua iref_ua ratio iprog_shift_ua ivirgin_shift_ua

* gate-referred margin
* the floating gates are compared while they are read, because the coupling to the inverted
* channel shrinks a stored offset by about 0.6 before it reaches the gate
let margin_above = (gate_ref - gate_prog_shift)*1000
let margin_below = (gate_virgin_shift - gate_ref)*1000
let margin_mv = margin_above
if margin_below lt margin_above
  let margin_mv = margin_below
end
print margin_above margin_below margin_mv

* read gate levels for the real-number model's current law
let vdda_read = v(vdda)[0]
print gate_prog gate_virgin gate_ref gate_prog_shift gate_virgin_shift wlr_read vdda_read sl_read

* leakage of 15 programmed unselected cells against the smaller cell-to-reference difference
* the last window has every row idle, so the column leaks through 16 cells
let above = data_prog_shift - ref_prog
let below = ref_prog - data_virgin_shift
let closest = above
if below lt above
  let closest = below
end
let leak_pct = 1e6
if closest gt 0
  let leak_pct = leak_idle*15/16/closest*100
end
print leak_pct
.endc
.end
