model block: OTA DC gain, loop crossover and phase margin in the transfer configuration
.include path.spice

* Tian's injection at the OTA outputs, as in the ota_loop bench: a voltage and then a current
* in antiphase, with every load in place. The OTA refreshes its sense capacitors (CK2) while
* it transfers.
vdd vdda 0 {vdd}
vcmi vcmi 0 0.3
vcmo vcmo 0 0.55
vin inp 0 0.55
vhigh high 0 {vddd}
xp vdda vcmi vcmo inp inp pinp pinn 0 high high 0 0 0 high high high 0 0 0 high high 0 0 high
+ model_path hold=1

.control
set num_threads=1
option rshunt=1e12
op
let sumerr = abs(v(xp.sump) - v(vcmi)) + abs(v(xp.sumn) - v(vcmi))
let cmcerr = abs(v(xp.cmcset) - v(xp.xota.cmc))

* voltage injection
alter v.xp.vtp acmag = 1
alter v.xp.vtn acmag = 1
alter v.xp.vtn acphase = 180
ac dec 20 1k 10g
set vplot = "$curplot"
let tv = -(v(xp.outp) - v(xp.outn)) / (v(xp.yp) - v(xp.yn))
let a = (v(xp.outp) - v(xp.outn)) / (v(xp.sumn) - v(xp.sump))
alter v.xp.vtp acmag = 0
alter v.xp.vtn acmag = 0

* current injection
alter i.xp.itp acmag = 1
alter i.xp.itn acmag = 1
alter i.xp.itn acphase = 180
ac dec 20 1k 10g
let ii = i(v.xp.vtp) - i(v.xp.vtn)
let ti = (2 - ii) / ii
let tv = {$vplot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = db(t)
let ph = 180 + 180 / pi * cph(t)
let crossover = -1
let margin = -999
meas ac crossover when mag=0 fall=last
meas ac margin find ph at=crossover

let gain = real({$vplot}.a[0])
let sumerr = op1.sumerr
let cmcerr = op1.cmcerr
echo ota_dc_gain = $&gain
echo loop_crossover_hz = $&crossover
echo phase_margin_deg = $&margin
echo op_summing_error_v = $&sumerr
echo op_cmc_error_v = $&cmcerr
.endc
.end
