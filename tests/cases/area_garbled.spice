* garbled length
.subckt bad A VSS
Xpair A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=one
.ends bad
