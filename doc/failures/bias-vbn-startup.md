# VBN slow after power-up

## What failed
After a 100 ns supply ramp, VBN was still 27 mV low at 1 us at ss_cold, which leaves the sinks about half their current (schematic, a transient of the bias cell with 10 pF and 12 pF of gate load, run outside the project benches).

## Cause
VBN drives about 10 pF of sink gates in the two OTAs and was charged by a single 10 uA branch.

## Fix
The VBN branch is two units (20 uA). VBN is within 0.1 mV of its final value at 1 us at every corner.
