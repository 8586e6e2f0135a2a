* phase_gen: non-overlapping switch phases of sar_adc in sky130_fd_sc_hd cells
.subckt phase_gen CLK TRACK INTEGRATE_EN COMPARE_EN DECISION SMP SMP_B AZ AZ_B RF RF_B FLP FLP_B
+ UA2 UA2_B UV2 UV2_B UA4 UA4_B UV4 UV4_B RS RS_B SH SH_B CMP VDDD VSS

* Sampling and flip. AZ opens first at the end of TRACK (bottom-plate sampling), then SMP and RF,
* then FLP closes. At the start of TRACK, FLP and RF open before AZ and SMP close.
xaz_gate RF_D TRACK VSS VSS VDDD VDDD az_i sky130_fd_sc_hd__and2b_1
xrf_gate TRACK AZ_D VSS VSS VDDD VDDD rf_i sky130_fd_sc_hd__nor2_1
xsmp_gate TRACK AZ_D FLP_D VSS VSS VDDD VDDD smp_i sky130_fd_sc_hd__o21ba_1
xflp_gate TRACK SMP_D VSS VSS VDDD VDDD flp_i sky130_fd_sc_hd__nor2_1

* integrate half
* CLK is delayed past the flip-flops' clock-to-output time, so the enables and DECISION
* have settled before any integrate phase rises. Four dlygate4sd3_1 give 1.3 to 2.4 ns.
xclk_delay1 CLK VSS VSS VDDD VDDD clk_d1 sky130_fd_sc_hd__dlygate4sd3_1
xclk_delay2 clk_d1 VSS VSS VDDD VDDD clk_d2 sky130_fd_sc_hd__dlygate4sd3_1
xclk_delay3 clk_d2 VSS VSS VDDD VDDD clk_d3 sky130_fd_sc_hd__dlygate4sd3_1
xclk_delay4 clk_d3 VSS VSS VDDD VDDD clk_d sky130_fd_sc_hd__dlygate4sd3_1
xint_gate INTEGRATE_EN clk_d VSS VSS VDDD VDDD integrate sky130_fd_sc_hd__and2_1

* U selects
xreq2_gate DECISION integrate VSS VSS VDDD VDDD request2 sky130_fd_sc_hd__and2b_1
xreq4_gate integrate DECISION VSS VSS VDDD VDDD request4 sky130_fd_sc_hd__and2_1
xua2_gate UV2_D request2 VSS VSS VDDD VDDD ua2_i sky130_fd_sc_hd__and2b_1
xuv2_gate request2 UA2_D VSS VSS VDDD VDDD uv2_i sky130_fd_sc_hd__nor2_1
xua4_gate UV4_D request4 VSS VSS VDDD VDDD ua4_i sky130_fd_sc_hd__and2b_1
xuv4_gate request4 UA4_D VSS VSS VDDD VDDD uv4_i sky130_fd_sc_hd__nor2_1

* S2 and S4 to VCM while a U plate is at A
* RS follows the delayed U selects, so it closes after the U plate reaches A and opens only
* after the plate has left A. Opened the other way round, the reset gates' channel charge went
* through the unit into Cint (0.4 to 1.7 mV per integration, more on U2 than on U4).
xrs_gate UA2_D UA4_D VSS VSS VDDD VDDD rs_i sky130_fd_sc_hd__or2_1

* share half
xsh_gate CLK COMPARE_EN UV2_D UV4_D VSS VSS VDDD VDDD sh_i sky130_fd_sc_hd__and4b_1

* The comparator fires about 2 ns after the share gates close, when the U plates have settled.
xsh_delay1 SH VSS VSS VDDD VDDD sh_d1 sky130_fd_sc_hd__dlygate4sd3_1
xsh_delay2 sh_d1 VSS VSS VDDD VDDD sh_d2 sky130_fd_sc_hd__dlygate4sd3_1
xsh_delay3 sh_d2 VSS VSS VDDD VDDD sh_d3 sky130_fd_sc_hd__dlygate4sd3_1
xsh_delay4 sh_d3 VSS VSS VDDD VDDD sh_d4 sky130_fd_sc_hd__dlygate4sd3_1
xsh_delay5 sh_d4 VSS VSS VDDD VDDD sh_d5 sky130_fd_sc_hd__dlygate4sd3_1
xcmp_gate CLK COMPARE_EN sh_d5 VSS VSS VDDD VDDD cmp_i sky130_fd_sc_hd__and3b_1
xcmp_buffer cmp_i VSS VSS VDDD VDDD CMP sky130_fd_sc_hd__buf_2

* drivers and complements
xsmp_buffer smp_i VSS VSS VDDD VDDD SMP sky130_fd_sc_hd__buf_2
xsmp_inverter SMP VSS VSS VDDD VDDD SMP_B sky130_fd_sc_hd__inv_2
xaz_buffer az_i VSS VSS VDDD VDDD AZ sky130_fd_sc_hd__buf_2
xaz_inverter AZ VSS VSS VDDD VDDD AZ_B sky130_fd_sc_hd__inv_2
xrf_buffer rf_i VSS VSS VDDD VDDD RF sky130_fd_sc_hd__buf_2
xrf_inverter RF VSS VSS VDDD VDDD RF_B sky130_fd_sc_hd__inv_2
xflp_buffer flp_i VSS VSS VDDD VDDD FLP sky130_fd_sc_hd__buf_2
xflp_inverter FLP VSS VSS VDDD VDDD FLP_B sky130_fd_sc_hd__inv_2
xua2_buffer ua2_i VSS VSS VDDD VDDD UA2 sky130_fd_sc_hd__buf_2
xua2_inverter UA2 VSS VSS VDDD VDDD UA2_B sky130_fd_sc_hd__inv_2
xuv2_buffer uv2_i VSS VSS VDDD VDDD UV2 sky130_fd_sc_hd__buf_2
xuv2_inverter UV2 VSS VSS VDDD VDDD UV2_B sky130_fd_sc_hd__inv_2
xua4_buffer ua4_i VSS VSS VDDD VDDD UA4 sky130_fd_sc_hd__buf_2
xua4_inverter UA4 VSS VSS VDDD VDDD UA4_B sky130_fd_sc_hd__inv_2
xuv4_buffer uv4_i VSS VSS VDDD VDDD UV4 sky130_fd_sc_hd__buf_2
xuv4_inverter UV4 VSS VSS VDDD VDDD UV4_B sky130_fd_sc_hd__inv_2
xrs_buffer rs_i VSS VSS VDDD VDDD RS sky130_fd_sc_hd__buf_2
xrs_inverter RS VSS VSS VDDD VDDD RS_B sky130_fd_sc_hd__inv_2
xsh_buffer sh_i VSS VSS VDDD VDDD SH sky130_fd_sc_hd__buf_2
xsh_inverter SH VSS VSS VDDD VDDD SH_B sky130_fd_sc_hd__inv_2

* non-overlap delays, two gates each
* Two dlygate4sd3_1 give 0.67 ns at fast_hot to 1.2 ns at slow_cold (make tables, delay_*.csv).
xaz_delay1 AZ VSS VSS VDDD VDDD az_d1 sky130_fd_sc_hd__dlygate4sd3_1
xaz_delay2 az_d1 VSS VSS VDDD VDDD AZ_D sky130_fd_sc_hd__dlygate4sd3_1
xrf_delay1 RF VSS VSS VDDD VDDD rf_d1 sky130_fd_sc_hd__dlygate4sd3_1
xrf_delay2 rf_d1 VSS VSS VDDD VDDD RF_D sky130_fd_sc_hd__dlygate4sd3_1
xsmp_delay1 SMP VSS VSS VDDD VDDD smp_d1 sky130_fd_sc_hd__dlygate4sd3_1
xsmp_delay2 smp_d1 VSS VSS VDDD VDDD SMP_D sky130_fd_sc_hd__dlygate4sd3_1
xflp_delay1 FLP VSS VSS VDDD VDDD flp_d1 sky130_fd_sc_hd__dlygate4sd3_1
xflp_delay2 flp_d1 VSS VSS VDDD VDDD FLP_D sky130_fd_sc_hd__dlygate4sd3_1
xua2_delay1 UA2 VSS VSS VDDD VDDD ua2_d1 sky130_fd_sc_hd__dlygate4sd3_1
xua2_delay2 ua2_d1 VSS VSS VDDD VDDD UA2_D sky130_fd_sc_hd__dlygate4sd3_1
xuv2_delay1 UV2 VSS VSS VDDD VDDD uv2_d1 sky130_fd_sc_hd__dlygate4sd3_1
xuv2_delay2 uv2_d1 VSS VSS VDDD VDDD UV2_D sky130_fd_sc_hd__dlygate4sd3_1
xua4_delay1 UA4 VSS VSS VDDD VDDD ua4_d1 sky130_fd_sc_hd__dlygate4sd3_1
xua4_delay2 ua4_d1 VSS VSS VDDD VDDD UA4_D sky130_fd_sc_hd__dlygate4sd3_1
xuv4_delay1 UV4 VSS VSS VDDD VDDD uv4_d1 sky130_fd_sc_hd__dlygate4sd3_1
xuv4_delay2 uv4_d1 VSS VSS VDDD VDDD UV4_D sky130_fd_sc_hd__dlygate4sd3_1
.ends phase_gen
