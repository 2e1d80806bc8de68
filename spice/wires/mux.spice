* Estimated wire loads of the multiplexer
.subckt mux_wires AOUTP AOUTN BOUTP BOUTN OUTP OUTN VSS

* wide straps from each OTA
C1 AOUTP VSS 10f
C2 AOUTN VSS 10f
C3 BOUTP VSS 10f
C4 BOUTN VSS 10f

* output pins, routed to the pads' side
C5 OUTP VSS 30f
C6 OUTN VSS 30f
.ends mux_wires
