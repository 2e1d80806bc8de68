model block: step of the output pins when the multiplexer opens
.include path.spice
.include drive.spice

* Path A holds 0.4 V differential (full scale) on its side of the multiplexer, which drives
* the pins into 1 pF each and opens at 2 ns through its kit drivers. Path B's switch stays
* open, so the pins keep what the opening left them until the other path connects, one gap
* later. The figure is the change of the differential pin voltage from just before the line
* starts to fall to 1 ns after; the common-mode change is printed too. Ideal sources hold
* path A's side, which stands for the OTA outputs in closed loop.
.param model_level=0.4

vdd vdda 0 {vdd}
vddd vdddl 0 {vddd}
vcmo vcmo 0 0.55
vap ap 0 '0.55 + model_level / 2'
van an 0 '0.55 - model_level / 2'
vet et 0 pwl(0 {vddd} 2n {vddd} 2.1n 0)
vlow low 0 0
vhigh high 0 {vddd}
xdmx mxa mxab et vdddl model_drive_mx
xmux ap an vcmo vcmo pinp pinn mxa mxab low high vdda 0 mux
cloadp pinp 0 1p
cloadn pinn 0 1p

.control
set num_threads=1
tran 10p 4n
let diff = v(pinp) - v(pinn)
let cm = (v(pinp) + v(pinn)) / 2
let before = 0
let after = 0
let cmbefore = 0
let cmafter = 0
meas tran before find diff at=1.9n
meas tran after find diff at=3.1n
meas tran cmbefore find cm at=1.9n
meas tran cmafter find cm at=3.1n
let step = after - before
let cmstep = cmafter - cmbefore
echo mux_step_v = $&step
echo mux_step_cm_v = $&cmstep
.endc
.end
