# Booster doublet

## What failed
After the slewing fix the settling still had a 2.6 ns tail at ss_hot and missed 0.1% at 14.9 ns.

## Cause
The PMOS cascodes were 112 um / 0.5 um, about 0.5 pF of gate, and the booster's 0.11 mS put its unity-gain frequency near 35 MHz, below the 110 MHz closed-loop bandwidth. The pole-zero doublet of a gain-boosted stage sits near that frequency and sets the slow tail.

## Fix
Both cascodes use short channels (0.2 um PMOS, 0.25 um NMOS) so that each booster drives well under 0.1 pF, and the booster loads were made smaller. The remaining error at 14.9 ns is 0.07% at ss_hot, 0.01% at ss_cold, from a transient of the OTA with the normal taps, CF and the 500 ohm / 1 pF load (schematic, the same transient run outside the project benches).
