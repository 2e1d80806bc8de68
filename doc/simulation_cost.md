# Simulation cost

A whole-circuit run simulates 2.63 us: 0.25 us of start-up from the operating point and the 128 output samples of the record. The circuit has 613 PSP devices at transistor level with the lean logic view, and with eight runs side by side a device costs about 14 us of CPU for every Newton iteration, so a run costs about 8 ms an iteration. This note records where that time goes, what we tried to bring a run under the 10 CPU-minutes that the plan budgets, and what the sign-off run costs.

## Where the time goes

In the multitone run at tt (full logic view, extracted OTA, default tolerances) ngspice took 48,770 time points and 175,415 iterations. After the first 0.3 us there are 276 points in every half period of 18.5 ns. Three quarters of them fall in the first 2.5 ns of the half, in four bursts about 0.5 ns apart: the early phases going off, the delayed phases going off, the early phases coming on and the delayed phases coming on. Each burst holds 30 to 36 points. The falling edge of CLK54 in the middle of the half, where the sequencer's registers change the bank selects, adds 25 more. The 14 ns in which the OTAs settle take fewer than 20 points.

The four bursts are the non-overlapping phases themselves, so they cannot be merged without changing the timing of the switches.

A profile of a 0.2 us slice at tt (`rusage all` in the multitone deck) shows where a point's cost goes. Loading the devices took 88% of the transient time, and the PSP model's own code most of that, while factoring and solving the matrix took 6%. So the cost follows the number of MOS devices times the Newton iterations. ngspice also rejected 308 of 1,673 attempted time points. The rejections all come from the truncation error, since itl4 = 20 and itl4 = 40 gave the same counts to the point, so no step failed to converge.

## Tolerances

ngspice reduces trtol to 1 whenever XSPICE devices are present (the d_cosim sequencer and its bridges). This is why trtol=20 seemed to do nothing in the first circuit. The control variable xtrtol sets it instead. Each setting below was run on the same circuit at tt with `signoff sim signoff/nitfir2.toml multitone thd --corner tt` in a scratch copy, with the full logic view. A change of tolerances may move no figure at tt by more than a tenth of its margin.

| Setting | multitone CPU | Iterations | THD | Reset residue | Function error | Image rejection |
|---|---|---|---|---|---|---|
| reltol=1e-3 (as signed off) | 1416 s | 175,415 | -88.9 dB | 0.0058% | -48.3 dB | 55.8 dB |
| chgtol=1e-13 | 819 s | 99,674 | -82.2 dB | 0.0134% | -48.1 dB | 55.6 dB |
| chgtol=1e-12 | 584 s | 68,596 | -82.6 dB | 0.0149% | -47.7 dB | 55.7 dB |
| xtrtol=7 | 850 s | 93,885 | -92.8 dB | 0.0154% | -48.6 dB | 55.5 dB |
| xtrtol=3 | 1109 s | 120,765 | -84.0 dB | 0.0123% | -48.3 dB | 55.6 dB |

The passband deviations moved by less than 0.003 dB and the record's common-mode drift by less than 0.3 mV in every case. But each setting moved the reset residue by 0.0065 to 0.0096%, against an allowed 0.0014% (a tenth of its margin to the 0.02% row), and the chgtol settings moved THD by 6.3 to 6.7 dB, against an allowed 3.9 dB. Both figures sit at tens of microvolts, where the looser time step shows as numerical error. So none of these settings is used, and the decks keep reltol=1e-3 with the other tolerances at their defaults. chgtol=1e-12 was the only setting under 10 CPU-minutes.

These CPU figures were taken with five to eight other runs on the machine, and they vary by about 10% with that load.

## Views

The whole-circuit decks run a lean view of the logic (`build/logic/nitfir2_logic_lean.spice`). It differs from the full view in three places. The 44 lines that the sequencer gates in d_cosim (transfer, summing-node reset, output short, CMFB clocks and CMFB reset) are driven by their bridges directly, without the kit inverter that follows each bridge in the full view. The plan allows this for the controls that no sampling edge depends on. The two flops of the reset synchroniser run as XSPICE flops, because after the release they only load CLK54. The CLK54 divider runs as an XSPICE flop too, with the kit flop's 250 ps from CLK54 to h at tt. Every phase and DACCLK follow h, so the spread of that delay over the corners (180 ps at ff_cold to 400 ps at ss_cold in the full view) moves them all together and changes no interval between two edges. The gate in front of the divider, the delay line, the phase gates and the drivers of the sampling, bottom-plate, bottom-plate short, multiplexer and DACCLK lines stay at transistor level, so every sampling edge is real at every corner. The lean view has 234 MOS against 420, with the delay line's second delay cell (the note Phase gap at the fast corner).

In the lean view the bridged lines switch 0 to 120 ps earlier than through their inverters at tt (logic_phases on both views). The logic_phases bench keeps the full view, so the gap and delay rows judge the kit cells.

On a 0.4 us slice of the multitone deck at tt, run side by side, the lean view with the kit divider took 2.4% fewer iterations and 12% less CPU than the full view (209 s against 238 s). Moving gates into d_cosim saves little, because each bridge costs about as much as the inverter that it replaces, and the first circuit found the same. The divider is different, since its 34 MOS switch inside on both edges of CLK54. On a 0.35 us slice at tt, run side by side, the XSPICE divider took 7.5% fewer iterations and 13% less CPU than the kit divider (112 s against 129 s).

The lines that rest high pass a 1 ps XSPICE inverter on their way to the bridges, so at first their ramps started 1 ps after those of the lines that rest low. Every dac_bridge ramp sets a breakpoint at its start and its end, and after a breakpoint ngspice restarts the time step at a tenth of the gap to the next one. Two ramps 1 ps apart therefore made it restart from 0.1 ps at both ends of each of the four bridge events in a half. The lines that rest low now pass a 1 ps buffer, so both groups ramp together. On a 0.33 us slice at tt the half period that starts at 245 ns took 233 accepted points instead of 247, and the whole multitone run at tt took 140,916 iterations against 145,631 in the CI before, 3.2% fewer. The multitone figures at tt moved by 0.02 mV (record_cm_drift) and otherwise by no more than one in their last printed digit.

## Whole-circuit runs

The table gives each bench of the final CI (`.ci/run` on a clean clone, 8 cores, with the lean view, the delay line's second delay cell and the extracted OTA). The CPU figures are the cpu_s that each deck prints, taken with eight runs side by side. Points and iterations are ngspice's transient counts. ota_loop and cmref_loop are AC benches and have none.

| Bench | Runs | CPU a run | Points a run | Iterations a run |
|---|---|---|---|---|
| multitone, 4 corners and 8 mismatch samples | 12 | 1039 to 1099 s (tt 1081 s) | 40,295 to 41,664 | 145,751 to 151,162 |
| thd, 4 corners | 4 | 1042 to 1069 s | 41,379 to 42,596 | 149,643 to 153,667 |
| taps, 8 taps at tt | 8 | 154 to 170 s | 5,407 to 5,550 | 19,193 to 19,740 |
| startup, 4 corners | 4 | 302 to 310 s | 12,350 to 12,466 | 44,791 to 46,334 |
| logic_phases, full view | 4 | 67 to 78 s | 5,185 to 5,495 | 15,318 to 16,436 |
| cmref_loop | 4 | 151 to 272 s | | |
| ota_loop | 4 | 43 to 57 s | | |
| model, block runs | 4 | 24 to 36 s | | |
| flow, on 2 cores | 1 | 177 s of wall time | | |

The multitone post runs the model's block decks again at each corner for the model's agreement, which adds about 35 s to those four runs. The second delay cell added 8 MOS and about 4% more iterations (multitone at tt 147,026 against 140,916). A whole-circuit run still costs about 18 CPU-minutes at tt (1081 s), against the 10 CPU-minutes budgeted, and cpu_budget stays open in the pending list after the three recorded attempts above (chgtol=1e-13, chgtol=1e-12 and xtrtol=7).

## Sign-off run

The final CI took 48.4 minutes on 8 cores. The specification runs of the filter took 2755 s and the four planted faults 130 s. The tests ran beside the sign-off runs and passed, and the OTA's own configuration ran beside them on two cores and passed in about 5 minutes.

signoff starts the runs of a configuration in the order of its rows, with the specification's rows first, so the 16 whole-circuit runs come first and fill the 8 cores in two waves. In the final CI the first wave ended at 19.6 minutes and the second at 37.4. The short benches follow, and the last of them ended at 45.8 minutes. The filter's runs add up to about 21,500 CPU-seconds, so the specification runs cannot end much sooner on 8 cores however they are ordered.

The faults start only once every specification run has ended, and signoff gives each of them an equal share of the cores, 8 // 4 = 2. In the full run before the final one the uncrossed-tap fault was still aimed at the eight tap runs, which then ran two at a time and took 10.5 minutes, so CI took 63.6 minutes. That fault is now aimed at the model bench's path gain, whose block runs deliver every tap of a bank, and the four faults took about as long as the flow's run.

The machine's own speed moves CI by about 20%. The multitone run at tt took 1081 s in the final CI and 1151 s in the run before, with the same 147,026 iterations, and the taps 154 to 170 s against 172 to 182 s. The margin under 60 minutes is therefore about 5 to 14 minutes. The iterations are ngspice's counts, which do not depend on the machine's speed.

Earlier changes brought the CI of the design without the model, the flow and their faults from 61.2 to 48.4 minutes:

| Change | Saving |
|---|---|
| taps with 8 DAC periods instead of 10, the step at period 4 and the run 0.43 us instead of 0.51 us | 18,334 to 18,832 iterations a tap run against 23,146 to 23,819, twice in CI |
| both groups of bridged lines ramping at one instant (see Views) | 3% fewer iterations in a whole-circuit run |
| the cmref rows ahead of the logic phase rows in the configuration | the cmref_loop runs, up to 5.5 minutes, no longer start last |
| the tests beside the sign-off runs instead of ahead of them | the minute and a half of the tests |
