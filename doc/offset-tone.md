# Offset tone

Each path has its own OTA, so each path adds its own offset to the samples that it delivers. Path A gives the even output samples and path B the odd ones. The difference of their offsets is therefore a tone at half the output rate (27 MHz, output bin 64), and their mean is a DC error. In a transmit I channel the DC part shows as carrier leakage, and the 27 MHz tone lies in the image band, where the post-filter takes only a first-order RC off it. The multitone bench prints the tone as `offset_tone_db` against the 0.4 V full scale, and the project's own row `offset_tone_mismatch` holds it to -40 dB in each of the eight fixed-seed mismatch samples.

## Estimate at 3 sigma

We estimate the tone from the OTA's device mismatch alone. `make offset-estimate` runs `tools/offset/estimate.py`, which puts one OTA (schematic, with its estimated wire loads) in unity gain at DC, with the plan's level shift from VCMO to VCMI and cmc at the CMFB's steady state, at the typical corner with the kit's mismatch models. It reads the differential input offset of 200 fixed-seed samples. The shared bias cell is drawn without mismatch, because it moves both paths alike. Groups of devices are then mismatched one at a time in 60 samples each, to show where the offset comes from.

In a transfer the summing nodes settle to the offset, so each path's output offset is its input offset times the noise gain (CF + taps + summing-node parasitics) / CF. The taps delivered in one transfer add up to 28 units, CF is 24, and the input pair's gate capacitance at its operating point is 275 fF, about 11 units, so the noise gain is 2.63. The tone is half the difference of the two paths' output offsets, so at 3 sigma it is 3 x sqrt(2) x sigma x 2.63 / 2.

| Figure | Value |
|---|---|
| OTA input offset, sigma (200 samples) | 1.18 mV |
| Noise gain in transfer | 2.63 |
| 27 MHz tone at 3 sigma | 6.6 mV, -35.7 dB against 0.4 V |

| Devices mismatched (60 samples each) | Input offset, sigma |
|---|---|
| CMFB control devices | 0.60 mV |
| Sinks | 0.51 mV |
| Input pair | 0.49 mV |
| NMOS cascode boosters and their followers | 0.47 mV |
| PMOS cascode boosters and their followers | 0.38 mV |
| Top sources | 0.30 mV |
| Cascodes | 0.01 mV |

The groups add up in power to 1.15 mV, which agrees with the 200-sample figure. The charge injection mismatch of the summing-node and output-short switches is not in this estimate. The eight whole-circuit mismatch samples include it.

The estimate exceeds -40 dB by 4.3 dB. The eight samples of the first circuit agree with it: their worst tone was -41.7 dB, about a 1.6 sigma case of this distribution.

## What it would take

No single group dominates, so sizing alone would need about four times the area of every main device to bring the tone under -40 dB at 3 sigma. A larger input pair raises the noise gain as well, and larger sinks and control devices slow the fold node and the common-mode loop. The way to meet the row at 3 sigma is to cancel the offset. Storing it on CF in the reset half needs the OTA in unity gain there, which puts the input common mode at the output's 0.55 V and starves the tail at 1.08 V, so it needs either a common-mode reference that moves the outputs to VCMI in reset or an auxiliary nulling input on the OTA with a reset split into three parts. Neither is built yet. Offset cancellation stands in the pending list with this estimate.
