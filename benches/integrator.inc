* integrator fixture: dac_core, OTA and comparator driven by phase_gen, with the top level's loads
* The deck drives the phase_gen requests and the references, and sets fast_level.

.include ../spice/sar_adc.spice

* The integrator holds its charge for seven steps, and ngspice's default truncation-error
* tolerance moved the whole circuit's Vo by 4 to 11 mV, so every charge bench runs at 1.
.option trtol=1

.subckt integrator CLK TRACK INTEGRATE_EN COMPARE_EN DECISION VIN VREFP VREFN VCM VSUM IBIAS
+ FAST VDDA VDDD VSS
xphases CLK TRACK INTEGRATE_EN COMPARE_EN DECISION smp smp_b az az_b rf rf_b flp flp_b
+ ua2 ua2_b uv2 uv2_b ua4 ua4_b uv4 uv4_b rs rs_b sh sh_b cmp VDDD VSS phase_gen
xdac VIN out x a f s1 s2 s3 s4 u2 u4 t b VREFP VREFN VCM VSUM smp smp_b az az_b rf rf_b flp flp_b
+ ua2 ua2_b uv2 uv2_b ua4 ua4_b uv4 uv4_b rs rs_b sh sh_b VDDA VSS dac_core
xinput_filter VSUM inp VSS ota_filter
xota inp x out IBIAS FAST VDDA VSS ota
xcomp out VCM cmp comp VDDA VSS comparator
* the flip-flop that takes the decision
xcapture comp CLK VSS VSS VDDD VDDD decision_q sky130_fd_sc_hd__dfxtp_1
xloads out inp cmp comp VIN VSS core_loads
xphase_loads CLK TRACK INTEGRATE_EN COMPARE_EN DECISION smp smp_b az az_b rf rf_b flp flp_b
+ ua2 ua2_b uv2 uv2_b ua4 ua4_b uv4 uv4_b rs rs_b sh sh_b VSS phase_loads
.ends integrator

* supplies and references through their source impedances
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda 1
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 1
Vvrefp vrefp_source 0 {dac_refp}
Rvrefp vrefp_source vrefp 20
Vvrefn vrefn_source 0 {dac_refn}
Rvrefn vrefn_source vrefn 20
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 20
Vvsum vsum_source 0 {vsum}
Rvsum vsum_source vsum 20
Vfast fast_source 0 {fast_level}
Rfast fast_source fast 100

* ring requests as sar_ctrl makes them, 0.4 ns after the clock edges
* Clock 9 starts at half a period. TRACK falls at the falling edge of clock 0.
.param edge = 0.5n
.param lag = 0.4n
Vclk clk_source 0 PULSE(0 {vddd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
Rclk clk_source clk 100
Vtrack track_source 0 PULSE({vddd} 0 {2 * period + lag} {edge} {edge} {8.5 * period - edge} {10 * period})
Rtrack track_source track 100
Vcompare compare_source 0 PULSE(0 {vddd} {2.5 * period + lag} {edge} {edge} {8 * period - edge} {10 * period})
Rcompare compare_source compare_en 100
Vintegrate integrate_source 0 PULSE(0 {vddd} {3.5 * period + lag} {edge} {edge} {7 * period - edge} {10 * period})
Rintegrate integrate_source integrate_en 100
