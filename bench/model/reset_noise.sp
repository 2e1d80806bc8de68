model block: noise across CF at the end of reset, referred to the output
.include path.spice

* The reset configuration: summing nodes on VCMI through the reset switches, outputs shorted,
* the OTA active with its refresh capacitors on VCMO and VBCM (CK1), the multiplexer open and
* the banks sampling. When the reset switches open, the differential voltage across CF is
* frozen, and the next transfer adds it to the output one for one, so its variance over all
* frequencies (1 kHz to 10 GHz) is the output-referred figure.
vdd vdda 0 {vdd}
vcmi vcmi 0 0.3
vcmo vcmo 0 0.55
vin inp 0 0.55 ac 0
vhigh high 0 {vddd}
xp vdda vcmi vcmo inp inp pinp pinn high 0 0 high high high 0 0 0 high high high 0 0 high high 0
+ model_path hold=0
ecf cf 0 vol='(v(xp.sump) - v(xp.yp)) - (v(xp.sumn) - v(xp.yn))'

.control
set num_threads=1
* KLU gives wrong .noise results here, so this deck uses the sparse solver
option sparse
option rshunt=1e12
noise v(cf) vin dec 10 1k 10g
let cf = onoise_total^2
echo reset_noise_v2 = $&cf
.endc
.end
