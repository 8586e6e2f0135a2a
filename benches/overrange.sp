sar_adc input beyond the span: VIN at VDDA, then at 0 V, then back in range
* The in-range level is converted once before and once after the two rail conversions, so the
* second code shows any charge that the rail conversions left on Cls, Caz or the S nodes.
.param period = 100n
.param fast_level = {vddd}
.include adc_fixture.inc
.include sar_ctrl_cosim.inc

* RST_N is high for the first nanosecond, because the RTL's asynchronous reset acts on its
* falling edge.
Vrst rst_source 0 PWL(0 {vddd} 1n {vddd} {1n + edge} 0 {1.3 * period} 0 {1.3 * period + edge} {vddd})
Rrst rst_source rst_n 100

* input through 1 kohm
* Conversion n samples from (10n - 7.5) to (10n - 6) periods. Conversions 1 and 2 are dropped,
* 3 and 6 convert the centre of code 186, 4 takes VDDA and 5 takes 0 V.
.param level = {vcm + (186 - 127.5) * (vrefp - vrefn) / 256}
Vin vin_source 0 PWL(0 {vcm}
+ {15 * period} {vcm} {15 * period + edge} {level}
+ {25 * period} {level} {25 * period + edge} {vdd}
+ {35 * period} {vdd} {35 * period + edge} 0
+ {45 * period} 0 {45 * period + edge} {level})
Rin vin_source vin 1k

.csparam period = {period}
.tran 2n {63.5 * period}

.control
run
echo "trtol = $trtol"

* Conversion n ends at the clock edge of (10n + 2.5) periods. The code is read half a period later.
let threshold = v(vddd_source)[0] / 2
let n = 3
while n le 6
  let t = (10 * n + 3) * period
  meas tran eoc_level find v(eoc) at=$&t
  let code = 0
  let bit = 7
  while bit ge 0
    meas tran data_level find v(d$&bit) at=$&t
    let code = code + (data_level gt threshold) * 2^bit
    let bit = bit - 1
  end
  if eoc_level le threshold
    let code = -1
  end
  if n eq 3
    let code_before = code
  end
  if n eq 4
    let high_code = code
  end
  if n eq 5
    let low_code = code
  end
  if n eq 6
    let code_after = code
  end
  let n = n + 1
end
echo "code_before = $&code_before"
echo "high_code = $&high_code"
echo "low_code = $&low_code"
echo "code_after = $&code_after"
let recovery_codes = abs(code_after - code_before)
if code_before lt 0
  let recovery_codes = 256
end
echo "recovery_codes = $&recovery_codes"

* lowest A and X from the first kept conversion on, the rail conversions included
let start = 22.5 * period
meas tran min_a_v min v(xadc.xcore.a) from=$&start
meas tran min_x_v min v(xadc.xcore.x) from=$&start
.endc
.end
