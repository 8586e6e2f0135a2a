OTA loop gain in the integrate, flip and auto-zero configurations, fast and slow bias
.include ../spice/ota.spice

* supplies and references
Vdda_int vdda_int 0 {vdd}
Vdda vdda 0 {vdd}
Vsum vsum 0 {vsum}
Vcm vcm 0 {vcm}
Vin vin 0 {vcm}
Vslew_low slew_low 0 {vcm-0.1}
Vslew_high slew_high 0 {vcm+0.1}

* bias setting, fast until 2.5 us
Vfast fast 0 DC {vddd} PWL(0 {vddd} 2.5u {vddd} 2.501u 0)

* integrate
* The unit's sharing plate steps by 1 V, so Vo travels 0.5 V each way for the slew figure.
Ibias_int 0 ibias_int {ibias}
XRinp_int vsum inp_int 0 sky130_fd_pr__res_high_po_0p35 l=9.5
XCinp_int inp_int 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xint inp_int inn_int out_int ibias_int fast vdda_int 0 ota
Ccomparator_int out_int 0 20f
Cwire_int out_int 0 50f
Xflip_n_int f_int vdda out_int 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xflip_p_int f_int 0 out_int vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCint1_int a_int f_int sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCint2_int a_int f_int sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Vshare_int s_int 0 DC {vcm} PWL(0 {vcm} 0.2u {vcm} 0.201u {vrefp} 0.6u {vrefp} 0.601u {vrefn}
+ 1u {vrefn} 1.001u {vrefp} 1.4u {vrefp} 1.401u {vcm})
XCunit_int s_int u_int sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xselect_int u_int vdda a_int 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cnode_a_int a_int 0 50f
XCaz_int x_int a_int sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Cnode_x_int x_int 0 10f

* flip
Ibias_flip 0 ibias_flip {ibias}
XRinp_flip vsum inp_flip 0 sky130_fd_pr__res_high_po_0p35 l=9.5
XCinp_flip inp_flip 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xflip inp_flip inn_flip out_flip ibias_flip fast vdda 0 ota
Ccomparator_flip out_flip 0 20f
Cwire_flip out_flip 0 50f
Xflip_n_flip f_flip vdda out_flip 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xflip_p_flip f_flip 0 out_flip vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCint1_flip a_flip f_flip sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCint2_flip a_flip f_flip sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Cnode_a_flip a_flip 0 50f
XCaz_flip x_flip a_flip sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Cnode_x_flip x_flip 0 10f

* auto-zero
Ibias_az 0 ibias_az {ibias}
XRinp_az vsum inp_az 0 sky130_fd_pr__res_high_po_0p35 l=9.5
XCinp_az inp_az 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xaz inp_az inn_az out_az ibias_az fast vdda 0 ota
Ccomparator_az out_az 0 20f
Cwire_az out_az 0 50f
Xzero_t_n_az t_az vdda out_az 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xzero_t_p_az t_az 0 out_az vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCls_az b_az t_az sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xzero_x_az b_az vdda x_az 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cnode_x_az x_az 0 10f
XCaz_az x_az a_az sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xzero_a_az a_az vdda vsum 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cnode_a_az a_az 0 50f
XCint1_az a_az vin sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCint2_az a_az vin sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* DC levels of the floating nodes
* 1 Gohm sets the charge on X, A and B as the converter leaves it, with OUT near VCM.
* Its corner sits near 1 kHz, far below the loop crossover.
Vshift_int out_int shift_int {vcm-vsum}
Rshift_int shift_int x_int 1e9
Rlevel_a_int a_int vsum 1e9
Vshift_flip out_flip shift_flip {vcm-vsum}
Rshift_flip shift_flip x_flip 1e9
Rlevel_a_flip a_flip vsum 1e9
Vshift_az out_az shift_az {vcm-vsum}
Rshift_az shift_az x_az 1e9

* loop breaks between X and INN
Vinject_int inn_int x_int DC 0 AC 0
Iinject_int 0 inn_int DC 0 AC 0
Vinject_flip inn_flip x_flip DC 0 AC 0
Iinject_flip 0 inn_flip DC 0 AC 0
Vinject_az inn_az x_az DC 0 AC 0
Iinject_az 0 inn_az DC 0 AC 0

.control
set num_threads=1

* operating point, fast bias
* A failed operating point can come back as a transient one, so every OUT must sit near VCM.
op
let out_error = abs(v(out_int) - v(vcm)) + abs(v(out_flip) - v(vcm)) + abs(v(out_az) - v(vcm))
if out_error > 0.15
  echo "stability: operating point failed, OUT not at VCM"
  print v(out_int) v(out_flip) v(out_az)
  quit 1
end
let tail_vds_v = v(vdda_int) - v(xint.tail)

* slew and supply current
* Slew is taken across the middle 0.2 V of each step, after the kick the wrong way.
tran 0.5n 6u
meas tran rise_low when v(out_int)=v(slew_low) rise=1 from=0.6u to=1u
meas tran rise_high when v(out_int)=v(slew_high) rise=1 from=0.6u to=1u
meas tran fall_high when v(out_int)=v(slew_high) fall=1 from=1u to=1.4u
meas tran fall_low when v(out_int)=v(slew_low) fall=1 from=1u to=1.4u
meas tran idd_fast_a avg i(vdda_int) from=1.6u to=2.5u
meas tran idd_slow_a avg i(vdda_int) from=5u to=6u

* fast bias, voltage injection
* Middlebrook's T = (Tv*Ti - 1)/(Tv + Ti + 2) stays exact although the gate of INN
* and the capacitor network load each other.
alter @vinject_int[acmag]=1
alter @vinject_flip[acmag]=1
alter @vinject_az[acmag]=1
ac dec 40 1 2g
let tv_int = -v(x_int)/v(inn_int)
let tv_flip = -v(x_flip)/v(inn_flip)
let tv_az = -v(x_az)/v(inn_az)
let gain = db(v(out_int)/v(inn_int))
meas ac gain_db find gain at=10

* fast bias, current injection
alter @vinject_int[acmag]=0
alter @vinject_flip[acmag]=0
alter @vinject_az[acmag]=0
alter @iinject_int[acmag]=1
alter @iinject_flip[acmag]=1
alter @iinject_az[acmag]=1
ac dec 40 1 2g
let ti_int = i(vinject_int)/(1 - i(vinject_int))
let ti_flip = i(vinject_flip)/(1 - i(vinject_flip))
let ti_az = i(vinject_az)/(1 - i(vinject_az))
let t_int = (ac1.tv_int*ti_int - 1)/(ac1.tv_int + ti_int + 2)
let t_flip = (ac1.tv_flip*ti_flip - 1)/(ac1.tv_flip + ti_flip + 2)
let t_az = (ac1.tv_az*ti_az - 1)/(ac1.tv_az + ti_az + 2)
let mag_int = mag(t_int)
let mag_flip = mag(t_flip)
let mag_az = mag(t_az)
let phase_int = 180 + 180/pi*cph(t_int)
let phase_flip = 180 + 180/pi*cph(t_flip)
let phase_az = 180 + 180/pi*cph(t_az)
meas ac ugf_fast_hz when mag_int=1 fall=1
meas ac pm_fast_deg find phase_int when mag_int=1 fall=1
meas ac pm_flip_fast_deg find phase_flip when mag_flip=1 fall=1
meas ac pm_az_fast_deg find phase_az when mag_az=1 fall=1
* loop gain of the integrate configuration for the datasheet's plot
wrdata loop_gain_fast.txt mag_int phase_int

* operating point, slow bias
alter vfast dc=0
op
let out_error = abs(v(out_int) - v(vcm)) + abs(v(out_flip) - v(vcm)) + abs(v(out_az) - v(vcm))
if out_error > 0.15
  echo "stability: operating point failed in slow bias, OUT not at VCM"
  print v(out_int) v(out_flip) v(out_az)
  quit 1
end

* slow bias, voltage injection
alter @vinject_int[acmag]=1
alter @vinject_flip[acmag]=1
alter @vinject_az[acmag]=1
alter @iinject_int[acmag]=0
alter @iinject_flip[acmag]=0
alter @iinject_az[acmag]=0
ac dec 40 1 2g
let tv_int = -v(x_int)/v(inn_int)
let tv_flip = -v(x_flip)/v(inn_flip)
let tv_az = -v(x_az)/v(inn_az)

* slow bias, current injection
alter @vinject_int[acmag]=0
alter @vinject_flip[acmag]=0
alter @vinject_az[acmag]=0
alter @iinject_int[acmag]=1
alter @iinject_flip[acmag]=1
alter @iinject_az[acmag]=1
ac dec 40 1 2g
let ti_int = i(vinject_int)/(1 - i(vinject_int))
let ti_flip = i(vinject_flip)/(1 - i(vinject_flip))
let ti_az = i(vinject_az)/(1 - i(vinject_az))
let t_int = (ac3.tv_int*ti_int - 1)/(ac3.tv_int + ti_int + 2)
let t_flip = (ac3.tv_flip*ti_flip - 1)/(ac3.tv_flip + ti_flip + 2)
let t_az = (ac3.tv_az*ti_az - 1)/(ac3.tv_az + ti_az + 2)
let mag_int = mag(t_int)
let mag_flip = mag(t_flip)
let mag_az = mag(t_az)
let phase_int = 180 + 180/pi*cph(t_int)
let phase_flip = 180 + 180/pi*cph(t_flip)
let phase_az = 180 + 180/pi*cph(t_az)
meas ac ugf_slow_hz when mag_int=1 fall=1
meas ac pm_slow_deg find phase_int when mag_int=1 fall=1
meas ac pm_flip_slow_deg find phase_flip when mag_flip=1 fall=1
meas ac pm_az_slow_deg find phase_az when mag_az=1 fall=1

* figures
let pm_fast_deg = ac2.pm_fast_deg
let pm_az_fast_deg = ac2.pm_az_fast_deg
let pm_flip_fast_deg = ac2.pm_flip_fast_deg
let ugf_fast_mhz = ac2.ugf_fast_hz/1e6
let ugf_slow_mhz = ugf_slow_hz/1e6
let gain_db = ac1.gain_db
let tail_vds_v = op1.tail_vds_v
let slew_v_us = 0.2e-6/max(tran1.rise_high - tran1.rise_low, tran1.fall_low - tran1.fall_high)
let iota_fast_ua = -1e6*tran1.idd_fast_a
let iota_slow_ua = -1e6*tran1.idd_slow_a
print pm_fast_deg pm_slow_deg pm_az_fast_deg pm_az_slow_deg pm_flip_fast_deg pm_flip_slow_deg
print ugf_fast_mhz ugf_slow_mhz gain_db tail_vds_v slew_v_us iota_fast_ua iota_slow_ua
.endc
.end
