* One bank's tap capacitors, 1, 7, 19 and 1 units per side (path A order)
.subckt taparray BOTP BOTN TOPP0 TOPP1 TOPP2 TOPP3 TOPN0 TOPN1 TOPN2 TOPN3 VSS

* 4 um x 4 um cap_cmim units (24.6 fF), each its own instance so that each draws its own mismatch
* top plate (PLUS) on the tap node, bottom plate (MINUS) on the driven side

* tap node 0, side P, 1 units
XCP1 TOPP0 BOTP cap_cmim w=4u l=4u

* tap node 1, side P, 7 units
XCP2 TOPP1 BOTP cap_cmim w=4u l=4u
XCP3 TOPP1 BOTP cap_cmim w=4u l=4u
XCP4 TOPP1 BOTP cap_cmim w=4u l=4u
XCP5 TOPP1 BOTP cap_cmim w=4u l=4u
XCP6 TOPP1 BOTP cap_cmim w=4u l=4u
XCP7 TOPP1 BOTP cap_cmim w=4u l=4u
XCP8 TOPP1 BOTP cap_cmim w=4u l=4u

* tap node 2, side P, 19 units
XCP9 TOPP2 BOTP cap_cmim w=4u l=4u
XCP10 TOPP2 BOTP cap_cmim w=4u l=4u
XCP11 TOPP2 BOTP cap_cmim w=4u l=4u
XCP12 TOPP2 BOTP cap_cmim w=4u l=4u
XCP13 TOPP2 BOTP cap_cmim w=4u l=4u
XCP14 TOPP2 BOTP cap_cmim w=4u l=4u
XCP15 TOPP2 BOTP cap_cmim w=4u l=4u
XCP16 TOPP2 BOTP cap_cmim w=4u l=4u
XCP17 TOPP2 BOTP cap_cmim w=4u l=4u
XCP18 TOPP2 BOTP cap_cmim w=4u l=4u
XCP19 TOPP2 BOTP cap_cmim w=4u l=4u
XCP20 TOPP2 BOTP cap_cmim w=4u l=4u
XCP21 TOPP2 BOTP cap_cmim w=4u l=4u
XCP22 TOPP2 BOTP cap_cmim w=4u l=4u
XCP23 TOPP2 BOTP cap_cmim w=4u l=4u
XCP24 TOPP2 BOTP cap_cmim w=4u l=4u
XCP25 TOPP2 BOTP cap_cmim w=4u l=4u
XCP26 TOPP2 BOTP cap_cmim w=4u l=4u
XCP27 TOPP2 BOTP cap_cmim w=4u l=4u

* tap node 3, side P, 1 units
XCP28 TOPP3 BOTP cap_cmim w=4u l=4u

* tap node 0, side N, 1 units
XCN1 TOPN0 BOTN cap_cmim w=4u l=4u

* tap node 1, side N, 7 units
XCN2 TOPN1 BOTN cap_cmim w=4u l=4u
XCN3 TOPN1 BOTN cap_cmim w=4u l=4u
XCN4 TOPN1 BOTN cap_cmim w=4u l=4u
XCN5 TOPN1 BOTN cap_cmim w=4u l=4u
XCN6 TOPN1 BOTN cap_cmim w=4u l=4u
XCN7 TOPN1 BOTN cap_cmim w=4u l=4u
XCN8 TOPN1 BOTN cap_cmim w=4u l=4u

* tap node 2, side N, 19 units
XCN9 TOPN2 BOTN cap_cmim w=4u l=4u
XCN10 TOPN2 BOTN cap_cmim w=4u l=4u
XCN11 TOPN2 BOTN cap_cmim w=4u l=4u
XCN12 TOPN2 BOTN cap_cmim w=4u l=4u
XCN13 TOPN2 BOTN cap_cmim w=4u l=4u
XCN14 TOPN2 BOTN cap_cmim w=4u l=4u
XCN15 TOPN2 BOTN cap_cmim w=4u l=4u
XCN16 TOPN2 BOTN cap_cmim w=4u l=4u
XCN17 TOPN2 BOTN cap_cmim w=4u l=4u
XCN18 TOPN2 BOTN cap_cmim w=4u l=4u
XCN19 TOPN2 BOTN cap_cmim w=4u l=4u
XCN20 TOPN2 BOTN cap_cmim w=4u l=4u
XCN21 TOPN2 BOTN cap_cmim w=4u l=4u
XCN22 TOPN2 BOTN cap_cmim w=4u l=4u
XCN23 TOPN2 BOTN cap_cmim w=4u l=4u
XCN24 TOPN2 BOTN cap_cmim w=4u l=4u
XCN25 TOPN2 BOTN cap_cmim w=4u l=4u
XCN26 TOPN2 BOTN cap_cmim w=4u l=4u
XCN27 TOPN2 BOTN cap_cmim w=4u l=4u

* tap node 3, side N, 1 units
XCN28 TOPN3 BOTN cap_cmim w=4u l=4u

Xwires BOTP BOTN TOPP0 TOPP1 TOPP2 TOPP3 TOPN0 TOPN1 TOPN2 TOPN3 VSS taparray_wires
.ends taparray
