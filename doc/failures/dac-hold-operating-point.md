# Bench DAC floating at the operating point

## What failed

The first sign-off run with the DAC timed from the simulated DACCLK read a record common-mode drift of 123.4 mV at tt, against 5 mV, and the multitone run of mismatch sample 1 stopped with "Transient op failed, timestep too small". The other rows at tt were met. The run's output common mode sat at 0.278 V from the operating point until the paths left reset at 116 ns, and only reached 0.53 V at 400 ns. A scratch slice of the deck that saved the references showed VCMO at 0.185 V and VCMI at 0.100 V at tt before the release, with the bias voltages at their normal levels.

## Cause

The bench DAC is a switch and a 1 pF hold on each side, closed for a moment after each DACCLK edge. In reset DACCLK does not run, so the switch stays open, and at DC each hold capacitor hangs on the 1e12 ohm off resistance alone. ngspice's gmin and source stepping failed on this, and the transient method that took over left the hold capacitors far below the stimulus. The DAC's common mode was therefore wrong until the first DACCLK edge, and VCMO and VCMI, which follow the DAC's common mode, slewed up from there. In sample 1 the transient method did not converge at all.

## Fix

A second switch in the bench closes each hold for the first 10 ns, so that the DAC puts out its first sample from power-on. With it, dynamic gmin stepping finds the operating point of mismatch sample 1 directly. The record_cm_drift row caught this, since every other figure at tt looked normal.
