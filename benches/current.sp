sar_adc supply current while converting, fast then slow mode
* VDDA, VDDD and the IBIAS input are averaged over the third conversion after reset, the first
* with EOC, and that conversion's code is printed. sar_ctrl is its synthesised transistor netlist
* here, so the logic's current is included.
.param period = 100n
.param fast_level = {vddd}
.include adc_fixture.inc
xadc vdda vddd 0 vin vrefp vrefn vcm vsum ibias clk rst_n fast
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc sar_adc

Vrst rst_source 0 PWL(0 {vddd} 1n {vddd} {1n + edge} 0 {1.3 * period} 0 {1.3 * period + edge} {vddd})
Rrst rst_source rst_n 100

* VIN at the centre of code 138
Vin vin_source 0 DC {vcm + 10.5 * (vrefp - vrefn) / 256}
Rin vin_source vin 1k

.save i(vvdda) i(vvddd) i(vibias)

.control
* fast mode at 10 MHz
tran 2n 3.35u
echo "trtol = $trtol"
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

* The third conversion ends at the clock edge of 32.5 periods and is read half a period later.
let threshold = v(vddd_source)[0] / 2
let t = 3.3u
meas tran eoc_level find v(eoc) at=$&t
let code = 0
let bit = 7
while bit ge 0
  meas tran data_level find v(d$&bit) at=$&t
  let code = code + (data_level gt threshold) * 2^bit
  let bit = bit - 1
end
if eoc_level gt threshold
  echo "fast_code = $&code"
else
  echo "fast_code_eoc = $&eoc_level"
end

* slow mode at 1 MHz
alterparam period = 1u
alterparam fast_level = 0
reset
tran 10n 33.5u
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

let threshold = v(vddd_source)[0] / 2
let t = 33u
meas tran eoc_level find v(eoc) at=$&t
let code = 0
let bit = 7
while bit ge 0
  meas tran data_level find v(d$&bit) at=$&t
  let code = code + (data_level gt threshold) * 2^bit
  let bit = bit - 1
end
if eoc_level gt threshold
  echo "slow_code = $&code"
else
  echo "slow_code_eoc = $&eoc_level"
end
.endc
.end
