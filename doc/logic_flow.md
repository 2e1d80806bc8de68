# Logic flow

The logic (nitfir2_logic) goes through the kit's stock OpenROAD flow on ihp-sg13g2, from synthesis to detailed routing, and the routed design is then timed at the slow and the fast corner with a 5% derate. `make flow` runs it all through `flow/run.py`, in `build/flow`, and prints three figures, which the bench `flow` of the sign-off configuration judges against the rows logic_route, logic_setup and logic_hold.

| Figure | What it is |
|---|---|
| route_violations | violations in the detailed router's DRC report, which must agree with the last count in its log |
| setup_slack_ns | worst setup, recovery, max-delay and data-check slack, over slow and fast |
| hold_slack_ns | worst hold and removal slack, over slow and fast |

## How the flow runs

`flow/config.mk` is the ORFS configuration. It reads the RTL with slang, uses the kit's own Liberty (`sg13g2_stdcell_slow_1p08V_125C` and `sg13g2_stdcell_fast_1p32V_m40C`, with CORNERS = slow fast, so that the flow repairs at both), and runs on 2 cores with the router's seed fixed (OR_SEED = 7). The other settings follow the kit's known traps: routing tracks on the cells' grid with a layer adjustment of 0.3, clock tree clusters of at most 8 sinks, a hold margin of 50 ps, and filler cells without decaps, placed ahead of detailed routing. The pins sit on the top and bottom edges only. In a first run with pins on all four edges, the router's last two violations were between the CLK54 pin and a via stack that joins the rails to the ring at the left edge, and they took it from its fifth to its eleventh iteration.

The delay line, the phase gates and the switch drivers are kit cells in the RTL, because the analog runs simulate exactly those cells. `flow/keep.tcl` marks each of them dont_touch before the floorplan, with every net that it drives or reads, so the flow can neither resize them nor buffer their nets. The three flops sit on CLK54 and on the resets, which the clock tree and the resizer must reach, so for them only the nets that they drive are kept, and the synchronised reset is left free to be buffered. After routing the script checks that every kit cell of the RTL is still in the netlist with its master, and fails otherwise.

The resizer stopped with an error where a pin swap would reconnect a pin on a kept net, instead of skipping that move, and it stopped in the same way where it wanted a buffer in front of a kept cell, which is why the nets that such cells read are kept too. Pin swaps are switched off (SKIP_PIN_SWAP), and so is gate cloning (SKIP_GATE_CLONING), which reconnects pins in the same way.

After routing, OpenRCX extracts the wires with the platform's rules, and OpenROAD times the design twice, with one corner's Liberty loaded each time. Both corners use the same extracted parasitics. The script fails if a report is missing or can't be read, if the router did not finish, or if the worst slacks that OpenSTA reports are not reached by its listed paths.

## Constraints

All constraints are in `flow/nitfir2_logic.sdc`, which both the flow and the final timing read.

| Constraint | Value | Reason |
|---|---|---|
| CLK54 | 18.52 ns, 0.2 ns edges at every input | the bench clock of 54 MHz |
| Derate | early 0.95, late 1.05, cell and net delays | the specification's 5% |
| RST_N, TE, SEL[2:0] | input delay 0 to 3.70 ns after the rising edge of CLK54 | a fifth of the period. RST_N is synchronised inside, and the budget lets the recovery and removal of both synchroniser flops be timed |
| Switch line loads | 5 to 580 fF | the gate loads of the logic phases bench, from the switch widths |
| DACCLK, CMR, CMRB | output delay 0 | each must settle before the next rising edge, which starts the next half |
| Other switch lines | no output delay | their data checks time them, and OpenSTA drops a data check at a port that has an output delay |
| Gaps | data check, setup 0.25 ns | every line of the half that ends must be off 0.25 ns before any line of the next half comes on, at both boundaries (2738 checks) |
| CLK54 to SE_B | max delay 2 ns, rising CLK54 to falling SE_B | path B's top plates must open before the DAC moves |
| Phase gates | false path through a rising A input and a falling B input | each phase starts from a later tap at B and ends from A, and either of those edges arrives while the other input holds the gate |
| Selects | false path from the falling edge through the switch lines | the selects change in the middle of the half in which their phase is off |
| Hold terms | false path through B1 of path A's sampling gates and both multiplexer gates | they act only in reset, when every line that moves follows the P2 phases |

A line turns on as it rises, and a complement line (SDB, XDB, RDB, MXB, CK1B, CK2B) as it falls. A data check's setup is timed on the same edge, with the late arrival of the line going off against the early arrival of the line coming on, so a gap shorter than 0.25 ns with the derate is negative slack. For example, at the P1 to P2 boundary SD_A[2] falling is checked against SE_B[0] rising, and at the P2 to P1 boundary SD_B[2] falling against SE_A[0] rising.

## Results

From `signoff sim signoff/nitfir2.toml flow --corner tt --samples 0 -j 1`, on the routed layout with OpenRCX parasitics and the kit's Liberty, with the second delay cell in the delay line. The flow takes about 2.5 to 3.5 minutes of wall time on 2 cores, depending on the machine's load.

| Slack (ns) | slow | fast |
|---|---|---|
| setup, worst of all max checks | 0.446 | 0.028 |
| hold, worst of all min checks | 0.296 | 0.125 |
| gaps, worst data check | 0.446 | 0.028 |
| CLK54 to SE_B, max delay | 0.828 | 1.461 |
| registers and recovery | 4.345 | 5.068 |
| registers and removal, hold | 0.296 | 0.125 |

The router finished with no violation. The worst gap at both corners is from path A's input switches going off (SD_A, the delayed phase of P1) to path B's top plates coming on (SE_B, the early phase of P2). Before the second delay cell was added, this gap was 0.169 ns at the fast corner with the derate, against 0.25 ns, and logic_setup read -0.081 ns. The note Phase gap at the fast corner has the cause and the fix, and the planted fault `tests/faults/gap_cell_left_out.patch` takes the cell out again, which the flow reads as -0.081 ns. CLK54 reaches SE_B in 1.17 ns at the slow corner with the derate, within the 2 ns.

## Not covered

The flow stops after detailed routing. It places no metal fill, writes no GDS, and runs neither the kit's DRC deck nor LVS (the flow's own `make lvs` fails as installed). Both corners use one set of extracted parasitics. h and the P1 transfer phase drive 9 inputs each against Liberty's fanout limit of 8, because their nets are kept, and nothing else breaks a slew, capacitance or fanout limit. The largest gap, which the architecture holds under 1.2 ns at the slow corners, is not timed. The gaps are timed while the paths run. In reset every line that moves follows the P2 phases, so there is no boundary between halves to check.
