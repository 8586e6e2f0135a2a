sar_adc supply current while converting, fast then slow mode
* sar_ctrl is its synthesised transistor netlist here, so the logic's current is included. The
* supplies and the IBIAS input are averaged over the first conversion with EOC in each mode, and
* that conversion's code is printed. FAST and CLK change together after the fast one, so the
* slow mode costs two conversions instead of three after a second reset.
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
* Fast mode at 10 MHz. The third conversion after reset ends at the clock edge of 3.25 us. CLK
* is low from 3.3 us and stays low until the first 1 MHz edge at 3.8 us. The 10 ns maximum
* step moved the fast-mode currents by less than 0.1 uA against 2 ns and kept the code.
stop when time = 3.32u
tran 10n 23.35u
echo "trtol = $trtol"
let vdd_digital = v(vddd_source)[0]
alter vfast dc = 0
alter @vclk[pulse] = [ 0 $&vdd_digital 3.8u 1n 1n 499n 1u ]

* Slow mode at 1 MHz. Conversion 4 ends at 12.8 us without EOC, because FAST changed during it,
* and conversion 5 runs on the slow bias from its sampling on and ends at 22.8 us.
resume

compose starts values 2.25e-6 12.8e-6
compose ends values 3.25e-6 22.8e-6
compose reads values 3.3e-6 23.3e-6
let threshold = vdd_digital / 2
let mode = 0
while mode le 1
  let from = starts[mode]
  let to = ends[mode]
  meas tran vdda_a avg i(vvdda) from=$&from to=$&to
  meas tran vddd_a avg i(vvddd) from=$&from to=$&to
  meas tran ibias_a avg i(vibias) from=$&from to=$&to
  let vdda_ua = -1e6 * vdda_a
  let vddd_ua = -1e6 * vddd_a
  let ibias_ua = -1e6 * ibias_a
  let total_ua = vdda_ua + vddd_ua + ibias_ua

  let t = reads[mode]
  meas tran eoc_level find v(eoc) at=$&t
  let code = 0
  let bit = 7
  while bit ge 0
    meas tran data_level find v(d$&bit) at=$&t
    let code = code + (data_level gt threshold) * 2^bit
    let bit = bit - 1
  end

  if mode eq 0
    echo "fast_vdda_ua = $&vdda_ua"
    echo "fast_vddd_ua = $&vddd_ua"
    echo "fast_ibias_ua = $&ibias_ua"
    echo "fast_ua = $&total_ua"
    if eoc_level gt threshold
      echo "fast_code = $&code"
    else
      echo "fast_code_eoc = $&eoc_level"
    end
  else
    echo "slow_vdda_ua = $&vdda_ua"
    echo "slow_vddd_ua = $&vddd_ua"
    echo "slow_ibias_ua = $&ibias_ua"
    echo "slow_ua = $&total_ua"
    if eoc_level gt threshold
      echo "slow_code = $&code"
    else
      echo "slow_code_eoc = $&eoc_level"
    end
  end
  let mode = mode + 1
end
.endc
.end
