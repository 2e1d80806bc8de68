# Simulation cost

A whole-circuit run simulates 2.63 us: 0.25 us of start-up from the operating point and the 128 output samples of the record. The circuit has about 800 PSP devices at transistor level, and a PSP device costs about 10 us of CPU for every Newton iteration, so a run costs about 8 ms an iteration. This note records where that time goes, what we tried to bring a run under the 10 CPU-minutes that the plan budgets, and what the sign-off run costs.

## Where the time goes

In the multitone run at tt (full logic view, extracted OTA, default tolerances) ngspice took 48,770 time points and 175,415 iterations. After the first 0.3 us there are 276 points in every half period of 18.5 ns. Three quarters of them fall in the first 2.5 ns of the half, in four bursts about 0.5 ns apart: the early phases going off, the delayed phases going off, the early phases coming on and the delayed phases coming on. Each burst holds 30 to 36 points. The falling edge of CLK54 in the middle of the half, where the sequencer's registers change the bank selects, adds 25 more. The 14 ns in which the OTAs settle take fewer than 20 points.

The four bursts are the non-overlapping phases themselves, so they cannot be merged without changing the timing of the switches.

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

The whole-circuit decks run a lean view of the logic (`build/logic/nitfir2_logic_lean.spice`). It differs from the full view in three places. The 44 lines that the sequencer gates in d_cosim (transfer, summing-node reset, output short, CMFB clocks and CMFB reset) are driven by their bridges directly, without the kit inverter that follows each bridge in the full view. The plan allows this for the controls that no sampling edge depends on. The two flops of the reset synchroniser run as XSPICE flops, because after the release they only load CLK54. The CLK54 divider runs as an XSPICE flop too, with the kit flop's 250 ps from CLK54 to h at tt. Every phase and DACCLK follow h, so the spread of that delay over the corners (180 ps at ff_cold to 400 ps at ss_cold in the full view) moves them all together and changes no interval between two edges. The gate in front of the divider, the delay line, the phase gates and the drivers of the sampling, bottom-plate, bottom-plate short, multiplexer and DACCLK lines stay at transistor level, so every sampling edge is real at every corner. The lean view has 226 MOS against 412.

In the lean view the bridged lines switch 0 to 120 ps earlier than through their inverters at tt (logic_phases on both views). The logic_phases bench keeps the full view, so the gap and delay rows judge the kit cells.

On a 0.4 us slice of the multitone deck at tt, run side by side, the lean view with the kit divider took 2.4% fewer iterations and 12% less CPU than the full view (209 s against 238 s). Moving gates into d_cosim saves little, because each bridge costs about as much as the inverter that it replaces, and the first circuit found the same. The divider is different, since its 34 MOS switch inside on both edges of CLK54. On a 0.35 us slice at tt, run side by side, the XSPICE divider took 7.5% fewer iterations and 13% less CPU than the kit divider (112 s against 129 s).

## Whole-circuit runs

The table gives each bench of the final CI run (`.ci/run` on a clean clone, 8 cores, with the lean view and the extracted OTA). The CPU figures are the cpu_s that each deck prints, taken with eight runs side by side. Points and iterations are ngspice's transient counts. ota_loop and cmref_loop are AC benches and have none.

| Bench | Runs | CPU a run | Points a run | Iterations a run |
|---|---|---|---|---|
| multitone, 4 corners and 8 mismatch samples | 12 | 1191 to 1247 s (tt 1218 s) | 40,152 to 41,364 | 144,061 to 146,684 |
| thd, 4 corners | 4 | 1203 to 1252 s | 40,737 to 42,438 | 147,259 to 149,912 |
| taps, 8 taps at tt | 8 | 214 to 223 s | 6,555 to 6,744 | 23,146 to 23,819 |
| startup, 4 corners | 4 | 385 to 411 s | 12,143 to 12,316 | 43,707 to 44,949 |
| logic_phases, full view | 4 | 95 to 114 s | 5,199 to 5,495 | 15,243 to 16,271 |
| cmref_loop | 4 | 208 to 365 s | | |
| ota_loop | 4 | 57 to 71 s | | |

Against the first circuit's full view (1416 s, 48,770 points and 175,415 iterations for multitone at tt), the lean view with the XSPICE divider and the lines that rest high driven through the same bridge as the others takes 15% fewer points and 17% fewer iterations. The last change alone took about 10% of the points, because the two groups of bridged lines no longer switch 30 ps apart. A whole-circuit run still costs about 20 CPU-minutes at tt, twice the 10 CPU-minutes budgeted, and cpu_budget stays open in the pending list after the three recorded attempts above (chgtol=1e-13, chgtol=1e-12 and xtrtol=7).

## Sign-off run

The runs above add up to about 24,600 CPU-seconds. The final CI took 3669 s (61.2 minutes) on 8 cores: 3335 s for the specification runs of the filter, 250 s for the planted fault, which runs the eight taps again, and the rest for the tests and the build. The OTA's own configuration ran beside it on two cores and passed in about 5 minutes.

That is 1.2 minutes over the 60 minutes budgeted, so ci_time stands in the pending list. A sign-off run of nearly the same circuit, two hours earlier on the same machine, took 55.5 minutes. Its multitone run at tt took 1109 s for 161,990 iterations (6.8 ms an iteration), and the final one 1218 s for 145,631 (8.4 ms), so the machine itself ran about 20% slower an iteration. With 16 whole-circuit runs on 8 cores the filter's runs come in two waves of about 20 minutes each, and every further 10% off a whole-circuit run takes about 4 minutes off CI.

The planted fault and the tap rows run the taps bench sixteen times. In a scratch copy, taps with 8 DAC periods instead of 10 (the step at period 4, the run 0.43 us instead of 0.51 us) read every tap at tt within 0.006% of the figures above and took 19% less CPU, 173 to 181 s a run (`signoff sim signoff/nitfir2.toml taps --corner tt -j 8`). That would take about 1.5 minutes off CI. It is not in the design, because the full CI was not run again with it.
