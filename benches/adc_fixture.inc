* whole-circuit fixture: sar_adc with its supplies, references, clock and loads
* The deck sets period and fast_level, and drives rst_n and vin.

.include ../spice/sar_adc.spice

.param edge = 1n

* KLU takes a third off the run time of the whole circuit and gives the same waveforms. It
* breaks .noise, which no whole-circuit testbench uses.
.option klu

* supplies and references, each through its source impedance
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda 1
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 1
Vvrefp vrefp_source 0 {vrefp}
Rvrefp vrefp_source vrefp 20
Vvrefn vrefn_source 0 {vrefn}
Rvrefn vrefn_source vrefn 20
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 20
Vvsum vsum_source 0 {vsum}
Rvsum vsum_source vsum 20
Vibias ibias_supply 0 {vdd}
Ibias ibias_supply ibias {ibias}

* clock and mode
* Rising clock edges fall at (k + 0.5) periods.
Vclk clk_source 0 PULSE(0 {vddd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
Rclk clk_source clk 100
Vfast fast_source 0 {fast_level}
Rfast fast_source fast 100

xadc vdda vddd 0 vin vrefp vrefn vcm vsum ibias clk rst_n fast
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc sar_adc

* X starts at 0 V, as after a long reset, so OUT starts at a rail and the four dropped
* conversions must recover it
.ic v(xadc.x)=0

* output loads
cload7 d7 0 5f
cload6 d6 0 5f
cload5 d5 0 5f
cload4 d4 0 5f
cload3 d3 0 5f
cload2 d2 0 5f
cload1 d1 0 5f
cload0 d0 0 5f
cload_eoc eoc 0 5f

.save v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(eoc) v(vddd_source)
.save v(xadc.a) v(xadc.x) v(xadc.out) v(vin)
