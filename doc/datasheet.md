# nitfir2 datasheet

nitfir2 interpolates the I channel of a transmit baseband by two. It samples the held output of the I/Q DAC at 27 MS/s and drives a new held sample every 18.5 ns (54 MS/s) into 1 pF on each output. The images of the 0 to 5.5 MHz band are pushed at least 40 dB down, so the post-filter can be a first-order RC. It is built on IHP SG13G2 from sg13_lv MOS, cap_cmim and rppd, and runs from 1.08 to 1.32 V and from -40 to 125 C.

## How it works

The filter is an 8-tap linear-phase FIR, h = [-1, -1, 7, 19, 19, 7, -1, -1]/24, split into its two polyphase branches. Path A computes the even output samples from E0 = [-1, 7, 19, -1]/24 and path B the odd ones from E1 = [-1, 19, 7, -1]/24. Each path runs at the input rate, so its OTA has a whole half period of 27 MHz (18.5 ns) to settle instead of a half period of 54 MHz. Because h sums to 2, the response of the interpolator is H(f)/2, with a DC gain of exactly 1. This quantised response rejects the 22.78 MHz image of a 4.22 MHz tone by 56.1 dB and droops 0.48 dB at 5.5 MHz, and every passband figure below is measured against it.

Each path holds one PMOS-input folded-cascode OTA with gain-boosted cascodes and switched-capacitor common-mode feedback, a feedback capacitor CF of 24 units, and four banks of unit capacitors. A unit is a 4 um by 4 um cap_cmim of about 24.6 fF. Bank j samples the input in the DAC period m with m mod 4 = j, on the bottom plates and with its top plates at VCMI (0.3 V). Its taps of 1, 7, 19 and 1 units (path A's order) are then delivered one a period into CF, so that in every transfer half each bank gives exactly one tap. A negative tap is crossed to the opposite summing node. Because the P and N bottom plates are shorted during transfer, a tap of C delivers C(xp - xn)/2 to each side, and the input common mode never reaches the summing nodes.

Path A samples in P1 and transfers in P2, and path B samples in P2 and transfers in P1 of the next period. While a path samples, its summing nodes are held at VCMI and its outputs are shorted, so CF is reset with the OTA still active. A CMOS multiplexer connects OUTP and OUTN to path A in P2 and to path B in P1. Its switches sit outside the loops and are sized for 500 ohm at ss_cold.

The logic divides CLK54 by two and makes the non-overlapping phases from a delay line of kit delay cells. Top plates open on the early phase and bottom plates on the delayed one, so the sampling instant is set by the top-plate switches. The logic gives the DAC its update clock on DACCLK, and path B's top plates open within 2 ns of the CLK54 edge that starts P1, before the DAC moves.

In test mode (TE high) only the transfer switches of the tap selected on SEL[2:0] are enabled. A differential DC step of each sign then reads that tap as a DC gain. Even SEL reads tap SEL/2 of path A, and odd SEL reads tap (SEL - 1)/2 of path B.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | DAC samples, 0.55 V common mode, 0.4 V peak differential at full scale |
| OUTP, OUTN | output | held samples at 54 MS/s, 0.55 V common mode, 1 pF load each |
| IREF | input | 10 uA sunk into the IP |
| CLK54 | input | 54 MHz clock |
| DACCLK | output | 27 MHz update clock of the DAC, rising with P1 |
| RST_N | input | reset of the logic, active low, synchronised inside by two flops |
| TE, SEL[2:0] | input | test enable and tap select |
| VDDA, VDDD | supply | analog and logic supplies |
| VSS | supply | common ground |

## Operating conditions

| Condition | Value |
|---|---|
| VDDA, VDDD | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Input common mode | 0.55 V |
| Full scale | 0.4 V peak differential, at input and output |
| CLK54 | 54 MHz |
| DAC update | 3 to 5 ns after the rising edge of DACCLK |
| Load | 1 pF on each output |
| DAC source | 250 ohm and 0.5 pF on each input |

Every result in this datasheet is for this source. A higher source resistance slows path A's sampling of each DAC update, and a source of 2 kohm on each input fails the function-error row at ss_cold.

The four sign-off corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), with the passives at their worst case on the slow corners and their best case on the fast one.

## Results at the corners

Every figure in this table comes from the sign-off run of the final CI (`.ci/run` on a clean clone, which runs `signoff run signoff/nitfir2.toml`). The whole-circuit figures are from transistors, with the OTA extracted from its drawn layout (capacitance only) and the other blocks from their schematics with estimated wire loads. The model's figures come from the Python model with its parameters from block runs made at the same corner in the same run. Limits are the specification's, and rows marked (own) are the project's own.

| Row | Source | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Passband deviation at 0.42 MHz | transistors | within 0.3 dB | -0.038 dB | -0.059 dB | -0.042 dB | -0.038 dB |
| Passband deviation at 2.11 MHz | transistors | within 0.3 dB | -0.038 dB | -0.059 dB | -0.044 dB | -0.038 dB |
| Passband deviation at 4.22 MHz | transistors | within 0.3 dB | -0.039 dB | -0.060 dB | -0.046 dB | -0.039 dB |
| Passband deviation at 5.48 MHz | transistors | within 0.3 dB | -0.039 dB | -0.061 dB | -0.051 dB | -0.040 dB |
| Image rejection, 4.22 MHz against 22.78 MHz | transistors | 40 dB or more | 55.5 dB | 55.4 dB | 56.2 dB | 55.9 dB |
| Function error against the quantised design | transistors | -30 dB or less (-40 dB at tt) | -47.1 dB | -43.2 dB | -45.4 dB | -47.1 dB |
| THD at 2.11 MHz, 0.8 Vpp differential | transistors | -50 dB or less | -80.3 dB | -80.4 dB | -67.5 dB | -79.9 dB |
| Integrated output noise, 0 to 5.5 MHz | model estimate | 250 uVrms or less | 170.9 uV | 204.7 uV | 231.0 uV | 162.3 uV |
| Model image rejection minus the transistors' | model and transistors | 3 dB or less | 0.58 dB | 0.71 dB | 0.08 dB | 0.20 dB |
| Supply power at 1.2 V and 27 C | transistors | 6 mW or less | 3.73 mW | | | |
| Tap read in test mode, worst of eight | transistors | within 1.5% of the largest tap | 0.46% | | | |
| OTA differential phase margin, worst configuration | extracted OTA | 60 deg or more | 69.7 deg | 75.3 deg | 65.8 deg | 63.3 deg |
| OTA common-mode phase margin, worst configuration | extracted OTA | 45 deg or more | 81.8 deg | 83.5 deg | 90.3 deg | 80.0 deg |
| Output common mode 1 us after power-up | transistors | 20 mV or less | 5.2 mV | 3.5 mV | 0.7 mV | 10.1 mV |
| VCMO buffer phase margin (own) | transistors | 60 deg or more | 70.5 deg | 72.8 deg | 91.2 deg | 67.4 deg |
| VCMI buffer phase margin (own) | transistors | 60 deg or more | 78.3 deg | 75.5 deg | 85.6 deg | 79.9 deg |
| VCMO error in reset at 150 uA (own) | transistors | 5 mV or less | 0.84 mV | 0.53 mV | 0.47 mV | 1.06 mV |
| Reset residue in the whole circuit (own) | transistors | 0.02% or less | 0.0095% | 0.0123% | 0.0130% | 0.0036% |
| Output common-mode drift over the record (own) | transistors | 5 mV or less | 0.52 mV | 1.57 mV | 2.22 mV | 1.31 mV |
| Shortest phase gap, full logic view (own) | transistors | 0.25 ns or more | 0.678 ns | 1.041 ns | 0.942 ns | 0.423 ns |
| CLK54 to path B top plate, full logic view (own) | transistors | 2 ns or less | 0.366 ns | 0.544 ns | 0.560 ns | 0.255 ns |
| Model passband, largest deviation (own) | model | within 0.3 dB | 0.014 dB | 0.028 dB | 0.010 dB | 0.009 dB |
| Model image rejection (own) | model | 40 dB or more | 56.1 dB | 56.1 dB | 56.1 dB | 56.1 dB |
| Model function error (own) | model | -30 dB or less | -56.2 dB | -50.0 dB | -59.1 dB | -59.4 dB |
| Path DC gain of the block run (own) | transistors, block run | within 0.3 dB | -0.017 dB | -0.029 dB | -0.011 dB | -0.015 dB |
| Reset residue of the block run (own) | transistors, block run | 0.02% or less | 0.0013% | 0.0048% | 0.0064% | 0.0024% |

The stretch rows are met as well: image rejection is above 50 dB and THD below -60 dB at every corner. The THD at ss_cold is the worst, and its spectrum is shown below. The power row is the thd run's supply power at tt.

## Mismatch

The sign-off run also simulates the whole circuit in eight fixed-seed mismatch samples at tt, with the kit's mismatch models on every transistor and every unit capacitor.

| Figure | Limit | Range over the eight samples |
|---|---|---|
| Image rejection | 40 dB or more | 54.7 to 55.9 dB |
| 27 MHz offset tone against 0.4 V (own) | -40 dB or less | -57.9 to -39.0 dB, missed in sample 6 |
| Function error | no row | -41.7 to -29.7 dB |

The two paths have their own OTA, and the difference of the two offsets makes a tone at half the output rate (27 MHz). Nothing cancels the OTA offset yet, so this tone misses the project's own -40 dB limit in sample 6 (-39.0 dB). The model puts it at -34.0 dB at 3 sigma over 1000 draws (the note Model records, parameters from the block runs at tt), and the note Offset tone has the transistor-level estimate of -35.7 dB. The row and the offset cancellation that it needs stand in the pending list. The same offsets give the samples their function errors, whose DC part a transmit I channel sees as carrier leakage.

## Crossings

Outside CI, `make crossings` runs each block's shortest bench at the pairings of process, supply, temperature and passives that the four corners do not cover (fast and hot at 1.08 V, passives against transistors), and the multitone bench with the DAC updating 3 and 5 ns after DACCLK at ss_cold and ss_hot. Every row is met there. The note Crossings has the tables.

## Model

The Python model (`model/`, the note Model of the two paths) follows the circuit transfer by transfer, with the charge of each bank's taps, the OTA's finite gain, two-pole settling with slewing, the multiplexer into the load, the residue of the CF reset, every unit capacitor's mismatch and the OTAs' offsets. Its parameters come from short block runs of the filter's own cells (`bench/model/`, the note Model block runs), which the model bench runs at each corner in the sign-off run, and which the multitone bench's post runs again at its own corner for the agreement row.

| Block-run figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| OTA DC gain | 2130 | 1132 | 2621 | 3121 |
| Loop crossover in transfer | 92.8 MHz | 76.6 MHz | 219 MHz | 109 MHz |
| Feedback factor | 0.317 | 0.326 | 0.333 | 0.307 |
| Settling error after 14.92 ns | 0.021% | 0.207% | 0.106% | 0.002% |
| Reset time constant | 0.14 ns | 0.39 ns | 1.38 ns | 0.07 ns |
| Multiplexer switch at 0.55 V | 27 ohm | 68 ohm | 540 ohm | 12 ohm |

The noise is an estimate from .noise plus kT/C, since ngspice has no periodic noise analysis. The model adds the taps' kT/C at sampling to two .noise runs, one of the transfer configuration at the output pins and one of the voltage across CF at the end of reset, and keeps 5.5/27 of each sampled power in band.

| Noise in band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Taps' kT/C at sampling | 57.7 uV | 63.4 uV | 48.6 uV | 53.6 uV |
| Transfer, every device | 148.7 uV | 170.9 uV | 102.0 uV | 146.5 uV |
| Frozen on CF at the end of reset | 61.4 uV | 93.1 uV | 201.5 uV | 45.0 uV |
| Total | 170.9 uV | 204.7 uV | 231.0 uV | 162.3 uV |

At ss_cold the noise frozen on CF dominates. As the design review's finding 7 describes, the OTA stays active while its outputs are shorted, so its own noise reaches CF amplified by about gm times the output short's resistance, and the output short is weakest at ss_cold. The total is within 19 uV of the 250 uV limit there.

The model's image rejection is 56.1 dB at every corner, because its two paths are the same cells with nominal capacitors and so differ in nothing. The transistors read 55.4 to 56.2 dB, 0.08 to 0.71 dB away. Their two paths are not exactly alike, since path B's switches take other gates and wires than path A's, and we have not separated that difference further. The model also reads 0.02 to 0.04 dB less droop than the transistors.

Records too long for CI come from the model with the block-run parameters of tt (`make model-records`, the note Model records): a 4096-sample spectrum with a spur-free range of 75 dB in a mismatch draw, THD against level, and 1000 mismatch draws with image rejection of 54.6 dB at worst.

## Logic

The logic is checked in three ways. The self-checking bench runs in Icarus at RTL and on the synthesised gates against its reference model, sweeps the release of RST_N across one CLK54 period and fails on any output still unknown after reset. The logic phases bench simulates the whole logic at transistor level at every corner (the gap and CLK54 to path B rows above). The kit's stock OpenROAD flow routes the logic and times it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate (the note Logic flow).

| Row | Limit | Figure |
|---|---|---|
| Logic bench failures, RTL and gates | 0 | 0 |
| Outputs unknown after reset | 0 | 0 |
| Routing violations after detailed routing | 0 | 0 |
| Worst setup and data-check slack, slow and fast | 0 ns or more | 0.028 ns (fast) |
| Worst hold slack, slow and fast | 0 ns or more | 0.125 ns (fast) |

The gaps between the halves are data checks of 0.25 ns between every switch line that turns off and every line of the next half that turns on, and the worst of them sets the setup slack. At the fast corner the drivers of the delayed phase take about 0.2 ns longer than those of the early phase, so the delay line has a second delay cell in its second step (the note Phase gap at the fast corner). CLK54 reaches path B's top-plate switch gates in 1.17 ns at the slow corner with the derate, within the 2 ns that keeps path B's sample ahead of the DAC update.

## Plots

The plots are made by `make datasheet-plots` (`tools/datasheet_plots.py`) from the run folders of a sign-off run, the whole-circuit runs for the transistors and the model bench's block runs for the model. Those committed here come from the run folders of the final CI's sign-off run.

![Frequency response](datasheet/response.png)

The frequency response of the transistors at every corner, read from the multitone record at its four tones and at their images, against H(f)/2 and against the model's own response with the parameters of each corner. The lower panel shows the passband against H(f)/2.

![Output spectrum at tt](datasheet/spectrum_tt.png)

The output spectrum of the multitone record at tt (128 samples), with the 4.22 MHz tone and its image at 22.78 MHz marked. The other tones near 21.5 to 26.6 MHz are the images of the other three tones.

![THD at ss_cold](datasheet/thd_ss_cold.png)

The THD record at ss_cold, the worst corner, with 2.11 MHz at 0.8 Vpp differential. The third harmonic sets the THD (-67.5 dB). The image of the tone at 24.89 MHz is not a harmonic.

![Tap reads](datasheet/taps.png)

Each tap read in test mode at tt, as the error against its quantised design value in percent of the largest tap.

![Multiplexer switching at ss_cold](datasheet/switching_ss_cold.png)

The output around a sampling instant of path A at ss_cold, in the middle of the multitone record, with both path outputs. The benches read the output at the instant (0 ns). About 2 ns later path A's multiplexer switch opens, and the differential output steps by a few millivolts and the common mode by up to 60 mV, until path B connects and the output settles to the next sample (finding C7 of the design review). Over the whole record at ss_cold this step is 3.3 mV differential in the median and 5.5 mV at most. The model carries the step as mux_step_v from its block run, which holds the path side with ideal sources and reads 57 to 71 mV, so the model overstates it.

![OTA layout](ota_layout.png)

The drawn OTA with its common-mode feedback, 63.6 by 109.4 um (`make layout-picture`).
