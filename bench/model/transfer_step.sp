model block: slew rate and settling of a full-scale transfer
.include path.spice
.include drive.spice

* The path samples 0.4 V differential on all four banks in the operating point (reset and
* sampling half), then transfers, so the output steps from 0 to 0.4 V, the full-scale step
* a path makes after each reset. The slew rate is the largest rate of the OTA's differential
* output in the 5 ns after the bottom plates are shorted, and the settling error is the pin
* output at the end of the settling time against its settled value. The transfer is left on for 60 ns to find the settled value. The phases follow
* the architecture's timing with the largest gap allowed at the slow corners (1.2 ns): the
* bottom-plate short closes 3 gaps after the half starts, and the multiplexer opens at its
* end, which leaves 14.92 ns of settling.
.param model_start=1n model_gap=1.2n model_half=18.5185n model_edge=0.1n
.param model_input=0.4

vdd vdda 0 {vdd}
vddd vdddl 0 {vddd}
vcmi vcmi 0 0.3
vcmo vcmo 0 0.55
vinp inp 0 '0.55 + model_input / 2'
vinn inn 0 '0.55 - model_input / 2'
vhigh high 0 {vddd}

* phases: early and delayed of the sampling half, early and delayed of the transfer half
ves es 0 pwl(0 {vddd} {model_start} {vddd} {model_start + model_edge} 0)
vds ds 0 pwl(0 {vddd} {model_start + model_gap} {vddd} {model_start + model_gap + model_edge} 0)
vet et 0 pwl(0 0 {model_start + 2 * model_gap} 0 {model_start + 2 * model_gap + model_edge} {vddd})
vdt dt 0 pwl(0 0 {model_start + 3 * model_gap} 0 {model_start + 3 * model_gap + model_edge} {vddd})

xdse se es vdddl model_drive
xdsd sd sdb ds vdddl model_drive_sd
xdtr tr et vdddl model_drive
xdxd xd xdb dt vdddl model_drive_xd
xdre re es vdddl model_drive
xdrd rd ds vdddl model_drive
xdrdb rdb ds vdddl model_drive_inverted
xdmx mxa mxab et vdddl model_drive_mx
xdmxb mxb mxbb es vdddl model_drive_mx
xdck1 ck1 es vdddl model_drive
xdck1b ck1b es vdddl model_drive_inverted
xdck2 ck2 et vdddl model_drive
xdck2b ck2b et vdddl model_drive_inverted

xp vdda vcmi vcmo inp inn pinp pinn ck1 ck1b ck2 ck2b se sd sdb tr xd xdb re rd rdb mxa mxab mxb mxbb
+ model_path hold=0

.control
set num_threads=1
tran 0.1n 60n
let out = v(xp.outp) - v(xp.outn)
let pin = v(pinp) - v(pinn)
let tstart = 1n + 3 * 1.2n
let tavail = 18.5185n - 3 * 1.2n
let tend = 60n
let final = 0
let atavail = 0
meas tran final find pin at=tend
let rate = deriv(out)
let slew = 0
let tslew = tstart + 5n
meas tran slew max rate from=tstart to=tslew
let tsample = tstart + tavail
meas tran atavail find pin at=tsample
let error = abs(atavail - final) / abs(final)
let gain = final / 0.4
echo slew_rate_v_per_s = $&slew
echo settling_time_s = $&tavail
echo settling_error = $&error
echo transfer_gain = $&gain
.endc
.end
