* comparator: double-tail dynamic comparator with a set-reset output latch

.subckt comparator INP INN CLK OUT VDDA VSS

* clock phases
* PMOS at twice the NMOS width for even edges
Xclock_n clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclock_p clk_b CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdelay_n clk_d clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_p clk_d clk_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamp tail
* W/L of 1 limits the current to about 16 uA a side at slow_cold, so the drains take 2.2 to 2.7 ns
* to reach mid-rail (block runs, all corners). The long integration keeps the noise bandwidth low.
Xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 4 um2 a device gives 2.7 mV offset sigma (Pelgrom, with the kit's nfet_01v8 matching constant).
Xinput_p drain_p INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xinput_n drain_n INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* integration capacitors
* About 18 fF on each drain keeps the preamp noise under 0.3 mV rms (.noise estimate, all corners).
Xcap_p drain_p VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcap_n drain_n VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* precharge
* The tail is precharged with the drains. A floating tail would keep the level of the previous
* input, and the kickback would then move the threshold with the previous decision.
Xprecharge_p drain_p CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge_n drain_n CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge_tail tail CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kickback dummies
* The pair takes channel charge from the inputs as the tail falls, and INP has the higher source
* impedance. These gate capacitors return the charge as clk_d rises. At 3.5/8 of the pair the
* threshold moves less than 0.8 mV for an INP source of 5 kohm and 400 fF (block runs, all corners).
Xdummy_p clk_d INP clk_d VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xdummy_n clk_d INN clk_d VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* latch
* The long PMOS pair and release devices each add under 1 mV of offset sigma at the input (tt).
Xlatch_tail latch_tail clk_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlatch_up_p out_p out_n latch_tail VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlatch_up_n out_n out_p latch_tail VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlatch_down_p out_p out_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlatch_down_n out_n out_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_p out_p drain_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrelease_n out_n drain_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set and reset, active low
* The weak pull-down raises the threshold (0.65 to 0.95 V) above the common-mode rise of out_p and
* out_n before they part (0.46 V at most), so the output latch sees no false set (block runs, all corners).
Xset_up set_b out_p VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xset_down set_b out_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_up reset_b out_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreset_down reset_b out_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output latch
Xq_up1 q set_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq_up2 q q_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq_down1 q set_b q_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq_down2 q_stack q_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqb_up1 q_b reset_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqb_up2 q_b q VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqb_down1 q_b reset_b qb_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqb_down2 qb_stack q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
Xout_up OUT q_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xout_down OUT q_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
