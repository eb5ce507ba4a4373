row drivers switching rows under five columns of wordline load

.include $ROOT/tests/cases/stored_state.inc
.include $ROOT/tests/cases/word_pattern.inc
.param word=0

* the rails start parked at vssa, as done leaves them, and the bias starts at tb. read enable and
* the first row follow after exactly the minimum reset, then a row change every four bits. the
* measures below repeat these times, so change both together
* the precharge tpre, the derated precharge tpre_d and the derated gap tgap come from the first
* pass (benches/wordline.py)
.param tb=0.3u treset_min=3u bit=0.6u edge=5n tlag=0
.param ten={tb + treset_min} trow={4*bit}

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vbias vbias 0 {vdd}

* timing-unit bias stand-in, with the resistor, diode and park switches of the timing unit
* on its own supply, so that i(vdda) holds the row drivers and the array alone
vdone donesource 0 pwl(0 {vdd} {tb} {vdd} {tb + 5n} 0)
rdone donesource done 1k
xbias_switch biastop done vbias vbias sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_res0 biastop bias1 0 sky130_fd_pr__res_xhigh_po_0p35 l=66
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
xbias_park vbn done 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_decap 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvbn vbn 0 5f
.ic v(vbn)=0 v(xmacro.xrow.wlr)=0 v(xmacro.xrow.wlc)=0

* precharge in every bit, high through the reset, and evaluate between the derated gaps tgap
* pre and every row come through the same kit buffer from sources that switch together (tlag = 0),
* so a new row reaches the row drivers with pre's rising edge (row_lag_ns), the earliest row that
* the sequencer's minimum output delay allows. the load bench's rows follow pre by 1 to 2 ns
* (select_lag_ns)
vpre presource 0 pulse({vdd} 0 {ten + tpre} {edge} {edge} {bit - tpre - edge} {bit})
rpre presource prein 1k
xbuf_pre prein 0 0 vdda vdda pre sky130_fd_sc_hd__buf_2
cpre pre 0 20f
vsae saesource 0 pulse(0 {vdd} {ten + tpre + tgap} {edge} {edge} {bit - tpre - 2*tgap - edge} {bit})
rsae saesource saein 1k
xbuf_sae saein 0 0 vdda vdda sae sky130_fd_sc_hd__buf_2
csae sae 0 20f

* read enable and rows 0 to 3 in turn, through kit buffers on vccd
ven ensource 0 pwl(0 0 {ten} 0 {ten + edge} {vccd})
ren ensource enin 1k
xbuf_en enin 0 0 vccd vccd rd_en sky130_fd_sc_hd__buf_2
vrow0 rowsource0 0 pwl(0 0 {ten} 0 {ten + edge} {vccd} {ten + trow + tlag} {vccd} {ten + trow + tlag + edge} 0)
rrow0 rowsource0 rowin0 1k
xbuf_row0 rowin0 0 0 vccd vccd row0 sky130_fd_sc_hd__buf_2
vrow1 rowsource1 0 pwl(0 0 {ten + 1*trow + tlag} 0 {ten + 1*trow + tlag + edge} {vccd} {ten + 2*trow + tlag} {vccd} {ten + 2*trow + tlag + edge} 0)
rrow1 rowsource1 rowin1 1k
xbuf_row1 rowin1 0 0 vccd vccd row1 sky130_fd_sc_hd__buf_2
vrow2 rowsource2 0 pwl(0 0 {ten + 2*trow + tlag} 0 {ten + 2*trow + tlag + edge} {vccd} {ten + 3*trow + tlag} {vccd} {ten + 3*trow + tlag + edge} 0)
rrow2 rowsource2 rowin2 1k
xbuf_row2 rowin2 0 0 vccd vccd row2 sky130_fd_sc_hd__buf_2
vrow3 rowsource3 0 pwl(0 0 {ten + 3*trow + tlag} 0 {ten + 3*trow + tlag + edge} {vccd} {ten + 4*trow + tlag} {vccd} {ten + 4*trow + tlag + edge} 0)
rrow3 rowsource3 rowin3 1k
xbuf_row3 rowin3 0 0 vccd vccd row3 sky130_fd_sc_hd__buf_2
vrow4 rowsource4 0 0
rrow4 rowsource4 rowin4 1k
xbuf_row4 rowin4 0 0 vccd vccd row4 sky130_fd_sc_hd__buf_2
vrow5 rowsource5 0 0
rrow5 rowsource5 rowin5 1k
xbuf_row5 rowin5 0 0 vccd vccd row5 sky130_fd_sc_hd__buf_2
vrow6 rowsource6 0 0
rrow6 rowsource6 rowin6 1k
xbuf_row6 rowin6 0 0 vccd vccd row6 sky130_fd_sc_hd__buf_2
vrow7 rowsource7 0 0
rrow7 rowsource7 rowin7 1k
xbuf_row7 rowin7 0 0 vccd vccd row7 sky130_fd_sc_hd__buf_2
vrow8 rowsource8 0 0
rrow8 rowsource8 rowin8 1k
xbuf_row8 rowin8 0 0 vccd vccd row8 sky130_fd_sc_hd__buf_2
vrow9 rowsource9 0 0
rrow9 rowsource9 rowin9 1k
xbuf_row9 rowin9 0 0 vccd vccd row9 sky130_fd_sc_hd__buf_2
vrow10 rowsource10 0 0
rrow10 rowsource10 rowin10 1k
xbuf_row10 rowin10 0 0 vccd vccd row10 sky130_fd_sc_hd__buf_2
vrow11 rowsource11 0 0
rrow11 rowsource11 rowin11 1k
xbuf_row11 rowin11 0 0 vccd vccd row11 sky130_fd_sc_hd__buf_2
vrow12 rowsource12 0 0
rrow12 rowsource12 rowin12 1k
xbuf_row12 rowin12 0 0 vccd vccd row12 sky130_fd_sc_hd__buf_2
vrow13 rowsource13 0 0
rrow13 rowsource13 rowin13 1k
xbuf_row13 rowin13 0 0 vccd vccd row13 sky130_fd_sc_hd__buf_2
vrow14 rowsource14 0 0
rrow14 rowsource14 rowin14 1k
xbuf_row14 rowin14 0 0 vccd vccd row14 sky130_fd_sc_hd__buf_2
vrow15 rowsource15 0 0
rrow15 rowsource15 rowin15 1k
xbuf_row15 rowin15 0 0 vccd vccd row15 sky130_fd_sc_hd__buf_2

* row drivers with the four data columns and the reference column, bitlines on sense-input diodes.
* every column sits on the shared selectline, where the macro switches on only the read one, so each
* row change here moves the channel charge of five read cells instead of two
.subckt wordline_load row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 rd_en pre sae vbn vdda vssa
xrow row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 rd_en pre sae vbn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sl vdda vssa row_drivers
xcol0 bl0 sl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vssa otp_column
xsense0 bl0 bl0 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcol1 bl1 sl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vssa otp_column
xsense1 bl1 bl1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcol2 bl2 sl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vssa otp_column
xsense2 bl2 bl2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcol3 bl3 sl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vssa otp_column
xsense3 bl3 bl3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcolr blr sl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vssa otp_column
xsenser blr blr vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
xmacro row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 rd_en pre sae vbn vdda 0 wordline_load

.control
save v(vdda) v(vccd) i(vdda) v(vbn) v(xmacro.xrow.wlr) v(xmacro.xrow.wlc) v(xmacro.wl1) v(xmacro.sl)
+ v(pre) v(row1) v(xmacro.xrow.fineb) v(xmacro.xrow.coarseb) v(xmacro.xrow.coarse)
tran 10n 13.3u
let vd = v(vdda)[0]
let wlr = v(xmacro.xrow.wlr)
let t_enable = 3.3u
let t_row = 2.4u

* read level, selectline drop during the read and the rail current while rd_en is low
let from = t_enable + 2*t_row - 0.5u
let to = t_enable + 2*t_row - 0.1u
meas tran wlr_read avg v(xmacro.xrow.wlr) from=$&from to=$&to
meas tran wlc_read avg v(xmacro.xrow.wlc) from=$&from to=$&to
meas tran sl_read avg v(xmacro.sl) from=$&from to=$&to
let from = t_enable - 0.3u
let to = t_enable - 0.1u
meas tran rail avg i(vdda) from=$&from to=$&to
let vr_v = vd - wlr_read
let sl_drop_mv = (vd - sl_read)*1000
let wlc_offset_mv = (wlc_read - wlr_read)*1000
let rail_ua = -rail*1e6
print vr_v sl_drop_mv wlc_offset_mv rail_ua

* start of both rails from their park at vssa
* from vbn leaving 0 until wlr stays within 5 mv of the read level, which it must reach before rd_en,
* and the coarse rail's distance from it when rd_en rises
meas tran biased when v(vbn)=0.01 rise=1
let outside = (abs(wlr - wlr_read) gt 0.005) or (time gt t_enable)
meas tran started when outside=0.5 fall=last
let wlr_start_us = (started - biased)*1e6
let at = t_enable - 10n
meas tran wlr_enable find v(xmacro.xrow.wlr) at=$&at
meas tran wlc_enable find v(xmacro.xrow.wlc) at=$&at
let wlc_enable_mv = (wlc_enable - wlr_enable)*1000
print wlr_start_us wlc_enable_mv

* wordline 1 edges, 10 to 90 percent between vdda and its read level
let select = t_enable + t_row
let deselect = t_enable + 2*t_row
let swing = vd - wlr_read
let upper = vd - 0.1*swing
let lower = wlr_read + 0.1*swing
meas tran fall_start when v(xmacro.wl1)=upper fall=1 td=$&select
meas tran fall_end when v(xmacro.wl1)=lower fall=1 td=$&select
meas tran rise_start when v(xmacro.wl1)=lower rise=1 td=$&deselect
meas tran rise_end when v(xmacro.wl1)=upper rise=1 td=$&deselect
let wl_fall_ns = (fall_end - fall_start)*1e9
let wl_rise_ns = (rise_end - rise_start)*1e9
print wl_fall_ns wl_rise_ns

* lag of row 1 behind pre as it is selected, and the time that both switches of wlx are open
* before that rise of pre and after the fall that follows it, each from the last gate of one switch
* to turn off to the first gate of the other to turn on, at half rail
let half = vd/2
let row_half = v(vccd)[0]/2
meas tran pre_rise when v(pre)=$&half rise=1 td=$&select
meas tran row_rise when v(row1)=$&row_half rise=1 td=$&select
let row_lag_ns = (row_rise - pre_rise)*1e9
let before = select - 0.3u
meas tran fine_off when v(xmacro.xrow.fineb)=$&half rise=1 td=$&before
meas tran coarse_on when v(xmacro.xrow.coarseb)=$&half fall=1 td=$&before
meas tran coarse_off when v(xmacro.xrow.coarse)=$&half fall=1 td=$&coarse_on
meas tran fine_on when v(xmacro.xrow.fineb)=$&half fall=1 td=$&coarse_off
let wlx_gap_ns = (coarse_on - fine_off)*1e9
if (fine_on - coarse_off)*1e9 lt wlx_gap_ns
  let wlx_gap_ns = (fine_on - coarse_off)*1e9
end
print row_lag_ns wlx_gap_ns

* rail step and settling at the first row after rd_en and at the three row changes, each against
* wlr at the end of its row. settled means within 1 mv, which holds the floating gates to 0.6 mv at k = 0.55
let wlr_step_mv = 0
let wlr_settle_ns = 0
let change = 0
repeat 4
  let t_change = t_enable + change*t_row
  let t_end = t_change + t_row - 10n
  meas tran settled find v(xmacro.xrow.wlr) at=$&t_end
  meas tran high max v(xmacro.xrow.wlr) from=$&t_change to=$&t_end
  meas tran low min v(xmacro.xrow.wlr) from=$&t_change to=$&t_end
  let step = 1000*(high - settled)
  if settled - low gt high - settled
    let step = 1000*(settled - low)
  end
  if step gt wlr_step_mv
    let wlr_step_mv = step
  end
  let away = (abs(wlr - settled) gt 0.001) and (time gt t_change) and (time lt t_end)
  if step gt 1
    meas tran left when away=0.5 fall=last
    let settle = (left - t_change)*1e9
    if settle gt wlr_settle_ns
      let wlr_settle_ns = settle
    end
  end
  let change = change + 1
end
print wlr_step_mv wlr_settle_ns

* settling against the derated precharge of the same corner
let settle_slack_ns = tpre_d*1e9 - wlr_settle_ns
print settle_slack_ns
.endc
.end
