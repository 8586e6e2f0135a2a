* dac_core: units, integrator capacitors and switches of the sar_adc DAC

.subckt dac_core VIN OUT X A F S1 S2 S3 S4 U2 U4 T B VREFP VREFN VCM VSUM SMP SMP_B AZ AZ_B RF RF_B FLP FLP_B UA2 UA2_B UV2 UV2_B UA4 UA4_B UV4 UV4_B RS RS_B SH SH_B VDDA VSS

* units, 100 fF each, sharing plate on top
Xunit1 S1 VSUM sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xunit2 S2 U2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xunit3 S3 VSUM sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xunit4 S4 U4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* edge units, so every unit of the array has a drawn neighbour on each side
Xspare1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xspare2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xspare3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xspare4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xspare5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xspare6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* integrating capacitor, two unit halves
Xint1 A F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xint2 A F sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* offset storage, 400 fF
Xstore1 X A sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xstore2 X A sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xstore3 X A sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xstore4 X A sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* level shift, 400 fF
Xshift1 B T sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xshift2 B T sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xshift3 B T sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xshift4 B T sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* precharge to VREFP
* Standard Vt here, because an open pfet_01v8_lvt at 1.62 V sees only 0.22 V of reverse drive.
Xcharge1 S1 SMP_B VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xcharge1d S1 SMP S1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcharge2 S2 SMP_B VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xcharge2d S2 SMP S2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* precharge to VREFN
Xcharge3 S3 SMP VREFN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xcharge3d S3 SMP_B S3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcharge4 S4 SMP VREFN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xcharge4d S4 SMP_B S4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* share S1 with S2
* The pair lives at 0.9 to 1.4 V, so the PMOS carries the share. Its L of 1 trades
* on-resistance at slow_cold for leakage while S1 still holds VREFP and S2 sits at VCM.
* That state lasts one half clock, and the PMOS leaks about 45 pA in it (switch table,
* ff, 1.62 V, 105 C).
* The NMOS and its dummies are held off. Between 0.9 and 1.4 V an NMOS gate at VDDA is near
* threshold, so its channel charge, and that of its on dummies, grew with the plate's level
* unlike the other plate's. The first share then came out 0.4 % short of half (halving row,
* extracted core, tt). Off, they load S1 and S2 alike with their junctions only.
Xshare12n S1 VSS S2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xshare12p S1 SH_B S2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshare1dn S1 VSS S1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xshare1dp S1 SH S1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xshare2dn S2 VSS S2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xshare2dp S2 SH S2 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* share S3 with S4
* Between 0.4 and 0.9 V the NMOS carries the share. The PMOS and its dummies are held off
* for the reason given for the S1 to S2 share, the other way up, and see at least 0.7 V of
* reverse drive there.
Xshare34n S3 SH S4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xshare34p S3 VDDA S4 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xshare3dn S3 SH_B S3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xshare3dp S3 VDDA S3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xshare4dn S4 SH_B S4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xshare4dp S4 VDDA S4 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset S2 to VCM
* S2 is pulled down to VCM, so the NMOS source sits at VCM and the NMOS does the work.
* L of 0.5 passes 0.9 V better than 0.35 on nfet_01v8_lvt at slow_cold.
* The PMOS stays small and long because S2 holds 1.4 V until the first integration.
* W of 3 is a compromise. The on dummy and its copy on S1 hold channel charge that falls
* steeply as the plate rises towards 1.4 V at 1.62 V, so the first share of the halving row
* missed with W of 4 at ff, 1.62 V, 105 C (0.23 LSB), and with W of 2 the first reset from
* 1.4 V did not finish at slow_cold (0.33 LSB).
Xreset2n S2 RS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xreset2p S2 RS_B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xreset2dn S2 RS_B S2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xreset2dp S2 RS S2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* S1 copy of the S2 reset
* Static copies of the reset gate (off) and its dummy (on, as it is while sharing) give S1 the
* same capacitance and leakage as S2 without injecting anything.
Xmatch1n S1 VSS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xmatch1p S1 VDDA VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xmatch1dn S1 VDDA S1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmatch1dp S1 VSS S1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset S4 to VCM
* S4 is pulled up to VCM, so here the PMOS source sits at VCM.
* The PMOS dummy is a little over half size. RS falls before RS_B rises, so the NMOS opens
* while the PMOS still holds S4 at VCM, and half-size dummies leave S4 2.0 to 3.7 mV above VCM
* after each reset, against 0 to 1.7 mV on S2 (step runs of the model bench). The pairs' steps
* then differ by a code-dependent amount, which took the model's SNDR at fast_hot to 42.7 dB.
* Wider dummies bring S4 down in situ but away from VCM in the halving row, whose phases have
* no skew: at 1.1 that row reached 0.24 LSB at fast_hot. 1.05 keeps it at 0.18 LSB.
Xreset4n S4 RS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreset4p S4 RS_B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset4dn S4 RS_B S4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xreset4dp S4 RS S4 VDDA sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* S3 copy of the S4 reset
Xmatch3n S3 VSS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmatch3p S3 VDDA VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmatch3dn S3 VDDA S3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmatch3dp S3 VSS S3 VDDA sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* U2 select
* Both ends sit near VSUM, so a standard NMOS with 1.2 V of drive is enough.
* The A switch needs a dummy on U2 as well as on A. The channel charge it draws when it closes
* comes from A, and the half it returns to U2 on opening is lost to VSUM, so with the A dummy
* alone every integration moved Vo by about 3 mV (dac_core with ota, tt, discharged pairs).
Xselect2a U2 UA2 A VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xselect2ad A UA2_B A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xselect2ud U2 UA2_B U2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xselect2v U2 UV2 VSUM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* The UV dummy is a little over half size. Its surplus charge goes onto the U plate as it
* leaves VSUM and cancels the 0.6 to 1.5 mV that the X switch leaves on A, which each
* integration would otherwise add to Cint through the unit. 0.525 um was trimmed on the
* extracted core, where 0.52 left +0.21 mV per integration at fast_hot and 0.54 left -0.32 mV
* at slow_cold (summing testbench).
Xselect2vd U2 UV2_B U2 VSS sky130_fd_pr__nfet_01v8 w=0.525 l=0.15 ad=0.1523 as=0.1523 pd=1.63 ps=1.63

* U4 select
Xselect4a U4 UA4 A VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xselect4ad A UA4_B A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xselect4ud U4 UA4_B U4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xselect4v U4 UV4 VSUM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xselect4vd U4 UV4_B U4 VSS sky130_fd_pr__nfet_01v8 w=0.525 l=0.15 ad=0.1523 as=0.1523 pd=1.63 ps=1.63

* input gate
* 4 um keeps the sampling time constant with the 1 kohm source near 2 ns.
Xinputn VIN SMP F VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinputp VIN SMP_B F VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinputdn F SMP_B F VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinputdp F SMP F VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flip
* The flip gate sits inside the OTA loop, in series with Cint. A few kohm keeps its pole
* far above the loop crossover.
Xflipn F FLP OUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xflipp F FLP_B OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xflipdn F FLP_B F VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xflipdp F FLP F VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* auto-zero of A and X
* The X switch is the smallest device and has no dummy, because X and B see similar
* impedances and split its charge evenly. A 0.84/0.15 switch with a half-size dummy on X
* shifted every integration by about 0.5 mV (dac_core with ota, tt, VIN 0.65 V).
Xzeroa A AZ VSUM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xzeroad A AZ_B A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xzerox B AZ X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* auto-zero of T
* Cls closes the auto-zero loop through this gate, so it is wide for a pole far above crossover.
Xzeroton T AZ OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xzerotop T AZ_B OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xzerotdn T AZ_B T VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xzerotdp T AZ T VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* refresh of Cls
Xrefreshtn T RF VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrefreshtp T RF_B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrefreshtdn T RF_B T VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrefreshtdp T RF T VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrefreshb B RF VSUM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrefreshbd B RF_B B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dac_core
