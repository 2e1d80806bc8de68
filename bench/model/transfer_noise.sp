model block: differential output noise in the transfer configuration
.include path.spice

* The transfer switches, the bottom-plate short and the multiplexer are on and make their
* noise. The output is the pin pair into 1 pF, integrated from 1 kHz to 10 GHz, which is the
* variance at a sampling instant; the OTA outputs are printed too.
vdd vdda 0 {vdd}
vcmi vcmi 0 0.3
vcmo vcmo 0 0.55
vin inp 0 0.55 ac 0
vhigh high 0 {vddd}
xp vdda vcmi vcmo inp inp pinp pinn 0 high high 0 0 0 high high high 0 0 0 high high 0 0 high
+ model_path hold=1

.control
set num_threads=1
* KLU gives wrong .noise results here, so this deck uses the sparse solver
option sparse
option rshunt=1e12
noise v(pinp, pinn) vin dec 10 1k 10g
let pin = onoise_total^2
echo transfer_noise_v2 = $&pin
noise v(xp.outp, xp.outn) vin dec 10 1k 10g
let ota = onoise_total^2
echo transfer_noise_ota_output_v2 = $&ota
.endc
.end
