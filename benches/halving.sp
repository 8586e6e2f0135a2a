dac_core halving of both sharing pairs over seven shares
* After the precharge every period resets S2 and S4 to VCM, with U2 and U4 held at VSUM, and then
* shares them with S1 and S3. The transfer unit's charge a_k = V(S) - VCM after share k is compared
* with a0 / 2^k, and half the difference is the error of the Vo step that the unit would make.
.param period = 100n
.param edge = 0.5n
.option trtol=1

xdut vin out x a f s1 s2 s3 s4 u2 u4 t b vrefp vrefn vcm vsum smp smp_b az az_b rf rf_b flp flp_b
+ ua2 ua2_b uv2 uv2_b ua4 ua4_b uv4 uv4_b rs rs_b sh sh_b vdda 0 dac_core

* supply and references through their source impedances
Vvdda vdda 0 {vdd}
Vvrefp vrefp_source 0 {vrefp}
Rvrefp vrefp_source vrefp 20
Vvrefn vrefn_source 0 {vrefn}
Rvrefn vrefn_source vrefn 20
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 20
Vvsum vsum_source 0 {vsum}
Rvsum vsum_source vsum 20

* integrator side held still
Vhold_low hold_low 0 {vsum}
Ra hold_low a 10
Rx hold_low x 10
Rb hold_low b 10
Vhold_mid hold_mid 0 {vcm}
Rt hold_mid t 10
Rout hold_mid out 10
Rf hold_mid f 10
Rvin hold_mid vin 1k

* precharge in the first period
Vsmp smp_source 0 PWL(0 {vdd} {period - edge} {vdd} {period} 0)
Rsmp smp_source smp 100
Vsmp_b smp_b_source 0 PWL(0 0 {period - edge} 0 {period} {vdd})
Rsmp_b smp_b_source smp_b 100

* reset in the first half of every later period, share after it
* The edges and the delays between the phases are those that phase_gen gives in situ at tt, read
* from the steps testbench (second conversion, 10 to 90 % over 0.8 for a whole ramp, delays
* between 50 % points): RS closes in 0.86 ns and opens in 0.24 ns, each RS_B edge 0.28 and
* 0.37 ns after it in 0.36 and 0.56 ns; SH closes 0.94 ns after RS opens, in 0.53 ns, and opens
* 3.67 ns before RS closes again, in 0.19 ns, each SH_B edge 0.18 and 0.27 ns after it in 0.24
* and 0.38 ns. So RS opens with the U plates already on VSUM, SH closes only after RS has opened,
* and each complement lags its phase by an inverter, as in phase_gen. Every phase starts from
* reset_start.
.param reset_start = {1.05 * period}
Vrs rs_source 0 PULSE(0 {vdd} {reset_start} 0.86n 0.24n 48.68n {period})
Rrs rs_source rs 100
Vrs_b rs_b_source 0 PULSE({vdd} 0 {reset_start + 0.534n} 0.36n 0.56n 48.856n {period})
Rrs_b rs_b_source rs_b 100
Vsh sh_source 0 PULSE(0 {vdd} {reset_start + 50.335n} 0.53n 0.185n 45.795n {period})
Rsh sh_source sh 100
Vsh_b sh_b_source 0 PULSE({vdd} 0 {reset_start + 50.66n} 0.235n 0.38n 45.938n {period})
Rsh_b sh_b_source sh_b 100

* U plates on VSUM, every other switch open
Von on 0 {vdd}
Ruv2 on uv2 100
Ruv4 on uv4 100
Rua2_b on ua2_b 100
Rua4_b on ua4_b 100
Raz_b on az_b 100
Rrf_b on rf_b 100
Rflp_b on flp_b 100
Ruv2_b uv2_b 0 100
Ruv4_b uv4_b 0 100
Rua2 ua2 0 100
Rua4 ua4 0 100
Raz az 0 100
Rrf rf 0 100
Rflp flp 0 100

.save v(s2) v(s4) v(vcm)
.tran 0.1n {8.1 * period}

.control
echo "trtol = $trtol"
run
let period = 100e-9
let lsb = 1 / 256
* charge after the precharge switches have opened
let t0 = 1.02 * period
meas tran vcm_0 find v(vcm) at=$&t0
meas tran s2_0 find v(s2) at=$&t0
meas tran s4_0 find v(s4) at=$&t0
let a2_0 = s2_0 - vcm_0
let a4_0 = s4_0 - vcm_0
let a0_12_mv = 1000 * a2_0
let a0_34_mv = 1000 * a4_0
echo "a0_12_mv = $&a0_12_mv"
echo "a0_34_mv = $&a0_34_mv"
let worst_12 = 0
let worst_34 = 0
let scale = 1
let k = 1
while k le 7
  let scale = scale / 2
  * after SH and SH_B have opened and before RS closes again
  let t_k = (k + 1.04) * period
  meas tran vcm_k find v(vcm) at=$&t_k
  meas tran s2_k find v(s2) at=$&t_k
  meas tran s4_k find v(s4) at=$&t_k
  let error_12 = abs(s2_k - vcm_k - scale * a2_0) / 2 / lsb
  let error_34 = abs(s4_k - vcm_k - scale * a4_0) / 2 / lsb
  echo "step_12_$&k = $&error_12"
  echo "step_34_$&k = $&error_34"
  if error_12 gt worst_12
    let worst_12 = error_12
  end
  if error_34 gt worst_34
    let worst_34 = error_34
  end
  let k = k + 1
end
echo "halving_12_lsb = $&worst_12"
echo "halving_34_lsb = $&worst_34"
if worst_12 gt worst_34
  let worst = worst_12
else
  let worst = worst_34
end
echo "halving_lsb = $&worst"
.endc
.end
