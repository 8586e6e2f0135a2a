* two devices, a plate, a resistor and a kit cell
.subckt known A B VDD VSS
Xpair A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xplate A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xresistor A B VSS sky130_fd_pr__res_high_po_0p35 l=9
Xbuffer A VSS VSS VDD VDD B sky130_fd_sc_hd__buf_1
.ends known
