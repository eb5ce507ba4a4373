readpath, one data column against the reference column, with the phases of its own timing unit
.include $ROOT/tests/cases/stored_state.inc

* the derated phases of the timing unit come from the first pass (benches/readpath.py)
.param ton=0.5u edge=2n
* the sequencer's row and column outputs follow the rise of pre by about 3 ns (load bench, tt)
.param ts=3n

vdda vdda 0 {vdd}

* timing unit, held in reset with its bias running, for vbn
vtrst trst 0 {vdd}
rtdone tdone 0 1k
xtiming trst tdone tpre_o tsae_o tclk vbn vdda 0 timing_unit
ctpre tpre_o 0 20f
ctsae tsae_o 0 20f
ctclk tclk 0 5f

* sequence: row 3 from rd_en, so the shifted virgin cell is the first read, while the reference branch
* starts from off (cycle 0). the data column is selected before rd_en, as the sequencer holds its first
* column through reset, so its bitline starts parked with sin. the column before it then holds a programmed cell
* for three bit periods, and the same cell is read again as sin steps down (cycle 4). row 12 follows
* with a virgin neighbour for one period, then the shifted programmed cell as sin steps up (cycle 6).
* a bitline's history can only help a programmed cell, so one period is enough before it
vrow3 row3_s 0 pwl(0 0 {ton+ts} 0 {ton+ts+edge} {vdd} {ton+ts+5*tper_d} {vdd} {ton+ts+5*tper_d+edge} 0)
rrow3 row3_s row3 1k
vrow12 row12_s 0 pwl(0 0 {ton+ts+5*tper_d} 0 {ton+ts+5*tper_d+edge} {vdd})
rrow12 row12_s row12 1k
vc0 c0_s 0 pwl(0 {vdd} {ton+ts+tper_d} {vdd} {ton+ts+tper_d+edge} 0 {ton+ts+4*tper_d} 0 {ton+ts+4*tper_d+edge} {vdd} {ton+ts+5*tper_d} {vdd} {ton+ts+5*tper_d+edge} 0 {ton+ts+6*tper_d} 0 {ton+ts+6*tper_d+edge} {vdd})
rc0 c0_s c0 1k
vc1 c1_s 0 pwl(0 0 {ton+ts+tper_d} 0 {ton+ts+tper_d+edge} {vdd} {ton+ts+4*tper_d} {vdd} {ton+ts+4*tper_d+edge} 0 {ton+ts+5*tper_d} 0 {ton+ts+5*tper_d+edge} {vdd} {ton+ts+6*tper_d} {vdd} {ton+ts+6*tper_d+edge} 0)
rc1 c1_s c1 1k
vpre pre_s 0 pulse(0 {vdd} {ton} {edge} {edge} {tpre_d-edge} {tper_d})
rpre pre_s pre 1k
vsae sae_s 0 pulse(0 {vdd} {ton+tpre_d+tgap_d} {edge} {edge} {tsae_d-edge} {tper_d})
rsae sae_s sae 1k

* the row drivers, with every row but 3 and 12 deselected
vrden rden_s 0 pwl(0 0 {ton} 0 {ton+edge} {vdd})
rrden rden_s rden 1k
xrows 0 0 0 row3 0 0 0 0 0 0 0 0 row12 0 0 0 rden pre vbn
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sl vdda 0 row_drivers

* the data column, its reference, and the column read before it
xdata bl0 sl0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 otp_column
xref blr slr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 otp_column
xnext bl1 sl1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 otp_column

* the two other columns of the mux as one programmed column, so the shared park level sits high
xother blo sl2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 otp_column
xmux c0 c1 0 0 rden sl vbn bl0 bl1 blo blo blr sl0 sl1 sl2 sl3 slr sin sref vdda 0 column_mux
xsense sin sref pre sae 0 dout vdda 0 sense_amp

* stored state: the targets on rows 3 and 12, a programmed neighbour on row 3, and every other data
* cell programmed so that it leaks most
.ic v(xdata.fg0)={vdd + fg_prog} v(xref.fg0)={vdd + fg_ref} v(xnext.fg0)={vdd + fg_virgin}
.ic v(xother.fg0)={vdd + fg_prog}
.ic v(xdata.fg1)={vdd + fg_prog} v(xref.fg1)={vdd + fg_ref} v(xnext.fg1)={vdd + fg_virgin}
.ic v(xother.fg1)={vdd + fg_prog}
.ic v(xdata.fg2)={vdd + fg_prog} v(xref.fg2)={vdd + fg_ref} v(xnext.fg2)={vdd + fg_virgin}
.ic v(xother.fg2)={vdd + fg_prog}
.ic v(xdata.fg3)={vdd + fg_virgin_shift} v(xref.fg3)={vdd + fg_ref} v(xnext.fg3)={vdd + fg_prog}
.ic v(xother.fg3)={vdd + fg_prog}
.ic v(xdata.fg4)={vdd + fg_prog} v(xref.fg4)={vdd + fg_ref} v(xnext.fg4)={vdd + fg_virgin}
.ic v(xother.fg4)={vdd + fg_prog}
.ic v(xdata.fg5)={vdd + fg_prog} v(xref.fg5)={vdd + fg_ref} v(xnext.fg5)={vdd + fg_virgin}
.ic v(xother.fg5)={vdd + fg_prog}
.ic v(xdata.fg6)={vdd + fg_prog} v(xref.fg6)={vdd + fg_ref} v(xnext.fg6)={vdd + fg_virgin}
.ic v(xother.fg6)={vdd + fg_prog}
.ic v(xdata.fg7)={vdd + fg_prog} v(xref.fg7)={vdd + fg_ref} v(xnext.fg7)={vdd + fg_virgin}
.ic v(xother.fg7)={vdd + fg_prog}
.ic v(xdata.fg8)={vdd + fg_prog} v(xref.fg8)={vdd + fg_ref} v(xnext.fg8)={vdd + fg_virgin}
.ic v(xother.fg8)={vdd + fg_prog}
.ic v(xdata.fg9)={vdd + fg_prog} v(xref.fg9)={vdd + fg_ref} v(xnext.fg9)={vdd + fg_virgin}
.ic v(xother.fg9)={vdd + fg_prog}
.ic v(xdata.fg10)={vdd + fg_prog} v(xref.fg10)={vdd + fg_ref} v(xnext.fg10)={vdd + fg_virgin}
.ic v(xother.fg10)={vdd + fg_prog}
.ic v(xdata.fg11)={vdd + fg_prog} v(xref.fg11)={vdd + fg_ref} v(xnext.fg11)={vdd + fg_virgin}
.ic v(xother.fg11)={vdd + fg_prog}
.ic v(xdata.fg12)={vdd + fg_prog_shift} v(xref.fg12)={vdd + fg_ref} v(xnext.fg12)={vdd + fg_virgin}
.ic v(xother.fg12)={vdd + fg_prog}
.ic v(xdata.fg13)={vdd + fg_prog} v(xref.fg13)={vdd + fg_ref} v(xnext.fg13)={vdd + fg_virgin}
.ic v(xother.fg13)={vdd + fg_prog}
.ic v(xdata.fg14)={vdd + fg_prog} v(xref.fg14)={vdd + fg_ref} v(xnext.fg14)={vdd + fg_virgin}
.ic v(xother.fg14)={vdd + fg_prog}
.ic v(xdata.fg15)={vdd + fg_prog} v(xref.fg15)={vdd + fg_ref} v(xnext.fg15)={vdd + fg_virgin}
.ic v(xother.fg15)={vdd + fg_prog}

.control
save v(vdda) v(sin) v(dout)
let ton = 0.5u
let tstop = ton + 7*tper_d + 50n
tran 20n $&tstop
let half = v(vdda)[0]/2
let ts = 3n
* ts, as the .param above
let t4 = ton + 4*tper_d
let t6 = ton + 6*tper_d
let tfirst = ton + tper_d + 5n
let tv = ton + 5*tper_d + 5n
let tp = ton + 7*tper_d + 5n
meas tran dout_first find v(dout) at=$&tfirst
meas tran dout_virgin find v(dout) at=$&tv
meas tran dout_programmed find v(dout) at=$&tp
let wrong_reads = (dout_first gt half) + (dout_virgin gt half) + (dout_programmed lt half)
echo "wrong_reads = $&wrong_reads"
* settling of sin after each column select, to 5 mV of its level when evaluate starts. the end of
* evaluate is no reference: once dout has resolved, the decision pulls sin by up to 7 mV (ff_hot)
let settle_slack_ns = 1e9
* the column changes ts after pre rises, and the precharge left is counted from its end
foreach tcycle $&t4 $&t6
  let tsel = $tcycle + ts
  let tref = $tcycle + tpre_d + tgap_d
  meas tran sin_ref find v(sin) at=$&tref
  let outside = (abs(v(sin) - sin_ref) gt 5m) and (time ge tsel) and (time le tref)
  let last = vecmax(time * outside)
  if last < tsel
    let last = tsel
  end
  let slack = ($tcycle + tpre_d - last)*1e9
  if slack < settle_slack_ns
    let settle_slack_ns = slack
  end
end
echo "settle_slack_ns = $&settle_slack_ns"
.endc
.end
