sar_adc model parameters: OTA output noise as a follower, fast bias (.noise estimate)
* The source between OUT and INN stands for the level that Cls holds, so OUT sits near VCM
* while INN sits at VSUM as in the integrator.
Vvdda vdda 0 {vdd}
Vinp inp 0 DC {vsum} AC 1
Vibias ibias_supply 0 {vdd}
Ibias ibias_supply ibias {ibias}
Vfast fast 0 {vddd}
Vshift out inn {vcm - vsum}
xota inp inn out ibias fast vdda 0 ota
* integrator and comparator load
cload out 0 260f

.noise v(out) Vinp dec 20 1k 10G
.control
run
setplot noise2
let ota_noise_uv = 1e6 * onoise_total
echo "ota_follower_noise_uv = $&ota_noise_uv"
.endc
.end
