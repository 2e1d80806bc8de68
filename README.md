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

The figures below come from the sign-off run of the final CI (`.ci/run` on a clean clone, which runs `signoff run` on both configurations in `signoff/`). The whole-circuit figures come from transistors simulated in ngspice, with the OTA extracted from its drawn layout (capacitance only) and the other blocks from their schematics with estimated wire loads. The model's figures come from the Python model with its parameters from block runs made at the same corner in the same run, and the logic's from the kit's OpenROAD flow. Limits are the specification's, and the rows marked (own) are the project's own. The datasheet (`doc/datasheet.md`) explains the design and has the plots.

nitfir2 ends in SIGNOFF OPEN. Every row is met except the project's own offset tone row in one mismatch sample, which stands in `signoff/pending`. The OTA's own configuration ends in SIGNOFF PASS.

| Row | Source | Limit | tt | ss_hot | ss_cold | ff_cold | Verdict |
|---|---|---|---|---|---|---|---|
| Passband deviation at 0.42 MHz | transistors | within 0.3 dB | -0.038 dB | -0.059 dB | -0.042 dB | -0.038 dB | met |
| Passband deviation at 2.11 MHz | transistors | within 0.3 dB | -0.038 dB | -0.059 dB | -0.044 dB | -0.038 dB | met |
| Passband deviation at 4.22 MHz | transistors | within 0.3 dB | -0.039 dB | -0.060 dB | -0.046 dB | -0.039 dB | met |
| Passband deviation at 5.48 MHz | transistors | within 0.3 dB | -0.039 dB | -0.061 dB | -0.051 dB | -0.040 dB | met |
| Image rejection, 4.22 MHz against 22.78 MHz | transistors | 40 dB or more (50 dB stretch) | 55.5 dB | 55.4 dB | 56.2 dB | 55.9 dB | met, stretch met |
| Function error, 128 samples against the quantised design | transistors | -30 dB or less (-40 dB at tt) | -47.1 dB | -43.2 dB | -45.4 dB | -47.1 dB | met |
| THD at 2.11 MHz, 0.8 Vpp differential | transistors | -50 dB or less (-60 dB stretch) | -80.3 dB | -80.4 dB | -67.5 dB | -79.9 dB | met, stretch met |
| Integrated output noise, 0 to 5.5 MHz | model estimate from .noise plus kT/C | 250 uVrms or less | 170.9 uV | 204.7 uV | 231.0 uV | 162.3 uV | met |
| Model image rejection minus the transistors' | model and transistors | 3 dB or less | 0.58 dB | 0.71 dB | 0.08 dB | 0.20 dB | met |
| Output common mode 1 us after power-up | transistors | 20 mV or less | 5.2 mV | 3.5 mV | 0.7 mV | 10.1 mV | met |
| OTA differential phase margin, worst configuration | extracted OTA | 60 deg or more | 69.7 deg | 75.3 deg | 65.8 deg | 63.3 deg | met |
| OTA common-mode phase margin, worst configuration | extracted OTA | 45 deg or more | 81.8 deg | 83.5 deg | 90.3 deg | 80.0 deg | met |
| VCMO buffer phase margin (own) | transistors | 60 deg or more | 70.5 deg | 72.8 deg | 91.2 deg | 67.4 deg | met |
| VCMI buffer phase margin (own) | transistors | 60 deg or more | 78.3 deg | 75.5 deg | 85.6 deg | 79.9 deg | met |
| VCMO error in reset at 150 uA (own) | transistors | 5 mV or less | 0.84 mV | 0.53 mV | 0.47 mV | 1.06 mV | met |
| Reset residue (own) | transistors | 0.02% or less | 0.0095% | 0.0123% | 0.0130% | 0.0036% | met |
| Output common-mode drift over the record (own) | transistors | 5 mV or less | 0.52 mV | 1.57 mV | 2.22 mV | 1.31 mV | met |
| Shortest phase gap, full logic view (own) | transistors | 0.25 ns or more | 0.678 ns | 1.041 ns | 0.942 ns | 0.423 ns | met |
| CLK54 to path B top plate, full logic view (own) | transistors | 2 ns or less | 0.366 ns | 0.544 ns | 0.560 ns | 0.255 ns | met |
| Model passband, largest deviation (own) | model | within 0.3 dB | 0.014 dB | 0.028 dB | 0.010 dB | 0.009 dB | met |
| Model image rejection (own) | model | 40 dB or more | 56.1 dB | 56.1 dB | 56.1 dB | 56.1 dB | met |
| Model function error (own) | model | -30 dB or less | -56.2 dB | -50.0 dB | -59.1 dB | -59.4 dB | met |
| Path DC gain of the model's block run (own) | transistors, block run | within 0.3 dB | -0.017 dB | -0.029 dB | -0.011 dB | -0.015 dB | met |
| Reset residue of the model's block run (own) | transistors, block run | 0.02% or less | 0.0013% | 0.0048% | 0.0064% | 0.0024% | met |
| Supply power at 1.2 V and 27 C | transistors | 6 mW or less | 3.73 mW | | | | met |
| Tap read in test mode, worst of eight | transistors | within 1.5% of the largest tap | 0.46% | | | | met |

| Row | Source | Limit | Figure | Verdict |
|---|---|---|---|---|
| Image rejection in each of eight mismatch samples at tt | transistors | 40 dB or more | 54.7 to 55.9 dB | met |
| 27 MHz offset tone in each of eight mismatch samples at tt (own) | transistors | -40 dB or less | -57.9 to -39.0 dB | missed in sample 6, pending |
| Logic bench failures, RTL and synthesised gates | Icarus | 0 | 0 | met |
| Outputs unknown after reset | Icarus | 0 | 0 | met |
| Routing violations after detailed routing | OpenROAD | 0 | 0 | met |
| Worst setup and data-check slack, slow and fast, 5% derate | OpenROAD | 0 ns or more | 0.028 ns | met |
| Worst hold slack, slow and fast, 5% derate | OpenROAD | 0 ns or more | 0.125 ns | met |
| Planted faults: uncrossed tap, narrow reset switch, one-flop synchroniser, gap cell left out | signoff faults | each caught | 4 of 4 | met |
| OTA alone: DRC, LVS and phase margin on the extracted netlist | `signoff run signoff/ota.toml` | clean, matched, 60 deg or more | as above | met, with its planted layout fault caught |

The 27 MHz tone that the two paths' offsets make misses the project's own -40 dB in mismatch sample 6 (-39.0 dB), because nothing cancels the OTA offset. The model puts it at -34.0 dB at 3 sigma over 1000 draws (the note Model records), so the row needs offset cancellation, which stands in the pending list. The same offsets give the mismatch samples function errors of -29.7 to -41.7 dB, which no row holds. signoff notes that the operating point of startup at ff_cold converged only by ngspice's transient fallback. That deck starts from zero supplies with RST_N low, which clears every register, and the figure is taken many clock periods later.

The OTA's layout is 63.6 by 109.4 um (6958 um2), shown in `doc/ota_layout.png`. The crossings of the corners (fast and hot at 1.08 V, passives against transistors, and the DAC updating 3 and 5 ns after DACCLK) are run by `make crossings` outside CI. Every row is met there, with the delay line's second delay cell, and the note Crossings has the figures. With the DAC 5 ns late at ss_cold the model's image rejection is 6.6 dB below the transistors' 62.7 dB, because the model has no DAC timing. No row holds the model's agreement at the crossings.

A whole-circuit run takes about 18 CPU-minutes at tt, against the 10 budgeted, and the item cpu_budget stands in the pending list. The final CI took 48.4 minutes on 8 cores, within the 60 budgeted, with 5 to 14 minutes of margin depending on the machine's speed. The note Simulation cost has the details and the cost of each bench. The notes in `doc/failures/` explain each design failure, and the Design review keeps the reviews of the plan and of the circuit.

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
