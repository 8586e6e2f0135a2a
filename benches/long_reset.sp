sar_adc slow mode after a long reset
* RST_N is held low for 50 clocks from power-up, with X at 0 V and OUT at a rail as the fixture
* starts them, so every node the reset leaves undriven has time to leak. Conversions 1 and 2 after
* the release are dropped by the logic, and 3 to 5 convert the levels at the centres of codes 41,
* 128 and 215, to be set beside the same levels of conversion_slow at the same corner.
.param period = 1u
.param fast_level = 0
.param hold = 50
.include adc_fixture.inc
.include sar_ctrl_cosim.inc

.param lsb = {(vrefp - vrefn) / 256}
.param lev41 = {vcm + (41 - 127.5) * lsb}
.param lev128 = {vcm + (128 - 127.5) * lsb}
.param lev215 = {vcm + (215 - 127.5) * lsb}

* reset released between two clock edges, hold periods after the first
Vrst rst_source 0 PWL(0 {vddd} 1n {vddd} {1n + edge} 0 {(hold + 0.3) * period} 0
+ {(hold + 0.3) * period + edge} {vddd})
Rrst rst_source rst_n 100

* Conversion n after the release samples from (hold + 10n - 8.5) periods on, and each level is
* set 7.5 periods before that, as in the nine-level testbenches.
Vin vin_source 0 PWL(0 {vcm} {(hold + 14) * period} {vcm} {(hold + 14) * period + edge} {lev41}
+ {(hold + 24) * period} {lev41} {(hold + 24) * period + edge} {lev128}
+ {(hold + 34) * period} {lev128} {(hold + 34) * period + edge} {lev215})
Rin vin_source vin 1k

.csparam period = {period}
.csparam hold = {hold}
.tran 10n {(hold + 52.5) * period}

.control
run
echo "trtol = $trtol"
let threshold = v(vddd_source)[0] / 2
compose levels values 41 128 215
let n = 1
while n le 5
  let t = (hold + 10 * n + 2) * period
  meas tran eoc_level find v(eoc) at=$&t
  if n le 2
    echo "eoc_dropped_$&n = $&eoc_level"
  else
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
    let level = levels[n - 3]
    echo "code_$&level = $&code"
  end
  let n = n + 1
end

* lowest A and X, and where OUT and X stand at the end of the reset
let released = (hold + 0.3) * period
meas tran out_reset_v find v(xadc.xcore.out) at=$&released
meas tran x_reset_v find v(xadc.xcore.x) at=$&released
meas tran min_a_v min v(xadc.xcore.a) from=$&released
meas tran min_x_v min v(xadc.xcore.x) from=$&released
.endc
.end
