# The whole circuit had no operating point

## What failed

The first whole-circuit runs at tt, with ideal phases and then with the logic's SPICE view, could not find an operating point. Gmin and source stepping failed, and with the logic at transistor level the transient fallback failed too, leaving every node at nan.

## Cause

In reset the logic held every switch open except the summing-node resets and the output shorts. The top and bottom plates of every tap, and the 1 pF loads behind the open multiplexer, were then joined to the rest of the circuit only by capacitors and by the junctions of off switches, so the DC matrix was singular.

## Fix

The reset state now closes the sampling switches of every bank (top plates to VCMI, bottom plates to the inputs), the summing-node resets, the output shorts and both multiplexer switches, with CK1 high so that the refresh capacitors of the CMFB sit between VCMO and VBCM. The only node left without a DC path is the CMFB control node `cmc`, which the benches start at 0.38 V with `.ic` (VBCM is 0.36 to 0.46 V over the corners). The operating point at tt now converges by dynamic gmin stepping.
