timing unit alone, the bias and stage figures of the real-number model over its first cycle
.param release = 2u

* supply up from a dead circuit under reset, as in the timing bench
vdda vdda 0 pwl(0 0 1u {vdd})
vreset reset_source 0 pwl(0 0 1u {vdd} {release} {vdd} {release + 5n} 0)
rreset reset_source reset 1k
rdone done 0 1k

xtiming reset done pre sae clk vbn vdda 0 timing_unit

* loads: sense amplifier gates, sequencer clock input, row driver mirror
cpre pre 0 20f
csae sae 0 20f
cclk clk 0 5f
cvbn vbn 0 30f

.options trtol=1

.control
save v(vdda) v(reset) v(pre) v(sae) v(vbn) v(xtiming.out1) v(xtiming.out2) v(xtiming.f1) v(xtiming.f2) i(vdda)
* the first cycle ends within 1.6 us of release at ss_cold
tran 0.5n 4u uic
let vsupply = v(vdda)[length(time) - 1]
let half = vsupply / 2

* bias under reset, when the resistor carries the whole supply current
meas tran released when v(reset)=$&half fall=1
let settle_from = released - 0.2u
meas tran supply_reset avg i(vdda) from=$&settle_from to=$&released
meas tran bias_vgs_v avg v(vbn) from=$&settle_from to=$&released
let bias_ua = -supply_reset * 1e6
let resistor_ohm = (vsupply - bias_vgs_v) / (bias_ua * 1e-6)

* phase edges of the first cycle
meas tran sae_rise1 when v(sae)=$&half rise=1 td=$&released
meas tran sae_fall1 when v(sae)=$&half fall=1 td=$&released
meas tran pre_rise1 when v(pre)=$&half rise=1 td=$&released
meas tran pre_fall2 when v(pre)=$&half fall=1 td=$&pre_rise1
meas tran sae_rise2 when v(sae)=$&half rise=1 td=$&pre_rise1

* each ramp runs from 97% of vdda on the stage output, through its early kick above vdda, to the
* level at which the restoring gate's output has risen by a tenth of vdda. the snap then pulls the
* stage output to ground within a few ns, so a later point would time the snap and not the source.
* the ramp's average slope gives the stage capacitance, and its line back to vdda the ramp's start.
* the start ramp is stage 2 after release, the evaluate ramp stage 1, the precharge ramp stage 2 again
let top = 0.97 * vsupply
let tenth = 0.1 * vsupply
let from = released
let ramp = 1
while ramp le 3
  if ramp eq 2
    let wave = v(xtiming.out1)
    let restore = v(xtiming.f1)
  else
    let wave = v(xtiming.out2)
    let restore = v(xtiming.f2)
  end
  meas tran switch_time when restore=$&tenth rise=1 td=$&from
  meas tran switch_v find wave at=$&switch_time
  meas tran top_time when wave=$&top fall=1 td=$&from
  let ramp_slope = (top - switch_v) / (switch_time - top_time)
  let ramp_begin = top_time - (vsupply - top) / ramp_slope
  if ramp eq 1
    let start_slope = ramp_slope
    let start_before = ramp_begin - released
    let start_after = sae_rise1 - switch_time
    let start_switch_v = switch_v
  end
  if ramp eq 2
    let stage1_slope = ramp_slope
    let evaluate_before = ramp_begin - sae_rise1
    let evaluate_after = pre_rise1 - switch_time
    let stage1_switch_v = switch_v
  end
  if ramp eq 3
    let stage2_slope = ramp_slope
    let precharge_before = ramp_begin - pre_rise1
    let precharge_after = sae_rise2 - switch_time
    let stage2_switch_v = switch_v
  end
  let from = switch_time
  let ramp = ramp + 1
end

* figures of the model, the stage capacitance from the design's 0.7 mirror ratio
let stage_ratio = 0.7
let stage1_cap_ff = stage_ratio * bias_ua * 1e-6 / stage1_slope * 1e15
let stage2_cap_ff = stage_ratio * bias_ua * 1e-6 / stage2_slope * 1e15
let start_cap_ff = stage_ratio * bias_ua * 1e-6 / start_slope * 1e15
let start_logic_ns = (start_before + start_after) * 1e9
let evaluate_logic_ns = (evaluate_before + evaluate_after) * 1e9
let precharge_logic_ns = (precharge_before + precharge_after) * 1e9
let gap_ns = (pre_rise1 - sae_fall1 + sae_rise2 - pre_fall2) / 2 * 1e9
print vsupply bias_ua bias_vgs_v resistor_ohm stage_ratio
print stage1_cap_ff stage2_cap_ff start_cap_ff stage1_switch_v stage2_switch_v start_switch_v
print start_logic_ns evaluate_logic_ns precharge_logic_ns gap_ns
.endc
.end
