* One path as the model's block decks run it: bias, OTA, feedback, four banks and the multiplexer
.include ../hold.spice

* Bank j delivers its tap j on the line tr, so the four taps of one transfer (1, 7, 19 and 1
* units, 28 a side) meet the summing nodes through their own switches, and the other twelve
* transfer switches of each side load them with their junctions. All four banks sample on se
* and sd, so a transfer of the held input x gives an output of x (the taps sum to 24 units).
* The multiplexer drives 1 pF on each pin. Path B's side of it sits at VCMO.
* hold=1 holds the summing nodes and bottom plates at DC, for the transfer analyses, whose
* summing nodes have no DC path. cmc is always held, at VBCM + (output common mode - VCMO),
* the steady state of the switched-capacitor CMFB.
.subckt model_path vdda vcmi vcmo inp inn pinp pinn ck1 ck1b ck2 ck2b se sd sdb tr xd xdb
+ re rd rdb mxa mxab mxb mxbb hold=0

* bias and OTA, CMR low
iref vdda iref 10u
xbias iref vbp vbpc vbnc vbn vbcm vdda 0 bias
xota sumn sump outp outn vcmo vbp vbpc vbnc vbn vbcm ck1 ck1b ck2 ck2b 0 vdda vdda 0 ota
ecmc cmcset 0 vol='v(vbcm) + (v(outp) + v(outn)) / 2 - v(vcmo)'
xholdcmc xota.cmc cmcset bench_hold

* loop-break probes at the OTA outputs, zero unless an AC analysis sets them
vtp outp yp dc 0 ac 0
vtn outn yn dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

* SUMP drives OUTP down, so CF from SUMP to OUTP closes the loop
xfeedback sump sumn yp yn vcmi re rd rdb vdda 0 feedback

* banks
xs0 inp inn bp0 bn0 tp00 tp01 tp02 tp03 tn00 tn01 tn02 tn03 sump sumn vcmi se sd sdb tr 0 0 0 xd xdb vdda 0 sampler
xt0 bp0 bn0 tp00 tp01 tp02 tp03 tn00 tn01 tn02 tn03 0 taparray
xs1 inp inn bp1 bn1 tp10 tp11 tp12 tp13 tn10 tn11 tn12 tn13 sump sumn vcmi se sd sdb 0 tr 0 0 xd xdb vdda 0 sampler
xt1 bp1 bn1 tp10 tp11 tp12 tp13 tn10 tn11 tn12 tn13 0 taparray
xs2 inp inn bp2 bn2 tp20 tp21 tp22 tp23 tn20 tn21 tn22 tn23 sump sumn vcmi se sd sdb 0 0 tr 0 xd xdb vdda 0 sampler
xt2 bp2 bn2 tp20 tp21 tp22 tp23 tn20 tn21 tn22 tn23 0 taparray
xs3 inp inn bp3 bn3 tp30 tp31 tp32 tp33 tn30 tn31 tn32 tn33 sump sumn vcmi se sd sdb 0 0 0 tr xd xdb vdda 0 sampler
xt3 bp3 bn3 tp30 tp31 tp32 tp33 tn30 tn31 tn32 tn33 0 taparray

* multiplexer into the load
xmux yp yn bout bout pinp pinn mxa mxab mxb mxbb vdda 0 mux
vbout bout vcmo 0
cloadp pinp 0 1p
cloadn pinn 0 1p

.if (hold == 1)
xholdp sump vcmi bench_hold
xholdn sumn vcmi bench_hold
xhold0 bp0 vcmo bench_hold
xhold1 bp1 vcmo bench_hold
xhold2 bp2 vcmo bench_hold
xhold3 bp3 vcmo bench_hold
.endif
.ends model_path
