* whole-circuit fixture: supplies, references, clock and loads of the converter xadc
* The deck sets period and fast_level, places xadc and drives rst_n and vin.

.include ../spice/sar_adc.spice

.param edge = 1n

* KLU takes a third off the run time of the whole circuit and gives the same waveforms. It
* breaks .noise, which no whole-circuit testbench uses.
.option klu

* The integrator holds its charge over seven steps and ngspice's default truncation-error
* tolerance moved Vo by 4 to 11 mV. ngspice also forces trtol = 1 whenever an XSPICE device is
* present, so both forms of sar_ctrl run at the same tolerance.
.option trtol=1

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

* X starts at 0 V, as after a long reset, so OUT starts at a rail and the two dropped
* conversions must recover it
.ic v(xadc.xcore.x)=0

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
.save v(xadc.xcore.a) v(xadc.xcore.x) v(xadc.xcore.out) v(vin)
