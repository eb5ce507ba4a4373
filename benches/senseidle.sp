senseidle, sense_amp alone through its last read and 2 ms parked after done
.include $ROOT/cells/sense_amp.spice

.param tev=1u edge=2n

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* the last bit as the timing unit leaves it: precharge, evaluate, precharge again, then done
vpre pre_s 0 pwl(0 {vdd} {tev} {vdd} {tev+edge} 0 {tev+290n} 0 {tev+290n+edge} {vdd})
rpre pre_s pre 1k
vsae sae_s 0 pwl(0 0 {tev+20n} 0 {tev+20n+edge} {vdd} {tev+270n} {vdd} {tev+270n+edge} 0)
rsae sae_s sae 1k
vdone done_s 0 pwl(0 0 {tev+300n} 0 {tev+300n+edge} {vdd})
rdone done_s done 1k

* cell and reference stand-ins, resistors from the selectline into the sense diodes
* (about 2 and 1 ua at 1.8 v, so q is left high). the selectline opens once done has risen
vsl sl_s 0 pwl(0 {vdd} {tev+350n} {vdd} {tev+350n+edge} 0)
rcell sl_s sin 560k
rref sl_s sref 1.1meg

* dout load in the macro, its wire and one logic input
cdout dout 0 5f
xlogic dout 0 0 vccd vccd dout_buffered sky130_fd_sc_hd__buf_2

xsense sin sref pre sae done dout vdda 0 sense_amp

.control
save v(vdda) v(pre) v(dout) v(xsense.q) i(vdda)

* edges only in the first 1.3 us, so a 1 us step is fine for the rest
tran 1n 2m 0 1u

* q as the evaluate left it, when pre rises again
let half = v(vdda)[0]/2
meas tran tsample when v(pre)=$&half rise=1
meas tran q_read_v find v(xsense.q) at=$&tsample

let window = time ge 1m
let dout_level = vecmax(abs(v(dout)) * window)
let q_level = vecmax(abs(v(xsense.q)) * window)
let dout_parked_v = dout_level
if q_level > dout_level
  let dout_parked_v = q_level
end

meas tran idle avg i(vdda) from=1.9m to=2m
let idle_na = -idle*1e9
print q_read_v dout_parked_v idle_na
.endc
.end
