* Estimated wire loads of the common-mode references, about 0.1 fF per um of route
.subckt cmref_wires VCMO VCMI vcmosense vcmisense vcmobn vcmotail vcmodin vcmodfb vcmomir vcmomr vcmodm vcmonm
+ vcmop vcmoh vcmon vcmocz vcmofb vcmitail vcmix vcmidfb vcmicz vcmifb VSS

* VCMO runs to both OTAs, VCMI to every sampler and feedback block
C1 VCMO VSS 20f
C2 VCMI VSS 60f

* sense nodes, from the resistor ends to the filter caps and pair gates
Cvcmosense vcmosense VSS 5f
Cvcmisense vcmisense VSS 5f

* VCMO buffer, about 50 um a node across the pair and mirrors
Cvcmobn vcmobn VSS 3f
Cvcmotail vcmotail VSS 3f
Cvcmodin vcmodin VSS 4f
Cvcmodfb vcmodfb VSS 4f
Cvcmomir vcmomir VSS 3f
Cvcmomr vcmomr VSS 3f
Cvcmodm vcmodm VSS 2f
Cvcmonm vcmonm VSS 2f
Cvcmop vcmop VSS 8f
Cvcmoh vcmoh VSS 4f
Cvcmon vcmon VSS 4f
Cvcmocz vcmocz VSS 2f
Cvcmofb vcmofb VSS 3f

* VCMI buffer
Cvcmitail vcmitail VSS 3f
Cvcmix vcmix VSS 6f
Cvcmidfb vcmidfb VSS 4f
Cvcmicz vcmicz VSS 2f
Cvcmifb vcmifb VSS 3f
.ends cmref_wires
