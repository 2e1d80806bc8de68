# cmref_loop method missed its known answer

## What failed

The first run of the cmref_loop bench printed margins near 57 degrees, and its check loop k, whose exact return ratio is 58 degrees, read 39.5 degrees away from it. The bench voided the margins and counted two failures.

## Cause

The current-injection ratio of Tian's method had the wrong sign for the way the bench defines its currents. The bench injects 1 A into the gate node and takes the return current as the one that flows from the gate node into the loop-break resistor. With the voltage ratio taken as minus the return-side voltage over the gate voltage, the current ratio is the return current over the forward current, with no minus sign.

## Fix

The sign is corrected, and check k now reads its exact margin to within 0.01 degrees at every corner. A formula with the old sign, worked out by hand on check k, gives a return ratio 0.29 times the exact one at 3 MHz, so the check catches this mistake.
