* Common-mode references taken from the DAC inputs, each driven by a unity-gain buffer
.subckt cmref INP INN VCMO VCMI VBP VBN VDDA VSS

* Sizes come from the gm/ID tables under build/gmid (tools/gmid/tables.py), read at ss_cold
* unless noted. VBP devices are whole units of the bias cell's 10 um / 0.5 um PMOS (10 uA),
* VBN devices of its 8 um / 1 um NMOS (10 uA). Both buffers are two-stage Miller amplifiers
* whose output stage is an NMOS sink, so that VCMO can sink the OTAs' common-mode current
* while RST_N is low.

* VCMO sense, 2 x 200 kohm across the inputs, 0.2% differential load on the 250 ohm DAC
XRO1 INP vcmosense VSS rppd w=0.5u l=393u
XRO2 INN vcmosense VSS rppd w=0.5u l=393u
* filter, 100 kohm and 0.5 pF (50 ns) against the input pair's kick-back
XCOS vcmosense VSS cap_cmim w=18u l=18u

* VCMI sense, 0.55 V x 180k / (150k + 180k) = 0.3 V
XRI1 INP vcmisense VSS rppd w=0.5u l=589u
XRI2 INN vcmisense VSS rppd w=0.5u l=589u
XRI3 vcmisense VSS VSS rppd w=0.5u l=353u
* filter, 82 kohm and 0.5 pF (41 ns)
XCIS vcmisense VSS cap_cmim w=18u l=18u

* VCMO buffer
* NMOS pair at the 0.55 V input. Its diode loads mirror into the stage-1 node vcmox, one
* through an NMOS diode, so that vcmox sits at the gate voltage of an NMOS device of the
* same current density as the output device, and no drain of a matched pair sees a
* different voltage from its partner.
* tail, 1 VBN unit (10 uA), 0.21 V across it at ss_cold
XOtail vcmotail VBN VSS VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* pair, gm/ID 25 at 5 uA, whose VGS of 0.34 V leaves the tail 0.21 V; 16 um2 for matching
XOin vcmodin vcmosense vcmotail VSS sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XOfb vcmodfb vcmofb vcmotail VSS sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
* PMOS diodes and mirrors, gm/ID 12 at 5 uA, long L for matching and output resistance
XOpdin vcmodin vcmodin VDDA VDDA sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XOpmin vcmomir vcmodin VDDA VDDA sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XOpdfb vcmodfb vcmodfb VDDA VDDA sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XOpmfb vcmox vcmodfb VDDA VDDA sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* NMOS diode and mirror, 2.5 uA/um (gm/ID 19), the density of the output device
XOndio vcmomir vcmomir VSS VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XOnmir vcmox vcmomir VSS VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* output sink, 2.5 uA/um at 60 uA like the NMOS diode; the 100 uA more that it sinks in reset
* at ff_cold moves its gate only about 55 mV
XOout VCMO vcmox VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* output source, 6 VBP units (70 uA at the output's drain voltage)
XOsrc VCMO VBP VDDA VDDA sg13_lv_pmos w=60u l=0.5u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u
* Miller capacitor, 3.3 pF, for 68 degrees or more with both OTAs' outputs on VCMO in reset
XOcc vcmocz VCMO cap_cmim w=46u l=46u
* nulling resistor, about 6 kohm against 1/gm = 1 kohm of the output device, puts the
* Miller zero in the left half plane near the pole of the reset load
XOrz vcmox vcmocz VSS rppd w=0.5u l=12u
* loop-break point: the cmref_loop bench injects its test voltage as a current across this
* resistor and holds a replica of the same size; with the gate's 0.1 pF it is a pole near 1 GHz
XOrfb VCMO vcmofb VSS rppd w=0.5u l=4u
* decoupling
XOdec VCMO VSS cap_cmim w=31.5u l=31.5u

* VCMI buffer
* PMOS pair at the 0.3 V input with an NMOS mirror, whose diode sits at the gate voltage
* of the output device, which has the same current density.
* tail, 1 VBP unit (10 uA), 0.3 V across it at ss_cold
XItail vcmitail VBP VDDA VDDA sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* pair, gm/ID 22 at 5 uA (VSG 0.48 V); bulk on the tail
XIin vcmix vcmisense vcmitail vcmitail sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XIfb vcmidfb vcmifb vcmitail vcmitail sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* NMOS diode and mirror, 2.5 uA/um (gm/ID 19), the density of the output device
XIndio vcmidfb vcmidfb VSS VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XInmir vcmix vcmidfb VSS VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* output sink, 2.5 uA/um at 50 uA like the NMOS diode
XIout VCMI vcmix VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* output source, 5 VBP units (60 uA at the output's drain voltage)
XIsrc VCMI VBP VDDA VDDA sg13_lv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
* Miller capacitor, 2.5 pF, for 74 degrees or more with all eight banks and four summing
* nodes on VCMI in reset (about 14 pF)
XIcc vcmicz VCMI cap_cmim w=40u l=40u
* nulling resistor, about 6 kohm, as on VCMO
XIrz vcmix vcmicz VSS rppd w=0.5u l=12u
* loop-break point, as on VCMO
XIrfb VCMI vcmifb VSS rppd w=0.5u l=4u
* decoupling
XIdec VCMI VSS cap_cmim w=31.5u l=31.5u

Xwires VCMO VCMI vcmosense vcmisense vcmotail vcmodin vcmodfb vcmomir vcmox vcmocz vcmofb
+ vcmitail vcmix vcmidfb vcmicz vcmifb VSS cmref_wires
.ends cmref
