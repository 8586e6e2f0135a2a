* no width
.subckt bad A VSS
Xpair A A VSS VSS sky130_fd_pr__nfet_01v8 l=1
.ends bad
