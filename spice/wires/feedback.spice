* Estimated wire loads of the feedback block
.subckt feedback_wires SUMP SUMN OUTP OUTN VSS

* summing nodes, kept short and shielded
C1 SUMP VSS 5f
C2 SUMN VSS 5f

* OTA outputs across the CF array
C3 OUTP VSS 15f
C4 OUTN VSS 15f
.ends feedback_wires
