OTA input offset in unity gain, one mismatch sample
* estimate.py sets the models, the seed and the netlists in a run copy
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.2
.include OTA_NETLIST
.include ../../spice/wires/ota.spice
.include BIAS_NETLIST
.include ../../spice/wires/bias.spice

vdd vdda 0 {vdd}
iref vdda iref 10u
xbias iref vbp vbpc vbnc vbn vbcm vdda 0 bias
vcmo vcmo 0 0.55
xota sumn sump outp outn vcmo vbp vbpc vbnc vbn vbcm 0 vdda vdda 0 0 vdda vdda 0 ota

* Unity gain at DC with the plan's level shift from VCMO to VCMI, and cmc held at the
* CMFB's steady state. These ideal sources are the test fixture, not the design.
esump sump 0 vol='v(outp) - 0.25'
esumn sumn 0 vol='v(outn) - 0.25'
ecmc cmcset 0 vol='v(vbcm) + (v(outp) + v(outn)) / 2 - 0.55'
rcmc cmcset xota.cmc 1

* Some samples find no operating point from scratch, so every sample starts from the
* nominal one
.include NODESET

.control
set num_threads=1
op
let offset_mv = (v(outp) - v(outn)) * 1e3
print offset_mv
.endc
.end
