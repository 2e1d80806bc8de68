* Estimated wire loads of the OTA, about 0.1 fF per um of route
.subckt ota_wires OUTP OUTN INP INN tail foldp foldn topp topn ncasgp ncasgn pcasgp pcasgn shiftp shiftn
+ nboostp nboostn nmirp nmirn pshiftp pshiftn pboostp pboostn pmirp pmirn cmc refpc refpo refnc refno
+ VBP VBPC VBNC VBN VBCM VCMO CK1 CK1B CK2 CK2B CMR CMRB VSS

* outputs, across the cell to the CMFB and the output pins
Coutp OUTP VSS 20f
Coutn OUTN VSS 20f

* inputs, pair gates
Cinp INP VSS 10f
Cinn INN VSS 10f

* pair, sink and cascode nodes, spanning the 24 to 50 finger devices
Ctail tail VSS 15f
Cfoldp foldp VSS 15f
Cfoldn foldn VSS 15f
Ctopp topp VSS 12f
Ctopn topn VSS 12f
Cncasgp ncasgp VSS 8f
Cncasgn ncasgn VSS 8f
Cpcasgp pcasgp VSS 8f
Cpcasgn pcasgn VSS 8f

* boosters, local
Cshiftp shiftp VSS 3f
Cshiftn shiftn VSS 3f
Cnboostp nboostp VSS 2f
Cnboostn nboostn VSS 2f
Cnmirp nmirp VSS 2f
Cnmirn nmirn VSS 2f
Cpshiftp pshiftp VSS 3f
Cpshiftn pshiftn VSS 3f
Cpboostp pboostp VSS 2f
Cpboostn pboostn VSS 2f
Cpmirp pmirp VSS 2f
Cpmirn pmirn VSS 2f

* CMFB
Ccmc cmc VSS 8f
Crefpc refpc VSS 3f
Crefpo refpo VSS 3f
Crefnc refnc VSS 3f
Crefno refno VSS 3f

* bias and clock lines inside the cell
Cvbp VBP VSS 15f
Cvbpc VBPC VSS 6f
Cvbnc VBNC VSS 6f
Cvbn VBN VSS 15f
Cvbcm VBCM VSS 6f
Cvcmo VCMO VSS 6f
Cck1 CK1 VSS 5f
Cck1b CK1B VSS 5f
Cck2 CK2 VSS 5f
Cck2b CK2B VSS 5f
Ccmr CMR VSS 5f
Ccmrb CMRB VSS 5f

.ends ota_wires
