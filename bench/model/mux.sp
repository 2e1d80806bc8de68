model block: multiplexer resistance at 0.55 V and the OTA output node's capacitance
.include path.spice

* Copy r: one multiplexer switch on, both ends at 0.55 V, resistance from its small-signal
* current at 10 kHz. Copy c: bias, OTA, feedback block and multiplexer with path A's switch
* open, the OTA outputs driven in antiphase around VCMO and the summing nodes on VCMI. The
* capacitance of one output less the 24 units of CF is the OTA's own output, the sense
* capacitors of its CMFB, the wires and the multiplexer's junctions on the path side, the
* first node of the two-pole output network.
vdd vdda 0 {vdd}
vcmi vcmi 0 0.3
vcmo vcmo 0 0.55
vhigh high 0 {vddd}

* copy r
vra ra 0 dc 0.55 ac 1
vrpin rpin 0 dc 0.55
xmuxr ra ra vcmo vcmo rpin rpinn high 0 0 high vdda 0 mux
crpinn rpinn 0 1p

* copy c
iref vdda iref 10u
xbias iref vbp vbpc vbnc vbn vbcm vdda 0 bias
vop op 0 dc 0.55 ac 1
von on 0 dc 0.55 ac 1 180
xota vcmi vcmi op on vcmo vbp vbpc vbnc vbn vbcm 0 high high 0 0 vdda vdda 0 ota
ecmc cmcset 0 vol='v(vbcm) + (v(op) + v(on)) / 2 - v(vcmo)'
xholdcmc xota.cmc cmcset bench_hold
xfb vcmi vcmi op on vcmi 0 0 high vdda 0 feedback
xmuxc op on vcmo vcmo cpinp cpinn 0 high high 0 vdda 0 mux
ccpinp cpinp 0 1p
ccpinn cpinn 0 1p
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=4u l=4u

.control
set num_threads=1
option rshunt=1e12
op
ac lin 1 10k 10k
let resistance = 1 / real(-i(vra))
ac lin 1 1meg 1meg
let unit = abs(imag(i(vunit))) / (2 * pi * 1e6)
let output = abs(imag(i(vop))) / (2 * pi * 1e6) - 24 * unit
let resistance = ac1.resistance
echo mux_resistance_ohm = $&resistance
echo output_capacitance_f = $&output
.endc
.end
