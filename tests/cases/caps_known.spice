* small extracted netlist with known S-node capacitances
.subckt other A B
C1 S1 VSS 100f
.ends other
.subckt dac_core S1 S2 S3 S4 X VSS
Cw0 S1 VSS 10f
Cw1 S1 S2
+ 0.5e-15
Cw2 S2 VSS 1.1e-14
Cw3 S3 VSS 10fF
Cw4 S3 X 2f
Cw5 S4 VSS 12.0f
Cw6 S3 S4 0.1f
Cw7 S1 S1 1f
X0 S1 SH S2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends dac_core
