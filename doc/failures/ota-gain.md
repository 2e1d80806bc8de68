# OTA gain of a plain folded cascode

## What failed
Sized from the gm/ID tables, a folded cascode with plain cascodes comes to 46 to 51 dB of DC gain at 0.55 V outputs instead of 60 dB. This is a hand estimate from the tables. The first simulated version, with boosted NMOS cascodes only, still fell to 45 dB with the outputs at 0.80 V at ss_cold (schematic, operating-point and AC runs outside the project benches).

## Cause
The sg13_lv_nmos intrinsic gain stays between 15 and 25 at the 0.15 to 0.3 V drain voltages that the 1.08 V headroom leaves, whatever the length (the tables show 20 at 1 um and 26 at 2 um, and a stack of two 1 um devices was no better than one 2 um device). The fold node carries the pair and cascode currents, so it sits at about 2 kohm, and one cascode gain of 15 to 20 on top of that gives 30 to 40 kohm, far below the 220 kohm that 60 dB needs with 4.5 mS. At 0.80 V the PMOS cascode has under 0.1 V and is in triode.

## Fix
Both cascodes are gain-boosted. Each booster is a five-transistor amplifier behind a source follower that shifts the sensed node into its input range, referenced to VBNC or VBPC, which the bias cell makes with the same followers. The gain is now 61 dB at ss_hot and 66 to 70 dB at the other corners, and 59.5 dB with the outputs at 0.80 V at ss_cold (ota_loop on the schematic).
