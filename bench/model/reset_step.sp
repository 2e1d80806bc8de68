model block: reset time constant and the residue left on CF at the end of reset
.include path.spice
.include drive.spice

* The path samples 0.3 V differential, transfers it for a whole half period and then resets
* for the next half, with the phases of the architecture's timing at the largest gap allowed
* at the slow corners (1.2 ns). The residue is the differential voltage across CF when the
* reset switches' line falls at the end of the reset half, against its value when the
* transfer ended. The next transfer adds that voltage to its output, so the model takes it as
* a memory of the path's previous sample. The time constant comes from the decay between 30%
* and 10% of the starting value.
.param model_start=1n model_gap=1.2n model_half=18.5185n model_edge=0.1n
.param model_input=0.3
.csparam vhalf={vddd / 2}

vdd vdda 0 {vdd}
vddd vdddl 0 {vddd}
vcmi vcmi 0 0.3
vcmo vcmo 0 0.55
vinp inp 0 '0.55 + model_input / 2'
vinn inn 0 '0.55 - model_input / 2'
vhigh high 0 {vddd}

* phases: early and delayed of the sampling halves, early and delayed of the transfer half
ves es 0 pwl(0 {vddd} {model_start} {vddd} {model_start + model_edge} 0
+ {model_start + model_half + 2 * model_gap} 0 {model_start + model_half + 2 * model_gap + model_edge} {vddd}
+ {model_start + 2 * model_half} {vddd} {model_start + 2 * model_half + model_edge} 0)
vds ds 0 pwl(0 {vddd} {model_start + model_gap} {vddd} {model_start + model_gap + model_edge} 0
+ {model_start + model_half + 3 * model_gap} 0 {model_start + model_half + 3 * model_gap + model_edge} {vddd}
+ {model_start + 2 * model_half + model_gap} {vddd} {model_start + 2 * model_half + model_gap + model_edge} 0)
vet et 0 pwl(0 0 {model_start + 2 * model_gap} 0 {model_start + 2 * model_gap + model_edge} {vddd}
+ {model_start + model_half} {vddd} {model_start + model_half + model_edge} 0)
vdt dt 0 pwl(0 0 {model_start + 3 * model_gap} 0 {model_start + 3 * model_gap + model_edge} {vddd}
+ {model_start + model_half + model_gap} {vddd} {model_start + model_half + model_gap + model_edge} 0)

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
tran 0.1n 39n
let cf = (v(xp.sump) - v(xp.yp)) - (v(xp.sumn) - v(xp.yn))
let out = v(xp.outp) - v(xp.outn)
let tstop = 1n + 18.5185n
let tzero = tstop + 2 * 1.2n
let tlast = 1n + 2 * 18.5185n - 1n
let thalf = 0
let vstart = 0
let outstart = 0
let vend = 0
let outend = 0
let t30 = 0
let t10 = 0
meas tran vstart find cf at=tstop
meas tran outstart find out at=tstop
meas tran thalf when v(re)=vhalf fall=1 from=tlast
meas tran vend find cf at=thalf
meas tran outend find out at=thalf
let mag = abs(cf) / abs(vstart)
meas tran t30 when mag=0.3 fall=1 from=tzero
meas tran t10 when mag=0.1 fall=1 from=tzero
let tau = (t10 - t30) / ln(3)
let residue = vend / vstart
let outresidue = outend / outstart
echo reset_residue = $&residue
echo reset_time_constant_s = $&tau
echo reset_output_residue = $&outresidue
echo reset_start_cf_v = $&vstart
.endc
.end
