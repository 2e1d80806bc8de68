* One path: OTA, feedback and four sampled tap banks
.subckt path INP INN OUTP OUTN VCMI VCMO VBP VBPC VBNC VBN VBCM CK1 CK1B CK2 CK2B CMR CMRB
+ SE0 SE1 SE2 SE3 SD0 SD1 SD2 SD3 SDB0 SDB1 SDB2 SDB3 TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 TR9 TR10 TR11 TR12 TR13 TR14 TR15
+ XD XDB RE RD RDB VDDA VSS

* SUMP drives OUTP down, so CF from SUMP to OUTP closes the loop
Xota SUMN SUMP OUTP OUTN VCMO VBP VBPC VBNC VBN VBCM CK1 CK1B CK2 CK2B CMR CMRB VDDA VSS ota
Xfeedback SUMP SUMN OUTP OUTN VCMI RE RD RDB VDDA VSS feedback

* bank 0
Xsampler0 INP INN BOTP0 BOTN0 TOPP0_0 TOPP0_1 TOPP0_2 TOPP0_3 TOPN0_0 TOPN0_1 TOPN0_2 TOPN0_3 SUMP SUMN VCMI SE0 SD0 SDB0 TR0 TR1 TR2 TR3 XD XDB VDDA VSS sampler
Xtaparray0 BOTP0 BOTN0 TOPP0_0 TOPP0_1 TOPP0_2 TOPP0_3 TOPN0_0 TOPN0_1 TOPN0_2 TOPN0_3 VSS taparray

* bank 1
Xsampler1 INP INN BOTP1 BOTN1 TOPP1_0 TOPP1_1 TOPP1_2 TOPP1_3 TOPN1_0 TOPN1_1 TOPN1_2 TOPN1_3 SUMP SUMN VCMI SE1 SD1 SDB1 TR4 TR5 TR6 TR7 XD XDB VDDA VSS sampler
Xtaparray1 BOTP1 BOTN1 TOPP1_0 TOPP1_1 TOPP1_2 TOPP1_3 TOPN1_0 TOPN1_1 TOPN1_2 TOPN1_3 VSS taparray

* bank 2
Xsampler2 INP INN BOTP2 BOTN2 TOPP2_0 TOPP2_1 TOPP2_2 TOPP2_3 TOPN2_0 TOPN2_1 TOPN2_2 TOPN2_3 SUMP SUMN VCMI SE2 SD2 SDB2 TR8 TR9 TR10 TR11 XD XDB VDDA VSS sampler
Xtaparray2 BOTP2 BOTN2 TOPP2_0 TOPP2_1 TOPP2_2 TOPP2_3 TOPN2_0 TOPN2_1 TOPN2_2 TOPN2_3 VSS taparray

* bank 3
Xsampler3 INP INN BOTP3 BOTN3 TOPP3_0 TOPP3_1 TOPP3_2 TOPP3_3 TOPN3_0 TOPN3_1 TOPN3_2 TOPN3_3 SUMP SUMN VCMI SE3 SD3 SDB3 TR12 TR13 TR14 TR15 XD XDB VDDA VSS sampler
Xtaparray3 BOTP3 BOTN3 TOPP3_0 TOPP3_1 TOPP3_2 TOPP3_3 TOPN3_0 TOPN3_1 TOPN3_2 TOPN3_3 VSS taparray
.ends path
