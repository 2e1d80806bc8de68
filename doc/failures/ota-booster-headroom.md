# Booster amplifier out of saturation

## What failed
The first NMOS-cascode booster, a PMOS pair sensing the 0.18 V fold node directly, had its input device at the edge of triode (gm/gds of 5 to 9) and a gain near 7 instead of 20 (schematic, operating-point runs outside the project benches).

## Cause
Its input device sees VSD = VSG(booster pair) - VGS(NMOS cascode), so it saturates only if the NMOS cascode's VGS stays below the PMOS threshold. At ss_cold both are about 0.45 V.

## Fix
A PMOS source follower (10 uA) shifts the fold node up by about 0.5 V and an NMOS pair compares it with VBNC, the fold reference shifted by an equal follower in the bias cell. The booster's input device now has 0.3 V or more at every corner. The PMOS-cascode booster mirrors this with an NMOS follower and a PMOS pair.
