* Estimated wire loads of one sampler bank
.subckt sampler_wires BOTP BOTN TOPP0 TOPP1 TOPP2 TOPP3 TOPN0 TOPN1 TOPN2 TOPN3 VSS

* bottom plates, about 60 um of Metal2 along the bank
C1 BOTP VSS 8f
C2 BOTN VSS 8f

* top-plate nodes, short Metal3 stubs to the switches
C3 TOPP0 VSS 1f
C4 TOPP1 VSS 1.5f
C5 TOPP2 VSS 2f
C6 TOPP3 VSS 1f
C7 TOPN0 VSS 1f
C8 TOPN1 VSS 1.5f
C9 TOPN2 VSS 2f
C10 TOPN3 VSS 1f
.ends sampler_wires
