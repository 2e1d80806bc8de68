* nitfir2 top level
.include path.spice

.subckt nitfir2 INP INN OUTP OUTN IREF CLK54 DACCLK RST_N TE SEL0 SEL1 SEL2 VDDA VDDD VSS
Xbias IREF VBP VBPC VBNC VBN VBCM VDDA VSS bias
Xcmref INP INN VCMO VCMI VBP VBN VDDA VSS cmref

Xlogic CLK54 RST_N TE SEL0 SEL1 SEL2 DACCLK
+ SE_A0 SE_A1 SE_A2 SE_A3 SD_A0 SD_A1 SD_A2 SD_A3 SDB_A0 SDB_A1 SDB_A2 SDB_A3 TR_A0 TR_A1 TR_A2 TR_A3 TR_A4 TR_A5 TR_A6 TR_A7 TR_A8 TR_A9 TR_A10 TR_A11 TR_A12 TR_A13 TR_A14 TR_A15 XD_A XDB_A RE_A RD_A RDB_A MX_A MXB_A
+ SE_B0 SE_B1 SE_B2 SE_B3 SD_B0 SD_B1 SD_B2 SD_B3 SDB_B0 SDB_B1 SDB_B2 SDB_B3 TR_B0 TR_B1 TR_B2 TR_B3 TR_B4 TR_B5 TR_B6 TR_B7 TR_B8 TR_B9 TR_B10 TR_B11 TR_B12 TR_B13 TR_B14 TR_B15 XD_B XDB_B RE_B RD_B RDB_B MX_B MXB_B
+ CK1 CK1B CK2 CK2B CMR CMRB VDDD VSS nitfir2_logic

* Path A samples in P1 and drives the outputs in P2, path B the other way round.
* Path B takes the CMFB clocks crossed, so that each OTA refreshes its sense capacitors (CK2)
* while it transfers and recharges its refresh capacitors (CK1) while it resets. A refresh
* capacitor that meets the outputs in reset settles through its 35 kohm switches and leaves a
* slow tail in the output short.
Xpatha INP INN AOUTP AOUTN VCMI VCMO VBP VBPC VBNC VBN VBCM CK1 CK1B CK2 CK2B CMR CMRB
+ SE_A0 SE_A1 SE_A2 SE_A3 SD_A0 SD_A1 SD_A2 SD_A3 SDB_A0 SDB_A1 SDB_A2 SDB_A3 TR_A0 TR_A1 TR_A2 TR_A3 TR_A4 TR_A5 TR_A6 TR_A7 TR_A8 TR_A9 TR_A10 TR_A11 TR_A12 TR_A13 TR_A14 TR_A15 XD_A XDB_A RE_A RD_A RDB_A VDDA VSS path
Xpathb INP INN BOUTP BOUTN VCMI VCMO VBP VBPC VBNC VBN VBCM CK2 CK2B CK1 CK1B CMR CMRB
+ SE_B0 SE_B1 SE_B2 SE_B3 SD_B0 SD_B1 SD_B2 SD_B3 SDB_B0 SDB_B1 SDB_B2 SDB_B3 TR_B0 TR_B1 TR_B2 TR_B3 TR_B4 TR_B5 TR_B6 TR_B7 TR_B8 TR_B9 TR_B10 TR_B11 TR_B12 TR_B13 TR_B14 TR_B15 XD_B XDB_B RE_B RD_B RDB_B VDDA VSS path
Xmux AOUTP AOUTN BOUTP BOUTN OUTP OUTN MX_A MXB_A MX_B MXB_B VDDA VSS mux
.ends nitfir2
