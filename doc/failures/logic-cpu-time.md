# The logic's transistor-level view costs more than the whole-circuit budget allows

## What failed

The first cut of the logic's SPICE view has 466 MOS in kit cells: the reset synchroniser and the divider (102), the delay line (46), the phase gates (24), DACCLK (4), the CMFB clocks (10) and the gates and drivers of both paths' switch lines (280, of which 128 are the transfer lines). The logic phase bench alone, at tt with reltol=1e-4 and gear, took 164 to 209 CPU seconds for 0.3 us in four hand runs, the first with two inverters fewer (about 10,000 time points and 31,000 iterations, so 12 to 14 us a MOS an iteration). After the first P1 the logic alone makes about 700 time points a CLK54 period, two thirds of them in the 3 ns after each rising edge.

With the options that the project runs with now (reltol=1e-3, trapezoidal integration), the same view took 120 CPU seconds in `signoff sim` at tt, with 5131 time points and 14,862 iterations.

The architecture budgets a whole-circuit run at 10 CPU-minutes for about 600 devices. Scaled to 2.6 us, the logic alone would take about 17 CPU-minutes at this point density.

## Cause

Every control line has its own gate and driver at transistor level, and each rising edge of CLK54 switches the delay line, six phase gates and some sixty drivers, which the time step follows.

## Fix

We applied the architecture's fallback. The lines that no sampling edge depends on are now gated in the sequencer, which runs in d_cosim. These are the transfer lines, the summing-node resets, the output shorts (RD and RDB) of both paths and the four CMFB clocks. The sequencer senses the four phases from the phase gates that drive no sampling switch, through adc_bridges with 10 ps delays, so that the moved lines follow the real phases at every corner. Each of the 42 lines leaves d_cosim through a dac_bridge with 60 ps edges into one kit inverter, so no bridge drives a switch.

| lines | inverter | load |
|---|---|---|
| TR of nodes 0, 1 and 3 | sg13g2_inv_1 | two NMOS gates of 0.5 or 1.5 um |
| TR of node 2 | sg13g2_inv_2 | two NMOS gates of 4 um |
| RE | sg13g2_inv_1 | two NMOS gates of 2 um |
| RD, RDB | sg13g2_inv_4 | 33 um NMOS, 66 um PMOS |
| CK1, CK1B, CK2, CK2B | sg13g2_inv_2 | CMFB switches of two OTAs |

The reset synchroniser, the divider flop, the delay line, the phase gates and the drivers of SE, SD/SDB, XD/XDB, MX/MXB and DACCLK stay at transistor level.

The d_cosim output delay is 150 ps. In a `signoff sim` run at tt with 50 ps, the moved lines came on up to 150 ps earlier than their transistor-level gates had brought them, because those gates had also loaded the phase nets, and the gap from path A's input switches off to the first early line of P2 on fell to 0.410 ns. At 150 ps the moved lines come at about the times that their gates gave before.

## Result

The figures come from the logic's schematic view (kit cell netlists, no extraction) at tt. The first two columns are `signoff sim signoff/nitfir2.toml logic_phases --corner tt --samples 0` after `make logic`, which runs the bench with reltol=1e-3 and trapezoidal integration on one thread. The last two are hand-run copies of the same deck with the same header and options, but `tran 1n 300n` in place of `tran 0.1n 300n`.

| figure | before | after | before, 1 ns step | after, 1 ns step |
|---|---|---|---|---|
| MOS | 466 | 408 | 466 | 408 |
| time points | 5131 | 5921 | 2793 | 3588 |
| iterations | 14,862 | 17,550 | 9972 | 12,476 |
| CPU seconds | 120.2 | 118.0 | 82.0 | 83.1 |
| shortest gap, delayed line off to early line on (ns) | 0.486 | 0.496 | 0.485 | 0.497 |
| CLK54 to SE_B (ns) | 0.367 | 0.366 | 0.368 | 0.367 |

After the change the gaps are 0.496 ns from P1 to P2 and 0.608 ns from P2 to P1. Counting every line, early ones included, the shortest gap is also 0.496 ns, and an early line goes off at least 0.458 ns before the delayed line of its half. CPU seconds vary by about 10% with the load on the machine. A hand run of the new view with the 0.1 ns step took 103.7 to 116.3 seconds, and one of the old view 107.5 seconds.

The fallback saves no CPU time. It removes 58 MOS (12%), but it adds 18% more iterations, so the cost stays at about 16 to 17 us a MOS an iteration. Each moved line still needs its inverter (84 MOS), and each output edge of d_cosim is a breakpoint of the dac_bridges. There are four such edges at every half boundary (early off, delayed off, early on, delayed on), and each brings a cluster of about 20 time points within 100 ps, where the transistor-level gates had made 5 to 9. Shorter or longer bridge edges (10 ps or 200 ps) changed the point count by less than 2%.

The bench's `tran 0.1n 300n` caps the step at 0.1 ns, so the quiet stretches, the 130 ns before the first P1 included, take about half of its points. The whole-circuit decks use a 1 ns step, and at that step the logic costs about 83 CPU seconds for 0.3 us, about 12 CPU-minutes for 2.6 us.

## Still open

The logic alone still exceeds the whole-circuit budget, and no further step has been tried. The bench keeps its 0.1 ns step, so that its figures compare with the earlier runs.
