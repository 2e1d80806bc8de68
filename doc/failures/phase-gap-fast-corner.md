# Phase gap at the fast corner

## What failed

The flow's data checks find the gap between halves too short at the fast corner. With the 5% derate, path A's input switches (SD_A, on the delayed phase of P1) go off only 0.169 ns before path B's top plates (SE_B, on the early phase of P2) come on, against 0.25 ns, so logic_setup reads -0.081 ns (`signoff sim signoff/nitfir2.toml flow --corner tt --samples 0`, routed layout with OpenRCX parasitics and the kit's Liberty). The same pair is the shortest at the slow corner too, where it meets the limit with 0.189 ns to spare. Timed again on the same routed layout without the derate, the gap at the fast corner is 0.267 ns, and the transistor-level logic phases bench read 0.301 ns at ff_cold with no wires between the cells.

## Cause

The gap is d, one delay cell and nine inverters, and the two lines reach it through very different drivers. The delayed phase leaves through an o21ai_1 that drives an inv_8 and then an inv_4 into 65 fF, while the top-plate line leaves through a single nor2_2 into 22 fF. At the fast corner without the derate, the step from hd1 to hd2_n4 is 0.465 ns, and the drivers of SD_A take 0.17 ns longer than those of SE_B. The derate then moves the two arrivals apart by 5% each, including the divider flop and the first delay cell, which both paths share, and takes another 0.1 ns.

## Fix

A second delay cell (sg13g2_dlygate4sd2_1, u_delay2b) now follows u_delay2, so the second step of the delay line is longer by about 0.1 ns at the fast corner and 0.26 ns at the slow one. The flow then reads a worst setup and data-check slack of +0.028 ns at the fast corner and a hold slack of 0.125 ns (`signoff sim signoff/nitfir2.toml flow --corner tt --samples 0 -j 1`). At transistor level the logic phases bench reads a shortest gap of 0.423 ns at ff_cold and a largest of 1.041 ns at ss_hot, within the 1.2 ns that the slow corners allow, and CLK54 to path B's top plate is unchanged at 0.255 to 0.560 ns (`signoff sim signoff/nitfir2.toml logic_phases --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4`).

Every phase of a half now starts later by the added delay, so each sampling, transfer and reset window is shorter by that much. The whole-circuit figures at every corner come from the sign-off run with this change.

The planted fault `tests/faults/gap_cell_left_out.patch` takes the added cell out again, and the flow's data checks must catch it.
