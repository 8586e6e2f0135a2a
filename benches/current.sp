sar_adc supply current while converting, fast then slow mode
* VDDA, VDDD and the IBIAS input are averaged over the third conversion after reset.
.param period = 100n
.param fast_level = {vddd}
.include adc_fixture.inc

* The default truncation-error tolerance lets the flip-flops of sar_ctrl step through their
* regenerative transitions at fast_hot and miss a clock edge, so it is tightened here.
.option trtol=1

Vrst rst_source 0 PWL(0 0 {1.3 * period} 0 {1.3 * period + edge} {vddd})
Rrst rst_source rst_n 100
Vin vin_source 0 DC {vcm + 10.5 * (vrefp - vrefn) / 256}
Rin vin_source vin 1k

.save i(vvdda) i(vvddd) i(vibias)

.control
* fast mode at 10 MHz
tran 2n 3.3u
meas tran vdda_a avg i(vvdda) from=2.25u to=3.25u
meas tran vddd_a avg i(vvddd) from=2.25u to=3.25u
meas tran ibias_a avg i(vibias) from=2.25u to=3.25u
let fast_vdda_ua = -1e6 * vdda_a
let fast_vddd_ua = -1e6 * vddd_a
let fast_ibias_ua = -1e6 * ibias_a
let fast_ua = fast_vdda_ua + fast_vddd_ua + fast_ibias_ua
echo "fast_vdda_ua = $&fast_vdda_ua"
echo "fast_vddd_ua = $&fast_vddd_ua"
echo "fast_ibias_ua = $&fast_ibias_ua"
echo "fast_ua = $&fast_ua"

* slow mode at 1 MHz
alterparam period = 1u
alterparam fast_level = 0
reset
tran 10n 33u
meas tran vdda_a avg i(vvdda) from=22.5u to=32.5u
meas tran vddd_a avg i(vvddd) from=22.5u to=32.5u
meas tran ibias_a avg i(vibias) from=22.5u to=32.5u
let slow_vdda_ua = -1e6 * vdda_a
let slow_vddd_ua = -1e6 * vddd_a
let slow_ibias_ua = -1e6 * ibias_a
let slow_ua = slow_vdda_ua + slow_vddd_ua + slow_ibias_ua
echo "slow_vdda_ua = $&slow_vdda_ua"
echo "slow_vddd_ua = $&slow_vddd_ua"
echo "slow_ibias_ua = $&slow_ibias_ua"
echo "slow_ua = $&slow_ua"
.endc
.end
