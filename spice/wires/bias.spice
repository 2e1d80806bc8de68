* Estimated wire loads of the bias cell, about 0.1 fF per um of route
.subckt bias_wires IREF VBP VBPC VBNC VBN VBCM refsrc ncasbias foldref vbpmid vbpsink topref pcasbias
+ pcbsink vbcmtop vbcmbot vbntop vbnbot VSS

* outputs, routed to both OTAs
Cvbp VBP VSS 30f
Cvbpc VBPC VSS 20f
Cvbnc VBNC VSS 20f
Cvbn VBN VSS 30f
Cvbcm VBCM VSS 20f

* reference pin
Ciref IREF VSS 10f

* internal
Crefsrc refsrc VSS 2f
Cncasbias ncasbias VSS 5f
Cfoldref foldref VSS 4f
Cvbpmid vbpmid VSS 2f
Cvbpsink vbpsink VSS 2f
Ctopref topref VSS 4f
Cpcasbias pcasbias VSS 5f
Cpcbsink pcbsink VSS 2f
Cvbcmtop vbcmtop VSS 2f
Cvbcmbot vbcmbot VSS 2f
Cvbntop vbntop VSS 2f
Cvbnbot vbnbot VSS 2f

.ends bias_wires
