# Passband and function error at ss_cold

## What failed

In the full sign-off run on the schematic, the multitone bench at ss_cold (1.08 V, -40 C, passives at wcs) read passband deviations of +0.41, +0.34, +0.18 and +0.07 dB at 0.42, 2.11, 4.22 and 5.48 MHz, and a function error of -25.3 dB. The first two miss the 0.3 dB rows and the last misses the -30 dB function row. tt, ss_hot and ff_cold meet every multitone row, with function errors of -46.4, -44.0 and -47.0 dB.

## Cause

The 128 output samples of that run fit y[n] = 0.978 y_design[n] + 0.033 y[n-1] + 0.030 y[n-2] with a residue at -31 dB. At tt and ss_hot both memory terms are below 0.001. So at ss_cold each output keeps about 3% of the sample before it, which came from the other path through the 1 pF load, and 3% of the same path's previous sample. Memory like this raises the gain at low frequencies, which is the shape of the passband error. The first term points at the multiplexer not settling the load, and the second at CF not being fully reset or at a slow settling tail of the OTA's gain boosters. Neither has been confirmed with a block run yet.

## Fix

None yet. The next step is to time the output node and the OTA's internal nodes across one half at ss_cold, then mend the slower of the two. The rows stay open in `signoff/pending`.

The thd bench shows the same corner. It reads -43.7 dB at ss_cold in the full sign-off run, against -81.7 dB at tt and -76.2 dB at ss_hot, so the thd row is open too.
