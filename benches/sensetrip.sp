sensetrip, the sense amplifier's trip at the operating point of a read in the macro
.include $ROOT/tests/cases/stored_state.inc

* the derated phases and the levels of a read of row 3 come from the read-path bench's runs
* (benches/readpath.py)
.param edge=2n tread=5n ratio=1

vdda vdda 0 {vdd}

.include $ROOT/benches/bias_standin.inc

* phases
* the sense amplifier starts at the end of a precharge
vpre pre_s 0 pwl(0 {vdd} {tread} {vdd} {tread+edge} 0)
rpre pre_s pre 1k
vsae sae_s 0 pulse(0 {vdd} {tread+tgap_d} {edge} {edge} {tsae_d-edge} 1)
rsae sae_s sae 1k

* rows
* row 3's wordline and the selectline held where the read-path run measured them in evaluate, when the
* row drivers' wlx sits on wlr and nothing on them moves. every other wordline is deselected at vdda
vwl3 wl3 0 {wl_read}
vsl sl 0 {sl_read}
vwlidle wlidle 0 {vdd}

* columns
* column 0 holds no conducting cell on row 3, and its bitline takes a copy of the reference column's
* current at the given ratio instead
vc0 c0 0 {vdd}
xdata bl0 sl0 wlidle wlidle wlidle wl3 wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle vdda 0 otp_column_merged
fcell vdda bl0 vrefcolumn {ratio}
xref blrcell slr wlidle wlidle wlidle wl3 wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle vdda 0 otp_column_merged
vrefcolumn blrcell blr 0
xother blo sl1 wlidle wlidle wlidle wl3 wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle wlidle vdda 0 otp_column_merged
xmux c0 0 0 0 vdda sl vbn bl0 blo blo blo blr sl0 sl1 sl2 sl3 slr sin sref vdda 0 column_mux
xsense sin sref pre sae 0 dout vdda 0 sense_amp

* stored state
* row 0 of each merged column stands for its fifteen idle rows. a floating gate 0.3 v above vdda keeps
* a cell off. the reference cell's floating gate starts where a read of its row holds it
.ic v(xdata.fg0)={vdd + fg_virgin} v(xdata.fg3)={vdd + 0.3}
.ic v(xref.fg0)={vdd + fg_ref} v(xref.fg3)={fg_ref_read}
.ic v(xother.fg0)={vdd + fg_virgin} v(xother.fg3)={vdd + fg_prog}

.control
save v(vdda) v(dout)
* results are declared before the first run, because each run's own vectors are destroyed after it
let half = 0
let dout_high = 0

* bisection of the copy's ratio, one read each. a programmed cell, more current than the reference,
* reads high at the rise of pre that follows the evaluate. the reads change only the copy's gain, so
* the circuit is loaded once for them all
let low = 0.55
let high = 1.8
let tsample = 5n + 2*tgap_d + tsae_d + 5n
let tstop = tsample + 1n
let reads = 0
let highs = 0
while high/low > 1.005
  let middle = sqrt(low*high)
  alter fcell gain = $&middle
  tran 5n $&tstop
  meas tran dout_read find v(dout) at=$&tsample
  let half = v(vdda)[0]/2
  let dout_high = dout_read gt half
  destroy all
  if dout_high > 0
    let high = middle
    let highs = highs + 1
  else
    let low = middle
  end
  let reads = reads + 1
end
let trip_ratio = sqrt(low*high)
* a bracket that never moved holds no trip
let bracketed = (highs gt 0) and (highs lt reads)
print reads bracketed trip_ratio
.endc
.end
