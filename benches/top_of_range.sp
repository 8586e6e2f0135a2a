sar_adc slow mode at the top of the span: VIN at 1.40 V and at 1.45 V
* The flip kicks A lowest for the highest VIN, and slow mode gives the junctions on A and X
* ten times longer to leak, so this runs once at the hot, fast corners.
.param period = 1u
.param fast_level = 0
.include adc_fixture.inc
.include sar_ctrl_cosim.inc

Vrst rst_source 0 PWL(0 {vddd} 1n {vddd} {1n + edge} 0 {1.3 * period} 0 {1.3 * period + edge} {vddd})
Rrst rst_source rst_n 100

* Conversions 1 and 2 are dropped, 3 converts 1.40 V and 4 converts 1.45 V.
Vin vin_source 0 PWL(0 {vcm} {15 * period} {vcm} {15 * period + edge} 1.40
+ {25 * period} 1.40 {25 * period + edge} 1.45)
Rin vin_source vin 1k

.csparam period = {period}
.tran 10n {43.5 * period}

.control
run
echo "trtol = $trtol"
let threshold = v(vddd_source)[0] / 2
let n = 3
while n le 4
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
    echo "code_1v40 = $&code"
  else
    echo "code_1v45 = $&code"
  end
  let n = n + 1
end
let start = 22.5 * period
meas tran min_a_v min v(xadc.xcore.a) from=$&start
meas tran min_x_v min v(xadc.xcore.x) from=$&start
.endc
.end
