* sar_adc: top level, with on-chip decoupling and estimated wire loads

.subckt sar_adc VDDA VDDD VSS VIN VREFP VREFN VCM VSUM IBIAS CLK RST_N FAST
+ DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 EOC

* digital inputs
xclk_buffer CLK VSS VSS VDDD VDDD clk_core sky130_fd_sc_hd__clkbuf_4
xrst_buffer RST_N VSS VSS VDDD VDDD rst_core sky130_fd_sc_hd__buf_1
xfast_buffer FAST VSS VSS VDDD VDDD fast_core sky130_fd_sc_hd__buf_1

* conversion control
xctrl clk_core rst_core fast_core comp track integrate_en compare_en decision fast_bias
+ DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 EOC VDDD VSS sar_ctrl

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
xloads s1 s2 s3 s4 u2 u4 a f x t b out inp cmp comp VIN VSS core_loads

.ends sar_adc

* OTA input filter
* INP takes VSUM through its own RC, so the charge a discharged unit dumps into the U-plate rest
* net never reaches the OTA input. About 10 kohm and 1 pF.
.subckt ota_filter VSUM INP VSS
xresistor VSUM INP VSS sky130_fd_pr__res_high_po_0p35 l=9.5
xcap1 INP VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcap2 INP VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends ota_filter

* wire loads, estimated before layout
* The MIM model has no plate-to-substrate term, so the bottom-plate load of every capacitor is
* part of these figures (about 0.03 fF/um2 of met3 plus fringe). The four S nodes carry equal
* loads because the halving needs equal parasitics on a pair. Block testbenches use this too.
.subckt core_loads S1 S2 S3 S4 U2 U4 A F X T B OUT INP CMP COMP VIN VSS
cwire_s1 S1 VSS 3f
cwire_s2 S2 VSS 3f
cwire_s3 S3 VSS 3f
cwire_s4 S4 VSS 3f
cwire_u2 U2 VSS 6f
cwire_u4 U4 VSS 6f
cwire_a A VSS 25f
cwire_f F VSS 12f
cwire_x X VSS 8f
cwire_t T VSS 15f
cwire_b B VSS 4f
cwire_out OUT VSS 40f
cwire_inp INP VSS 5f
cwire_cmp CMP VSS 5f
cwire_comp COMP VSS 5f
cwire_vin VIN VSS 10f
.ends core_loads
