sar_adc summing-node residue, seven integrations with discharged pairs
* With every S plate at VCM the units carry no charge, so any move of Vo is residue.
.param period = 100n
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

.save v(xcore.out) v(xcore.a) v(vddd_source)
.tran 0.2n {20.5 * period}

.control
let period = 100e-9
run
* Vo is read at the end of each compare half of the second conversion, clocks 1 to 8.
let k = 1
let total = 0
while k le 8
  let t = (12.5 + k) * period - 2e-9
  meas tran vo find v(xcore.out) at=$&t
  if k gt 1
    let residue = 1000 * (vo - vo_before)
    let step = k - 1
    echo "residue_mv_$&step = $&residue"
    let total = total + residue
  end
  let vo_before = vo
  let k = k + 1
end
let residue_mv = total / 7
echo "residue_mv = $&residue_mv"
.endc
.end
