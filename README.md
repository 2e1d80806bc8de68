# nitfir2

nitfir2 is a fully differential switched-capacitor interpolating FIR filter for the I channel of a transmit baseband on IHP SG13G2. It samples the I/Q DAC at 27 MS/s around a 0.55 V common mode and drives a new sample every 18.5 ns (54 MS/s) into 1 pF on each output, with the images of the 0 to 5.5 MHz band at least 40 dB down, so that the post-filter can be a first-order RC. It runs from 1.08 to 1.32 V and from -40 to 125 C.

Two paths share the work as a double-sampled polyphase pair. Path A computes the even outputs from E0 = [-1, 7, 19, -1]/24 and path B the odd ones from E1 = [-1, 19, 7, -1]/24, so each OTA settles in a whole half period of 27 MHz. Each path has one PMOS-input folded-cascode OTA with switched-capacitor common-mode feedback, four banks of bottom-plate-sampled unit capacitors and a feedback capacitor of 24 units. A multiplexer interleaves the two paths into the load.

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

RESULTS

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
