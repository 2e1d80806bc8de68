"""Write the SPICE view of nitfir2_logic from its Yosys netlist.

Kit cells become instances of the kit's subcircuits by name, and the sequencer,
a black box in the netlist, becomes a d_cosim instance that runs its RTL in
Icarus, between XSPICE bridges. The Verilog wrapper that d_cosim loads is written
here too, so that its port order and the bridges' order come from one list.
"""

import argparse
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TOP = "nitfir2_logic"
SEQUENCER = "nitfir2_sequencer"
RESET = "rst_n"
SUPPLY = "VDDD"
GROUND = "VSS"

# Icarus hands d_cosim at most 32 bits a port
PORT_BITS = 32

# XSPICE defaults are 1 ns. The sequencer gates the transfer, reset and CMFB
# lines, so its outputs come after the gate and phase-net load that those lines
# had at transistor level, about 150 ps at tt. The phases are sensed with little
# delay, and the bridges' edges are a gate's.
COSIM_DELAY = "150p"

# The reset synchroniser's kit flops, which the lean view replaces, and their delay there
SYNCHRONISER = ("u_reset_meta", "u_reset_sync")
RESET_FLOP_DELAY = "200p"

# The divider flop, which the lean view also replaces. The kit flop takes 240 to 260 ps from
# CLK54 to h at tt (logic_phases, full view); the XSPICE flop gets that less the sense delay
# and half the bridge's edge. The phases all follow h, so the corners' spread of this delay
# only moves them together.
DIVIDER = "u_divider"
DIVIDER_DELAY = "210p"
BRIDGE_SENSE = "10p"
BRIDGE_EDGE = "60p"

# The inverter that restores the outputs that rest high and the buffer on those that rest low
# share one delay, so that both groups reach their bridges at the same instant.
GATE_DELAY = "1p"


def kit_cells(path):
    """Pin order and MOS count of every subcircuit in the kit's netlist."""
    pins, devices, name = {}, {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            pins[name] = words[2:]
            devices[name] = 0
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "XxMm":
            devices[name] += 1
    if not pins:
        raise SystemExit(f"no subcircuit in {path}")
    return pins, devices


def spice_name(text):
    return re.sub(r"_+", "_", re.sub(r"[^A-Za-z0-9_]", "_", text)).strip("_")


def bit_names(module):
    """One SPICE node name for every bit: ports first, then other named wires."""
    names = {"0": GROUND, "1": SUPPLY}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            names[bit] = port + (str(index) if len(info["bits"]) > 1 else "")
    wires = sorted(module["netnames"].items(), key=lambda item: (item[1]["hide_name"], len(item[0]), item[0]))
    for wire, info in wires:
        for index, bit in enumerate(info["bits"]):
            if bit not in names:
                names[bit] = spice_name(wire) + (f"_{index}" if len(info["bits"]) > 1 else "")
    return names


def subckt_ports(module):
    """Inputs, then outputs in their declared order, buses split with the index appended."""
    ports = []
    for direction in ("input", "output"):
        for port, info in module["ports"].items():
            if info["direction"] == direction:
                ports += [port + (str(i) if len(info["bits"]) > 1 else "") for i in range(len(info["bits"]))]
    return ports


def sequencer_bits(design, cell):
    """The sequencer's input and output bits, each as (port, index, connected bit), MSB first per port."""
    ports = design["modules"][SEQUENCER]["ports"]
    inputs, outputs = [], []
    for port, info in ports.items():
        width = len(info["bits"])
        connected = cell["connections"][port]
        bits = [(port, index, connected[index], width) for index in reversed(range(width))]
        (inputs if info["direction"] == "input" else outputs).extend(bits)
    return inputs, outputs


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def rest_levels(rtl, inputs, outputs):
    """Each output bit of the sequencer in reset with every other input at 0, as d_cosim starts it."""
    declarations = []
    for port, index, _, width in inputs:
        if index == width - 1:
            start = "1'b1" if port == RESET else "'0"
            declarations.append(f"    logic [{width - 1}:0] {port} = {start};")
    shown = []
    for port, index, _, width in outputs:
        if index == width - 1:
            declarations.append(f"    wire [{width - 1}:0] {port};")
            shown.append(port)
    probe = "\n".join([
        "`timescale 1ns / 1ps",
        "module rest_probe;",
        *declarations,
        f"    {SEQUENCER} u (.*);",
        "    initial begin",
        f"        #0.001 {RESET} = 1'b0;",
        "        #1;",
        *[f'        $display("{port} %b", {port});' for port in shown],
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ])
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "probe.sv").write_text(probe)
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "rest_probe", "-o", f"{folder}/probe.vvp",
                                   f"{folder}/probe.sv", str(rtl)], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise SystemExit(f"the rest probe of {rtl} does not compile:\n{compiled.stderr}")
        done = subprocess.run(["vvp", "-n", f"{folder}/probe.vvp"], capture_output=True, text=True)
    values = dict(re.findall(r"(?m)^(\w+) ([01xz]+)$", done.stdout))
    levels = []
    for port, index, _, width in outputs:
        bits = values.get(port, "")
        if len(bits) != width or not set(bits) <= {"0", "1"}:
            raise SystemExit(f"{SEQUENCER} output {port} rests at {bits or 'nothing'} in reset")
        levels.append(bits[width - 1 - index] == "1")
    return levels


def wrapper(inputs, outputs, high, source):
    """The Verilog top that d_cosim loads: one input vector and the outputs in ports of at most 32 bits."""
    groups = chunks(outputs, PORT_BITS)
    lines = [
        f"// Generated by tools/logic_netlist.py for the d_cosim view of {source}; do not edit",
        "`timescale 1ns / 1ps",
        "",
        "module nitfir2_sequencer_cosim (",
        f"    input  wire [{len(inputs) - 1}:0] d_in,",
    ]
    lines += [f"    output wire [{len(group) - 1}:0] d_out{n}{',' if n < len(groups) - 1 else ''}" for n, group in enumerate(groups)]
    lines += [
        ");",
        "",
        "    // d_cosim sets the inputs to 0 before the registers can see an edge, so a",
        "    // power-on reset edge holds the sequencer for the first picosecond, as RST_N",
        "    // held low at power-up does in the circuit.",
        "    reg [1:0] power_on = 2'd0;",
        "    initial begin",
        "        #0 power_on = 2'd1;",
        "        #0.001 power_on = 2'd2;",
        "    end",
        "",
        "    // The operating point sees every output of d_cosim at 0, so the outputs that",
        "    // rest high in reset are sent inverted, and a digital inverter turns them back.",
        f"    wire [{len(outputs) - 1}:0] q;",
        "",
        f"    {SEQUENCER} u_sequencer (",
    ]
    connections = {}
    for position, (port, index, _, width) in enumerate(inputs):
        bit = f"d_in[{len(inputs) - 1 - position}]"
        connections.setdefault(port, {})[index] = f"power_on == 2'd2 ? {bit} : power_on == 2'd0" if port == RESET else bit
    for position, (port, index, _, width) in enumerate(outputs):
        connections.setdefault(port, {})[index] = f"q[{position}]"
    ports = []
    for port, bits in connections.items():
        ordered = [bits[index] for index in reversed(range(len(bits)))]
        ports.append(f"        .{port}({ordered[0] if len(ordered) == 1 else '{' + ', '.join(ordered) + '}'})")
    lines += [",\n".join(ports), "    );", ""]
    for n, group in enumerate(groups):
        bits = [f"{'~' if high[PORT_BITS * n + position] else ''}q[{PORT_BITS * n + position}]" for position in range(len(group))]
        lines += wrap([f"    assign d_out{n} = {{", ", ".join(bits) + "};"], indent="        ")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def wrap(words, indent="+ ", width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", required=True, help="Yosys netlist of nitfir2_logic, sequencer as a black box")
    parser.add_argument("--cells", required=True, help="the kit's sg13g2_stdcell.spice, read for pin orders only")
    parser.add_argument("--vvp", required=True, help="absolute path of the compiled sequencer")
    parser.add_argument("--rtl", required=True, help="the sequencer's RTL, run in reset for its rest levels")
    parser.add_argument("--spice", required=True)
    parser.add_argument("--lean", required=True, help="the lighter view that the whole-circuit decks run")
    parser.add_argument("--wrapper", required=True)
    args = parser.parse_args()

    if not Path(args.vvp).is_absolute():
        raise SystemExit(f"--vvp {args.vvp} must be absolute, since the decks run in other folders")
    design = json.loads(Path(args.json).read_text())
    module = design["modules"][TOP]
    pins, devices = kit_cells(args.cells)
    names = bit_names(module)

    instances, count, sequencers, kinds = [], 0, [], {}
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind == SEQUENCER:
            sequencers.append(cell)
            continue
        if kind not in pins:
            raise SystemExit(f"cell {name} is a {kind}, which is neither a kit cell nor the sequencer")
        nodes = []
        for pin in pins[kind]:
            if pin == "VDD":
                nodes.append(SUPPLY)
            elif pin == "VSS":
                nodes.append(GROUND)
            elif pin in cell["connections"]:
                nodes.append(names[cell["connections"][pin][0]])
            else:
                raise SystemExit(f"pin {pin} of {name} ({kind}) is not connected")
        instances.append(f"X{spice_name(name)} {' '.join(nodes)} {kind}")
        kinds[instances[-1]] = (name, kind)
        count += devices[kind]
    if len(sequencers) != 1:
        raise SystemExit(f"expected one {SEQUENCER}, found {len(sequencers)}")

    inputs, outputs = sequencer_bits(design, sequencers[0])
    if RESET not in [port for port, *_ in inputs]:
        raise SystemExit(f"{SEQUENCER} has no input {RESET}")
    analog_in = [names[bit] for _, _, bit, _ in inputs]
    analog_out = [names[bit] for _, _, bit, _ in outputs]
    digital_in = ["d_" + node for node in analog_in]
    high = rest_levels(args.rtl, inputs, outputs)
    digital_out = [("d_inverted_" if rest else "d_") + node for node, rest in zip(analog_out, high)]
    low_digital = [node for node, rest in zip(digital_out, high) if not rest]
    low_analog = [node for node, rest in zip(analog_out, high) if not rest]
    high_digital = [node for node, rest in zip(digital_out, high) if rest]
    high_analog = [node for node, rest in zip(analog_out, high) if rest]

    ports = subckt_ports(module)
    bridges = {"low": (low_digital, low_analog), "high": (high_digital, high_analog)}
    full = view(ports, args.vvp, analog_in, digital_in, digital_out, bridges, instances, [],
                f"{count} MOS in {len(instances)} kit cells; the sequencer runs in d_cosim (Icarus)")
    Path(args.spice).write_text(full)

    # The lean view drops the inverter after each bridge and drives the line from the bridge,
    # and runs the reset synchroniser as XSPICE flops
    drivers = {line.split()[2]: line.split()[1] for line in instances
               if kinds[line][1].startswith("sg13g2_inv_") and line.split()[2] in analog_out and line.split()[1] in ports}
    lean_bridges = {"low": ([], []), "high": ([], [])}
    for rest, (digital, analog) in bridges.items():
        for digital_node, analog_node in zip(digital, analog):
            if analog_node in drivers:
                other = "high" if rest == "low" else "low"
                lean_bridges[other][0].append(digital_node)
                lean_bridges[other][1].append(drivers[analog_node])
            else:
                lean_bridges[rest][0].append(digital_node)
                lean_bridges[rest][1].append(analog_node)
    synchroniser = [line for line in instances if kinds[line][0] in SYNCHRONISER]
    if len(synchroniser) != len(SYNCHRONISER) or not all(kinds[line][1] == "sg13g2_dfrbpq_1" for line in synchroniser):
        raise SystemExit(f"the reset synchroniser is not the two sg13g2_dfrbpq_1 {', '.join(SYNCHRONISER)}")
    divider = [line for line in instances if kinds[line][0] == DIVIDER]
    if len(divider) != 1 or kinds[divider[0]][1] != "sg13g2_dfrbp_1":
        raise SystemExit(f"the divider is not the sg13g2_dfrbp_1 {DIVIDER}")
    divider_pins = dict(zip(pins["sg13g2_dfrbp_1"], divider[0].split()[1:]))
    replaced = set(SYNCHRONISER) | {DIVIDER}
    kept = [line for line in instances if kinds[line][0] not in replaced and line.split()[2] not in drivers]
    lean_count = sum(devices[kinds[line][1]] for line in kept)
    lean = view(ports, args.vvp, analog_in, digital_in, digital_out, lean_bridges, kept,
                reset_flops() + divider_flop(divider_pins),
                f"{lean_count} MOS in {len(kept)} kit cells, the lean view: the sequencer drives its "
                f"{len(drivers)} lines and the reset synchroniser and the divider run in XSPICE")
    Path(args.lean).write_text(lean)
    Path(args.wrapper).write_text(wrapper(inputs, outputs, high, "rtl/nitfir2_sequencer.sv"))
    print(f"{args.spice}: {count} MOS in {len(instances)} kit cells, {len(inputs)} bits into d_cosim, {len(outputs)} out")
    print(f"{args.lean}: {lean_count} MOS in {len(kept)} kit cells")


def reset_flops():
    """The two-flop reset synchroniser as XSPICE flops: RST_N low clears both, and the second
    releases reset_sync_n on the second rising edge of CLK54 after RST_N rises. Their digital
    nodes must not be named d_ and a sensed node, which the sequencer's bridges already drive."""
    return [
        "* reset synchroniser",
        f".model nitfir2_reset_flop d_dff clk_delay={RESET_FLOP_DELAY} reset_delay={RESET_FLOP_DELAY} ic=0",
        ".model nitfir2_reset_one d_pullup",
        "Areset_in [ CLK54 RST_N ] [ flop_clock flop_reset_pin ] nitfir2_sense",
        "Areset_clear flop_reset_pin flop_clear nitfir2_invert",
        "Areset_one flop_one nitfir2_reset_one",
        "Areset_meta flop_one flop_clock null flop_clear flop_meta_n null nitfir2_reset_flop",
        "Areset_sync flop_meta_n flop_clock null flop_clear flop_sync_n null nitfir2_reset_flop",
        "Areset_out [ flop_sync_n ] [ reset_sync_n ] nitfir2_drive",
    ]


def divider_flop(pins):
    """The CLK54 divider as an XSPICE flop on the synchroniser's sensed clock, cleared while
    reset_sync_n is low. Its input is sensed from the kit gate that still makes it, and both
    outputs are driven with a gate's edge, as the kit flop's were."""
    if pins.get("CLK") != "CLK54" or pins.get("RESET_B") != "reset_sync_n":
        raise SystemExit(f"the divider {DIVIDER} is not clocked by CLK54 and cleared by reset_sync_n")
    return [
        "",
        "* divider",
        f".model nitfir2_divider_flop d_dff clk_delay={DIVIDER_DELAY} reset_delay={DIVIDER_DELAY} ic=0",
        f"Adivider_in [ {pins['D']} ] [ flop_divide ] nitfir2_sense",
        "Adivider_clear flop_sync_n flop_divider_clear nitfir2_invert",
        "Adivider flop_divide flop_clock null flop_divider_clear flop_h flop_h_n nitfir2_divider_flop",
        f"Adivider_out [ flop_h flop_h_n ] [ {pins['Q']} {pins['Q_N']} ] nitfir2_drive",
    ]


def restored(node):
    return node + "_restored"


def aligned(node):
    return node + "_aligned"


def view(ports, vvp, analog_in, digital_in, digital_out, bridges, instances, extra, summary):
    (low_digital, low_analog), (high_digital, high_analog) = bridges["low"], bridges["high"]
    return "\n".join([
        "* Generated by tools/logic_netlist.py from the RTL in rtl/ through Yosys; do not edit",
        f"* {summary}",
        "",
        *wrap([".subckt", TOP, *ports, SUPPLY, GROUND]),
        "",
        "* sequencer in Icarus, registers on the falling edge of CLK54",
        f'.model nitfir2_sequencer_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={COSIM_DELAY}',
        f".model nitfir2_sense adc_bridge in_low={{vddd/2}} in_high={{vddd/2}} rise_delay={BRIDGE_SENSE} fall_delay={BRIDGE_SENSE}",
        f".model nitfir2_drive dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}",
        *wrap(["Asequencer_in", "[", *analog_in, "]", "[", *digital_in, "]", "nitfir2_sense"]),
        *wrap(["Asequencer", "[", *digital_in, "]", "[", *digital_out, "]", "nitfir2_sequencer_cosim"]),
        "",
        "* The outputs that rest high leave d_cosim inverted, and a digital inverter turns them back",
        "* ahead of the same bridge as the others. A dac_bridge with out_low above out_high crosses",
        "* mid-supply 30 ps before the plain one, which skewed the two gates of each CMFB switch.",
        "* The outputs that rest low pass a buffer of the same delay, so that both groups start their",
        "* ramps at one instant. Two ramps 1 ps apart made ngspice restart its time step from 0.1 ps.",
        f".model nitfir2_invert d_inverter rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}",
        f".model nitfir2_align d_buffer rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}",
        *[f"Aalign_{node[2:]} {node} {aligned(node)} nitfir2_align" for node in low_digital],
        *wrap(["Asequencer_rest_low", "[", *[aligned(node) for node in low_digital], "]", "[", *low_analog, "]",
               "nitfir2_drive"]),
        *[f"Arestore_{node[2:]} {node} {restored(node)} nitfir2_invert" for node in high_digital],
        *wrap(["Asequencer_rest_high", "[", *[restored(node) for node in high_digital], "]", "[", *high_analog, "]",
               "nitfir2_drive"]),
        "",
        *extra,
        "",
        "* kit cells",
        *instances,
        f".ends {TOP}",
        "",
    ])


if __name__ == "__main__":
    sys.exit(main())
