# Reference buffers short of phase margin in reset

## What failed

The first cut of the two reference buffers had 1.5 pF Miller capacitors with 3 kohm nulling resistors. The cmref_loop bench at tt (`signoff sim signoff/nitfir2.toml cmref_loop --corner tt --samples 0`, schematic) gave 57.4 degrees on VCMO and 57.1 degrees on VCMI, both with the reset load, where the row asks for 60 degrees. With every switch open both buffers had about 88 degrees.

## Cause

Both buffers are Miller amplifiers, so the load capacitance sets their second pole at gm2 / CL. In reset the loads are much larger than in normal operation. VCMO carries both OTAs' outputs through their reset gates, and path A's outputs also reach the two 1 pF loads through the multiplexer, which is on in reset. VCMI carries all eight banks and all four summing nodes, about 14 pF. The loop gain of the VCMO buffer in reset at ss_hot shows it: the phase falls to 65 degrees at 3 MHz and comes back above 90 degrees at 10 MHz, where the Miller zero acts. With 1.5 pF the unity-gain frequency sat in that dip.

## Fix

We raised the Miller capacitors to 3.3 pF on VCMO and 2.5 pF on VCMI, and the nulling resistors to about 6 kohm, which moves the Miller zero down towards the pole of the reset load. Each attempt below was a run of the same deck at the kit's corner sections in a scratch folder, on the schematic.

| Attempt | VCMO Cc | VCMI Cc | Rz | VCMO reset, tt | VCMI reset, tt | VCMO reset, ss_hot |
|---|---|---|---|---|---|---|
| first cut | 1.5 pF | 1.5 pF | 3 kohm | 57.4 deg | 57.1 deg | |
| 1 | 2.5 pF | 2.5 pF | 3 kohm | 62.2 deg | 66.9 deg | |
| 2 | 1.5 pF | 1.5 pF | 6 kohm | 66.5 deg | 66.3 deg | |
| 3 | 2.5 pF | 2.5 pF | 6 kohm | 73.2 deg | 77.7 deg | 64.2 deg |
| 4 | 2.5 pF | 2.5 pF | 10 kohm | 86.7 deg | 90.8 deg | 74.3 deg |
| 5 (built) | 3.3 pF | 2.5 pF | 6 kohm | 77.8 deg | 77.7 deg | 67.7 deg |

Attempt 4 had the most margin, but the 10 kohm resistor flattened the loop gain of the VCMO buffer with its switches open at about -6 dB from 10 to 80 MHz, and at ss_cold its unity-gain frequency jumped to 85 MHz. A loop gain that runs close to 0 dB over a decade is a poor place to read a margin from, so we kept 6 kohm and took the margin from the capacitor instead. The worst margin is now 67.7 degrees (VCMO in reset at ss_hot).
