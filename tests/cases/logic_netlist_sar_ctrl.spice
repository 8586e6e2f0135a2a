* sar_ctrl, three cells
.subckt sar_ctrl clk rst_n fast comp track integrate_en compare_en decision fast_bias data7 data6
+ data5 data4 data3 data2 data1 data0 eoc vddd vss
x0 ring_8 vss vss vddd vddd n23 sky130_fd_sc_hd__clkinv_1
x1 ring_0 n28 n33 vss vss vddd vddd n36
+ sky130_fd_sc_hd__nand3b_1
X2 fast_bias vss vss vddd vddd n24 sky130_fd_sc_hd__clkinv_1
.ends sar_ctrl

.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends
