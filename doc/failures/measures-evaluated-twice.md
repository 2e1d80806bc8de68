# Bench figures were measured twice

## What failed

The first multitone deck printed `dacclk_delay_ns = failed` after a correct value, and its run took twice the CPU time of a single transient.

## Cause

The deck had a `.tran` card and also ran the analysis from its `.control` block. In batch mode ngspice then ran the transient twice, and evaluated the `.meas` cards again after the control block, where a `param=` measure found nothing and failed.

## Fix

The decks pass the times they need to the control block with `.csparam`, run the transient there, and make every measurement with `meas` and `let` in the control block. A measure that finds nothing now leaves its vector undefined, so the `let` that uses it stops the run with an error.
