# Slow CMFB start

## What failed
Started with cmc at 0 V or at VDDA and the clocks running, the output common mode was still 100 to 500 mV away at 300 ns and had not settled at 1 us (schematic, a transient of one OTA in its reset configuration, run outside the project benches).

## Cause
The control devices were 1 um long and put about 0.9 pF of gate on cmc, while the refresh capacitors were 2 units a side. Each period moved cmc only about 7% of the way to its steady state.

## Fix
The control devices are 0.5 um long (about 0.25 pF on cmc) and the refresh capacitors are as large as the sense capacitors (4 units a side). The output common mode now settles within about 300 ns from either rail, and from a power-up ramp it is within 5 mV of VCMO at 1 us at ss_cold and ss_hot.
