sar_adc halving in situ: the seven integration steps with charged pairs, fast bias
* Decisions alternate from D7 = 1, so U4 and U2 take turns and Vo stays inside the span.
.param period = 100n
.param fast_level = {vddd}
.param dac_refp = {vrefp}
.param dac_refn = {vrefn}
.include integrator.inc

Vibias ibias_supply 0 {vdd}
Ibias ibias_supply ibias {ibias}
Vin vin_source 0 {vcm}
Rin vin_source vin 1k

Vdecision decision_source 0 PULSE(0 {vddd} {3.5 * period + lag} {edge} {edge} {period - edge} {2 * period})
Rdecision decision_source decision 100

xcore clk track integrate_en compare_en decision vin vrefp vrefn vcm vsum ibias fast vdda vddd 0
+ integrator

* threshold probes
* Each switch device is copied with its source held at VSUM, VCM and VREFP, its drain 0.1 V
* away, its gate 0.5 V past its source and its body where the core puts it. Its threshold is the
* model's own (vth of the BSIM4 instance), so the probes stay static through the transient.
* A DC sweep of the gate took the whole circuit through every point of it as well, which made
* the deck slower and, at fast_hot, stalled in gmin stepping.
.subckt threshold_nstd source params: w=1 l=1
Vgate gate source 0.5
Vdrain drain source 0.1
Xdevice drain gate source 0 sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29 * w} as={0.29 * w}
+ pd={2 * w + 0.58} ps={2 * w + 0.58}
.ends threshold_nstd

.subckt threshold_nlvt source params: w=1 l=1
Vgate gate source 0.5
Vdrain drain source 0.1
Xdevice drain gate source 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={0.29 * w} as={0.29 * w}
+ pd={2 * w + 0.58} ps={2 * w + 0.58}
.ends threshold_nlvt

.subckt threshold_pstd source body params: w=1 l=1
Vgate source gate 0.5
Vdrain source drain 0.1
Xdevice drain gate source body sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29 * w} as={0.29 * w}
+ pd={2 * w + 0.58} ps={2 * w + 0.58}
.ends threshold_pstd

.subckt threshold_plvt source body params: w=1 l=1
Vgate source gate 0.5
Vdrain source drain 0.1
Xdevice drain gate source body sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29 * w} as={0.29 * w}
+ pd={2 * w + 0.58} ps={2 * w + 0.58}
.ends threshold_plvt

Vlevel_low level_low 0 {vsum}
Vlevel_mid level_mid 0 {vcm}
Vlevel_high level_high 0 {vrefp}
Vbody body 0 {vdd}

* device kinds, named by flavour, W and L in hundredths of a micron, as in dac_core
xnlvt_300_050_low level_low threshold_nlvt w=3 l=0.5
xnlvt_300_050_mid level_mid threshold_nlvt w=3 l=0.5
xnlvt_300_050_high level_high threshold_nlvt w=3 l=0.5
xnlvt_150_050_low level_low threshold_nlvt w=1.5 l=0.5
xnlvt_150_050_mid level_mid threshold_nlvt w=1.5 l=0.5
xnlvt_150_050_high level_high threshold_nlvt w=1.5 l=0.5
xnlvt_100_035_low level_low threshold_nlvt w=1 l=0.35
xnlvt_100_035_mid level_mid threshold_nlvt w=1 l=0.35
xnlvt_100_035_high level_high threshold_nlvt w=1 l=0.35
xnlvt_050_035_low level_low threshold_nlvt w=0.5 l=0.35
xnlvt_050_035_mid level_mid threshold_nlvt w=0.5 l=0.35
xnlvt_050_035_high level_high threshold_nlvt w=0.5 l=0.35
xplvt_084_100_low level_low body threshold_plvt w=0.84 l=1
xplvt_084_100_mid level_mid body threshold_plvt w=0.84 l=1
xplvt_084_100_high level_high body threshold_plvt w=0.84 l=1
xplvt_042_100_low level_low body threshold_plvt w=0.42 l=1
xplvt_042_100_mid level_mid body threshold_plvt w=0.42 l=1
xplvt_042_100_high level_high body threshold_plvt w=0.42 l=1
xplvt_200_035_low level_low body threshold_plvt w=2 l=0.35
xplvt_200_035_mid level_mid body threshold_plvt w=2 l=0.35
xplvt_200_035_high level_high body threshold_plvt w=2 l=0.35
xplvt_105_035_low level_low body threshold_plvt w=1.05 l=0.35
xplvt_105_035_mid level_mid body threshold_plvt w=1.05 l=0.35
xplvt_105_035_high level_high body threshold_plvt w=1.05 l=0.35
xplvt_200_100_low level_low body threshold_plvt w=2 l=1
xplvt_200_100_mid level_mid body threshold_plvt w=2 l=1
xplvt_200_100_high level_high body threshold_plvt w=2 l=1
xplvt_100_100_low level_low body threshold_plvt w=1 l=1
xplvt_100_100_mid level_mid body threshold_plvt w=1 l=1
xplvt_100_100_high level_high body threshold_plvt w=1 l=1
xnstd_084_015_low level_low threshold_nstd w=0.84 l=0.15
xnstd_084_015_mid level_mid threshold_nstd w=0.84 l=0.15
xnstd_084_015_high level_high threshold_nstd w=0.84 l=0.15
xnstd_042_015_low level_low threshold_nstd w=0.42 l=0.15
xnstd_042_015_mid level_mid threshold_nstd w=0.42 l=0.15
xnstd_042_015_high level_high threshold_nstd w=0.42 l=0.15
xnstd_052_015_low level_low threshold_nstd w=0.525 l=0.15
xnstd_052_015_mid level_mid threshold_nstd w=0.525 l=0.15
xnstd_052_015_high level_high threshold_nstd w=0.525 l=0.15
xnstd_084_035_low level_low threshold_nstd w=0.84 l=0.35
xnstd_084_035_mid level_mid threshold_nstd w=0.84 l=0.35
xnstd_084_035_high level_high threshold_nstd w=0.84 l=0.35
xnstd_042_035_low level_low threshold_nstd w=0.42 l=0.35
xnstd_042_035_mid level_mid threshold_nstd w=0.42 l=0.35
xnstd_042_035_high level_high threshold_nstd w=0.42 l=0.35
xpstd_084_035_low level_low body threshold_pstd w=0.84 l=0.35
xpstd_084_035_mid level_mid body threshold_pstd w=0.84 l=0.35
xpstd_084_035_high level_high body threshold_pstd w=0.84 l=0.35
xpstd_042_035_low level_low body threshold_pstd w=0.42 l=0.35
xpstd_042_035_mid level_mid body threshold_pstd w=0.42 l=0.35
xpstd_042_035_high level_high body threshold_pstd w=0.42 l=0.35

.save v(xcore.out) v(xcore.s1) v(xcore.s2) v(xcore.s3) v(xcore.s4) v(xcore.u2) v(xcore.u4)
+ v(xcore.a) v(xcore.cmp) v(vin) v(vcm) v(vsum) v(vrefp) v(vrefn) v(vddd_source)
+ v(level_low) v(level_mid) v(level_high)
+ v(xcore.smp) v(xcore.smp_b) v(xcore.ua2) v(xcore.ua2_b) v(xcore.uv2) v(xcore.uv2_b)
+ v(xcore.ua4) v(xcore.ua4_b) v(xcore.uv4) v(xcore.uv4_b) v(xcore.rs) v(xcore.rs_b)
+ v(xcore.sh) v(xcore.sh_b)
.option reltol=1e-4
.tran 0.5n {20.5 * period}

.control
echo "trtol = $trtol"
let period = 100e-9

* device kinds and the switch pairs
* A pair is a main device and its own dummy, which its phase's complement drives. Each row
* gives the pair's name, the devices' type, the main device's gate, source and kind, the
* dummy's gate, source and kind, and the time in periods after which its opening edge (main
* off, dummy on) is looked for in the second conversion. Integration 1 runs from 13.5 periods
* with U4 selected, integration 2 from 14.5 with U2. A new kind needs its name in kinds and its
* three probes above.
set kinds_nlvt = ( nlvt_300_050 nlvt_150_050 nlvt_100_035 nlvt_050_035 )
set kinds_plvt = ( plvt_084_100 plvt_042_100 plvt_200_035 plvt_105_035 plvt_200_100 plvt_100_100 )
set kinds_nstd = ( nstd_084_015 nstd_042_015 nstd_052_015 nstd_084_035 nstd_042_035 )
set kinds_pstd = ( pstd_084_035 pstd_042_035 )
set kinds = ( $kinds_nlvt $kinds_plvt $kinds_nstd $kinds_pstd )
set pairs = (
+ reset_s2_n n xcore.rs vcm nlvt_300_050 xcore.rs_b xcore.s2 nlvt_150_050 13.9
+ reset_s2_p p xcore.rs_b vcm plvt_084_100 xcore.rs xcore.s2 plvt_042_100 13.9
+ reset_s4_n n xcore.rs vcm nlvt_100_035 xcore.rs_b xcore.s4 nlvt_050_035 13.9
+ reset_s4_p p xcore.rs_b vcm plvt_200_035 xcore.rs xcore.s4 plvt_105_035 13.9
+ share_s1_p p xcore.sh_b xcore.s1 plvt_200_100 xcore.sh xcore.s1 plvt_100_100 14.4
+ share_s2_p p xcore.sh_b xcore.s2 plvt_200_100 xcore.sh xcore.s2 plvt_100_100 14.4
+ share_s3_n n xcore.sh xcore.s3 nlvt_100_035 xcore.sh_b xcore.s3 nlvt_050_035 14.4
+ share_s4_n n xcore.sh xcore.s4 nlvt_100_035 xcore.sh_b xcore.s4 nlvt_050_035 14.4
+ select_a4 n xcore.ua4 xcore.a nstd_084_015 xcore.ua4_b xcore.a nstd_042_015 13.9
+ select_u4 n xcore.ua4 xcore.u4 nstd_084_015 xcore.ua4_b xcore.u4 nstd_042_015 13.9
+ rest_u4 n xcore.uv4 vsum nstd_084_015 xcore.uv4_b xcore.u4 nstd_052_015 13.4
+ select_a2 n xcore.ua2 xcore.a nstd_084_015 xcore.ua2_b xcore.a nstd_042_015 14.9
+ select_u2 n xcore.ua2 xcore.u2 nstd_084_015 xcore.ua2_b xcore.u2 nstd_042_015 14.9
+ rest_u2 n xcore.uv2 vsum nstd_084_015 xcore.uv2_b xcore.u2 nstd_052_015 14.4
+ charge_s2 p xcore.smp_b vrefp pstd_084_035 xcore.smp xcore.s2 pstd_042_035 11.9
+ charge_s4 n xcore.smp vrefn nstd_084_035 xcore.smp_b xcore.s4 nstd_042_035 11.9 )
let fields = 9

foreach kind $kinds_nlvt
  foreach level low mid high
    save @m.x{$kind}_{$level}.xdevice.msky130_fd_pr__nfet_01v8_lvt[vth]
  end
end
foreach kind $kinds_plvt
  foreach level low mid high
    save @m.x{$kind}_{$level}.xdevice.msky130_fd_pr__pfet_01v8_lvt[vth]
  end
end
foreach kind $kinds_nstd
  foreach level low mid high
    save @m.x{$kind}_{$level}.xdevice.msky130_fd_pr__nfet_01v8[vth]
  end
end
foreach kind $kinds_pstd
  foreach level low mid high
    save @m.x{$kind}_{$level}.xdevice.msky130_fd_pr__pfet_01v8[vth]
  end
end
run

* thresholds
foreach kind $kinds_nlvt
  foreach level low mid high
    let probe = @m.x{$kind}_{$level}.xdevice.msky130_fd_pr__nfet_01v8_lvt[vth]
    let vth_{$kind}_{$level} = abs(probe[0])
    let vth_mv = 1000 * abs(probe[0])
    echo "vth_mv_{$kind}_{$level} = $&vth_mv"
  end
end
foreach kind $kinds_plvt
  foreach level low mid high
    let probe = @m.x{$kind}_{$level}.xdevice.msky130_fd_pr__pfet_01v8_lvt[vth]
    let vth_{$kind}_{$level} = abs(probe[0])
    let vth_mv = 1000 * abs(probe[0])
    echo "vth_mv_{$kind}_{$level} = $&vth_mv"
  end
end
foreach kind $kinds_nstd
  foreach level low mid high
    let probe = @m.x{$kind}_{$level}.xdevice.msky130_fd_pr__nfet_01v8[vth]
    let vth_{$kind}_{$level} = abs(probe[0])
    let vth_mv = 1000 * abs(probe[0])
    echo "vth_mv_{$kind}_{$level} = $&vth_mv"
  end
end
foreach kind $kinds_pstd
  foreach level low mid high
    let probe = @m.x{$kind}_{$level}.xdevice.msky130_fd_pr__pfet_01v8[vth]
    let vth_{$kind}_{$level} = abs(probe[0])
    let vth_mv = 1000 * abs(probe[0])
    echo "vth_mv_{$kind}_{$level} = $&vth_mv"
  end
end
set threshold_plot = $curplot

* skews
* Each device is taken to conduct while its gate is past its source by its threshold, which is
* interpolated between the three probes at the source's voltage of the moment. A skew is the
* time the dummy turns on less the time the main device turns off, so a positive skew leaves
* both off for a while and a negative one both on.
let level_low = v(level_low)[0]
let level_mid = v(level_mid)[0]
let level_high = v(level_high)[0]
* n and p hold the sign of each type's gate drive
let n = 1
let p = -1
let rows = $#pairs / fields
let row = 0
while row lt rows
  let index = row * fields + 1
  set name = $pairs[$&index]
  let index = index + 1
  set type = $pairs[$&index]
  foreach role 0 1
    let index = row * fields + 3 + 3 * $role
    set gate = $pairs[$&index]
    let index = index + 1
    set source = $pairs[$&index]
    let index = index + 1
    set kind = $pairs[$&index]
    let vth_low = {$threshold_plot}.vth_{$kind}_low
    let vth_mid = {$threshold_plot}.vth_{$kind}_mid
    let vth_high = {$threshold_plot}.vth_{$kind}_high
    let below = v($source) lt level_mid
    let slope = below * (vth_mid - vth_low) / (level_mid - level_low)
    let slope = slope + (1 - below) * (vth_high - vth_mid) / (level_high - level_mid)
    let vth = vth_mid + (v($source) - level_mid) * slope
    let drive_{$role} = $type * (v($gate) - v($source)) - vth
  end
  let index = row * fields + 9
  set opening = $pairs[$&index]
  let t_start = $opening * period
  let t_end = t_start + 0.3 * period
  meas tran main_start find drive_0 at=$&t_start
  meas tran main_least min drive_0 from=$&t_start to=$&t_end
  meas tran dummy_start find drive_1 at=$&t_start
  meas tran dummy_most max drive_1 from=$&t_start to=$&t_end
  let crossing = (main_start gt 0) * (main_least lt 0) * (dummy_start lt 0) * (dummy_most gt 0)
  if crossing
    meas tran main_off when drive_0=0 fall=1 td=$&t_start
    meas tran dummy_on when drive_1=0 rise=1 td=$&t_start
    let skew = 1e12 * (dummy_on - main_off)
    echo "skew_ps_$name = $&skew"
  else
    * The main device must be on as the search starts and the dummy off, and each must cross.
    echo "note: no skew for $name: main drive $&main_start to $&main_least V, dummy drive $&dummy_start to $&dummy_most V"
  end
  let row = row + 1
end

* The second conversion samples VIN until 12 periods and decides D7 at the end of clock 1.
* Integration j runs in the high half from (12.5 + j) periods and the comparator fires early in
* the low half after it. The charge of each unit is read as the selected U plate leaves VSUM,
* from the voltage across the unit, as in the summing testbench.
let leave_level = 0.99 * v(vddd_source)[0]
let threshold = v(vddd_source)[0] / 2
let t_flip = 13.5 * period - 2e-9
meas tran vo_flip find v(xcore.out) at=$&t_flip
meas tran vin_flip find v(vin) at=$&t_flip
let sample_offset_mv = 1000 * (vo_flip - vin_flip)
echo "sample_offset_mv = $&sample_offset_mv"

* plate levels relative to VCM, as the charge across each unit
let level_s1 = v(xcore.s1) - v(vcm)
let level_s2 = v(xcore.s2) - v(xcore.u2) - v(vcm) + v(vsum)
let level_s3 = v(xcore.s3) - v(vcm)
let level_s4 = v(xcore.s4) - v(xcore.u4) - v(vcm) + v(vsum)

* levels before the first share
* An on dummy couples its gate onto its plate, about 4 % of the gate's swing for the share
* dummies, so every plate is read as the share gates start to close, before SH has moved 1 %.
let share_start = 0.01 * v(vddd_source)[0]
let t_search = 12.8 * period
meas tran t_kept when v(xcore.sh)=$&share_start rise=1 td=$&t_search
meas tran before_s1 find level_s1 at=$&t_kept
meas tran before_s2 find level_s2 at=$&t_kept
meas tran before_s3 find level_s3 at=$&t_kept
meas tran before_s4 find level_s4 at=$&t_kept
let precharge_s1_mv = 1000 * before_s1
let precharge_s2_mv = 1000 * before_s2
let precharge_s3_mv = 1000 * before_s3
let precharge_s4_mv = 1000 * before_s4
echo "precharge_s1_mv = $&precharge_s1_mv"
echo "precharge_s2_mv = $&precharge_s2_mv"
echo "precharge_s3_mv = $&precharge_s3_mv"
echo "precharge_s4_mv = $&precharge_s4_mv"

* Share k follows integration k, share 0 is the first one. Its result is read as the next
* integration's U plate leaves VSUM, so share 7, which no integration follows, is not read.
* S1 and S3 float from that reading to the next share, and their drift is printed.
let j = 1
while j le 7
  let t_before = (12.5 + j) * period - 2e-9
  let t_after = t_before + period
  let t_share = (13 + j) * period
  meas tran vo_before find v(xcore.out) at=$&t_before
  meas tran vo_after find v(xcore.out) at=$&t_after
  meas tran t_compare when v(xcore.cmp)=$&threshold rise=1 td=$&t_share
  meas tran vo_compare find v(xcore.out) at=$&t_compare
  if j % 2
    meas tran t_leave when v(xcore.uv4)=$&leave_level fall=1 td=$&t_before
  else
    meas tran t_leave when v(xcore.uv2)=$&leave_level fall=1 td=$&t_before
  end
  meas tran s2_level find v(xcore.s2) at=$&t_leave
  meas tran u2_level find v(xcore.u2) at=$&t_leave
  meas tran s4_level find v(xcore.s4) at=$&t_leave
  meas tran u4_level find v(xcore.u4) at=$&t_leave
  meas tran vcm_level find v(vcm) at=$&t_leave
  meas tran vsum_level find v(vsum) at=$&t_leave
  let charge_p = 1000 * (s2_level - u2_level - vcm_level + vsum_level)
  let charge_n = 1000 * (s4_level - u4_level - vcm_level + vsum_level)
  let step = 1000 * (vo_after - vo_before)
  let unsettled = 1000 * (vo_after - vo_compare)
  echo "charge_p_mv_$&j = $&charge_p"
  echo "charge_n_mv_$&j = $&charge_n"
  echo "step_mv_$&j = $&step"
  echo "unsettled_mv_$&j = $&unsettled"

  * result of the share before this integration
  let share = j - 1
  meas tran after_s1 find level_s1 at=$&t_leave
  meas tran after_s2 find level_s2 at=$&t_leave
  meas tran after_s3 find level_s3 at=$&t_leave
  meas tran after_s4 find level_s4 at=$&t_leave
  let mean_p = (before_s1 + before_s2) / 2
  let mean_n = (before_s3 + before_s4) / 2
  let error_s1 = 1000 * (after_s1 - mean_p)
  let error_s2 = 1000 * (after_s2 - mean_p)
  let error_s3 = 1000 * (after_s3 - mean_n)
  let error_s4 = 1000 * (after_s4 - mean_n)
  let relative_s1 = (after_s1 - mean_p) / mean_p
  let relative_s2 = (after_s2 - mean_p) / mean_p
  let relative_s3 = (after_s3 - mean_n) / mean_n
  let relative_s4 = (after_s4 - mean_n) / mean_n
  echo "share_s1_mv_$&share = $&error_s1"
  echo "share_s2_mv_$&share = $&error_s2"
  echo "share_s3_mv_$&share = $&error_s3"
  echo "share_s4_mv_$&share = $&error_s4"
  echo "share_s1_rel_$&share = $&relative_s1"
  echo "share_s2_rel_$&share = $&relative_s2"
  echo "share_s3_rel_$&share = $&relative_s3"
  echo "share_s4_rel_$&share = $&relative_s4"

  * levels kept after this integration's reset
  * With phase_gen's present timing the reset's last edge and the share's first one overlap at
  * slow_cold, so no plate is at rest in between and a level read here still lacks part of the
  * reset dummies' charge. The gap between RS_B at 90 % and SH at 10 % is printed. The post
  * step's effective levels come from the readings at rest alone, and its linearity does not
  * depend on this reading, since the share errors and drifts take up what it misses.
  let t_search = (12.8 + j) * period
  let opened_level = 0.9 * v(vddd_source)[0]
  let closing_level = 0.1 * v(vddd_source)[0]
  meas tran t_opened when v(xcore.rs_b)=$&opened_level rise=1 td=$&t_search
  meas tran t_closing when v(xcore.sh)=$&closing_level rise=1 td=$&t_search
  let gap = 1e12 * (t_closing - t_opened)
  echo "reset_to_share_ps_$&j = $&gap"
  meas tran t_kept when v(xcore.sh)=$&share_start rise=1 td=$&t_search
  meas tran before_s1 find level_s1 at=$&t_kept
  meas tran before_s2 find level_s2 at=$&t_kept
  meas tran before_s3 find level_s3 at=$&t_kept
  meas tran before_s4 find level_s4 at=$&t_kept
  let drift_s1 = 1000 * (before_s1 - after_s1)
  let drift_s3 = 1000 * (before_s3 - after_s3)
  echo "drift_s1_mv_$&j = $&drift_s1"
  echo "drift_s3_mv_$&j = $&drift_s3"
  let kept_s2 = 1000 * before_s2
  let kept_s4 = 1000 * before_s4
  if j % 2
    echo "kept_s2_idle_mv_$&j = $&kept_s2"
    echo "kept_s4_selected_mv_$&j = $&kept_s4"
  else
    echo "kept_s2_selected_mv_$&j = $&kept_s2"
    echo "kept_s4_idle_mv_$&j = $&kept_s4"
  end
  let j = j + 1
end
.endc
.end
