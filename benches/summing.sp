sar_adc summing-node residue, seven integrations with discharged pairs
* With both references at VCM the units carry almost no charge, so the move of Vo is residue.
.param period = 100n
.param fast_level = {vddd}
.param dac_refp = {vcm}
.param dac_refn = {vcm}
.include integrator.inc

Vibias ibias_supply 0 {vdd}
Ibias ibias_supply ibias {ibias}
Vin vin_source 0 {vcm}
Rin vin_source vin 1k

* U4 and U2 in turn, starting with U4 in clock 2
Vdecision decision_source 0 PULSE(0 {vddd} {3.5 * period + lag} {edge} {edge} {period - edge} {2 * period})
Rdecision decision_source decision 100

xcore clk track integrate_en compare_en decision vin vrefp vrefn vcm vsum ibias fast vdda vddd 0
+ integrator

* The single-device precharge switches cannot pass VCM, so the S plates keep a few millivolts
* of injected charge. The charge that the selected unit carries into each integration is read
* across the unit and taken off the step, so only the residue of the summing node remains.
.save v(xcore.out) v(xcore.a) v(xcore.s2) v(xcore.s4) v(xcore.u2) v(xcore.u4) v(xcore.uv2)
+ v(xcore.uv4) v(vcm) v(vsum) v(vddd_source)
* Convergence, not the time step, limits this figure. At the default reltol it moved by 0.15 mV
* between 0.2 and 0.05 ns steps, and at 1e-4 by 0.002 mV between 0.2 and 0.1 ns. On the drawn
* core a 0.5 ns step moved it by 0.001 mV or less against 0.2 ns at tt, slow_cold and fast_hot,
* and took about a third less time.
.option reltol=1e-4
.tran 0.5n {20.5 * period}

.control
echo "trtol = $trtol"
let period = 100e-9
run
* Integration j of the second conversion runs in clock j + 1, with U4 for odd j and U2 for even
* j. Vo is read at the end of the compare half before it and at the end of the next one.
* The unit's charge is read as UV starts to fall, from the voltage across the unit. The share
* gates open at the rising edge and leave some of their channel charge on S, and with loaded
* phase lines S and U are still settling from that until just before UV falls, so neither the
* end of the compare half nor a fixed delay after the edge gives what the unit carries.
let leave_level = 0.99 * v(vddd_source)[0]
let j = 1
let total_u4 = 0
let total_u2 = 0
while j le 7
  let t_before = (12.5 + j) * period - 2e-9
  let t_after = t_before + period
  meas tran vo_before find v(xcore.out) at=$&t_before
  meas tran vo_after find v(xcore.out) at=$&t_after
  if j % 2
    meas tran t_leave when v(xcore.uv4)=$&leave_level fall=1 td=$&t_before
    meas tran s_level find v(xcore.s4) at=$&t_leave
    meas tran u_level find v(xcore.u4) at=$&t_leave
  else
    meas tran t_leave when v(xcore.uv2)=$&leave_level fall=1 td=$&t_before
    meas tran s_level find v(xcore.s2) at=$&t_leave
    meas tran u_level find v(xcore.u2) at=$&t_leave
  end
  meas tran vcm_level find v(vcm) at=$&t_leave
  meas tran vsum_level find v(vsum) at=$&t_leave
  let carried = (s_level - u_level - vcm_level + vsum_level) / 2
  let residue = 1000 * (vo_after - vo_before - carried)
  let carried_mv = 1000 * carried
  echo "carried_mv_$&j = $&carried_mv"
  echo "residue_mv_$&j = $&residue"
  if j % 2
    let total_u4 = total_u4 + residue
  else
    let total_u2 = total_u2 + residue
  end
  let j = j + 1
end
* U4 takes integrations 1, 3, 5 and 7, U2 takes 2, 4 and 6
let residue_u4_mv = total_u4 / 4
let residue_u2_mv = total_u2 / 3
echo "residue_u4_mv = $&residue_u4_mv"
echo "residue_u2_mv = $&residue_u2_mv"
if abs(residue_u4_mv) gt abs(residue_u2_mv)
  let residue_mv = residue_u4_mv
else
  let residue_mv = residue_u2_mv
end
echo "residue_mv = $&residue_mv"
.endc
.end
