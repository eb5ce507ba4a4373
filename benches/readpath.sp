readpath, one data column against the reference column, with the phases of its own timing unit
.include $ROOT/tests/cases/stored_state.inc

* the derated phases of the timing unit come from the first pass (benches/readpath.py)
.param ton=0.5u edge=2n
* the array's row and column selects follow the rise of pre by 1 to 2 ns (select_lag_ns of the load
* bench)
.param ts=1.5n

vdda vdda 0 {vdd}

* timing-unit bias stand-in
* the unit is held in reset and only supplies vbn, so its bias branch stands in for it as it sits in
* reset: the closed top switch, the ten resistor segments, the diode, the decoupling gate, the gates of
* both stage sources and the open park device, with 14 ff for the extracted wiring of vbn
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

* sequence, one read a period, with the selects switching ts after pre rises
* cycle  row  column  cell                scored read
* 0      3    data    shifted virgin      first read after rd_en, reference branch from off
* 1      3    next    programmed
* 2      4    next    shifted virgin      row change, sin steps down
* 3      3    next    programmed
* 4      3    data    shifted virgin      column change after three periods parked, sin steps down
* 5      12   next    virgin
* 6      12   data    shifted programmed  column change, sin steps up
* 7      4    data    virgin
* 8      12   data    shifted programmed  row change, sin steps up
* the data column is selected before rd_en, as the sequencer holds its first column through reset,
* so its bitline starts parked with sin. the macro changes rows from column 3 to a parked column 0,
* but here a row change keeps its column, so the bitline and sin carry the last read's level into the
* new row and step the whole way. a bitline's history can only help a programmed cell, so one period
* is enough before it
vrow3 row3_s 0 pwl(0 0 {ton+ts} 0 {ton+ts+edge} {vdd} {ton+ts+2*tper_d} {vdd} {ton+ts+2*tper_d+edge} 0
+ {ton+ts+3*tper_d} 0 {ton+ts+3*tper_d+edge} {vdd} {ton+ts+5*tper_d} {vdd} {ton+ts+5*tper_d+edge} 0)
rrow3 row3_s row3 1k
vrow4 row4_s 0 pwl(0 0 {ton+ts+2*tper_d} 0 {ton+ts+2*tper_d+edge} {vdd} {ton+ts+3*tper_d} {vdd} {ton+ts+3*tper_d+edge} 0
+ {ton+ts+7*tper_d} 0 {ton+ts+7*tper_d+edge} {vdd} {ton+ts+8*tper_d} {vdd} {ton+ts+8*tper_d+edge} 0)
rrow4 row4_s row4 1k
vrow12 row12_s 0 pwl(0 0 {ton+ts+5*tper_d} 0 {ton+ts+5*tper_d+edge} {vdd} {ton+ts+7*tper_d} {vdd} {ton+ts+7*tper_d+edge} 0
+ {ton+ts+8*tper_d} 0 {ton+ts+8*tper_d+edge} {vdd})
rrow12 row12_s row12 1k
vc0 c0_s 0 pwl(0 {vdd} {ton+ts+tper_d} {vdd} {ton+ts+tper_d+edge} 0 {ton+ts+4*tper_d} 0 {ton+ts+4*tper_d+edge} {vdd}
+ {ton+ts+5*tper_d} {vdd} {ton+ts+5*tper_d+edge} 0 {ton+ts+6*tper_d} 0 {ton+ts+6*tper_d+edge} {vdd})
rc0 c0_s c0 1k
vc1 c1_s 0 pwl(0 0 {ton+ts+tper_d} 0 {ton+ts+tper_d+edge} {vdd} {ton+ts+4*tper_d} {vdd} {ton+ts+4*tper_d+edge} 0
+ {ton+ts+5*tper_d} 0 {ton+ts+5*tper_d+edge} {vdd} {ton+ts+6*tper_d} {vdd} {ton+ts+6*tper_d+edge} 0)
rc1 c1_s c1 1k
vpre pre_s 0 pulse(0 {vdd} {ton} {edge} {edge} {tpre_d-edge} {tper_d})
rpre pre_s pre 1k
vsae sae_s 0 pulse(0 {vdd} {ton+tpre_d+tgap_d} {edge} {edge} {tsae_d-edge} {tper_d})
rsae sae_s sae 1k

* the row drivers, with every row but 3, 4 and 12 deselected
* benches/readpath.py merges the thirteen idle rows of the row drivers and of each column into one,
* which holds only while every idle row select is on ground and every idle wordline on wlidle
vrden rden_s 0 pwl(0 0 {ton} 0 {ton+edge} {vdd})
rrden rden_s rden 1k
xrows 0 0 0 row3 row4 0 0 0 0 0 0 0 row12 0 0 0 rden pre sae vbn
+ wlidle wlidle wlidle wl3 wl4 wlidle wlidle wlidle wlidle wlidle wlidle wlidle wl12 wlidle wlidle wlidle sl vdda 0 row_drivers_merged

* the data column, its reference, and a second data column
xdata bl0cell sl0 wlidle wlidle wlidle wl3 wl4 wlidle wlidle wlidle wlidle wlidle wlidle wlidle wl12 wlidle wlidle wlidle vdda 0 otp_column_merged
xref blrcell slr wlidle wlidle wlidle wl3 wl4 wlidle wlidle wlidle wlidle wlidle wlidle wlidle wl12 wlidle wlidle wlidle vdda 0 otp_column_merged
xnext bl1 sl1 wlidle wlidle wlidle wl3 wl4 wlidle wlidle wlidle wlidle wlidle wlidle wlidle wl12 wlidle wlidle wlidle vdda 0 otp_column_merged

vdatacolumn bl0cell bl0 0
vrefcolumn blrcell blr 0

* the two other columns of the mux as one programmed column, never selected, for their load on the
* park and the wordlines
xother blo sl2 wlidle wlidle wlidle wl3 wl4 wlidle wlidle wlidle wlidle wlidle wlidle wlidle wl12 wlidle wlidle wlidle vdda 0 otp_column_merged
xmux c0 c1 0 0 rden sl vbn bl0 bl1 blo blo blr sl0 sl1 sl2 sl3 slr sin sref vdda 0 column_mux
xsense sin sref pre sae 0 dout vdda 0 sense_amp

* stored state: the targets and neighbours of the sequence, and every other data cell programmed so
* that it leaks most. row 0 of each merged column stands for all thirteen idle rows
.ic v(xdata.fg0)={vdd + fg_prog} v(xref.fg0)={vdd + fg_ref} v(xnext.fg0)={vdd + fg_prog}
.ic v(xother.fg0)={vdd + fg_prog}
.ic v(xdata.fg3)={vdd + fg_virgin_shift} v(xref.fg3)={vdd + fg_ref} v(xnext.fg3)={vdd + fg_prog}
.ic v(xother.fg3)={vdd + fg_prog}
.ic v(xdata.fg4)={vdd + fg_virgin} v(xref.fg4)={vdd + fg_ref} v(xnext.fg4)={vdd + fg_virgin_shift}
.ic v(xother.fg4)={vdd + fg_prog}
.ic v(xdata.fg12)={vdd + fg_prog_shift} v(xref.fg12)={vdd + fg_ref} v(xnext.fg12)={vdd + fg_virgin}
.ic v(xother.fg12)={vdd + fg_prog}

.control
save v(vdda) v(sin) v(dout) i(vdatacolumn) i(vrefcolumn) v(xref.fg3) v(wl3) v(sl)
let ton = 0.5u
let tstop = ton + 9*tper_d + 50n
tran 20n $&tstop
let half = v(vdda)[0]/2
let ts = 1.5n
* ts, as the .param above

* reads, each sampled 5 ns after the next rise of pre
let t1 = ton + tper_d + 5n
let t3 = ton + 3*tper_d + 5n
let t5 = ton + 5*tper_d + 5n
let t7 = ton + 7*tper_d + 5n
let t9 = ton + 9*tper_d + 5n
meas tran dout_first find v(dout) at=$&t1
meas tran dout_row_virgin find v(dout) at=$&t3
meas tran dout_column_virgin find v(dout) at=$&t5
meas tran dout_column_programmed find v(dout) at=$&t7
meas tran dout_row_programmed find v(dout) at=$&t9
let wrong_reads = (dout_first gt half) + (dout_row_virgin gt half) + (dout_column_virgin gt half)
let wrong_reads = wrong_reads + (dout_column_programmed lt half) + (dout_row_programmed lt half)
echo "wrong_reads = $&wrong_reads"

* the shifted cells of cycles 4 and 6 against the reference over the gap before their reads, and the
* reference cell's floating gate, its wordline and the selectline while its row is read, for the trip
* search
let gap_virgin = ton + 4*tper_d + tpre_d
let gap_virgin_end = gap_virgin + tgap_d
let gap_programmed = ton + 6*tper_d + tpre_d
let gap_programmed_end = gap_programmed + tgap_d
meas tran cell_virgin avg i(vdatacolumn) from=$&gap_virgin to=$&gap_virgin_end
meas tran ref_virgin avg i(vrefcolumn) from=$&gap_virgin to=$&gap_virgin_end
meas tran fg_ref_read avg v(xref.fg3) from=$&gap_virgin to=$&gap_virgin_end
meas tran wl_read avg v(wl3) from=$&gap_virgin to=$&gap_virgin_end
meas tran sl_read avg v(sl) from=$&gap_virgin to=$&gap_virgin_end
meas tran cell_programmed avg i(vdatacolumn) from=$&gap_programmed to=$&gap_programmed_end
meas tran ref_programmed avg i(vrefcolumn) from=$&gap_programmed to=$&gap_programmed_end
let ratio_virgin = cell_virgin/ref_virgin
let ratio_programmed = cell_programmed/ref_programmed
let iref_ua = ref_programmed*1e6
print ratio_virgin ratio_programmed iref_ua fg_ref_read wl_read sl_read

* settling of sin after each scored row or column change, to 5 mV of its level when evaluate starts.
* the end of evaluate is no reference: once dout has resolved, the decision pulls sin by up to 7 mV
* (ff_hot)
let settle_slack_ns = 1e9
let sample = vector(length(time))
* the selects change ts after pre rises, and the precharge left is counted from its end
* the step grows to 20 ns while sin settles, so the last exit from the band is interpolated between the
* last sample outside it and the next. taken at the sample itself, the slack read 14 ns high at ff_hot
foreach cycle 2 4 6 8
  let tcycle = ton + $cycle*tper_d
  let tsel = tcycle + ts
  let tref = tcycle + tpre_d + tgap_d
  meas tran sin_ref find v(sin) at=$&tref
  let excess = abs(v(sin) - sin_ref) - 5m
  let outside = (excess gt 0) and (time ge tsel) and (time le tref)
  let index = vecmax(sample * outside)
  let last = tsel
  if outside[index] > 0
    let following = index + 1
    let tnext = time[following]
    let enext = excess[following]
    if tnext > tref
      let tnext = tref
      let enext = -5m
    end
    let last = time[index] + (tnext - time[index])*excess[index]/(excess[index] - enext)
  end
  let slack = (tcycle + tpre_d - last)*1e9
  echo "slack of cycle $cycle: $&slack ns"
  if slack < settle_slack_ns
    let settle_slack_ns = slack
  end
end
echo "settle_slack_ns = $&settle_slack_ns"
.endc
.end
