* sar_ctrl with DATA in the wrong order
.subckt sar_ctrl clk rst_n fast comp track integrate_en compare_en decision fast_bias data0 data1
+ data2 data3 data4 data5 data6 data7 eoc vddd vss
x0 ring_8 vss vss vddd vddd n23 sky130_fd_sc_hd__clkinv_1
.ends sar_ctrl
