# Passband and function error at ss_cold

## What failed

In the full sign-off run of the first circuit (schematic), the multitone bench at ss_cold (1.08 V, -40 C, passives at wcs) read passband deviations of +0.41, +0.34, +0.18 and +0.07 dB at 0.42, 2.11, 4.22 and 5.48 MHz, and a function error of -25.3 dB. The thd bench read -43.7 dB there. tt, ss_hot and ff_cold met every row.

The output samples fitted y[n] = 0.978 y_design[n] + 0.033 y[n-1] + 0.030 y[n-2], so each output kept about 3% of the two samples before it. Memory like this raises the gain at low frequencies, which is the shape of the passband error, and because it depends on the level it distorts.

## Causes

There were two, and both lie in the reset half of a path.

The first is the CF reset. While a path resets, its summing nodes are tied to VCMI and its outputs are shorted, but the OTA stays active. The output short has about 2 kohm at ss_cold, so the OTA amplifies the drop across the summing-node switches about five times into it, and CF discharges as if it were six times larger. With 2 um switches the reset time constant was about 6.5 ns at ss_cold, and CF kept 5.7% of its last output at the end of the 16.7 ns reset. This is the same-path memory of the fit.

The second showed once the first was mended. With 16 um summing-node switches, path A's output at ss_cold decayed in reset with a time constant of about 1.8 ns and kept 0.005% at the end, but path B's slowed down from 8 ns on (time constants of 3 to 6 ns) and kept 0.10% (`signoff sim` of multitone at ss_cold, schematic, with the summing and CMFB nodes saved). The two OTAs share their CMFB clocks, and path B resets in P2, which is when CK2 puts the refresh capacitors across the sense capacitors. Each refresh capacitor then joins an output that still holds the last sample, and it settles through two 2/4 um transmission gates of about 35 kohm each at ss_cold, so its charge reaches the output short with a time constant of several ns. Path A resets in P1, when its refresh capacitors sit at VCMO and VBCM, away from its outputs. The same run showed the two paths' common modes 4 mV apart.

## Fix

The summing-node switches are 16 um wide (they were 2 um), which keeps the reset time constant near 1 ns at ss_cold. Path B takes the CMFB clocks crossed (CK2 on its CK1 inputs and the other way round), so each OTA refreshes its sense capacitors while it transfers and recharges its refresh capacitors while it resets. No refresh capacitor meets an output in reset any more.

multitone now prints `reset_residue_pct`, the largest differential output of either path at the end of its reset over the record, and a row of the project's own holds it to 0.02%. After both changes, with the extracted OTA, multitone at ss_cold read a residue of 0.0065%, passband deviations of -0.032 to -0.040 dB, a function error of -47.4 dB and an image rejection of 57.7 dB (`signoff sim signoff/nitfir2.toml multitone --corner ss_cold`, from a scratch copy that also saved the reference and CMFB nodes).

In the final CI, with the class-AB VCMO buffer, the XSPICE divider and every switch line through the same bridge, multitone at ss_cold read a residue of 0.0165%, passband deviations of -0.040 to -0.049 dB, a function error of -45.7 dB and an image rejection of 56.9 dB, and thd read -67.0 dB. The residue is 2.5 times the earlier run's and still within its row. It sits at tens of microvolts, where the time steps that the switch lines force move it, as the tolerance attempts in the note Simulation cost showed.
