* Bias for both OTAs from 10 uA sunk at IREF
.subckt bias IREF VBP VBPC VBNC VBN VBCM VDDA VSS

* Every branch carries 10 uA and is a one-finger replica of the OTA devices it biases:
* PMOS sources 10 um / 0.5 um, NMOS sinks 8 um / 1 um, NMOS cascodes 3 um / 0.25 um, PMOS
* cascodes 2.5 um / 0.2 um and the CMFB control device 3 um / 0.5 um. The replicas sit at the
* same drain voltages as in the OTA (fold node 0.18 V, top node VDDA - 0.18 V), which two
* rppd of about 18 kohm set. VBNC and VBPC are these two levels shifted by followers equal to
* the ones in the OTA's cascode boosters.

* reference, wide-swing diode on IREF
Xrefsink refsrc IREF VSS VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xrefcas IREF ncasbias refsrc VSS sg13_lv_nmos w=3u l=0.25u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* fold reference and NMOS cascode bias, 10 uA through 18 kohm gives 0.18 V
Xncbsrc ncasbias VBP VDDA VDDA sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
Xncbdiode ncasbias ncasbias foldref VSS sg13_lv_nmos w=3u l=0.25u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xfoldres foldref VSS VSS rppd w=0.5u l=34u

* VBNC, fold reference shifted up like the fold node in the OTA
Xvbncsrc VBNC VBP VDDA VDDA sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
Xvbncshift VSS foldref VBNC VBNC sg13_lv_pmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xvbncdec VBNC VSS cap_cmim w=8u l=8u

* VBP, wide-swing PMOS diode
Xvbpsrc vbpmid VBP VDDA VDDA sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
Xvbpcas VBP pcasbias vbpmid VDDA sg13_lv_pmos w=2.5u l=0.2u ad=0.85p as=0.85p pd=5.68u ps=5.68u
Xvbpsinkc VBP ncasbias vbpsink VSS sg13_lv_nmos w=3u l=0.25u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xvbpsink vbpsink IREF VSS VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* top reference and PMOS cascode bias, 0.18 V below VDDA
Xtopres VDDA topref VSS rppd w=0.5u l=34u
Xpcbdiode pcasbias pcasbias topref VDDA sg13_lv_pmos w=2.5u l=0.2u ad=0.85p as=0.85p pd=5.68u ps=5.68u
Xpcbsinkc pcasbias ncasbias pcbsink VSS sg13_lv_nmos w=3u l=0.25u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xpcbsink pcbsink IREF VSS VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* VBPC, top reference shifted down like the top node in the OTA
Xvbpcshift VDDA topref VBPC VSS sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xvbpcsink VBPC IREF VSS VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xvbpcdec VBPC VDDA cap_cmim w=8u l=8u

* VBCM, wide-swing diode of one CMFB control finger
Xvbcmsrc vbcmtop VBP VDDA VDDA sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
Xvbcmpcas VBCM pcasbias vbcmtop VDDA sg13_lv_pmos w=2.5u l=0.2u ad=0.85p as=0.85p pd=5.68u ps=5.68u
Xvbcmncas VBCM ncasbias vbcmbot VSS sg13_lv_nmos w=3u l=0.25u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xvbcmdiode vbcmbot VBCM VSS VSS sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* VBCM takes the refresh charge of 16 units of both OTAs each half period
Xvbcmdec VBCM VSS cap_cmim w=11.5u l=11.5u

* VBN, wide-swing diode of two sink fingers, apart from the IREF pin
* Two units (20 uA) so that VBN charges the 10 pF of sink gates of both OTAs in about
* 0.3 us after power-up.
Xvbnsrc vbntop VBP VDDA VDDA sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
Xvbnpcas VBN pcasbias vbntop VDDA sg13_lv_pmos w=5u l=0.2u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
Xvbnncas VBN ncasbias vbnbot VSS sg13_lv_nmos w=6u l=0.25u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
Xvbndiode vbnbot VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* start-up
* With no current anywhere, ncasbias is low, IREF rises and this device pulls VBP down and
* ncasbias up. Running, its gate is 0.3 V below its source and it is off.
Xstart VBP IREF ncasbias VSS sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
Xwires IREF VBP VBPC VBNC VBN VBCM refsrc ncasbias foldref vbpmid vbpsink topref pcasbias
+ pcbsink vbcmtop vbcmbot vbntop vbnbot VSS bias_wires

.ends bias
