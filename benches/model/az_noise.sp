sar_adc model parameters: noise frozen on Caz when auto-zero opens (.noise estimate)
* The converter as it stands in sampling, phases held at their levels: the OTA closed through
* T, Cls and B onto X, Caz from X to A, A at VSUM, F on VIN, the comparator in reset.
* Caz keeps what lies across it from X to A when AZ opens, and the decisions follow within
* t = 1 us (10 us in slow mode), so noise below 1/(pi t) acts as a drift and is left out.
.include ../../spice/sar_adc.spice

* supplies and references, each through its source impedance
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda 1
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 1
Vvrefp vrefp_source 0 {vrefp}
Rvrefp vrefp_source vrefp 20
Vvrefn vrefn_source 0 {vrefn}
Rvrefn vrefn_source vrefn 20
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 20
Vvsum vsum_source 0 {vsum}
Rvsum vsum_source vsum 20
Vibias ibias_supply 0 {vdd}
Ibias ibias_supply ibias {ibias}
Vin vin_source 0 {vcm} AC 1
Rin vin_source vin 1k
Vfast fast_source 0 {vddd}
Rfast fast_source fast_bias 100

* phases in sampling
Vhigh high 0 {vddd}
Vlow low 0 0
xdac vin out x a f s1 s2 s3 s4 u2 u4 t b vrefp vrefn vcm vsum
+ high low high low low high low high
+ low high high low low high high low
+ low high low high vdda 0 dac_core

* OTA, comparator and the top level's loads
xinput_filter vsum inp 0 ota_filter
xota inp x out ibias fast_bias vdda 0 ota
xcomp out vcm low comp vdda 0 comparator
xloads out inp low comp vin 0 core_loads

* DC level of X
* Cls holds VCM - VSUM, so OUT rests near VCM. 1 Gohm sets that charge, with its corner near
* 1 kHz, far below the band, and its noise under a microvolt there.
Vshift out shift {vcm - vsum}
Rshift shift x 1e9

.control
set num_threads=1

* A failed operating point can come back as a transient one, so OUT must sit near VCM.
op
let out_error = abs(v(out) - v(vcm))
if out_error > 0.1
  echo "az_noise: operating point failed, OUT not at VCM"
  print v(out) v(x) v(a)
  quit 1
end

* fast bias, from 1/(pi 1 us)
noise v(x, a) vin dec 20 318.3k 10g
setplot noise2
let az_fast_uv = 1e6 * onoise_total
echo "az_noise_fast_uv = $&az_fast_uv"

* slow bias, from 1/(pi 10 us)
alter vfast dc=0
op
let out_error = abs(v(out) - v(vcm))
if out_error > 0.1
  echo "az_noise: operating point failed in slow bias, OUT not at VCM"
  quit 1
end
noise v(x, a) vin dec 20 31.83k 10g
setplot noise4
let az_slow_uv = 1e6 * onoise_total
echo "az_noise_slow_uv = $&az_slow_uv"
.endc
.end
