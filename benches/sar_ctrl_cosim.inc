* sar_adc with sar_ctrl as its RTL in Icarus through d_cosim, placed as xadc
* Needs build/sar_ctrl.vvp (make cosim).

.subckt sar_adc_rtl VDDA VDDD VSS VIN VREFP VREFN VCM VSUM IBIAS CLK RST_N FAST
+ DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 EOC
xcore VDDA VDDD VSS VIN VREFP VREFN VCM VSUM IBIAS CLK RST_N FAST
+ DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 EOC
+ clk_core rst_core fast_core comp track integrate_en compare_en decision fast_bias sar_adc_core

* input loads
* Each input drives one kit cell of every kind that takes it in build/sar_ctrl.spice. The other
* pins of the same kind are capacitors at their Liberty pin capacitance (tt): 30 more dfrtp_1
* clock pins, the second dfrtp_1 reset pin and 7 more mux2_1 A1 pins.
xload_decision clk_core comp VDDD VSS VSS VDDD VDDD decision_load sky130_fd_sc_hd__dfrtp_1
xload_reset_sync clk_core VDDD rst_core VSS VSS VDDD VDDD reset_load sky130_fd_sc_hd__dfrtp_1
xload_flip clk_core VSS VDDD VSS VSS VDDD VDDD flip_load sky130_fd_sc_hd__dfrtn_1
xload_sample clk_core VDDD VDDD VSS VSS VDDD VDDD sample_load sky130_fd_sc_hd__dfstp_1
xload_fast_q clk_core VSS VSS VSS VDDD VDDD fast_q_load sky130_fd_sc_hd__dfxtp_1
xload_fast_changed fast_core VSS VSS VSS VDDD VDDD changed_load sky130_fd_sc_hd__xor2_1
xload_fast_hold VSS VSS fast_core VSS VSS VDDD VDDD hold_load sky130_fd_sc_hd__a21oi_1
xload_bit VSS comp VSS VSS VSS VDDD VDDD bit_load sky130_fd_sc_hd__mux2_1
cpins_clk clk_core VSS 53.6f
cpins_rst rst_core VSS 3.6f
cpins_comp comp VSS 13.2f

* logic
* d_cosim adds its own output delay to the bridges', so every delay is cut to 10 ps and the
* clock-to-output time is set by the 0.3 ns output edges and the buffers, near that of the
* synthesised flip-flops.
ainputs [clk_core rst_core fast_core comp] [clk_d rst_d fast_d comp_d] logic_input
actrl [clk_d rst_d fast_d comp_d] [track_d integrate_d compare_d decision_d fast_bias_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d eoc_d] sar_ctrl_rtl
aoutputs [track_d integrate_d compare_d decision_d fast_bias_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d eoc_d]
+ [track_a integrate_a compare_a decision_a fast_bias_a
+ data7_a data6_a data5_a data4_a data3_a data2_a data1_a data0_a eoc_a] logic_output

.model logic_input adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p
.model sar_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl.vvp"] delay=10p
.model logic_output dac_bridge out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n

* output buffers
xtrack_buffer track_a VSS VSS VDDD VDDD track sky130_fd_sc_hd__buf_1
xintegrate_buffer integrate_a VSS VSS VDDD VDDD integrate_en sky130_fd_sc_hd__buf_1
xcompare_buffer compare_a VSS VSS VDDD VDDD compare_en sky130_fd_sc_hd__buf_1
xdecision_buffer decision_a VSS VSS VDDD VDDD decision sky130_fd_sc_hd__buf_1
xfast_bias_buffer fast_bias_a VSS VSS VDDD VDDD fast_bias sky130_fd_sc_hd__buf_1
xdata7_buffer data7_a VSS VSS VDDD VDDD DATA7 sky130_fd_sc_hd__buf_1
xdata6_buffer data6_a VSS VSS VDDD VDDD DATA6 sky130_fd_sc_hd__buf_1
xdata5_buffer data5_a VSS VSS VDDD VDDD DATA5 sky130_fd_sc_hd__buf_1
xdata4_buffer data4_a VSS VSS VDDD VDDD DATA4 sky130_fd_sc_hd__buf_1
xdata3_buffer data3_a VSS VSS VDDD VDDD DATA3 sky130_fd_sc_hd__buf_1
xdata2_buffer data2_a VSS VSS VDDD VDDD DATA2 sky130_fd_sc_hd__buf_1
xdata1_buffer data1_a VSS VSS VDDD VDDD DATA1 sky130_fd_sc_hd__buf_1
xdata0_buffer data0_a VSS VSS VDDD VDDD DATA0 sky130_fd_sc_hd__buf_1
xeoc_buffer eoc_a VSS VSS VDDD VDDD EOC sky130_fd_sc_hd__buf_1
.ends sar_adc_rtl

xadc vdda vddd 0 vin vrefp vrefn vcm vsum ibias clk rst_n fast
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc sar_adc_rtl
