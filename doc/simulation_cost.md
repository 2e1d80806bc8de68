# Simulation cost

We measured the cost of the whole circuit before writing the long benches, because a PSP MOS costs several microseconds of CPU for every Newton iteration and the circuit has about 830 of them at transistor level.

## Views

Every analog block runs as transistors with its estimated wire loads. The logic's SPICE view (`build/logic/nitfir2_logic.spice`, 408 MOS in kit cells) keeps the reset synchroniser, the divider flop, the delay line, the phase gates and the drivers of the sampling, bottom-plate, multiplexer and DACCLK lines at transistor level. The bank counters, the test decode, the transfer lines, the summing-node resets, the output shorts and the CMFB clocks are computed in d_cosim (Icarus) from the RTL. Each line that leaves d_cosim drives one kit inverter, which drives the switches. The notes in `doc/failures/` tell how the logic view got there.

## Measured cost

All runs are at tt on the schematic, with `.options reltol=1e-3`, KLU, a 1 ns step limit and one thread, through `signoff sim signoff/nitfir2.toml BENCH --corner tt --samples 0`.

| Run | Simulated time | Accepted points | Iterations | CPU time |
|---|---|---|---|---|
| 0.3 us slice of the multitone deck | 0.3 us | 3,666 | 13,192 | 104 s |
| multitone | 2.63 us | 46,291 | 167,468 | 1,370 s |
| thd | 2.63 us | 47,275 | 170,776 | 1,401 s |
| startup | 1.02 us | 14,554 | 52,797 | 408 s |

The slice ran the multitone deck cut to 0.3 us in a scratch copy. Without KLU it took 125 s, and with the earlier `reltol=1e-4` and Gear integration the logic view alone took about twice as long.

A whole-circuit run costs about 8 ms an iteration, or close to 10 us for each MOS, and takes about 23 CPU-minutes. That is more than twice the 10 CPU-minutes that the plan budgets. Most points fall in the few nanoseconds after each CLK54 edge, where the delay line, the phase gates and some forty drivers switch. Moving the transfer, reset and CMFB lines into d_cosim removed 58 MOS but added bridge edges, so it saved nothing. The budget miss is listed in `signoff/pending`.

## CI

A full `signoff run` holds 16 whole-circuit runs (multitone and thd at four corners, eight mismatch samples), eight tap runs of 0.52 us, four start-up runs, the ota_loop runs and the tap runs again for the planted fault. On this machine's 8 cores the spec check of one full run took 66 minutes, against the 30 minutes that CI aims at. Whole-circuit runs then share the cores with the others, and in that run thd at ff_cold passed signoff's default limit of 30 minutes of wall time and was stopped, so the whole-circuit benches allow 90 minutes a run.
