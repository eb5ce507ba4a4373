timing unit alone with its loads

* supply ramps up from a dead circuit while reset is high, so the bias has to start by itself
.param release = 2u
.param done_at = 30u
vdda vdda 0 pwl(0 0 1u {vdd})
vreset reset_source 0 pwl(0 0 1u {vdd} {release} {vdd} {release + 5n} 0)
rreset reset_source reset 1k
vdone done_source 0 pwl(0 0 {done_at} 0 {done_at + 5n} {vdd})
rdone done_source done 1k

xtiming reset done pre sae clk vbn vdda 0 timing_unit

* loads: sense amplifier gates, sequencer clock input, row driver mirror
cpre pre 0 20f
csae sae 0 20f
cclk clk 0 5f
cvbn vbn 0 30f

* bench copy of the bias resistor material, wide so that its heads are negligible
vsheet sheet_top 0 0.2
xsheet sheet_top 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=100

* the whole circuit runs at trtol=1, which its XSPICE devices force, and at the default of 7
* the edges of the outputs fall between time points, so the phases move with the step
.options trtol=1

.control
* the first pass finds the eighth rising edge of pre, and done then follows it as the sequencer's would
save v(vdda) v(pre) v(sae) v(clk) v(done) v(reset) v(vbn) v(xtiming.f1) v(xtiming.f2) i(vdda) i(vsheet)
* a 2 ns step holds the phases within 0.3% of a 0.5 ns run at every corner, and at 5 ns
* precharge shortens by up to 3.3% because the latch flips a step early
tran 2n 12u uic
let half = v(vdda)[length(time) - 1] / 2
meas tran released when v(reset)=$&half fall=1
meas tran eighth when v(pre)=$&half rise=8 td=$&released
let stop_time = eighth + 4u
alterparam done_at = $&eighth
reset

* reset drops the save list
save v(vdda) v(pre) v(sae) v(clk) v(done) v(reset) v(vbn) v(xtiming.f1) v(xtiming.f2) i(vdda) i(vsheet)
tran 2n $&stop_time uic
let half = v(vdda)[length(time) - 1] / 2

* edge times, counted from the release of reset
meas tran released when v(reset)=$&half fall=1
meas tran first_sae when v(sae)=$&half rise=1 td=$&released
meas tran rise2 when v(pre)=$&half rise=2 td=$&released
meas tran rise3 when v(pre)=$&half rise=3 td=$&released
meas tran rise4 when v(pre)=$&half rise=4 td=$&released
meas tran rise5 when v(pre)=$&half rise=5 td=$&released
meas tran rise6 when v(pre)=$&half rise=6 td=$&released
meas tran fall3 when v(pre)=$&half fall=3 td=$&released
meas tran fall4 when v(pre)=$&half fall=4 td=$&released
meas tran fall5 when v(pre)=$&half fall=5 td=$&released
meas tran fall6 when v(pre)=$&half fall=6 td=$&released
meas tran sae_rise3 when v(sae)=$&half rise=3 td=$&released
meas tran sae_fall2 when v(sae)=$&half fall=2 td=$&released
meas tran stopped when v(done)=$&half rise=1

* currents and bias
* reset holds the unit still, so the supply current before release is the resistor's.
* the drawn cell has no device of the schematic's name to probe
let settle_from = released - 0.2u
meas tran bias avg i(vdda) from=$&settle_from to=$&released
meas tran vbn_at_release avg v(vbn) from=$&settle_from to=$&released
meas tran vbn_running avg v(vbn) from=$&rise2 to=$&rise6
meas tran supply avg i(vdda) from=$&rise2 to=$&rise6
meas tran vbn_high max v(vbn) from=$&rise2 to=$&rise6
meas tran vbn_low min v(vbn) from=$&rise2 to=$&rise6
let quiet_from = stopped + 2u
let quiet_to = stopped + 3u
meas tran idle avg i(vdda) from=$&quiet_from to=$&quiet_to
meas tran vbn_parked max v(vbn) from=$&quiet_from to=$&quiet_to
meas tran sheet_current avg i(vsheet) from=1u to=2u

* crossings of pre, sae and clk once done has settled
let count = length(time)
let window = time gt (stopped + 50n)
let late = window[1,count-1]
let edges_after_done = 0
foreach node pre sae clk
  let above = v($node) gt half
  let changes = abs(above[1,count-1] - above[0,count-2]) * late
  let edges_after_done = edges_after_done + mean(changes) * length(changes)
end

* sheet resistance of this corner from the bench copy, then the kit's temperature law about 25 c,
* which ngspice leaves out of res_xhigh_po
let rsheet_ohm = 0.2 / abs(sheet_current) * (5.73 - 0.056) / (100 - 0.0592)
let celsius = $temp
let tc1 = -1.47e-3 - 5e-7 * rsheet_ohm
let r_ratio = 1 + tc1 * (celsius - 25) + 2.7e-6 * (celsius - 25)^2

* set (f2) and reset (f1) pulses of the latch, one of each in every cycle up to done
* each is looked for between the edges of the phase that it ends, so one that stays under half rail
* still counts, and one that outlasts its window is timed to the window's end
let pulse_ns = 1e6
let pulse_peak = 1e6
let set_from = released
let k = 1
while k le 8
  meas tran set_to when v(sae)=$&half fall=$&k td=$&released
  meas tran reset_from when v(pre)=$&half fall=$&k td=$&released
  let reset_to = stopped + 1u
  if k lt 8
    let next = k + 1
    meas tran reset_to when v(pre)=$&half fall=$&next td=$&released
  end
  let j = 1
  while j le 2
    if j eq 1
      let from = set_from
      let to = set_to
      let wave = v(xtiming.f2)
    else
      let from = reset_from
      let to = reset_to
      let wave = v(xtiming.f1)
    end
    meas tran peak max wave from=$&from to=$&to
    meas tran at_from find wave at=$&from
    meas tran at_to find wave at=$&to
    let pulse_peak = min(pulse_peak, peak)
    let width = 0
    if peak gt half
      let up = from
      if at_from lt half
        meas tran up when wave=$&half rise=1 td=$&from
      end
      let down = to
      if at_to lt half
        meas tran down when wave=$&half fall=1 td=$&up
      end
      let width = 1e9 * (down - up)
    end
    let pulse_ns = min(pulse_ns, width)
    let j = j + 1
  end
  let set_from = set_to
  let k = k + 1
end

* figures
let period_us = (rise6 - rise2) / 4 * 1e6
let pre_ns = (fall3 + fall4 + fall5 + fall6 - rise2 - rise3 - rise4 - rise5) / 4 * 1e9
let sae_ns = period_us * 1e3 - pre_ns
let gap_ns = min(vecmin(sae_rise3 - fall3), vecmin(rise2 - sae_fall2)) * 1e9
let start_us = (first_sae - released) * 1e6
let pulse_swing_pct = 100 * pulse_peak / v(vdda)[length(time) - 1]
let bias_ua = abs(bias) * 1e6
let bias_start_pct = 100 * vbn_at_release / vbn_running
let vbn_ripple_mv = (vbn_high - vbn_low) * 1e3
let vbn_standby_mv = vbn_parked * 1e3
let supply_avg_ua = -supply * 1e6
let standby_na = -idle * 1e9
let load_time_us = start_us + 64 * period_us
let load_time_derated_us = load_time_us * r_ratio

echo "period_us = $&period_us"
echo "pre_ns = $&pre_ns"
echo "sae_ns = $&sae_ns"
echo "gap_ns = $&gap_ns"
echo "pulse_ns = $&pulse_ns"
echo "pulse_swing_pct = $&pulse_swing_pct"
echo "start_us = $&start_us"
echo "edges_after_done = $&edges_after_done"
echo "bias_ua = $&bias_ua"
echo "bias_start_pct = $&bias_start_pct"
echo "vbn_ripple_mv = $&vbn_ripple_mv"
echo "vbn_standby_mv = $&vbn_standby_mv"
echo "supply_avg_ua = $&supply_avg_ua"
echo "standby_na = $&standby_na"
echo "load_time_us = $&load_time_us"
echo "rsheet_ohm = $&rsheet_ohm"
echo "r_ratio = $&r_ratio"
echo "load_time_derated_us = $&load_time_derated_us"
.endc

.end
