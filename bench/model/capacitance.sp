model block: unit capacitor and summing-node parasitic capacitance
.include path.spice

* One 4 um x 4 um cap_cmim at the corner, from its current at 1 MHz. The summing-node
* parasitic comes from the feedback factor of the path in transfer at its operating point:
* with a differential voltage driven at the OTA outputs, the summing nodes follow at
* CF / (CF + taps + parasitic), and CF and the taps are 24 and 28 of the same units. The
* parasitic is then everything else on a summing node: the OTA's input, the junctions of
* the reset and transfer switches and the wires.
vdd vdda 0 {vdd}
vcmi vcmi 0 0.3
vcmo vcmo 0 0.55
vin inp 0 0.55
vhigh high 0 {vddd}
xp vdda vcmi vcmo inp inp pinp pinn 0 high high 0 0 0 high high high 0 0 0 high high 0 0 high
+ model_path hold=1
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=4u l=4u

.control
set num_threads=1
option rshunt=1e12
op
alter v.xp.vtp acmag = 1
alter v.xp.vtn acmag = 1
alter v.xp.vtn acphase = 180
ac lin 1 1meg 1meg
let unit = abs(imag(i(vunit))) / (2 * pi * 1e6)
let beta = real((v(xp.sump) - v(xp.sumn)) / (v(xp.yp) - v(xp.yn)))
let parasitic = unit * (24 / beta - 52)
echo unit_capacitance_f = $&unit
echo summing_node_capacitance_f = $&parasitic
echo feedback_factor = $&beta
.endc
.end
