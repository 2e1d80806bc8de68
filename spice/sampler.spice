* One tap bank's switches, bottom-plate sampling
.subckt sampler INP INN BOTP BOTN TOPP0 TOPP1 TOPP2 TOPP3 TOPN0 TOPN1 TOPN2 TOPN3 SUMP SUMN VCMI
+ SE SD SDB TR0 TR1 TR2 TR3 XD XDB VDDA VSS

* input switches, 3 kohm at 0.55 V on ss_cold (10/20 um measures 6.5 kohm there)
XINPN INP SD BOTP VSS sg13_lv_nmos w=22u l=0.13u ng=4 ad=4.4p as=5.9p pd=24u ps=33u
XINPP INP SDB BOTP VDDA sg13_lv_pmos w=44u l=0.13u ng=8 ad=8.8p as=10.6p pd=47u ps=56u
XINNN INN SD BOTN VSS sg13_lv_nmos w=22u l=0.13u ng=4 ad=4.4p as=5.9p pd=24u ps=33u
XINNP INN SDB BOTN VDDA sg13_lv_pmos w=44u l=0.13u ng=8 ad=8.8p as=10.6p pd=47u ps=56u

* bottom-plate short, 3 kohm at mid-rail on ss_cold, as the input switches
XSHN BOTP XD BOTN VSS sg13_lv_nmos w=22u l=0.13u ng=4 ad=4.4p as=5.9p pd=24u ps=33u
XSHP BOTP XDB BOTN VDDA sg13_lv_pmos w=44u l=0.13u ng=8 ad=8.8p as=10.6p pd=47u ps=56u

* top plates to VCMI, NMOS at 0.3 V, about 2.1 kohm um on ss_cold, tau under 0.25 ns per tap
XSP0 TOPP0 SE VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSP1 TOPP1 SE VCMI VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XSP2 TOPP2 SE VCMI VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSP3 TOPP3 SE VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSN0 TOPN0 SE VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSN1 TOPN1 SE VCMI VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XSN2 TOPN2 SE VCMI VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSN3 TOPN3 SE VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* transfer to the summing nodes, same sizes, nodes 0 and 3 are negative taps and cross over
XTP0 TOPP0 TR0 SUMN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XTP1 TOPP1 TR1 SUMP VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XTP2 TOPP2 TR2 SUMP VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTP3 TOPP3 TR3 SUMN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XTN0 TOPN0 TR0 SUMP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XTN1 TOPN1 TR1 SUMN VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XTN2 TOPN2 TR2 SUMN VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTN3 TOPN3 TR3 SUMP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

Xwires BOTP BOTN TOPP0 TOPP1 TOPP2 TOPP3 TOPN0 TOPN1 TOPN2 TOPN3 VSS sampler_wires
.ends sampler
