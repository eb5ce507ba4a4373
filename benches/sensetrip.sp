sensetrip, sense_amp alone, the cell-to-reference current ratio at which its decision turns
.include $ROOT/cells/sense_amp.spice

* fixed phases near the timing unit's at tt (readpath, tt: precharge 236 ns, gap 36 ns, evaluate
* 284 ns), so that every corner reads with the same time to integrate
.param tpre=240n tgap=35n tsae=280n tper=590n edge=2n
* reference current of the stored state at tt, and the ratio steps: 36 reads from 0.70 to 1.40
.param iref=0.72u rstart=0.70 rstep=0.02

vdda vdda 0 {vdd}

vpre pre_s 0 pulse(0 {vdd} 0 {edge} {edge} {tpre-edge} {tper})
rpre pre_s pre 1k
vsae sae_s 0 pulse(0 {vdd} {tpre+tgap} {edge} {edge} {tsae-edge} {tper})
rsae sae_s sae 1k

* cell and reference as current sources into the sense inputs. the cell current steps up by one
* ratio step at the start of each precharge, through a 2 ns edge, and holds through the read
bcell vdda sin i={iref}*({rstart} + {rstep}*(floor(time/{tper}) - 1 + min((time - {tper}*floor(time/{tper}))/{edge}, 1)))
irefcell vdda sref {iref}
* each input carries a bitline and the mux: the extracted column puts 27 ff of wire on bl, and
* its sixteen drains and the mux about as much again
cbl sin 0 80f
cblr sref 0 80f

cdout dout 0 5f
xsense sin sref pre sae 0 dout vdda 0 sense_amp

.control
save v(vdda) v(pre) v(sae) v(dout)
* rstart, rstep and tper as the .param lines above; the run ends just after the last read's dout
let rstart = 0.70
let rstep = 0.02
let tper = 590n
let reads = 36
let tstop = reads*tper + 60n
tran 2n $&tstop
let half = v(vdda)[0]/2
* dout of read k, taken as the next precharge begins; a programmed cell, more current than the
* reference, reads high. the trip lies between the last read low and the first read high
let k = 0
let first_high = -1
let highs = 0
while k < reads
  let tsample = (k + 1)*tper + 1n
  meas tran dout_k find v(dout) at=$&tsample
  if dout_k > half
    let highs = highs + 1
    if first_high < 0
      let first_high = k
    end
  end
  let k = k + 1
end
* the reads must turn once, from all low to all high
let turns_once = (first_high gt 0) and (highs eq reads - first_high)
let trip_ratio = rstart + rstep*(first_high - 0.5)
let trip_error_pct = 100*abs(trip_ratio - 1)
if turns_once < 1
  let trip_error_pct = 100
end
print first_high highs turns_once trip_ratio trip_error_pct
.endc
.end
