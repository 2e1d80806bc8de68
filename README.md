# nitfir2

nitfir2 is a fully differential switched-capacitor interpolating FIR filter for the I channel of a transmit baseband on IHP SG13G2. It samples the I/Q DAC at 27 MS/s around a 0.55 V common mode and drives a new sample every 18.5 ns (54 MS/s) into 1 pF on each output, with the images of the 0 to 5.5 MHz band at least 40 dB down, so that the post-filter can be a first-order RC. It runs from 1.08 to 1.32 V and from -40 to 125 C.

Two paths share the work as a double-sampled polyphase pair. Path A computes the even outputs from E0 = [-1, 7, 19, -1]/24 and path B the odd ones from E1 = [-1, 19, 7, -1]/24, so each OTA settles in a whole half period of 27 MHz. Each path has one PMOS-input folded-cascode OTA with gain-boosted cascodes and switched-capacitor common-mode feedback, four banks of bottom-plate-sampled unit capacitors and a feedback capacitor of 24 units. A multiplexer interleaves the two paths into the load. The coefficients come from `tools/design_filter.py`, which designs the remez prototype and picks the unit counts. By design the quantised filter rejects the 22.78 MHz image by 56.1 dB and droops 0.48 dB at 5.5 MHz, and every passband figure below is measured against that quantised response (H(f)/2, with a DC gain of 1).

```
            +------------------------ path A (samples in P1, transfers in P2) ---+
 INP,INN ---+-> 4 x (sampler + taparray) --> SUMP,SUMN --> ota --+-- feedback   |     +-----+
            |                                                    +---------------+---->|     |
            +-> 4 x (sampler + taparray) --> SUMP,SUMN --> ota --+-- feedback   |     | mux |--> OUTP,OUTN
            |   path B (samples in P2, transfers in P1 of the next period)      +---->|     |    (1 pF each)
            +-> cmref --> VCMO, VCMI                                                   +-----+
 IREF ------> bias --> VBP, VBPC, VBNC, VBN, VBCM
 CLK54, RST_N, TE, SEL[2:0] --> nitfir2_logic --> phases and switch lines, DACCLK
```

## Results

Every figure below comes from transistors simulated in ngspice through `signoff`, with the OTA extracted from its drawn layout (capacitance only) and the other blocks from their schematics with estimated wire loads. The corner and mismatch figures come from the sign-off run of the final CI (`.ci/run` on a clean clone, which runs `signoff run signoff/nitfir2.toml`). Limits are the specification's, and the rows marked (own) are the project's own.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Passband deviation at 0.42 MHz | within 0.3 dB | -0.037 dB | -0.057 dB | -0.040 dB | -0.038 dB |
| Passband deviation at 2.11 MHz | within 0.3 dB | -0.037 dB | -0.057 dB | -0.042 dB | -0.038 dB |
| Passband deviation at 4.22 MHz | within 0.3 dB | -0.038 dB | -0.058 dB | -0.044 dB | -0.039 dB |
| Passband deviation at 5.48 MHz | within 0.3 dB | -0.039 dB | -0.059 dB | -0.049 dB | -0.039 dB |
| Image rejection, 4.22 MHz against 22.78 MHz | 40 dB or more | 55.5 dB | 55.3 dB | 56.9 dB | 55.9 dB |
| Function error, 128 samples against the quantised design | -30 dB or less (-40 dB at tt) | -47.3 dB | -43.5 dB | -45.7 dB | -47.1 dB |
| THD at 2.11 MHz, 0.8 Vpp differential | -50 dB or less | -81.0 dB | -80.4 dB | -67.0 dB | -79.4 dB |
| Output common mode 1 us after power-up | 20 mV or less | 5.2 mV | 3.5 mV | 0.6 mV | 10.1 mV |
| OTA differential phase margin, worst configuration | 60 deg or more | 69.7 deg | 75.3 deg | 65.8 deg | 63.3 deg |
| OTA common-mode phase margin, worst configuration | 45 deg or more | 81.8 deg | 83.5 deg | 90.3 deg | 80.0 deg |
| VCMO buffer phase margin (own) | 60 deg or more | 70.5 deg | 72.8 deg | 91.2 deg | 67.4 deg |
| VCMI buffer phase margin (own) | 60 deg or more | 78.3 deg | 75.5 deg | 85.6 deg | 79.9 deg |
| VCMO error in reset at 150 uA (own) | 5 mV or less | 0.84 mV | 0.53 mV | 0.47 mV | 1.06 mV |
| Reset residue (own) | 0.02% or less | 0.0102% | 0.0049% | 0.0158% | 0.0046% |
| Output common-mode drift over the record (own) | 5 mV or less | 0.52 mV | 1.58 mV | 2.18 mV | 1.31 mV |
| Shortest phase gap, full logic view (own) | 0.25 ns or more | 0.497 ns | 0.756 ns | 0.682 ns | 0.301 ns |
| CLK54 to path B top plate, full logic view (own) | 2 ns or less | 0.366 ns | 0.544 ns | 0.560 ns | 0.255 ns |
| Supply power at 1.2 V and 27 C | 6 mW or less | 3.73 mW | | | |
| Tap read in test mode, worst of eight | within 1.5% of the largest tap | 0.45% | | | |

Every row in the table is met. In the eight fixed-seed mismatch samples at tt the image rejection is 54.9 to 56.8 dB (limit 40 dB), and the 27 MHz tone that the two paths' offsets make is -40.2 to -54.9 dB against full scale (limit -40 dB, own). That tone is close to its limit because nothing cancels the OTA offset, and an estimate from the OTA's device mismatch puts it at -35.7 dB at 3 sigma (the note Offset tone). The same offsets give the mismatch samples function errors of -29.7 to -40.1 dB. The logic bench in Icarus reports no failure and no unknown output at RTL and on the synthesised gates. signoff notes that two operating points converged only by ngspice's transient fallback, startup at ff_cold and logic_phases at ss_cold. Both decks hold RST_N low at the start, which clears every register, the startup deck starts from zero supplies, and both figures are taken many clock periods later.

The OTA is also signed off alone (`signoff run signoff/ota.toml`, in the same CI run): DRC with no error, LVS matched, and the differential phase margin on the extracted netlist the same as above at all four corners. Its layout is 63.6 by 109.4 um (6958 um2), shown in `doc/ota_layout.png`.

The crossings of the corners (fast and hot at 1.08 V, passives against transistors, and the DAC updating 3 and 5 ns after DACCLK) are run by `make crossings` outside CI. Every row is met there too, and the note Crossings has the figures.

A whole-circuit run takes about 19 CPU-minutes at tt, and the final CI took 48.4 minutes on 8 cores, within the 60 budgeted. The note Simulation cost has the details. The model bench runs its block decks at each corner (the note Model block runs), but the Python model that turns them into the noise estimate is not in yet, so the noise row and the model's agreement are not measured. The logic's flow rows have no bench yet. The notes in `doc/failures/` explain each design failure, and the Design review keeps the reviews of the plan and of the circuit.

## Tools

The project needs these tools, which the machine image provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` | every bench |
| Yosys with read_slang, Icarus Verilog | the logic's SPICE view and its bench |
| OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` | the logic's flow, routed and timed at the slow and fast corners |
| KLayout with the kit's PCells, Magic and Netgen | the OTA's layout, its extraction, DRC and LVS |
| Python 3 with numpy, scipy, gdstk, matplotlib and pytest | filter design, stimuli, layout, the model, measurements, the datasheet's plots and tests (installed from `requirements.txt`) |

## Set-up

Two commands do everything on a fresh machine:

- `make` builds the logic and the stimuli and runs the multitone bench at the typical corner, printing its figures.
- `make test` is what CI runs (through `.ci/run`, which also installs the Python packages): the project's own tests and `signoff run` on both configurations in `signoff/`, all side by side.

Other targets run one bench at tt (`make thd`, `make taps`, `make ota_loop`, `make startup`), run the logic's flow (`make flow`), draw and extract the OTA (`make layout`, `make layout-picture`), run the crossings (`make crossings`), estimate the offset tone (`make offset-estimate`), print the Python model's figures for the block runs at tt (`make model-figures`), run its long records (`make model-records`, the note Model records) and draw the datasheet's plots from the last sign-off run (`make datasheet-plots`).

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf cell a file, the hierarchy (`path.spice`, `nitfir2.spice`), and estimated wire loads in `spice/wires/` |
| `rtl/` | the logic in SystemVerilog, its Icarus bench and the build of its SPICE view |
| `bench/` | the ngspice decks, with the model's block decks in `bench/model/` |
| `measure/` | stimuli and spectrum measurements |
| `model/` | the Python model of the two paths, its noise estimate, its long records, and the block runs and bench that give its parameters |
| `flow/` | the logic's OpenROAD flow: configuration, constraints and the script that runs and times it |
| `layout/` | the OTA's layout script, its extraction set-up and the finger merge |
| `crossings/` | the crossing configuration, outside CI |
| `tools/` | filter design (with the coefficient file it writes), gm/ID sweeps, the logic netlister, the datasheet's plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, design notes and failure notes |
| `tests/` | unit tests, their cases and the planted faults |

## Open items

`signoff/pending` lists every row that is not met yet, and every part that is not built yet, each with its reason. CI prints it at the end of every run.
