* Feedback capacitors and reset switches of one path
.subckt feedback SUMP SUMN OUTP OUTN VCMI RE RD RDB VDDA VSS

* Summing nodes to VCMI, opened on the early phase before the output short.
* The OTA stays active in reset and multiplies CF by 1 + gm x R_short / 2 as these switches
* see it, about 6 with 3 mS and 2 kohm. At 16 um they keep that reset time constant near
* 0.8 ns at ss_cold, so CF keeps under 0.02% of its last output after the 16.7 ns reset.
XRP SUMP RE VCMI VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.2p as=4.4p pd=17.6u ps=26.4u
XRN SUMN RE VCMI VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.2p as=4.4p pd=17.6u ps=26.4u

* output short, 2 kohm at 0.55 V on ss_cold so that gm times R stays under 6 with 3 mS
XON OUTP RD OUTN VSS sg13_lv_nmos w=33u l=0.13u ng=6 ad=6.6p as=8.4p pd=36u ps=45u
XOP OUTP RDB OUTN VDDA sg13_lv_pmos w=66u l=0.13u ng=12 ad=13.2p as=15p pd=70u ps=80u

* CF side P, 24 units of 4 um x 4 um, top plate on the summing node
XCFP1 SUMP OUTP cap_cmim w=4u l=4u
XCFP2 SUMP OUTP cap_cmim w=4u l=4u
XCFP3 SUMP OUTP cap_cmim w=4u l=4u
XCFP4 SUMP OUTP cap_cmim w=4u l=4u
XCFP5 SUMP OUTP cap_cmim w=4u l=4u
XCFP6 SUMP OUTP cap_cmim w=4u l=4u
XCFP7 SUMP OUTP cap_cmim w=4u l=4u
XCFP8 SUMP OUTP cap_cmim w=4u l=4u
XCFP9 SUMP OUTP cap_cmim w=4u l=4u
XCFP10 SUMP OUTP cap_cmim w=4u l=4u
XCFP11 SUMP OUTP cap_cmim w=4u l=4u
XCFP12 SUMP OUTP cap_cmim w=4u l=4u
XCFP13 SUMP OUTP cap_cmim w=4u l=4u
XCFP14 SUMP OUTP cap_cmim w=4u l=4u
XCFP15 SUMP OUTP cap_cmim w=4u l=4u
XCFP16 SUMP OUTP cap_cmim w=4u l=4u
XCFP17 SUMP OUTP cap_cmim w=4u l=4u
XCFP18 SUMP OUTP cap_cmim w=4u l=4u
XCFP19 SUMP OUTP cap_cmim w=4u l=4u
XCFP20 SUMP OUTP cap_cmim w=4u l=4u
XCFP21 SUMP OUTP cap_cmim w=4u l=4u
XCFP22 SUMP OUTP cap_cmim w=4u l=4u
XCFP23 SUMP OUTP cap_cmim w=4u l=4u
XCFP24 SUMP OUTP cap_cmim w=4u l=4u

* CF side N, 24 units of 4 um x 4 um, top plate on the summing node
XCFN1 SUMN OUTN cap_cmim w=4u l=4u
XCFN2 SUMN OUTN cap_cmim w=4u l=4u
XCFN3 SUMN OUTN cap_cmim w=4u l=4u
XCFN4 SUMN OUTN cap_cmim w=4u l=4u
XCFN5 SUMN OUTN cap_cmim w=4u l=4u
XCFN6 SUMN OUTN cap_cmim w=4u l=4u
XCFN7 SUMN OUTN cap_cmim w=4u l=4u
XCFN8 SUMN OUTN cap_cmim w=4u l=4u
XCFN9 SUMN OUTN cap_cmim w=4u l=4u
XCFN10 SUMN OUTN cap_cmim w=4u l=4u
XCFN11 SUMN OUTN cap_cmim w=4u l=4u
XCFN12 SUMN OUTN cap_cmim w=4u l=4u
XCFN13 SUMN OUTN cap_cmim w=4u l=4u
XCFN14 SUMN OUTN cap_cmim w=4u l=4u
XCFN15 SUMN OUTN cap_cmim w=4u l=4u
XCFN16 SUMN OUTN cap_cmim w=4u l=4u
XCFN17 SUMN OUTN cap_cmim w=4u l=4u
XCFN18 SUMN OUTN cap_cmim w=4u l=4u
XCFN19 SUMN OUTN cap_cmim w=4u l=4u
XCFN20 SUMN OUTN cap_cmim w=4u l=4u
XCFN21 SUMN OUTN cap_cmim w=4u l=4u
XCFN22 SUMN OUTN cap_cmim w=4u l=4u
XCFN23 SUMN OUTN cap_cmim w=4u l=4u
XCFN24 SUMN OUTN cap_cmim w=4u l=4u

Xwires SUMP SUMN OUTP OUTN VSS feedback_wires
.ends feedback
