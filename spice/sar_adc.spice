* sar_adc: top level, with on-chip decoupling and estimated wire loads

.subckt sar_adc VDDA VDDD VSS VIN VREFP VREFN VCM VSUM IBIAS CLK RST_N FAST
+ DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 EOC
xcore VDDA VDDD VSS VIN VREFP VREFN VCM VSUM IBIAS CLK RST_N FAST
+ DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 EOC
+ clk_core rst_core fast_core comp track integrate_en compare_en decision fast_bias sar_adc_core
xctrl clk_core rst_core fast_core comp track integrate_en compare_en decision fast_bias
+ DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 EOC VDDD VSS sar_ctrl
.ends sar_adc

* Everything but sar_ctrl, so the testbenches can also run the logic as its RTL
.subckt sar_adc_core VDDA VDDD VSS VIN VREFP VREFN VCM VSUM IBIAS CLK RST_N FAST
+ DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 EOC
+ clk_core rst_core fast_core comp track integrate_en compare_en decision fast_bias

* digital inputs
xclk_buffer CLK VSS VSS VDDD VDDD clk_core sky130_fd_sc_hd__clkbuf_4
xrst_buffer RST_N VSS VSS VDDD VDDD rst_core sky130_fd_sc_hd__buf_1
xfast_buffer FAST VSS VSS VDDD VDDD fast_core sky130_fd_sc_hd__buf_1

* switch phases
xphases clk_core track integrate_en compare_en decision smp smp_b az az_b rf rf_b flp flp_b
+ ua2 ua2_b uv2 uv2_b ua4 ua4_b uv4 uv4_b rs rs_b sh sh_b cmp VDDD VSS phase_gen

* DAC core
xdac VIN out x a f s1 s2 s3 s4 u2 u4 t b VREFP VREFN VCM VSUM smp smp_b az az_b rf rf_b flp flp_b
+ ua2 ua2_b uv2 uv2_b ua4 ua4_b uv4 uv4_b rs rs_b sh sh_b VDDA VSS dac_core

* OTA and comparator
xinput_filter VSUM inp VSS ota_filter
xota inp x out IBIAS fast_bias VDDA VSS ota

xcomp out VCM cmp comp VDDA VSS comparator

* decoupling, 2 pF a supply and 1 pF a reference
xdecouple_vdda1 VDDA VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xdecouple_vdda2 VDDA VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xdecouple_vddd1 VDDD VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xdecouple_vddd2 VDDD VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xdecouple_vrefp VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xdecouple_vrefn VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xdecouple_vcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xdecouple_vsum VSUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* wire loads
xloads out inp cmp comp VIN VSS core_loads
xphase_loads clk_core track integrate_en compare_en decision smp smp_b az az_b rf rf_b flp flp_b
+ ua2 ua2_b uv2 uv2_b ua4 ua4_b uv4 uv4_b rs rs_b sh sh_b VSS phase_loads
xlogic_loads rst_core fast_core fast_bias DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 EOC VSS
+ logic_loads

.ends sar_adc_core

* OTA input filter
* INP takes VSUM through its own RC, so the charge a discharged unit dumps into the U-plate rest
* net never reaches the OTA input. About 10 kohm and 1 pF.
.subckt ota_filter VSUM INP VSS
xresistor VSUM INP VSS sky130_fd_pr__res_high_po_0p35 l=9.5
xcap1 INP VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcap2 INP VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends ota_filter

* wire loads outside the drawn core, estimated
* The nodes inside dac_core take their wiring from its extracted layout. OUT runs from the core's
* edge to the OTA and the comparator, and VIN from the pin to the core.
.subckt core_loads OUT INP CMP COMP VIN VSS
cwire_out OUT VSS 40f
cwire_inp INP VSS 5f
cwire_cmp CMP VSS 5f
cwire_comp COMP VSS 5f
cwire_vin VIN VSS 10f
.ends core_loads

* phase lines and phase_gen inputs, estimated
* Inside the drawn core the phase lines are extracted. Outside it a phase line runs about 30 um
* of met2 from phase_gen to the core's edge, at about 0.2 fF/um with its neighbours in the bus
* counted to ground. The requests and the clock stay beside sar_ctrl, but the clock also reaches
* all 35 of its flip-flops. CMP is in core_loads.
.subckt phase_loads CLK TRACK INTEGRATE_EN COMPARE_EN DECISION SMP SMP_B AZ AZ_B RF RF_B FLP FLP_B
+ UA2 UA2_B UV2 UV2_B UA4 UA4_B UV4 UV4_B RS RS_B SH SH_B VSS
cwire_clk CLK VSS 40f
cwire_track TRACK VSS 10f
cwire_integrate_en INTEGRATE_EN VSS 10f
cwire_compare_en COMPARE_EN VSS 10f
cwire_decision DECISION VSS 10f
cwire_smp SMP VSS 6f
cwire_smp_b SMP_B VSS 6f
cwire_az AZ VSS 6f
cwire_az_b AZ_B VSS 6f
cwire_rf RF VSS 6f
cwire_rf_b RF_B VSS 6f
cwire_flp FLP VSS 6f
cwire_flp_b FLP_B VSS 6f
cwire_ua2 UA2 VSS 6f
cwire_ua2_b UA2_B VSS 6f
cwire_uv2 UV2 VSS 6f
cwire_uv2_b UV2_B VSS 6f
cwire_ua4 UA4 VSS 6f
cwire_ua4_b UA4_B VSS 6f
cwire_uv4 UV4 VSS 6f
cwire_uv4_b UV4_B VSS 6f
cwire_rs RS VSS 6f
cwire_rs_b RS_B VSS 6f
cwire_sh SH VSS 6f
cwire_sh_b SH_B VSS 6f
.ends phase_loads

* other logic ports, estimated before layout
* FAST_BIAS crosses the macro to the OTA and the outputs run to the macro's pins, about 100 to
* 150 um each. COMP is in core_loads.
.subckt logic_loads RST FAST FAST_BIAS DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 EOC VSS
cwire_rst RST VSS 10f
cwire_fast FAST VSS 10f
cwire_fast_bias FAST_BIAS VSS 25f
cwire_data7 DATA7 VSS 15f
cwire_data6 DATA6 VSS 15f
cwire_data5 DATA5 VSS 15f
cwire_data4 DATA4 VSS 15f
cwire_data3 DATA3 VSS 15f
cwire_data2 DATA2 VSS 15f
cwire_data1 DATA1 VSS 15f
cwire_data0 DATA0 VSS 15f
cwire_eoc EOC VSS 15f
.ends logic_loads
