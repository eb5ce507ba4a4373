readpath phases, the first full cycle of the read path's own timing unit

vdda vdda 0 {vdd}

* timing unit with its loads in the macro
vtrst trst_s 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0)
rtrst trst_s trst 1k
rtdone tdone 0 1k
xtiming trst tdone tpre_o tsae_o tclk vbn vdda 0 timing_unit
ctpre tpre_o 0 20f
ctsae tsae_o 0 20f
ctclk tclk 0 5f
* the gate load of the read-level rail's three sinks on vbn, as one device of their width, with a diode
* that holds its drain in saturation; the read itself runs through the row drivers
xrail wlr wlr vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink wlr vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcrail wlr 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* temperature and the kit's res_xhigh_po sheet resistance, for the temperature coefficient that ngspice drops
btemp ntemp 0 v=temper
rtemp ntemp 0 1meg
vrsheet nrsheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
rrsheet nrsheet 0 1meg

* end of the run at the second rise of clk
* autostop ends the transient once this measure has its crossing, from the same samples that give tc2
* below, so the run cannot stop before the cycle that is measured is complete. the samples up to the
* stop are those of the whole window
.option autostop
.meas tran clk_second when v(tclk)={vdd/2} rise=2

.control
save v(vdda) v(tpre_o) v(tsae_o) v(tclk) v(ntemp) v(nrsheet)

* the first full cycle after reset release matched the second within 0.2% at tt, ss_cold and ff_hot,
* because the bias starts settled in the operating point. the slowest drawn unit (ss_cold) ends it at
* 2.04 us, and 2.5 us leaves room for mismatch. the phases hold within 1% down to a 2 ns step with
* trtol=1, the value that the whole-circuit runs are held to, and move by up to 5% at the default of 7
option trtol=1
tran 2n 2.5u
let half = v(vdda)[0]/2
meas tran tc1 when v(tclk)=$&half rise=1
meas tran tc2 when v(tclk)=$&half rise=2
meas tran tpf when v(tpre_o)=$&half fall=1 from=$&tc1
meas tran tsr when v(tsae_o)=$&half rise=1 from=$&tc1
meas tran tsf when v(tsae_o)=$&half fall=1 from=$&tsr
let period = tc2 - tc1
let precharge = tpf - tc1
let evaluate = tsf - tsr
let gap = (period - precharge - evaluate)/2

* real phases are shorter where R(T) < R(25 C); the kit gives tc1 = -1.47e-3 - 5e-7 rsheet and tc2 = 2.7e-6
let rsheet = v(nrsheet)[0]
let dt = v(ntemp)[0] - 25
let derate = 1 + (-1.47e-3 - 5e-7*rsheet)*dt + 2.7e-6*dt*dt
if derate > 1
  let derate = 1
end
let tpre_d = precharge*derate
let tsae_d = evaluate*derate
let tgap_d = gap*derate
let tper_d = period*derate
echo "derate = $&derate"
echo "tpre_d = $&tpre_d"
echo "tsae_d = $&tsae_d"
echo "tgap_d = $&tgap_d"
echo "tper_d = $&tper_d"
.endc
.end
