* Output multiplexer, path A in P2 and path B in P1
.subckt mux AOUTP AOUTN BOUTP BOUTN OUTP OUTN MXA MXAB MXB MXBB VDDA VSS

* 500 ohm at 0.55 V on ss_cold, 13 times the 10/20 um gate that measures 6.5 kohm there
XAPN AOUTP MXA OUTP VSS sg13_lv_nmos w=130u l=0.13u ng=26 ad=22p as=24p pd=135u ps=145u
XAPP AOUTP MXAB OUTP VDDA sg13_lv_pmos w=260u l=0.13u ng=52 ad=44p as=46p pd=265u ps=275u
XANN AOUTN MXA OUTN VSS sg13_lv_nmos w=130u l=0.13u ng=26 ad=22p as=24p pd=135u ps=145u
XANP AOUTN MXAB OUTN VDDA sg13_lv_pmos w=260u l=0.13u ng=52 ad=44p as=46p pd=265u ps=275u
XBPN BOUTP MXB OUTP VSS sg13_lv_nmos w=130u l=0.13u ng=26 ad=22p as=24p pd=135u ps=145u
XBPP BOUTP MXBB OUTP VDDA sg13_lv_pmos w=260u l=0.13u ng=52 ad=44p as=46p pd=265u ps=275u
XBNN BOUTN MXB OUTN VSS sg13_lv_nmos w=130u l=0.13u ng=26 ad=22p as=24p pd=135u ps=145u
XBNP BOUTN MXBB OUTN VDDA sg13_lv_pmos w=260u l=0.13u ng=52 ad=44p as=46p pd=265u ps=275u

Xwires AOUTP AOUTN BOUTP BOUTN OUTP OUTN VSS mux_wires
.ends mux
