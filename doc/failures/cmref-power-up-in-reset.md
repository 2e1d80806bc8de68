# VCMO off its sense during power-up

## What failed

In reset, with the circuit at rest, the VCMO buffer holds VCMO within 1.6 mV of its sense while it sinks the OTAs' common-mode current (27 uA at ss_cold, 100 uA at ff_cold; cmref_loop, schematic). During power-up it does not. In the startup bench at ss_cold, run from a scratch copy of the deck that saves more nodes, VCMO stays near 0.25 V from 100 to 200 ns while its sense rises from 0.32 to 0.48 V. It then rises with VBN and is within 5 mV of its sense, sampled 1 ns before each CLK54 edge, from 522 ns on. VCMI is up to 240 mV high during the supply ramp and within 5 mV from 467 ns on. Both are within 1 mV of their senses at 1 us.

## Cause

Both buffers take their currents from VBP and VBN, and at ss_cold the bias cell's VBN stays near 30 mV until about 200 ns, 100 ns after IREF has reached 10 uA, and comes within 6 mV of its final 0.376 V only at about 410 ns. Until then the VCMO buffer's tail carries almost nothing and the buffer drives nothing.

A scratch transient of the bias cell, cmref and both OTAs held in reset throughout, with the supply ramp of the startup bench, shows a second effect. While VBP is up and VBN is still low, the OTAs' PMOS sources outrun their NMOS sinks, and the OTAs push up to 0.97 mA into VCMO through their reset gates at ss_cold (0.71 mA at ff_cold). The buffer sinks it, but VCMO overshoots to 0.64 V while the buffer's output gate slews up. In the startup bench the OTAs' reset gates open when RST_N rises at 150 ns, before this current flows, and VCMO does not overshoot.

## Fix

None in cmref yet. A bias cell whose VBN rises with VBP would remove both effects. The startup row is read at 1 us, where VCMO and VCMI are settled at both corners run.
