# Model block runs

The Python model of the filter takes one parameter set a corner. Its parameters come from short ngspice runs of the filter's own cells, made at that corner inside the run that uses them: the OTA (extracted from its layout), the feedback block, the samplers, the tap arrays, the multiplexer and the bias cell, each from the run's netlist, with the corner's models, temperature and supplies from the run's header. Nothing is cached between runs or benches.

The `model` bench is a command bench (`python3 model/bench.py`) that lists these cells and the kit inverters in its `cell`. It runs the decks under `bench/model/` one at a time through `model/blocks.py`, writes `parameters.json` in `blocks/` of its run folder, prints the figures and then the model's own. A post script gets the same header and netlist, so the multitone bench's post can make the same parameter set with `blocks.run_blocks(folder, header, netlist, corner)`. Every cell that the decks use is in the multitone deck's netlist too.

## Decks

Each deck is a plain ngspice deck with a title line. `model/blocks.py` puts the header and the netlist after the title and prints nothing of its own into the deck. The path configuration (`bench/model/path.spice`) is one path as the filter builds it: bias, OTA, feedback block, four banks each with its own sampler and tap array, and the multiplexer into 1 pF on each pin, with path B's side of the multiplexer at VCMO. In transfer, bank j delivers its tap j, so the four taps of one transfer (28 units a side) meet the summing nodes through their own switches and the other twelve transfer switches load them with their junctions. VCMI and VCMO come from ideal sources.

| Deck | Configuration | Figures |
|---|---|---|
| transfer_loop | path in transfer, loop gain by Tian's injection at the OTA outputs (as ota_loop) | ota_dc_gain, loop_crossover_hz, phase_margin_deg |
| transfer_noise | path in transfer, .noise of the pin pair, 1 kHz to 10 GHz | transfer_noise_v2 (and the same at the OTA outputs) |
| reset_noise | path in reset (summing nodes on VCMI, outputs shorted, OTA active, multiplexer open), .noise of the differential voltage across CF | reset_noise_v2 |
| reset_step | transient: 0.3 V transferred for a half period, then a reset half | reset_residue, reset_time_constant_s |
| transfer_step | transient: a full-scale transfer of 0.4 V, held for 60 ns | slew_rate_v_per_s, settling_time_s, settling_error |
| capacitance | one 4 um x 4 um cap_cmim, and the feedback factor of the path in transfer at 1 MHz | unit_capacitance_f, summing_node_capacitance_f |
| mux | one multiplexer switch at 0.55 V, and the OTA output node with the multiplexer open | mux_resistance_ohm, output_capacitance_f |
| mux_step | transient: the multiplexer opening from 0.4 V differential through its drivers into 1 pF | mux_step_v |
| poly_noise | one rppd of the cmref's sense size against an ideal resistor, and 10 kohm with 1 pF | rppd_noise_ratio, noise_integral_ratio |

The summing-node parasitic is read from the feedback factor. With a differential voltage at the OTA outputs, the summing nodes follow at CF / (CF + taps + parasitic), and CF and the taps are 24 and 28 of the measured unit, so the parasitic is everything else on the node: the OTA's input pair, the junctions of the reset and transfer switches, and the wires. The frozen reset noise is the variance of the voltage across CF over all frequencies, because the next transfer adds that voltage to its output one for one.

The transient decks drive every switch line and the CMFB clocks from the kit's inverters (inv_1, inv_4, inv_8 and inv_16, the last stage of each line as in the logic, or inv_4 where the logic uses inv_2, which is not in the filter's netlist). Only the four phases at the drivers' inputs are ideal. The phases follow the architecture's timing with the largest gap allowed at the slow corners, d = 1.2 ns, at every corner. The bottom plates are shorted 3d after a half starts and the multiplexer opens at its end, which leaves 14.92 ns of settling, and the reset switches close 2d after the start of the reset half. The AC and noise decks hold their switch lines at vddd or ground.

The noise decks use the sparse solver, because KLU gives wrong .noise results here. Every run checks three known answers before its figures are used. The kit's rppd must make 4kTR of thermal noise within 10% (it makes 1.000 times at all four corners), the ideal resistor must give 4kT at the header's temperature within 1%, and 10 kohm with 1 pF must integrate to kT/C within 5% over the decks' frequency range (0.997). The transfer analyses must also sit at a DC solution, within 1 mV at the summing nodes and at cmc.

## Constants

capacitor_sigma is 0.0025 for one unit. The kit's `capacitors_mod_mismatch.lib` draws `cap_carea_mm = agauss(1, 0.01, 1)` for each cap_cmim and scales it by `1 + (cap_carea_mm - 1) / sqrt(l w / 1 um2)`, so a 4 um x 4 um unit has a sigma of 0.01 / 4. ota_offset_sigma_v is 1.18 mV, the 200-sample figure of the note Offset tone. load_capacitance_f is the specification's 1 pF.

## Figures

Each column comes from `signoff sim signoff/nitfir2.toml model --corner CORNER --samples 0 -j 1`, with the OTA extracted from its layout and the other cells from their schematics with estimated wire loads. These are block runs, not the model's output.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| unit capacitance | 24.64 fF | 27.05 fF | 27.03 fF | 22.23 fF |
| summing-node parasitic | 584 fF | 584 fF | 545 fF | 582 fF |
| feedback factor | 0.317 | 0.326 | 0.333 | 0.307 |
| OTA DC gain | 2130 | 1132 | 2621 | 3121 |
| loop crossover | 92.8 MHz | 76.6 MHz | 219 MHz | 109 MHz |
| phase margin | 88.6 deg | 91.5 deg | 113.8 deg | 87.0 deg |
| slew rate | 168 V/us | 131 V/us | 183 V/us | 192 V/us |
| settling error after 14.92 ns | 0.021% | 0.207% | 0.106% | 0.002% |
| multiplexer resistance at 0.55 V | 27.2 ohm | 67.6 ohm | 540 ohm | 12.1 ohm |
| OTA output node | 706 fF | 771 fF | 724 fF | 666 fF |
| reset residue | -0.0013% | -0.0048% | 0.0064% | -0.0024% |
| reset time constant | 0.14 ns | 0.39 ns | 1.38 ns | 0.07 ns |
| multiplexer step, differential | 70.9 mV | 56.8 mV | 64.2 mV | 63.5 mV |
| transfer noise at the pins | 1.09e-7 V2 (330 uV) | 1.43e-7 V2 (379 uV) | 5.11e-8 V2 (226 uV) | 1.05e-7 V2 (325 uV) |
| reset noise across CF | 1.85e-8 V2 (136 uV) | 4.25e-8 V2 (206 uV) | 1.99e-7 V2 (446 uV) | 9.95e-9 V2 (100 uV) |
| CPU time of the block runs | 27 s | 24 s | 29 s | 25 s |

A model bench run takes about 30 CPU-seconds and 30 seconds of wall time a corner.

Some of these figures miss the plan's budgets in the architecture, though no row holds them yet:

- The multiplexer measures 540 ohm at 0.55 V on ss_cold, against at most 500 ohm.
- The settling error after 14.92 ns is 0.21% at ss_hot and 0.11% at ss_cold, against 0.1%. At ss_hot the pin settles with one time constant of 2.3 to 2.5 ns from 34% down to 0.07% of the step, the closed-loop pole of a 77 MHz crossover. The summing-node parasitic (22 units, most of it the input pair) makes the feedback factor 0.31 to 0.33 instead of the plan's 0.4. The whole-circuit runs have a smaller real gap (0.30 to 0.76 ns in logic_phases), so their settling time is 1.3 to 2.7 ns longer than the block runs'.
- The reset noise frozen on CF is 446 uV rms at ss_cold, against the plan's 240 uV at 125 C, and almost all of it lies above 1 MHz.
- When the multiplexer opens at 0.4 V differential, the pins step by 57 to 71 mV differential until the other path connects. Ideal sources hold path A's side in this run, which stands for the OTA outputs in closed loop.

## Planted fault

`tests/faults/reset_switch_narrow.patch` draws the two summing-node reset switches 2 um wide, as in the first circuit. With it the model bench at ss_cold reads a reset residue of 7.79% and a reset time constant of 7.0 ns (6.5 ns and 5.7% in the first circuit's whole-circuit run, with its own gap). Unpatched it reads 0.0064% and 1.38 ns.

The reset runs also show why the CMFB clocks must run in them. With the refresh capacitors left across the sense capacitors during reset (CK2 high instead of CK1), the residue at ss_cold was 0.21%, with a tail of about 5 ns after the first nanosecond.
