sar_adc model parameters: comparator threshold, hysteresis and preamp gain
* Two comparators see slow ramps across VCM, one rising and one falling, and decide every 100 ns.
* Two more see VCM +/- 1 mV, and the difference of their preamp drains when the drains pass
* mid-rail gives the preamp's integrating gain for the noise estimate.
.param period = 100n
.param edge = 0.5n
.param span = 8m
.param ramp_time = {60 * period}

Vvdda vdda 0 {vdd}
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 20
Vclk clk_source 0 PULSE(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
Rclk clk_source clk 100

* ramps, each through the OTA's output impedance and load
Vrise rise_source 0 PWL(0 {vcm - span} {ramp_time} {vcm + span})
Rrise rise_source rise 500
Crise rise 0 100f
Vfall fall_source 0 PWL(0 {vcm + span} {ramp_time} {vcm - span})
Rfall fall_source fall 500
Cfall fall 0 100f
xrise rise vcm clk out_rise vdda 0 comparator
xfall fall vcm clk out_fall vdda 0 comparator
cout_rise out_rise 0 10f
cout_fall out_fall 0 10f

* preamp gain
Vplus plus 0 {vcm + 1m}
Vminus minus 0 {vcm - 1m}
xplus plus vcm clk out_plus vdda 0 comparator
xminus minus vcm clk out_minus vdda 0 comparator
cout_plus out_plus 0 10f
cout_minus out_minus 0 10f

.option reltol=1e-4
.save v(vcm_source) v(rise_source) v(fall_source) v(out_rise) v(out_fall) v(vdda)
+ v(xplus.drain_p) v(xplus.drain_n) v(xminus.drain_p) v(xminus.drain_n) v(clk)
.tran 0.1n {ramp_time + period}

.control
run
let threshold = v(vdda)[0] / 2
meas tran t_rise when v(out_rise)=$&threshold rise=1
meas tran t_fall when v(out_fall)=$&threshold fall=1 td=5e-9
meas tran up_level find v(rise_source) at=$&t_rise
meas tran down_level find v(fall_source) at=$&t_fall
* The level at a flip is the ramp one decision earlier at worst, 0.27 mV.
let offset_mv = 1000 * ((up_level + down_level) / 2 - v(vcm_source)[0])
let hysteresis_mv = 1000 * (up_level - down_level)
echo "comp_offset_mv = $&offset_mv"
echo "comp_hysteresis_mv = $&hysteresis_mv"

* gain at the fifth evaluation, when the mean drain level passes mid-rail
let start = 4.5 * 100e-9
let mean_plus = (v(xplus.drain_p) + v(xplus.drain_n)) / 2
meas tran t_mid when mean_plus=$&threshold fall=1 td=$&start
meas tran plus_p find v(xplus.drain_p) at=$&t_mid
meas tran plus_n find v(xplus.drain_n) at=$&t_mid
meas tran minus_p find v(xminus.drain_p) at=$&t_mid
meas tran minus_n find v(xminus.drain_n) at=$&t_mid
let preamp_gain = ((plus_n - plus_p) - (minus_n - minus_p)) / 2e-3
let preamp_ns = 1e9 * (t_mid - start)
echo "preamp_gain = $&preamp_gain"
echo "preamp_ns = $&preamp_ns"
.endc
.end
