# The logic's SPICE view started with its switches closed

## What failed

The first hand run of the logic phase bench at tt (the logic's SPICE view, transistor-level kit cells with the sequencer in d_cosim) began from a wrong state. At the operating point every transfer line of path A, the bottom-plate short and the multiplexer of path A and every sampling line of path B were high, although RST_N was low. In the whole circuit that would connect the inputs to each other through the input switches and the bottom-plate shorts, and put every tap on the summing nodes, in the very operating point that the whole-circuit runs start from.

A second fault lay under the first. Until the first falling edge of CLK54, 14 ns in, the sequencer's registers were unknown, and the bridges put unknown outputs at half the supply.

Once both were fixed, the reset state itself was the next fault. It held only the summing-node resets and the output shorts on and opened every other switch, with the CMFB clocks low. The top plates, the bottom plates, the multiplexer's path side and the CMFB capacitors then had no DC path, so the whole circuit's operating point was not defined.

## Cause

The d_cosim code model sets all its outputs to 0 when it starts and passes the Verilog's values on only after its output delay, so the operating point always sees 0 on every output. The sequencer's selects are active low, so 0 selected every bank and every node.

The registers were unknown because d_cosim sets the Verilog inputs to 0 before the always blocks wait on them. The reset input was therefore already low when they started, and they saw no falling edge of it.

## Fix

The generated wrapper sends each output that rests high in reset inverted, and a second bridge model with `out_low={vddd}` and `out_high=0` inverts it back. An output at 0 in d_cosim then reads as the reset state. The wrapper also gives the sequencer a power-on reset edge in its first picosecond, as RST_N held low does in the circuit.

A name no longer tells which outputs rest high, since the sequencer now also sends the inverted inputs of the lines that are on in reset (RE, RD, CK1, CK2B) and path B's bank selects, which rest low. tools/logic_netlist.py therefore runs the sequencer's RTL in Icarus, held in reset with every other input at 0 as d_cosim starts it, and takes each output's rest level from that run. An output that is unknown there stops the netlister.

The reset state now gives every switch node a DC path. From reset until P1 of period 0 starts, both paths hold these lines.

| on | off |
|---|---|
| SE and SD of all four banks, RE, RD, MX, CK1 | every TR, XD, CK2 |

The complements follow (SDB, RDB and MXB low, XDB high, CK1B low, CK2B high). Path B samples in P2, the half that the divider rests in, so in reset the sequencer selects all its banks, and its own phases hold its sampling lines on until the first P1 edge, which is its usual sampling edge. Path A samples in P1, so its sampling lines have a second term at transistor level (sg13g2_o21ai_1 in place of the select gate) that holds them on through the P2 phases while path A is not yet running. The same term keeps both multiplexer switches on. At the first P1 edge these P2 phases end and the circuit runs as before. Path A samples bank 0 in P1, and RE, RD and CK1 stay on through P1 of period 0 as they did.

## Checks

For the first two faults, two hand runs of the earlier view at tt showed its reset state at the operating point, no switch line above 6 uV in the first 20 ns, and every line at the level of the Icarus bench's reference model at 33 points from 10 ns to 300 ns.

The Icarus bench's reference model has the new reset state. `make logic-test` passes at RTL and on the synthesised gates, with 7844 checks, no failure and no unknown output each. tests/test_logic.py checks the rest levels of the bridges, has mutants that drop the hold of path A, of path B, of the multiplexers or of CK1 or end it at the arming edge, which the Icarus bench catches, and runs the phase bench on a stand-in logic of sources with known edges.

bench/logic_phases.sp now reads all 75 lines from the operating point to the first P1 edge. In `signoff sim signoff/nitfir2.toml logic_phases --corner tt --samples 0` (schematic view, reltol=1e-3) all 75 were within a tenth of the supply of their reset level at the operating point and until the first P1 edge. P1 started on the sixth rising CLK54 edge after the RST_N release, as before. A hand-run copy of that deck that saved its waveforms showed path B's top plates opening 0.37 ns after that edge and its input switches 1.02 ns after it, and path A's top plates of banks 1 to 3 opening 0.57 ns after it.
