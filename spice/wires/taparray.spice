* Estimated wire loads inside one tap array
.subckt taparray_wires BOTP BOTN TOPP0 TOPP1 TOPP2 TOPP3 TOPN0 TOPN1 TOPN2 TOPN3 VSS

* bottom-plate grid under 28 units, Metal5 to substrate
C1 BOTP VSS 12f
C2 BOTN VSS 12f

* top-plate straps on TopMetal1, in proportion to the units they join
C3 TOPP0 VSS 0.5f
C4 TOPP1 VSS 2f
C5 TOPP2 VSS 5f
C6 TOPP3 VSS 0.5f
C7 TOPN0 VSS 0.5f
C8 TOPN1 VSS 2f
C9 TOPN2 VSS 5f
C10 TOPN3 VSS 0.5f
.ends taparray_wires
