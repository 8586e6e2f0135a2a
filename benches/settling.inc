* integrator settling after a Vref/4 step
* The deck sets period, window and fast_level. The clock is slow enough for the integrate half
* to settle completely, so the end of the half is the settled value.
.param dac_refp = {vrefp}
.param dac_refn = {vrefn}
.csparam period = {period}
.csparam window = {window}
.include integrator.inc

Vibias_high ibias_supply 0 {vdd}
Ibias_high ibias_supply ibias_high {ibias}
Ibias_low ibias_supply ibias_low {ibias}

* D7 = 1 takes U4 and Vo falls, D7 = 0 takes U2 and Vo rises
Vin_high vin_high_source 0 {vcm + 0.05}
Rin_high vin_high_source vin_high 1k
Vdecision_high decision_high 0 {vddd}
xhigh clk track integrate_en compare_en decision_high vin_high vrefp vrefn vcm vsum ibias_high
+ fast vdda vddd 0 integrator

Vin_low vin_low_source 0 {vcm - 0.05}
Rin_low vin_low_source vin_low 1k
Vdecision_low decision_low 0 0
xlow clk track integrate_en compare_en decision_low vin_low vrefp vrefn vcm vsum ibias_low
+ fast vdda vddd 0 integrator

.save v(xhigh.out) v(xlow.out) v(xhigh.ua4) v(xlow.ua2) v(vddd_source) v(vdda) v(xhigh.xota.tail)
.tran {period / 1000} {14.2 * period}

.control
echo "trtol = $trtol"
run
* waveforms for the datasheet's plot
wrdata settling_wave.txt v(xhigh.out) v(xlow.out) v(xhigh.ua4) v(xlow.ua2)
* The first integration of the second conversion starts in clock 2, at 13.5 periods.
let threshold = v(vddd_source)[0] / 2
let settled = 14 * period - 10e-9
meas tran step_high when v(xhigh.ua4)=$&threshold rise=8
meas tran step_low when v(xlow.ua2)=$&threshold rise=8
let t_high = step_high + window
let t_low = step_low + window
meas tran vo_high_40 find v(xhigh.out) at=$&t_high
meas tran vo_high_end find v(xhigh.out) at=$&settled
meas tran vo_low_40 find v(xlow.out) at=$&t_low
meas tran vo_low_end find v(xlow.out) at=$&settled
let error_high = 1000 * (vo_high_40 - vo_high_end)
let error_low = 1000 * (vo_low_40 - vo_low_end)
let error_mv = max(abs(error_high), abs(error_low))
echo "error_high_mv = $&error_high"
echo "error_low_mv = $&error_low"
echo "error_mv = $&error_mv"
let band_high = abs(v(xhigh.out) - vo_high_end) - 1e-3
let band_low = abs(v(xlow.out) - vo_low_end) - 1e-3
meas tran exit_high when band_high=0 fall=last from=$&step_high to=$&settled
meas tran exit_low when band_low=0 fall=last from=$&step_low to=$&settled
let settle_ns = 1e9 * max(exit_high - step_high, exit_low - step_low)
echo "settle_ns = $&settle_ns"
let step_size_high = 1000 * vo_high_end
let quiet = 13 * period
meas tran vo_high_start find v(xhigh.out) at=$&quiet
meas tran vo_low_start find v(xlow.out) at=$&quiet
let step_high_mv = 1000 * (vo_high_end - vo_high_start)
let step_low_mv = 1000 * (vo_low_end - vo_low_start)
echo "step_high_mv = $&step_high_mv"
echo "step_low_mv = $&step_low_mv"
let tail_vds = v(vdda) - v(xhigh.xota.tail)
meas tran tail_vds_v avg tail_vds from=$&quiet to=$&settled
.endc
.end
