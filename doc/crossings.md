# Crossings

The four sign-off corners pair slow transistors with slow passives and a low supply, and fast transistors with a high supply and cold. The specification's ranges also allow the other pairings, and the DAC may update anywhere from 3 to 5 ns after DACCLK. `make crossings` runs each block's shortest bench once at those crossings, outside CI, from `crossings/crossings.toml`. That configuration includes the sign-off configuration, so every row and bench is the same, and adds the crossing corners and a multitone deck with the DAC 5 ns late. It lives outside `signoff/` because CI runs every configuration there.

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 125 C | bcs |
| ff_hot_low_wcs | ff | 1.08 V | 125 C | wcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs |

Every figure below is from transistors, with the OTA extracted from its layout and the other blocks from their schematics with estimated wire loads.

## Block benches at the crossing corners

Run with `signoff sim crossings/crossings.toml ota_loop cmref_loop logic_phases startup --corner ff_hot_low,ff_hot_low_wcs,ss_cold_bcs,ff_cold_wcs --samples 0 -j 4`, the first command of `make crossings`. Every row is met. The table is from the run made after the delay line got its second delay cell (the note Phase gap at the fast corner). Against the run before it, the phase gap grew by 0.12 to 0.26 ns and the startup error moved by up to 0.1 mV, and the other figures agree to the last printed digit.

| Row | Limit | ff_hot_low | ff_hot_low_wcs | ss_cold_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| ota_stability | 60 deg or more | 72.6 deg | 76.1 deg | 65.5 deg | 63.5 deg |
| cmfb_stability | 45 deg or more | 84.8 deg | 85.7 deg | 87.1 deg | 82.2 deg |
| cmref_vcmo_stability | 60 deg or more | 66.2 deg | 63.2 deg | 84.9 deg | 74.2 deg |
| cmref_vcmi_stability | 60 deg or more | 71.4 deg | 75.7 deg | 79.6 deg | 86.1 deg |
| cmref_vcmo_load | 5 mV or less | 2.13 mV | 2.00 mV | 0.34 mV | 1.00 mV |
| phase_gap | 0.25 ns or more | 0.725 ns | 0.725 ns | 0.942 ns | 0.423 ns |
| path_b_sampling_delay | 2 ns or less | 0.357 ns | 0.357 ns | 0.560 ns | 0.255 ns |
| startup | 20 mV or less | 10.9 mV | 17.3 mV | 4.4 mV | 6.4 mV |

The startup error is largest at ff_hot_low_wcs, where the VBCM replica misses the OTA's tail by the most. ota_loop reads an output common-mode error of -15.3 mV at its operating point there, against 3.5 to 9.5 mV in magnitude at the other crossings. That is the corner that the design review found for the VCMO buffer before it had a class-AB output, and the buffer now holds VCMO within 2.0 mV of its sense there.

## Tap read

Run with `signoff sim crossings/crossings.toml taps --at tap=3 --corner ff_hot_low,ff_hot_low_wcs,ss_cold_bcs,ff_cold_wcs --samples 0 -j 4`, the second command of `make crossings`. In the first run the measurement refused every reading, because `--at` hands the tap over as 3.0 and the post then accepted only a bare digit. The post now reads an integral decimal as its tap, and was run again on the same four run folders. The table is from the run made after the delay line got its second delay cell. Tap 3 read within 0.59% of the largest tap at every crossing, against the 1.5% that the specification asks at tt.

| | ff_hot_low | ff_hot_low_wcs | ss_cold_bcs | ff_cold_wcs |
|---|---|---|---|---|
| Tap 3 error | 0.59% | 0.47% | 0.42% | 0.37% |

## DAC update 3 and 5 ns after DACCLK

Run with `signoff sim crossings/crossings.toml multitone multitone_dac_late --corner ss_cold,ss_hot --samples 0 -j 4`, the third command of `make crossings`. The bench DAC takes each sample a fixed delay after the simulated DACCLK rises, 3 ns in multitone (as in the sign-off runs) and 5 ns in multitone_dac_late. Every figure stays within its row at both delays. The table is from the run made after the delay line got its second delay cell.

| Figure | Limit | ss_cold, 3 ns | ss_cold, 5 ns | ss_hot, 3 ns | ss_hot, 5 ns |
|---|---|---|---|---|---|
| Passband deviation at 0.42 MHz | within 0.3 dB | -0.042 dB | -0.038 dB | -0.059 dB | -0.058 dB |
| Passband deviation at 5.48 MHz | within 0.3 dB | -0.051 dB | -0.056 dB | -0.061 dB | -0.061 dB |
| Image rejection | 40 dB or more | 56.2 dB | 62.7 dB | 55.4 dB | 55.5 dB |
| Function error | -30 dB or less | -45.4 dB | -44.6 dB | -43.2 dB | -43.3 dB |
| Reset residue | 0.02% or less | 0.0130% | 0.0124% | 0.0123% | 0.0124% |
| Record common-mode drift | 5 mV or less | 2.22 mV | 2.22 mV | 1.57 mV | 1.58 mV |
| Model image rejection minus the transistors' | 3 dB or less at the corners | 0.08 dB | 6.55 dB | 0.71 dB | 0.66 dB |

With the DAC 5 ns late at ss_cold, path A's sampler has less time to track each DAC step before its top plates open (the design review's finding C8), so path A's response differs slightly from path B's. The image rejection rises to 62.7 dB, so that difference must cancel part of the design's own image here. We have not separated it further. The model has no DAC timing and reads the design's 56.1 dB, so it misses by 6.6 dB at this crossing. The model_agreement row holds only at the four sign-off corners, where the DAC updates 3 ns after DACCLK.

This command ran first inside `make crossings`, whose first command had then stopped at once. It named all five benches with `--at tap=3`, and signoff refused it because ota_loop does not use tap. The target now runs the taps on their own.
