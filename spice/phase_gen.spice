* phase_gen: non-overlapping switch phases of sar_adc in sky130_fd_sc_hd cells
.subckt phase_gen CLK TRACK INTEGRATE_EN COMPARE_EN DECISION SMP SMP_B AZ AZ_B AZT AZT_B RF RF_B
+ FLP FLP_B UA2 UA2_B UV2 UV2_B UA4 UA4_B UV4 UV4_B RS RS_B SH SH_B CMP VDDD VSS

* Sampling and flip. AZ opens first at the end of TRACK (bottom-plate sampling), then AZT and
* SMP, then RF, then FLP closes. At the start of TRACK, FLP and RF open before AZ, AZT and SMP
* close.
xaz_gate RF_D TRACK VSS VSS VDDD VDDD az_i sky130_fd_sc_hd__and2b_1
* AZT holds T on OUT until AZ_D, so B is still held while the X switch opens. With aligned
* complements the PMOS of T would otherwise open about a quarter into its edge, before X.
xazt_gate az_i AZ_D VSS VSS VDDD VDDD azt_i sky130_fd_sc_hd__or2_1
xrf_gate TRACK AZT_D VSS VSS VDDD VDDD rf_i sky130_fd_sc_hd__nor2_1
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
* The hold terms keep RS closed from the end of the request until the unit's UV_D is back, so
* RS opens after the U plate is on VSUM again and never on the edge that closes UV.
xrs_hold2 request2 UV2_D VSS VSS VDDD VDDD rs_hold2 sky130_fd_sc_hd__nor2_1
xrs_hold4 request4 UV4_D VSS VSS VDDD VDDD rs_hold4 sky130_fd_sc_hd__nor2_1
xrs_gate UA2_D UA4_D rs_hold2 rs_hold4 VSS VSS VDDD VDDD rs_i sky130_fd_sc_hd__or4_1

* share half, once the reset has opened
xsh_gate CLK RS_D COMPARE_EN VSS VSS VDDD VDDD sh_i sky130_fd_sc_hd__nor3b_1

* The comparator fires about 2 ns after the share gates close, when the U plates have settled.
xsh_delay1 SH VSS VSS VDDD VDDD sh_d1 sky130_fd_sc_hd__dlygate4sd3_1
xsh_delay2 sh_d1 VSS VSS VDDD VDDD sh_d2 sky130_fd_sc_hd__dlygate4sd3_1
xsh_delay3 sh_d2 VSS VSS VDDD VDDD sh_d3 sky130_fd_sc_hd__dlygate4sd3_1
xsh_delay4 sh_d3 VSS VSS VDDD VDDD sh_d4 sky130_fd_sc_hd__dlygate4sd3_1
xsh_delay5 sh_d4 VSS VSS VDDD VDDD sh_d5 sky130_fd_sc_hd__dlygate4sd3_1
xcmp_gate CLK COMPARE_EN sh_d5 VSS VSS VDDD VDDD cmp_i sky130_fd_sc_hd__and3b_1
xcmp_buffer cmp_i VSS VSS VDDD VDDD CMP sky130_fd_sc_hd__buf_2

* drivers and complements
* Each phase and its complement come from the same internal node, through a buffer and an
* inverter of the same output stage, and a cross-coupled inv_1 pair pulls their crossings
* together, so a main device and its dummy switch together. With the complement taken from
* an inverter after the buffer it lagged by 0.1 to 0.5 ns, and the reset NMOS opened while
* its PMOS still conducted. The U selects drive a few femtofarads and keep the smaller cells.
xsmp_buffer smp_i VSS VSS VDDD VDDD SMP sky130_fd_sc_hd__buf_4
xsmp_inverter smp_i VSS VSS VDDD VDDD SMP_B sky130_fd_sc_hd__inv_4
xsmp_keeper SMP VSS VSS VDDD VDDD SMP_B sky130_fd_sc_hd__inv_1
xsmp_keeper_b SMP_B VSS VSS VDDD VDDD SMP sky130_fd_sc_hd__inv_1
xaz_buffer az_i VSS VSS VDDD VDDD AZ sky130_fd_sc_hd__buf_4
xaz_inverter az_i VSS VSS VDDD VDDD AZ_B sky130_fd_sc_hd__inv_4
xaz_keeper AZ VSS VSS VDDD VDDD AZ_B sky130_fd_sc_hd__inv_1
xaz_keeper_b AZ_B VSS VSS VDDD VDDD AZ sky130_fd_sc_hd__inv_1
xazt_buffer azt_i VSS VSS VDDD VDDD AZT sky130_fd_sc_hd__buf_4
xazt_inverter azt_i VSS VSS VDDD VDDD AZT_B sky130_fd_sc_hd__inv_4
xazt_keeper AZT VSS VSS VDDD VDDD AZT_B sky130_fd_sc_hd__inv_1
xazt_keeper_b AZT_B VSS VSS VDDD VDDD AZT sky130_fd_sc_hd__inv_1
xrf_buffer rf_i VSS VSS VDDD VDDD RF sky130_fd_sc_hd__buf_4
xrf_inverter rf_i VSS VSS VDDD VDDD RF_B sky130_fd_sc_hd__inv_4
xrf_keeper RF VSS VSS VDDD VDDD RF_B sky130_fd_sc_hd__inv_1
xrf_keeper_b RF_B VSS VSS VDDD VDDD RF sky130_fd_sc_hd__inv_1
xflp_buffer flp_i VSS VSS VDDD VDDD FLP sky130_fd_sc_hd__buf_4
xflp_inverter flp_i VSS VSS VDDD VDDD FLP_B sky130_fd_sc_hd__inv_4
xflp_keeper FLP VSS VSS VDDD VDDD FLP_B sky130_fd_sc_hd__inv_1
xflp_keeper_b FLP_B VSS VSS VDDD VDDD FLP sky130_fd_sc_hd__inv_1
xua2_buffer ua2_i VSS VSS VDDD VDDD UA2 sky130_fd_sc_hd__buf_2
xua2_inverter ua2_i VSS VSS VDDD VDDD UA2_B sky130_fd_sc_hd__inv_2
xua2_keeper UA2 VSS VSS VDDD VDDD UA2_B sky130_fd_sc_hd__inv_1
xua2_keeper_b UA2_B VSS VSS VDDD VDDD UA2 sky130_fd_sc_hd__inv_1
xuv2_buffer uv2_i VSS VSS VDDD VDDD UV2 sky130_fd_sc_hd__buf_2
* UV_B is driven from both sides of the UV buffer, so it rises 30 to 75 ps after UV falls
* (fast_hot to slow_cold). The UV dummy's surplus must reach the U plate after the main
* switch has opened (dac_core, U2 select). With UV_B aligned, part of it went to VSUM and the
* summing residue was +0.20 mV at tt and +0.37 mV at fast_hot. Driven from UV alone, UV_B
* lagged by 50 to 115 ps and the residue was -0.37 mV at both.
xuv2_inverter uv2_i VSS VSS VDDD VDDD UV2_B sky130_fd_sc_hd__inv_1
xuv2_follower UV2 VSS VSS VDDD VDDD UV2_B sky130_fd_sc_hd__inv_1
xua4_buffer ua4_i VSS VSS VDDD VDDD UA4 sky130_fd_sc_hd__buf_2
xua4_inverter ua4_i VSS VSS VDDD VDDD UA4_B sky130_fd_sc_hd__inv_2
xua4_keeper UA4 VSS VSS VDDD VDDD UA4_B sky130_fd_sc_hd__inv_1
xua4_keeper_b UA4_B VSS VSS VDDD VDDD UA4 sky130_fd_sc_hd__inv_1
xuv4_buffer uv4_i VSS VSS VDDD VDDD UV4 sky130_fd_sc_hd__buf_2
xuv4_inverter uv4_i VSS VSS VDDD VDDD UV4_B sky130_fd_sc_hd__inv_1
xuv4_follower UV4 VSS VSS VDDD VDDD UV4_B sky130_fd_sc_hd__inv_1
xrs_buffer rs_i VSS VSS VDDD VDDD RS sky130_fd_sc_hd__buf_4
xrs_inverter rs_i VSS VSS VDDD VDDD RS_B sky130_fd_sc_hd__inv_4
xrs_keeper RS VSS VSS VDDD VDDD RS_B sky130_fd_sc_hd__inv_1
xrs_keeper_b RS_B VSS VSS VDDD VDDD RS sky130_fd_sc_hd__inv_1
xsh_buffer sh_i VSS VSS VDDD VDDD SH sky130_fd_sc_hd__buf_4
xsh_inverter sh_i VSS VSS VDDD VDDD SH_B sky130_fd_sc_hd__inv_4
xsh_keeper SH VSS VSS VDDD VDDD SH_B sky130_fd_sc_hd__inv_1
xsh_keeper_b SH_B VSS VSS VDDD VDDD SH sky130_fd_sc_hd__inv_1

* non-overlap delays, two gates each
* Two dlygate4sd3_1 give 0.67 ns at fast_hot to 1.2 ns at slow_cold (make tables, delay_*.csv).
xaz_delay1 AZ VSS VSS VDDD VDDD az_d1 sky130_fd_sc_hd__dlygate4sd3_1
xaz_delay2 az_d1 VSS VSS VDDD VDDD AZ_D sky130_fd_sc_hd__dlygate4sd3_1
xazt_delay1 AZT VSS VSS VDDD VDDD azt_d1 sky130_fd_sc_hd__dlygate4sd3_1
xazt_delay2 azt_d1 VSS VSS VDDD VDDD AZT_D sky130_fd_sc_hd__dlygate4sd3_1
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
xrs_delay1 RS VSS VSS VDDD VDDD rs_d1 sky130_fd_sc_hd__dlygate4sd3_1
xrs_delay2 rs_d1 VSS VSS VDDD VDDD RS_D sky130_fd_sc_hd__dlygate4sd3_1
.ends phase_gen
