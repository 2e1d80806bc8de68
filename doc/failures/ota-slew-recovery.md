# Slow settling after a full-scale step

## What failed
With 300 uA per input device and 150 uA per cascode branch, a 0.5 V differential transfer step left 0.22% error at 14.9 ns at ss_hot, where 0.1% is allowed (schematic, a transient of the OTA with the normal taps, CF and the 500 ohm / 1 pF load, run outside the project benches).

## Cause
The sinks carried 450 uA, less than the 600 uA tail. While the pair slewed, one fold node received more current than its sink took, the cascode turned off and its booster drove the cascode gate to ground. The booster then had to slew back with its 40 uA before the loop could settle.

## Fix
The sinks now carry 530 uA (250 uA per input device, 280 uA per cascode branch), more than the whole 500 uA tail, so no cascode turns off and the boosters stay linear.
