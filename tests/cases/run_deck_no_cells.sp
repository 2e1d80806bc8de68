* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 reltol=1e-3
.temp 27
.param vdd=1.2
.param vddd=1.2
.include "/project/bench/dac_timing.spice"
.subckt path INP INN OUTP OUTN VCMI VCMO VBP VBPC VBNC VBN VBCM CK1 CK1B CK2 CK2B CMR CMRB  SE0 SE1 SE2 SE3 SD0 SD1 SD2 SD3 SDB0 SDB1 SDB2 SDB3 TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 TR9 TR10 TR11 TR12 TR13 TR14 TR15  XD XDB RE RD RDB VDDA VSS
Xota SUMN SUMP OUTP OUTN VCMO VBP VBPC VBNC VBN VBCM CK1 CK1B CK2 CK2B CMR CMRB VDDA VSS ota
