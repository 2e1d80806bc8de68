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

Every figure below comes from the schematic (transistors with estimated wire loads, no extracted layout), simulated in ngspice through `signoff`. The multitone, thd and mismatch figures come from the full sign-off run (`signoff run signoff/nitfir2.toml`, the same run that `make test` makes). The startup, ota_loop and taps figures, and THD at ff_cold, come from `signoff sim signoff/nitfir2.toml BENCH --samples 0` on the same circuit. Limits are the specification's. A row that is not met stands in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Passband deviation at 0.42 MHz | within 0.3 dB | -0.04 dB | -0.05 dB | **+0.41 dB** | -0.04 dB |
| Passband deviation at 2.11 MHz | within 0.3 dB | -0.04 dB | -0.05 dB | **+0.34 dB** | -0.04 dB |
| Passband deviation at 4.22 MHz | within 0.3 dB | -0.04 dB | -0.06 dB | +0.18 dB | -0.04 dB |
| Passband deviation at 5.48 MHz | within 0.3 dB | -0.04 dB | -0.06 dB | +0.07 dB | -0.04 dB |
| Image rejection, 4.22 MHz against 22.78 MHz | 40 dB or more | 55.9 dB | 55.8 dB | 54.5 dB | 55.9 dB |
| Function error, 128 samples against the quantised design | -30 dB or less (-40 dB at tt) | -46.4 dB | -44.0 dB | **-25.3 dB** | -47.0 dB |
| THD at 2.11 MHz, 0.8 Vpp differential | -50 dB or less | -81.7 dB | -76.2 dB | **-43.7 dB** | -86.3 dB |
| Output common mode 1 us after power-up | 20 mV or less | 17.8 mV | 12.7 mV | 12.9 mV | **48.2 mV** |
| Differential phase margin, worst configuration | 60 deg or more | 76.7 deg | 80.4 deg | 75.6 deg | 71.9 deg |
| Common-mode phase margin, worst configuration (reset) | 45 deg or more | 82.7 deg | 83.9 deg | 88.2 deg | 81.6 deg |
| Supply power at 1.2 V and 27 C | 6 mW or less | 3.51 mW | | | |
| Tap read in test mode, worst of eight | within 1.5% of the largest tap | 0.48% | | | |

Figures in bold miss their row. In the eight fixed-seed mismatch samples at tt, the image rejection is 55.2 to 56.3 dB (limit 40 dB) and the 27 MHz tone that the paths' offsets make is -41.7 to -67.5 dB against full scale (the project's own limit -40 dB). The logic bench in Icarus reports no failure and no unknown output at RTL and on the synthesised gates. The output settles to within 0.2 mV over the last nanosecond before each sampling instant at every corner.

The noise row (a model estimate), the model's agreement and the logic's flow rows have no bench yet. A whole-circuit run takes about 23 CPU-minutes at tt, so the full sign-off run takes more than an hour on 8 cores. `doc/simulation_cost.md` has the details, and the notes in `doc/failures/` explain each miss.

## Tools

The project needs these tools, which the machine image provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` | every bench |
| Yosys with read_slang, Icarus Verilog | the logic's SPICE view and its bench |
| Python 3 with numpy, scipy and pytest | filter design, stimuli, measurements and tests (installed from `requirements.txt`) |

## Set-up

Two commands do everything on a fresh machine:

- `make` builds the logic and the stimuli and runs the multitone bench at the typical corner, printing its figures.
- `make test` is what CI runs (through `.ci/run`, which also installs the Python packages): `signoff run` on every configuration in `signoff/`, then the project's own tests.

Other targets run one bench at tt: `make thd`, `make taps`, `make ota_loop`, `make startup`.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf cell a file, the hierarchy (`path.spice`, `nitfir2.spice`), and estimated wire loads in `spice/wires/` |
| `rtl/` | the logic in SystemVerilog, its Icarus bench and the build of its SPICE view |
| `bench/` | the ngspice decks |
| `measure/` | stimuli and spectrum measurements |
| `tools/` | filter design (with the coefficient file it writes), gm/ID sweeps, the logic netlister |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, design notes and failure notes |
| `tests/` | unit tests, their cases and the planted faults |

## Open items

`signoff/pending` lists every row that is not met yet, and every part that is not built yet, each with its reason. CI prints it at the end of every run.
