# ota_loop operating point

## What failed
With cmc and the summing nodes held through 1 MH inductors, the operating point of the multi-copy bench failed gmin and source stepping in some corners. ngspice then took a transient operating point, in which the inductors had not settled, and the bench printed margins from a state that was no DC solution (out_cm_error_mv = 149 at ss_cold). An operating point after an alter of a DC source (the CMFB clock phase) failed the same way.

## Cause
The inductors add branch equations that neither gmin stepping nor rshunt regularises, and 1 MH never settles within a transient operating point.

## Fix
Each of cmc and the summing nodes is now held by bench_hold, a current proportional to its error and low-passed at 0.16 mHz, with rshunt = 1e12. Every configuration and clock phase is its own copy, so no DC source is altered, and the bench checks after the operating point that every held node is within 1 mV of its target, voiding the margins otherwise.
