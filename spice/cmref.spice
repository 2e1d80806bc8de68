* Common-mode references taken from the DAC inputs
.subckt cmref INP INN VCMO VCMI VBP VBN VDDA VSS

* VCMO, 2 x 200 kohm across the inputs, no DC load, 0.2% differential load on the 250 ohm DAC
XRO1 INP VCMO VSS rppd w=0.5u l=393u
XRO2 INN VCMO VSS rppd w=0.5u l=393u

* VCMI = 0.55 V x 180k / (150k + 180k) = 0.3 V
XRI1 INP VCMI VSS rppd w=0.5u l=589u
XRI2 INN VCMI VSS rppd w=0.5u l=589u
XRI3 VCMI VSS VSS rppd w=0.5u l=353u

* decoupling, tau about 150 ns on VCMO and 330 ns on VCMI
XCO VCMO VSS cap_cmim w=31.5u l=31.5u
XCI VCMI VSS cap_cmim w=51.5u l=51.5u

Xwires VCMO VCMI VSS cmref_wires
.ends cmref
