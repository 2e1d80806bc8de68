* PMOS-input folded cascode with gain-boosted cascodes and switched-capacitor CMFB
.subckt ota INP INN OUTP OUTN VCMO VBP VBPC VBNC VBN VBCM CK1 CK1B CK2 CK2B CMR CMRB VDDA VSS

* Sizes come from the gm/ID tables under build/gmid (tools/gmid/tables.py). The VBP devices
* use the bias unit of 10 um / 0.5 um per 10 uA (gm/ID 16 at ss_cold, 11 at ss_hot), the VBN
* devices 8 um / 1 um per 10 uA (gm/ID 20 at ss_cold, 12 at ss_hot), so every mirror is a
* whole number of the bias cell's fingers. Branch currents are 250 uA per input device and
* 280 uA per cascode branch: the sinks carry 530 uA, more than the whole tail, so a slewing
* step never turns a cascode off and the boosters stay out of saturation.

* tail, 50 units (500 uA), 0.23 V across it at ss_cold
Xtail tail VBP VDDA VDDA sg13_lv_pmos w=500u l=0.5u ng=50 ad=95p as=98p pd=519u ps=539.6u

* input pair, gm/ID 14 at ss_hot for 3.5 mS, source near 0.82 V at ss_cold; bulk on tail
Xinp foldn INP tail tail sg13_lv_pmos w=240u l=0.25u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u
Xinn foldp INN tail tail sg13_lv_pmos w=240u l=0.25u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u

* sinks, 41 units, gm/ID 20 at ss_cold keeps them saturated at the 0.18 V fold level
Xsinkp foldp VBN VSS VSS sg13_lv_nmos w=328u l=1u ng=41 ad=63.52p as=63.52p pd=351.9u ps=351.9u
Xsinkn foldn VBN VSS VSS sg13_lv_nmos w=328u l=1u ng=41 ad=63.52p as=63.52p pd=351.9u ps=351.9u

* CMFB control, 12 units of the VBCM replica (120 uA), short L for little load on cmc
Xctrlp foldp cmc VSS VSS sg13_lv_nmos w=36u l=0.5u ng=12 ad=6.84p as=7.74p pd=40.56u ps=47.16u
Xctrln foldn cmc VSS VSS sg13_lv_nmos w=36u l=0.5u ng=12 ad=6.84p as=7.74p pd=40.56u ps=47.16u

* NMOS cascodes, gm/ID 17 at 280 uA, short L so that the booster drives little gate
Xncasp OUTP ncasgp foldp VSS sg13_lv_nmos w=84u l=0.25u ng=28 ad=15.96p as=16.86p pd=94.64u ps=101.2u
Xncasn OUTN ncasgn foldn VSS sg13_lv_nmos w=84u l=0.25u ng=28 ad=15.96p as=16.86p pd=94.64u ps=101.2u

* top sources, 28 units (280 uA), 0.18 V across them
Xtopp topp VBP VDDA VDDA sg13_lv_pmos w=280u l=0.5u ng=28 ad=53.2p as=56.2p pd=290.6u ps=311.2u
Xtopn topn VBP VDDA VDDA sg13_lv_pmos w=280u l=0.5u ng=28 ad=53.2p as=56.2p pd=290.6u ps=311.2u

* PMOS cascodes, gm/ID 13 at ss_cold, short L for a fast booster
Xpcasp OUTP pcasgp topp VDDA sg13_lv_pmos w=70u l=0.2u ng=28 ad=13.3p as=14.05p pd=80.64u ps=86.24u
Xpcasn OUTN pcasgn topn VDDA sg13_lv_pmos w=70u l=0.2u ng=28 ad=13.3p as=14.05p pd=80.64u ps=86.24u

* NMOS cascode boosters
* The fold node (0.18 V) is shifted up by a PMOS follower so that an NMOS pair can compare it
* with VBNC, the same shift of the fold reference made in the bias cell. The pair output sits
* 0.3 V above its tail at every corner, where a PMOS pair sensing the fold node directly
* would be in triode at ss_cold.
* follower source, 1 unit (10 uA)
Xnshsrcp shiftp VBP VDDA VDDA sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
Xnshsrcn shiftn VBP VDDA VDDA sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* follower, gm/ID 14 so that its shift (0.5 V) matches the bias replica
Xnshiftp VSS foldp shiftp shiftp sg13_lv_pmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xnshiftn VSS foldn shiftn shiftn sg13_lv_pmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* booster tail, 4 VBN units (40 uA)
Xnbtailp nboostp VBN VSS VSS sg13_lv_nmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
Xnbtailn nboostn VBN VSS VSS sg13_lv_nmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
* booster pair, gm/ID 15 and long L for a gain near 20
Xnbinp ncasgp shiftp nboostp VSS sg13_lv_nmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
Xnbrefp nmirp VBNC nboostp VSS sg13_lv_nmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
Xnbinn ncasgn shiftn nboostn VSS sg13_lv_nmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
Xnbrefn nmirn VBNC nboostn VSS sg13_lv_nmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
* booster load, wide enough that the reference device keeps 0.18 V at ss_cold
Xnbmirp ncasgp nmirp VDDA VDDA sg13_lv_pmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u
Xnbdiop nmirp nmirp VDDA VDDA sg13_lv_pmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u
Xnbmirn ncasgn nmirn VDDA VDDA sg13_lv_pmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u
Xnbdion nmirn nmirn VDDA VDDA sg13_lv_pmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* PMOS cascode boosters
* The mirror image of the NMOS side: an NMOS follower shifts the top node (VDDA - 0.18 V)
* down to about 0.2 V, where a PMOS pair compares it with VBPC.
* follower, strong inversion (VGS 0.7 V at 10 uA) so that the pair fits under VDDA
Xpshiftp VDDA topp pshiftp VSS sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpshiftn VDDA topn pshiftn VSS sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* follower sink, 1 VBN unit
Xpshsnkp pshiftp VBN VSS VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xpshsnkn pshiftn VBN VSS VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* booster tail, 4 VBP units (40 uA)
Xpbtailp pboostp VBP VDDA VDDA sg13_lv_pmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
Xpbtailn pboostn VBP VDDA VDDA sg13_lv_pmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* booster pair, gm/ID 15 at ss_cold
Xpbinp pcasgp pshiftp pboostp pboostp sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u
Xpbrefp pmirp VBPC pboostp pboostp sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u
Xpbinn pcasgn pshiftn pboostn pboostn sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u
Xpbrefn pmirn VBPC pboostn pboostn sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u
* booster load, long L for gain
Xpbmirp pcasgp pmirp VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xpbdiop pmirp pmirp VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xpbmirn pcasgn pmirn VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xpbdion pmirn pmirn VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* CMFB sense capacitors, 4 units from each output to cmc
* With about 0.25 pF of control gates on cmc, 4 units give a common-mode feedback factor of
* 0.42, or 0.56 while the refresh capacitors are across them.
XsenseP0 cmc OUTP cap_cmim w=4u l=4u
XsenseP1 cmc OUTP cap_cmim w=4u l=4u
XsenseP2 cmc OUTP cap_cmim w=4u l=4u
XsenseP3 cmc OUTP cap_cmim w=4u l=4u
XsenseN0 cmc OUTN cap_cmim w=4u l=4u
XsenseN1 cmc OUTN cap_cmim w=4u l=4u
XsenseN2 cmc OUTN cap_cmim w=4u l=4u
XsenseN3 cmc OUTN cap_cmim w=4u l=4u

* CMFB refresh capacitors, 4 units a side
* As large as the sense capacitors, so that cmc moves about a third of the way to its steady
* state each period and the output common mode settles within about 300 ns from any start.
XrefreshP0 refpc refpo cap_cmim w=4u l=4u
XrefreshP1 refpc refpo cap_cmim w=4u l=4u
XrefreshP2 refpc refpo cap_cmim w=4u l=4u
XrefreshP3 refpc refpo cap_cmim w=4u l=4u
XrefreshN0 refnc refno cap_cmim w=4u l=4u
XrefreshN1 refnc refno cap_cmim w=4u l=4u
XrefreshN2 refnc refno cap_cmim w=4u l=4u
XrefreshN3 refnc refno cap_cmim w=4u l=4u

* refresh switches, 2/4 um transmission gates, about 35 kohm at 0.55 V on ss_cold
* CK1: refresh capacitors across VCMO and VBCM
Xck1opn refpo CK1 VCMO VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xck1opp refpo CK1B VCMO VDDA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xck1cpn refpc CK1 VBCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xck1cpp refpc CK1B VBCM VDDA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xck1onn refno CK1 VCMO VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xck1onp refno CK1B VCMO VDDA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xck1cnn refnc CK1 VBCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xck1cnp refnc CK1B VBCM VDDA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* CK2: refresh capacitors across the sense capacitors
Xck2opn refpo CK2 OUTP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xck2opp refpo CK2B OUTP VDDA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xck2cpn refpc CK2 cmc VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xck2cpp refpc CK2B cmc VDDA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xck2onn refno CK2 OUTN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xck2onp refno CK2B OUTN VDDA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xck2cnn refnc CK2 cmc VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xck2cnp refnc CK2B cmc VDDA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* CMFB reset state, on while RST_N is low
* cmc has no DC path of its own, so the reset state ties it to VBCM and the outputs to VCMO.
* The operating point and power-up then start with the sense capacitors at VCMO - VBCM, as
* in steady state. The output gates carry the OTA's common-mode error current in reset (7 to
* 25 uA a side over the corners), so they are 16/32 um, about 4 kohm at 0.55 V on ss_cold.
Xcmrc cmc CMR VBCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcmrpn OUTP CMR VCMO VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.2p as=4.4p pd=17.6u ps=26.4u
Xcmrpp OUTP CMRB VCMO VDDA sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.4p as=7.6p pd=35.2u ps=44u
Xcmrnn OUTN CMR VCMO VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.2p as=4.4p pd=17.6u ps=26.4u
Xcmrnp OUTN CMRB VCMO VDDA sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.4p as=7.6p pd=35.2u ps=44u

.ends ota
