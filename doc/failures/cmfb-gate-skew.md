# Path B's output common mode 21 mV high at ff_cold

## What failed

The startup bench read an output common mode 21.1 mV above 0.55 V at 1 us at ff_cold, against 20 mV, in the sign-off run of the extracted OTA with the class-AB VCMO buffer (`signoff run signoff/nitfir2.toml` in a scratch clone). The multitone run at the same corner read only 0.5 mV at the start of its record, because that figure is taken at path A's first sample.

## Cause

The two paths settle at different common modes. Sampled at the end of their own transfer halves in the multitone runs, path A sat at -2.1 mV and path B at +21.3 mV from 0.55 V at ff_cold, and +0.5 and +9.6 mV at tt. At 1 us the startup bench happens to read a half in which path B drives the outputs.

A run of the startup deck at ff_cold that saved both CMFBs showed where the difference comes from. Both control nodes sit at the same 366.6 mV, but the sense capacitors of path A hold 184 mV between the outputs and the control node, and those of path B 207 mV. The refresh capacitors bring both to the 193 mV between VCMO and VBCM, so the switches that join the refresh capacitors to the outputs leave a different charge in each path.

A second run that saved the switch lines gave the reason. Every line that rests high in reset (CK1, CK2B, the summing-node and output resets) reached mid-supply 30 ps before the lines that rest low. Path B takes the CMFB clocks crossed, so the PMOS half of path A's output switch opened 30 ps before its NMOS half, while in path B the NMOS half opened first. The skew came from the logic view. The sequencer sends the outputs that rest high inverted, and a dac_bridge with out_low above out_high crosses mid-supply 30 ps before the plain one with the same edge, which a two-bridge deck showed.

## Fix

The logic views turn the inverted outputs back with an XSPICE inverter of 1 ps and drive every line through the same bridge, so the two gates of each CMFB switch move together. The full view changes in the same way, so logic_phases still judges what the whole-circuit decks run. With this change the startup bench read 0.6 to 9.5 mV over the four corners, and the two paths came within 4 mV of each other at ff_cold, both 5 to 11 mV high (`signoff sim signoff/nitfir2.toml startup logic_phases --samples 0` in a scratch copy that also wrote the paths' outputs). What is left at ff_cold is mostly the VBCM replica's error of 8.6 mV (ota_loop, out_cm_error_mv). The shortest phase gap fell from 0.327 to 0.302 ns at ff_cold.

The sensitivity stays in the design. About 30 ps of skew between the two gates of the CMFB output switches moves a path's common mode by 10 to 20 mV at ff_cold, so the layout of the logic must keep CK1 and CK1B, and CK2 and CK2B, matched.
