* Common-mode references taken from the DAC inputs, each driven by a unity-gain buffer
.subckt cmref INP INN VCMO VCMI VBP VBN VDDA VSS

* Sizes come from the gm/ID tables under build/gmid (tools/gmid/tables.py), read at ss_cold
* unless noted. VBP devices are whole units of the bias cell's 10 um / 0.5 um PMOS (10 uA),
* NMOS bias devices copies of its 8 um / 1 um VBN unit (10 uA). Both buffers are two-stage
* Miller amplifiers. The VCMI buffer's output stage is an NMOS sink against a fixed source.
* The VCMO buffer's is class AB, because while RST_N is low the OTAs push up to 101 uA into
* VCMO or draw up to 85 uA from it, and it holds VCMO within 5 mV of its sense while it
* sinks or sources up to 150 uA.
*
* The VCMO buffer makes its NMOS bias from a VBP unit through its own diode, so that it runs
* as soon as VBP does, which comes up before VBN during power-up. VBN is not used here.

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
* Stage 1 is a current-mirror OTA whose output vcmop drives the PMOS output device, and a
* mirror loop makes the NMOS output current from the PMOS one. vcmop stays at 0.49 V or more,
* which leaves room for a cascode on the NMOS mirror that pulls it down. The cascode gives a
* loop gain of 70 dB or more, so VCMO moves less than 1 mV between idle and 150 uA.

* NMOS bias, one VBP unit into a copy of one VBN unit (11 to 12 uA)
XObsrc vcmobn VBP VDDA VDDA sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XObdio vcmobn vcmobn VSS VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* tail, 1 unit, 0.21 V across it
XOtail vcmotail vcmobn VSS VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* pair, gm/ID 30 at 5 uA, whose VGS of 0.34 V leaves the tail 0.21 V; 16 um2 for matching
XOin vcmodin vcmosense vcmotail VSS sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XOfb vcmodfb vcmofb vcmotail VSS sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
* PMOS diodes and mirrors, gm/ID 16 at 5 uA. L = 2 um and the low density keep XOpmfb
* saturated and the offset small where its drain sits up to 0.15 V above its diode's (ff,
* 125 C, 1.08 V); 32 um2 for matching.
XOpdin vcmodin vcmodin VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XOpmin vcmomir vcmodin VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XOpdfb vcmodfb vcmodfb VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XOpmfb vcmop vcmodfb VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* NMOS cascode mirror, biased by its own current through XOrc (20 kohm, 0.1 to 0.14 V). Each
* mirror device's drain sits at that drop plus the VGS of the mirror device less that of the
* cascode, 0.2 to 0.32 V over the corners, and the two drains are equal.
XOrc vcmomir vcmomr VSS rppd w=0.5u l=39u
* cascodes, gm/ID 20; L = 1 um against the difference of their drain voltages (up to 0.45 V)
XOncd vcmomr vcmomir vcmodm VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XOnco vcmop vcmomir vcmonm VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* mirror devices, gm/ID 5 to 9. The long L raises their VGS above the cascode's, so that
* mirror device and cascode both fit under one VGS at ff and 125 C (0.47 V); 8 um2 for matching.
XOndio vcmodm vcmomr VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XOnmir vcmonm vcmomr VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output source, 150 uA at VSG 0.59 V and 0.53 V across it at ss_cold, gm/ID 13 to 18 at
* 150 uA, where it drives the reset load alone. L = 0.13 um gives that gm on a fifth of the
* gate area of a 0.5 um device; with 0.5 um devices the loop gain with no load came within
* 7.5 dB of 0 dB near 80 MHz.
XOsrc VCMO vcmop VDDA VDDA sg13_lv_pmos w=50u l=0.13u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
* Class-AB loop. XOrep copies 3/5 of the source current, XOsnk takes 2 units away from it,
* and what is left, mirrored by 10 through XOpdh, XOpmh and XOndg, is the sink current. The
* sink current therefore falls as the source current rises, and the two meet at 41 to 68 uA
* with no load. Sourcing 150 uA the sink is off; sinking 150 uA the source keeps 16 to 38 uA,
* which keeps this loop's gain up. The largest sink current is about 250 uA at ss_cold.
XOrep vcmoh vcmop VDDA VDDA sg13_lv_pmos w=30u l=0.13u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u
XOsnk vcmoh vcmobn VSS VSS sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
* 2.5 to 5 uA idle, 13 to 15 uA sinking 150 uA; small, for little capacitance on vcmoh and
* vcmon
XOpdh vcmoh vcmoh VDDA VDDA sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XOpmh vcmon vcmoh VDDA VDDA sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* diode, a tenth of the sink
XOndg vcmon vcmon VSS VSS sg13_lv_nmos w=1.6u l=0.5u ad=0.544p as=0.544p pd=3.88u ps=3.88u
* output sink, 166 to 188 uA at VGS 0.51 V or less when the buffer sinks 150 uA, gm/ID 7.5
* to 11.5
XOout VCMO vcmon VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* Miller capacitor, 4.7 pF, for 60 degrees or more while the buffer sources 150 uA in reset
* at ff_cold, where the source device alone drives the 48 pF of the reset load
XOcc vcmocz VCMO cap_cmim w=55u l=55u
* nulling resistor, about 3 kohm against 0.2 to 0.5 kohm of the output stage, puts the Miller
* zero near 12 MHz; a larger one raises the flat loop gain above the unity-gain frequency
* (about gm Rz of the pair) and lowers the gain margin
XOrz vcmop vcmocz VSS rppd w=0.5u l=6u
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

Xwires VCMO VCMI vcmosense vcmisense vcmobn vcmotail vcmodin vcmodfb vcmomir vcmomr vcmodm vcmonm
+ vcmop vcmoh vcmon vcmocz vcmofb vcmitail vcmix vcmidfb vcmicz vcmifb VSS cmref_wires
.ends cmref
