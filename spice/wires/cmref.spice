* Estimated wire loads of the common-mode references
.subckt cmref_wires VCMO VCMI VSS

* VCMO runs to both OTAs, VCMI to every sampler and feedback block
C1 VCMO VSS 20f
C2 VCMI VSS 60f
.ends cmref_wires
