* Two-stage Miller OTA with fast and slow bias

.subckt ota INP INN OUT IBIAS FAST VDDA VSS

* bias reference
* Legs of unequal width drift apart with the narrow-width shift, so every NMOS here is the
* same 2/2 unit and the slow bias is exactly one unit in eight. A unit runs at gm/ID 19 (ota op, tt).
Xreference0 IBIAS IBIAS reference_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference1 IBIAS IBIAS reference_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference2 IBIAS IBIAS reference_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference3 IBIAS IBIAS reference_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference4 IBIAS IBIAS reference_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference5 IBIAS IBIAS reference_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference6 IBIAS IBIAS reference_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference7 IBIAS IBIAS reference_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference_switch reference_source VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* slow leg
Xslow0 pbias IBIAS slow_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xslow_switch slow_source VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast leg
* The always-on switches of the other legs copy the drop of this one.
Xfast0 pbias IBIAS fast_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfast1 pbias IBIAS fast_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfast2 pbias IBIAS fast_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfast3 pbias IBIAS fast_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfast4 pbias IBIAS fast_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfast5 pbias IBIAS fast_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfast6 pbias IBIAS fast_source VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfast_switch fast_source FAST VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58

* PMOS mirror, 16/2 units at 5 uA fast
* At gm/ID 12 the tables give gm/gds 440 at L of 1 and 600 at L of 2 (gmid, tt), and L of 2
* adds 5.7 dB of DC gain (stability, tt).
* gm/ID 12.5 holds the saturation voltage at 0.13 V, so OUT keeps 70 dB up to 1.35 V at slow_cold.
Xbias_diode pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail, 24 uA for the crossover
Xtail0 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtail1 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtail2 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtail3 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtail4 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output source, 29 uA for the slew
Xsource0 OUT pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsource1 OUT pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsource2 OUT pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsource3 OUT pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsource4 OUT pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsource5 OUT pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* replica and cascode feeds
Xnull_source null_gate pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcascode_source cascode pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair, gm/ID 16.6 fast and 21 slow (ota op, tt)
* LVT leaves the tail 0.48 V at slow_cold. The tables give gm/gds 25 at L of 0.5 and 53 at L of 1
* (gmid, tt), but L of 0.7 already costs 10 % of crossover at ss, 1.62 V, 105 C for 3 dB of gain.
Xinput_n mirror INN tail VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
Xinput_p stage1 INP tail VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* first-stage load, gm/ID 16.5 (ota op, tt)
* LVT keeps the mirror node near 0.6 V, which leaves the input pair 0.4 V of drain-source voltage.
Xmirror mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmirror_out stage1 mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* second stage, gm 0.52 mS fast (ota op, tt)
* The driver runs at the current density of the load mirror, so the first-stage output rests at
* the mirror's gate level. The cascode lifts the stage gain past the driver's own gm/gds of 41.
Xdrive drive stage1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xcascode OUT cascode drive VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* cascode bias, driver drain at 0.25 V against 0.09 V of saturation (ota op, tt)
Xcascode_bias cascode cascode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nulling resistor
* The replica stack runs at the driver's current density, so the triode device follows 1/gm of
* the driver in both settings: 5.3 kohm fast and 25 kohm slow, 2.8 and 2.2 over gm (ota op, tt).
Xreplica replica replica VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xnull_replica null_gate null_gate replica VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xnull stage1 null_gate miller VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Miller capacitor, 200 fF for 51 MHz and 75 deg at the slowest corners (stability)
XCmiller miller OUT sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.ends ota
