sar_adc model parameters: the seven integration steps with charged pairs, fast bias
* Decisions alternate from D7 = 1, so U4 and U2 take turns and Vo stays inside the span.
.param period = 100n
.param fast_level = {vddd}
.param dac_refp = {vrefp}
.param dac_refn = {vrefn}
.include integrator.inc

Vibias ibias_supply 0 {vdd}
Ibias ibias_supply ibias {ibias}
Vin vin_source 0 {vcm}
Rin vin_source vin 1k

Vdecision decision_source 0 PULSE(0 {vddd} {3.5 * period + lag} {edge} {edge} {period - edge} {2 * period})
Rdecision decision_source decision 100

xcore clk track integrate_en compare_en decision vin vrefp vrefn vcm vsum ibias fast vdda vddd 0
+ integrator

.save v(xcore.out) v(xcore.s2) v(xcore.s4) v(xcore.u2) v(xcore.u4) v(xcore.uv2) v(xcore.uv4)
+ v(xcore.cmp) v(vin) v(vcm) v(vsum) v(vddd_source)
.option reltol=1e-4
.tran 0.5n {20.5 * period}

.control
echo "trtol = $trtol"
let period = 100e-9
run
* The second conversion samples VIN until 12 periods and decides D7 at the end of clock 1.
* Integration j runs in the high half from (12.5 + j) periods and the comparator fires early in
* the low half after it. The charge of each unit is read as the selected U plate leaves VSUM,
* from the voltage across the unit, as in the summing testbench.
let leave_level = 0.99 * v(vddd_source)[0]
let threshold = v(vddd_source)[0] / 2
let t_flip = 13.5 * period - 2e-9
meas tran vo_flip find v(xcore.out) at=$&t_flip
meas tran vin_flip find v(vin) at=$&t_flip
let sample_offset_mv = 1000 * (vo_flip - vin_flip)
echo "sample_offset_mv = $&sample_offset_mv"
let j = 1
while j le 7
  let t_before = (12.5 + j) * period - 2e-9
  let t_after = t_before + period
  let t_share = (13 + j) * period
  meas tran vo_before find v(xcore.out) at=$&t_before
  meas tran vo_after find v(xcore.out) at=$&t_after
  meas tran t_compare when v(xcore.cmp)=$&threshold rise=1 td=$&t_share
  meas tran vo_compare find v(xcore.out) at=$&t_compare
  if j % 2
    meas tran t_leave when v(xcore.uv4)=$&leave_level fall=1 td=$&t_before
  else
    meas tran t_leave when v(xcore.uv2)=$&leave_level fall=1 td=$&t_before
  end
  meas tran s2_level find v(xcore.s2) at=$&t_leave
  meas tran u2_level find v(xcore.u2) at=$&t_leave
  meas tran s4_level find v(xcore.s4) at=$&t_leave
  meas tran u4_level find v(xcore.u4) at=$&t_leave
  meas tran vcm_level find v(vcm) at=$&t_leave
  meas tran vsum_level find v(vsum) at=$&t_leave
  let charge_p = 1000 * (s2_level - u2_level - vcm_level + vsum_level)
  let charge_n = 1000 * (s4_level - u4_level - vcm_level + vsum_level)
  let step = 1000 * (vo_after - vo_before)
  let unsettled = 1000 * (vo_after - vo_compare)
  echo "charge_p_mv_$&j = $&charge_p"
  echo "charge_n_mv_$&j = $&charge_n"
  echo "step_mv_$&j = $&step"
  echo "unsettled_mv_$&j = $&unsettled"
  let j = j + 1
end
.endc
.end
