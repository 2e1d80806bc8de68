import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
RTL = ["nitfir2_logic.sv", "nitfir2_drivers.sv", "nitfir2_sequencer.sv"]


def path_ports(path):
    return ([f"SE_{path}{j}" for j in range(4)] + [f"SD_{path}{j}" for j in range(4)] + [f"SDB_{path}{j}" for j in range(4)]
            + [f"TR_{path}{i}" for i in range(16)] + [f"{name}_{path}" for name in ("XD", "XDB", "RE", "RD", "RDB", "MX", "MXB")])


PORTS = ["CLK54", "RST_N", "TE", "SEL0", "SEL1", "SEL2", "DACCLK", *path_ports("A"), *path_ports("B"),
         "CK1", "CK1B", "CK2", "CK2B", "CMR", "CMRB", "VDDD", "VSS"]


def run(command, cwd=REPOSITORY):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


def bench(rtl_folder, folder):
    """Compile and run the Icarus bench on the RTL in rtl_folder; returns {figure: value}."""
    models = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
    sources = [REPOSITORY / "rtl" / "tb_nitfir2_logic.sv", *(rtl_folder / name for name in RTL), *models]
    compiled = run(["iverilog", "-g2012", "-gno-specify", "-s", "tb_nitfir2_logic", "-o", str(folder / "tb.vvp"), *map(str, sources)])
    assert compiled.returncode == 0, compiled.stderr
    done = run(["vvp", "-n", str(folder / "tb.vvp")])
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    assert {"checks", "failures", "unknown_outputs"} <= figures.keys(), done.stdout
    return {name: int(value) for name, value in figures.items()}


def mutant(tmp_path, name, old, new):
    """A copy of the RTL with one deliberate change."""
    folder = tmp_path / "rtl"
    folder.mkdir()
    for file in RTL:
        shutil.copy(REPOSITORY / "rtl" / file, folder / file)
    text = (folder / name).read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {name}"
    (folder / name).write_text(text.replace(old, new))
    return folder


def test_bench_passes_the_design(tmp_path):
    figures = bench(REPOSITORY / "rtl", tmp_path)
    assert figures["checks"] > 7000
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0


MUTANTS = {
    "start_one_edge_early": ("nitfir2_sequencer.sv", "if (count == 2'd3) begin", "if (count == 2'd2) begin"),
    "path_b_taps_in_path_a_order": ("nitfir2_sequencer.sv", "n = {k[0], k[1]};", "n = k;"),
    "test_mode_parity_swapped": ("nitfir2_sequencer.sv", "(!te || (!sel[0] && sel[2:1] == k))", "(!te || (sel[0] && sel[2:1] == k))"),
    "banks_one_period_late": ("nitfir2_sequencer.sv", "bank_a <= 4'b0001 << (period + 2'd1);", "bank_a <= 4'b0001 << period;"),
    "path_b_released_in_p1": ("nitfir2_sequencer.sv", "run_a  <= 1'b1;", "run_a  <= 1'b1; run_b <= 1'b1;"),
    "one_synchroniser_flop": ("nitfir2_logic.sv", ".clk(CLK54), .rst_n(reset_sync_n)", ".clk(CLK54), .rst_n(reset_meta_n)"),
    "dacclk_inverted": ("nitfir2_logic.sv", "u_dacclk  (.X(DACCLK), .A(h));", "u_dacclk  (.X(DACCLK), .A(h_n));"),
    "cmfb_clock_running_in_reset": ("nitfir2_sequencer.sv", "assign ck2_n  = ~(p2_early & run_a);", "assign ck2_n  = ~p2_early;"),
    "sampling_banks_reversed": ("nitfir2_drivers.sv", ".A2(bank_n[j]), .B1(hold_early_n));", ".A2(bank_n[3 - j]), .B1(hold_early_n));"),
    "transfer_lines_swapped": ("nitfir2_logic.sv", ".tr_n(tr_a_n),", ".tr_n(tr_b_n),"),
    "path_a_not_held_in_reset": ("nitfir2_logic.sv", "nitfir2_drivers #(.HOLD_SAMPLING(1'b1)) u_path_a", "nitfir2_drivers #(.HOLD_SAMPLING(1'b0)) u_path_a"),
    "path_b_not_held_in_reset": ("nitfir2_sequencer.sv", "bank_b <= 4'b1111;", "bank_b <= 4'b0000;"),
    "hold_ends_when_armed": ("nitfir2_sequencer.sv", "assign held           = ~run_a;", "assign held           = ~go;"),
    "multiplexers_open_in_reset": ("nitfir2_drivers.sv", ".A2(run_n), .B1(hold_early_n));", ".A2(run_n), .B1(1'b1));"),
    "cmfb_clock_low_in_reset": ("nitfir2_sequencer.sv", "assign ck1_n  = ~(p1_early | held);", "assign ck1_n  = ~p1_early;"),
    "output_short_of_b_open_in_p1": ("nitfir2_sequencer.sv", "assign rd_b_n  = ~(p2_delayed | ~run_b);", "assign rd_b_n  = ~p2_delayed;"),
    "cmfb_reset_in_every_p2": ("nitfir2_sequencer.sv", "assign cmr_n  = ~held;", "assign cmr_n  = ~(held | p2_early);"),
    "cmfb_reset_ends_at_release": ("nitfir2_sequencer.sv", "assign cmr_n  = ~held;", "assign cmr_n  = rst_n;"),
}


@pytest.mark.parametrize("name", MUTANTS)
def test_bench_catches(tmp_path, name):
    figures = bench(mutant(tmp_path, *MUTANTS[name]), tmp_path)
    assert figures["failures"] + figures["unknown_outputs"] > 0


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    done = run(["make", "-s", "-f", "rtl/logic.mk", f"LOGIC_DIR={folder}", "logic"])
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def subcircuit(text):
    return [" ".join(line.split()) for line in re.sub(r"\n\+", " ", text).splitlines()]


# Sequencer outputs that rest low in reset: path B's bank selects, the hold terms, and
# the inverter inputs of the lines that are on in reset (RE, RD, CK1, CK2B and CMR)
REST_LOW = {*(f"bank_b_n_{j}" for j in range(4)), "hold_early_n", "hold_delayed_n",
            "re_a_n", "rd_a_n", "re_b_n", "rd_b_n", "ck1_n", "ck2b_n", "cmr_n"}

# Lines that the sequencer gates, each through one kit inverter
GATED = {**{f"tr_{path}_n_{i}": f"TR_{path.upper()}{i}" for path in "ab" for i in range(16)},
         **{f"{line}_{path}_n": f"{line.upper()}_{path.upper()}" for path in "ab" for line in ("re", "rd", "rdb")},
         **{f"{clock}_n": clock.upper() for clock in ("ck1", "ck1b", "ck2", "ck2b", "cmr", "cmrb")}}


def test_spice_view(built):
    text = (built / "nitfir2_logic.spice").read_text()
    lines = subcircuit(text)
    assert lines[0].startswith("* Generated by tools/logic_netlist.py")
    header = [line for line in lines if line.lower().startswith(".subckt")]
    assert header == [" ".join([".subckt", "nitfir2_logic", *PORTS])]
    assert not [line for line in lines if re.match(r"(?i)\s*\.(include|inc|lib)\b", line)]

    # every instance is a kit cell with the kit's pin count, on VDDD and VSS
    pins = {words[1]: len(words) - 2 for words in (line.split() for line in (KIT / "spice" / "sg13g2_stdcell.spice").read_text().splitlines())
            if words and words[0].lower() == ".subckt"}
    instances = [line.split() for line in lines if line.startswith("X")]
    assert len(instances) > 100
    for words in instances:
        assert words[-1] in pins and len(words) - 2 == pins[words[-1]], words
        assert words[-3:-1] == ["VDDD", "VSS"], words

    # d_cosim loads an absolute, existing file, between bridges of matching widths
    model = re.search(r'(?m)^\.model \S+ d_cosim simulation="ivlng" sim_args=\["([^"]+)"\] delay=\S+$', text)
    assert model and Path(model[1]).is_absolute() and Path(model[1]).exists()
    vectors = {words[0]: re.findall(r"\[([^\]]*)\]", line) for line in lines if (words := line.split()) and words[0].startswith("A")}
    sense, cosim, low, high = (vectors[name] for name in ("Asequencer_in", "Asequencer", "Asequencer_rest_low", "Asequencer_rest_high"))
    assert sense[1].split() == cosim[0].split()
    restores = {words[1]: words[2] for words in (line.split() for line in lines)
                if words and words[0].startswith("Arestore_") and words[-1] == "nitfir2_invert"}
    aligns = {words[1]: words[2] for words in (line.split() for line in lines)
              if words and words[0].startswith("Aalign_") and words[-1] == "nitfir2_align"}
    assert sorted(cosim[1].split()) == sorted(list(aligns) + list(restores))
    assert sense[0].split() == ["CLK54", "reset_sync_n", "h", "TE", "SEL2", "SEL1", "SEL0",
                                "p1_early_transfer_n", "p1_delayed_n", "p2_early_transfer_n", "p2_delayed_n"]

    # the phases are sensed with a small, explicit delay
    sensed = re.search(r"(?m)^\.model nitfir2_sense adc_bridge .*rise_delay=(\d+)p fall_delay=(\d+)p$", text)
    assert sensed and all(0 < int(delay) <= 50 for delay in sensed.groups())

    # Outputs that rest high go out inverted, since the operating point sees every output of
    # d_cosim at 0, and a digital inverter turns each back ahead of the same bridge as the others
    assert set(low[1].split()) == REST_LOW
    assert not re.search(r"(?m)^\.model \S+ dac_bridge out_low=\{vddd\}", text)
    assert next(line for line in lines if line.startswith("Asequencer_rest_high ")).split()[-1] == "nitfir2_drive"
    assert re.search(r"(?m)^\.model nitfir2_invert d_inverter rise_delay=1p fall_delay=1p$", text)
    inverted = [node for node in cosim[1].split() if node.startswith("d_inverted_")]
    assert inverted and not [node for node in aligns if node.startswith("d_inverted_")]
    assert sorted(restores) == sorted(inverted)
    assert high[0].split() == [restores[node] for node in inverted]

    # the outputs that rest low pass a buffer of the inverter's delay, so both groups ramp at one instant
    assert re.search(r"(?m)^\.model nitfir2_align d_buffer rise_delay=1p fall_delay=1p$", text)
    assert low[0].split() == [aligns[node] for node in cosim[1].split() if node in aligns]

    # the bridges drive gate inputs inside, never a port of the subcircuit
    driven = low[1].split() + high[1].split()
    assert len(driven) == 57 and not set(driven) & set(PORTS)
    outputs = {words[1] for words in instances}
    assert not set(driven) & outputs

    # each gated line leaves d_cosim into one kit inverter that drives the line alone
    assert set(GATED) <= set(driven)
    for node, line in GATED.items():
        loads = [words for words in instances if node in words[2:-3]]
        assert len(loads) == 1 and re.fullmatch(r"sg13g2_inv_[124]", loads[0][-1]) and loads[0][1] == line, (node, loads)
        assert [words for words in instances if words[1] == line] == loads

    # the wrapper's ports hold as many bits as the bridges, at most 32 each
    wrapper = (built / "nitfir2_sequencer_cosim.sv").read_text()
    widths = [int(high) + 1 for high in re.findall(r"output wire \[(\d+):0\]", wrapper)]
    assert sum(widths) == 57 and max(widths) <= 32
    assert re.search(r"input  wire \[10:0\] d_in", wrapper)


def test_lean_view(built):
    """The lean view drives each gated line from its bridge, with the inverter's sense, and
    runs the reset synchroniser and the divider as XSPICE flops; everything else is the full view's."""
    full = subcircuit((built / "nitfir2_logic.spice").read_text())
    lean = subcircuit((built / "nitfir2_logic_lean.spice").read_text())
    assert [line for line in lean if line.lower().startswith(".subckt")] == [" ".join([".subckt", "nitfir2_logic", *PORTS])]

    instances = {words[0]: words for words in (line.split() for line in full) if words and words[0].startswith("X")}
    kept = {words[0]: words for words in (line.split() for line in lean) if words and words[0].startswith("X")}
    dropped = set(instances) - set(kept)
    assert set(kept) <= set(instances) and all(kept[name] == instances[name] for name in kept)
    assert {instances[name][1] for name in dropped if instances[name][-1].startswith("sg13g2_inv_")} == set(GATED.values())
    assert {name for name in dropped if instances[name][-1] == "sg13g2_dfrbpq_1"} == {"Xu_reset_meta", "Xu_reset_sync"}
    assert {name for name in dropped if instances[name][-1] == "sg13g2_dfrbp_1"} == {"Xu_divider"}
    assert len(dropped) == len(GATED) + 3

    # a line whose inverter input rested low now rests high, through the restoring inverter, and the other way round
    vectors = {words[0]: re.findall(r"\[([^\]]*)\]", line) for line in lean if (words := line.split()) and words[0].startswith("A")}
    low, high = vectors["Asequencer_rest_low"][1].split(), vectors["Asequencer_rest_high"][1].split()
    for node, line in GATED.items():
        assert (line in high) == (node in REST_LOW), (node, line)
        assert node not in low + high
    assert vectors["Areset_out"][1].split() == ["reset_sync_n"]
    assert re.search(r"(?m)^Areset_sync flop_meta_n flop_clock null flop_clear flop_sync_n null nitfir2_reset_flop$", "\n".join(lean))

    # the divider keeps the kit flop's nodes: D from the kit gate, Q and Q_N to h and h_n, cleared with reset_sync_n
    assert instances["Xu_divider"][1:6] == ["h", "h_n", "CLK54", "divide", "reset_sync_n"]
    assert [part.split() for part in vectors["Adivider_in"]] == [["divide"], ["flop_divide"]]
    assert [part.split() for part in vectors["Adivider_out"]] == [["flop_h", "flop_h_n"], ["h", "h_n"]]
    assert re.search(r"(?m)^Adivider_clear flop_sync_n flop_divider_clear nitfir2_invert$", "\n".join(lean))
    assert re.search(r"(?m)^Adivider flop_divide flop_clock null flop_divider_clear flop_h flop_h_n nitfir2_divider_flop$", "\n".join(lean))
    # the flops' digital nodes are their own, apart from the ones that the sequencer's bridges drive
    sequencer_nodes = {node for name, vector in vectors.items() if name.startswith("Asequencer")
                       for part in vector for node in part.split()}
    assert not [node for node in sequencer_nodes if node.startswith("flop_")]


def sequencer_run(built, tmp_path, steps):
    """Run the d_cosim wrapper on a list of input vectors, one a nanosecond; returns {output node: level} as the bridges deliver it."""
    spice = subcircuit((built / "nitfir2_logic.spice").read_text())
    names = next(re.findall(r"\[([^\]]*)\]", line) for line in spice if line.startswith("Asequencer "))[1].split()
    stimulus = "\n".join(f"        #1 d_in = 11'b{step};" for step in steps)
    probe = tmp_path / "probe.sv"
    probe.write_text(f"""`timescale 1ns / 1ps
module probe;
    logic [10:0] d_in = 11'b0;
    wire [31:0] d_out0;
    wire [24:0] d_out1;
    nitfir2_sequencer_cosim u (.*);
    initial begin
{stimulus}
        #1 $display("%b%b", d_out0, d_out1);
        $finish;
    end
endmodule
""")
    compiled = run(["iverilog", "-g2012", "-s", "probe", "-o", str(tmp_path / "probe.vvp"), str(probe),
                    str(REPOSITORY / "rtl" / "nitfir2_sequencer.sv"), str(built / "nitfir2_sequencer_cosim.sv")])
    assert compiled.returncode == 0, compiled.stderr
    bits = run(["vvp", "-n", str(tmp_path / "probe.vvp")]).stdout.split()[0]
    assert len(bits) == len(names) == 57 and set(bits) <= {"0", "1"}
    return {name.removeprefix("d_inverted_").removeprefix("d_"): int(bit) ^ name.startswith("d_inverted_")
            for name, bit in zip(names, bits)}


# d_in from its most significant bit: clk, rst_n, h, te, sel[2:0], p1_early_n, p1_delayed_n, p2_early_n, p2_delayed_n
IN_RESET = "0000000" + "1100"
RELEASED = "0100000" + "1100"
CLOCKED = "1100000" + "1100"


def test_wrapper_rests_at_zero(built, tmp_path):
    """In reset with the phases as the operating point has them, every output of d_cosim is 0, as d_cosim
    starts its outputs, so the bridges give the reset state from the operating point on without an edge."""
    spice = subcircuit((built / "nitfir2_logic.spice").read_text())
    names = next(re.findall(r"\[([^\]]*)\]", line) for line in spice if line.startswith("Asequencer "))[1].split()
    level = sequencer_run(built, tmp_path, [IN_RESET])
    sent = {name: level[name.removeprefix("d_inverted_").removeprefix("d_")] ^ name.startswith("d_inverted_") for name in names}
    assert set(sent.values()) == {0}
    assert level["go_n"] == 1 and level["run_a_n"] == 1 and level["run_b_n"] == 1
    assert [level[f"bank_b_n_{j}"] for j in range(4)] == [0, 0, 0, 0]
    assert all(level[f"tr_{path}_n_{i}"] == 1 for path in "ab" for i in range(16))
    assert (level["re_a_n"], level["rd_a_n"], level["rdb_a_n"], level["ck1_n"], level["ck2_n"]) == (0, 0, 1, 0, 1)


def test_wrapper_order(built, tmp_path):
    """Bit k of the SPICE vectors is bit width-1-k of the wrapper: bank 0 of path A is selected for period 0."""
    level = sequencer_run(built, tmp_path, [IN_RESET, RELEASED, CLOCKED] + [RELEASED, CLOCKED] * 4)
    # after four falling edges out of reset: armed, bank 0 of path A picked, path B still holding
    assert level["go_n"] == 0
    assert [level[f"bank_a_n_{j}"] for j in range(4)] == [0, 1, 1, 1]
    assert [level[f"bank_b_n_{j}"] for j in range(4)] == [0, 0, 0, 0]
    assert level["run_a_n"] == 1 and level["hold_early_n"] == 0 and level["hold_delayed_n"] == 0
    assert all(level[f"tr_a_n_{i}"] == 1 for i in range(16))

    # P2's phases gate nothing while path A is not running; with P1's phases on, RE_A follows them
    level = sequencer_run(built, tmp_path, [IN_RESET, RELEASED, CLOCKED] + [RELEASED, CLOCKED] * 4 + ["1110000" + "0011"])
    assert level["hold_early_n"] == 1 and level["hold_delayed_n"] == 1
    assert level["re_a_n"] == 0 and level["ck1_n"] == 0 and level["ck2_n"] == 1


def test_netlister_refuses_bad_input(built, tmp_path):
    script = [str(REPOSITORY / "tools" / "logic_netlist.py"), "--cells", str(KIT / "spice" / "sg13g2_stdcell.spice"),
              "--spice", str(tmp_path / "x.spice"), "--lean", str(tmp_path / "x_lean.spice"), "--wrapper", str(tmp_path / "x.sv")]
    rtl = str(REPOSITORY / "rtl" / "nitfir2_sequencer.sv")
    relative = run(["python3", *script, "--json", str(built / "nitfir2_logic.json"), "--vvp", "build/logic/x.vvp", "--rtl", rtl])
    assert relative.returncode != 0 and "absolute" in relative.stderr

    text = (built / "nitfir2_logic.json").read_text().replace('"type": "sg13g2_inv_1"', '"type": "nokit_inv_1"')
    (tmp_path / "bad.json").write_text(text)
    unknown = run(["python3", *script, "--json", str(tmp_path / "bad.json"), "--vvp", str(tmp_path / "x.vvp"), "--rtl", rtl])
    assert unknown.returncode != 0 and "nokit_inv_1" in unknown.stderr

    (tmp_path / "cut.json").write_text((built / "nitfir2_logic.json").read_text()[:5000])
    cut = run(["python3", *script, "--json", str(tmp_path / "cut.json"), "--vvp", str(tmp_path / "x.vvp"), "--rtl", rtl])
    assert cut.returncode != 0

    # an output left unknown in reset has no rest level
    loose = (REPOSITORY / "rtl" / "nitfir2_sequencer.sv").read_text().replace("bank_b <= 4'b1111;", "")
    (tmp_path / "loose.sv").write_text(loose)
    unknown_rest = run(["python3", *script, "--json", str(built / "nitfir2_logic.json"), "--vvp", str(tmp_path / "x.vvp"),
                        "--rtl", str(tmp_path / "loose.sv")])
    assert unknown_rest.returncode != 0 and "bank_b_n rests at xxxx" in unknown_rest.stderr

    # a reset synchroniser whose flops have other names cannot be replaced in the lean view
    other = (built / "nitfir2_logic.json").read_text().replace('"u_reset_sync"', '"u_reset_late"')
    assert other != (built / "nitfir2_logic.json").read_text()
    (tmp_path / "other.json").write_text(other)
    synchroniser = run(["python3", *script, "--json", str(tmp_path / "other.json"), "--vvp", str(tmp_path / "x.vvp"), "--rtl", rtl])
    assert synchroniser.returncode != 0 and "reset synchroniser" in synchroniser.stderr

    # so can a divider of another name
    renamed = (built / "nitfir2_logic.json").read_text().replace('"u_divider"', '"u_halver"')
    assert renamed != (built / "nitfir2_logic.json").read_text()
    (tmp_path / "renamed.json").write_text(renamed)
    divider = run(["python3", *script, "--json", str(tmp_path / "renamed.json"), "--vvp", str(tmp_path / "x.vvp"), "--rtl", rtl])
    assert divider.returncode != 0 and "divider" in divider.stderr



# The phase bench's measurements, on a stand-in for the logic whose lines switch at known times

TCLK = 1e3 / 54  # ns
FIRST_P1 = 5.1 + 7 * TCLK  # CLK54 crosses half the supply 0.1 ns into its eighth rising edge
DELAYED = {"SD", "XD", "RD"}


def path_state(kind, bank=0, age=0, path_b=False):
    """On (1) or off (0) for each switch of one path: resting (reset), held, sampling a bank or transferring."""
    state = {f"SE{j}": 0 for j in range(4)} | {f"SD{j}": 0 for j in range(4)} | {f"TR{i}": 0 for i in range(16)}
    state |= {"XD": 0, "RE": 1, "RD": 1, "MX": 0}
    if kind == "resting":
        state |= {f"SE{j}": 1 for j in range(4)} | {f"SD{j}": 1 for j in range(4)} | {"MX": 1}
    elif kind == "sampling":
        state |= {f"SE{bank}": 1, f"SD{bank}": 1}
    elif kind == "transferring":
        state |= {"XD": 1, "RE": 0, "RD": 0, "MX": 1}
        for j in range(4):
            tap = (age - j) % 4
            state[f"TR{4 * j + ([0, 2, 1, 3][tap] if path_b else tap)}"] = 1
    return state


def switches(half):
    """Every switch in a half counted from the first P1 (negative: reset), named as its true line."""
    if half < 0:
        a, b, p1 = path_state("resting"), path_state("resting"), None
    else:
        m, p1 = half // 2, half % 2 == 0
        a = path_state("sampling", bank=m % 4) if p1 else path_state("transferring", age=m)
        if p1:
            b = path_state("held") if m == 0 else path_state("transferring", age=m - 1, path_b=True)
        else:
            b = path_state("sampling", bank=m % 4)
    state = {}
    for path, switch in (("A", a), ("B", b)):
        for name, on in switch.items():
            kind, index = re.fullmatch(r"([A-Z]+)(\d*)", name).groups()
            state[f"{kind}_{path}{index}"] = on
    state |= {"CK1": int(p1 is None or p1), "CK2": int(p1 is False), "DACCLK": int(bool(p1))}
    return state


def fake_logic(offsets, late=None, resting=None, glitch=None):
    """A nitfir2_logic of sources. Each switch goes on or off a fixed time after the CLK54 edge that
    starts its half: offsets[boundary][event] in ns, boundary p1 or p2 (the half that starts), event
    early_on, early_off, delayed_on or delayed_off. late adds to a line's off times, resting changes
    its reset level and glitch puts a 1 ns pulse on it at 50 ns."""
    halves = 12
    states = [switches(half) for half in range(-1, halves)]
    sources = []
    for port in PORTS[6:-4]:
        complement = re.fullmatch(r"(SD|XD|RD|MX|CK\d)B(_[AB]\d?)?", port)
        switch = complement[1] + (complement[2] or "") if complement else port
        kind = "delayed" if re.match(r"[A-Z]+", switch)[0] in DELAYED else "early"
        levels = [state[switch] for state in states]
        if resting and switch in resting:
            levels[0] = resting[switch]
        points = [(0.0, levels[0] ^ bool(complement))]
        if glitch == port:
            points += [(50.0, points[0][1]), (50.05, 1 - points[0][1]), (51.0, 1 - points[0][1]), (51.05, points[0][1])]
        for half in range(halves):
            before, after = levels[half], levels[half + 1]
            if before == after:
                continue
            start = FIRST_P1 + half * TCLK
            boundary = "p1" if half % 2 == 0 else "p2"
            delay = 0.4 if port == "DACCLK" else offsets[boundary][f"{kind}_{'on' if after else 'off'}"]
            if not after and late:
                delay += late.get(port, 0.0)
            points += [(start + delay, before ^ bool(complement)), (start + delay + 0.05, after ^ bool(complement))]
        pwl = " ".join(f"{time:.4f}n {level * 1.2:g}" for time, level in points)
        sources.append(f"V{port} {port} VSS pwl({pwl})")
    sources += ["VCMR CMR VSS 0", "VCMRB CMRB VSS 1.2"]
    return "\n".join([".subckt nitfir2_logic " + " ".join(PORTS), *sources, ".ends nitfir2_logic", ""])


def phase_bench(tmp_path, logic):
    """Run bench/logic_phases.sp on a stand-in logic; returns ngspice's result and the figures printed."""
    deck = (REPOSITORY / "bench" / "logic_phases.sp").read_text()
    include = ".include $ROOT/build/logic/nitfir2_logic.spice"
    assert deck.count(include) == 1
    # the corner's supply, which signoff's header gives the deck
    deck = deck.replace(include, ".include logic.spice\n.param vddd = 1.2").replace("$ROOT", str(REPOSITORY))
    (tmp_path / "logic.spice").write_text(logic)
    (tmp_path / "bench.sp").write_text(deck)
    done = run(["ngspice", "-b", "bench.sp"], cwd=tmp_path)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


NOMINAL = {"p1": {"early_on": 1.5, "early_off": 0.3, "delayed_on": 1.9, "delayed_off": 0.8},
           "p2": {"early_on": 1.6, "early_off": 0.25, "delayed_on": 2.0, "delayed_off": 0.7}}


@pytest.mark.parametrize("order", ["as_given", "swapped"])
def test_phase_bench_known_answer(tmp_path, order):
    offsets = NOMINAL if order == "as_given" else {"p1": NOMINAL["p2"], "p2": NOMINAL["p1"]}
    done, figures = phase_bench(tmp_path, fake_logic(offsets))
    assert done.returncode == 0, done.stdout + done.stderr
    p1, p2 = offsets["p1"], offsets["p2"]
    assert figures["p1_start_edge"] == 6
    assert figures["dacclk_delay_ns"] == pytest.approx(0.425, abs=0.005)
    assert (figures["reset_lines"], figures["reset_op_errors"], figures["reset_errors"]) == (75, 0, 0)
    # the gap where P2 starts runs from P1's delayed lines off to P2's early lines on
    assert figures["gap_p1p2_ns"] == pytest.approx(p2["early_on"] - p2["delayed_off"], abs=0.005)
    assert figures["gap_p2p1_ns"] == pytest.approx(p1["early_on"] - p1["delayed_off"], abs=0.005)
    worst = min(p2["early_on"] - p2["delayed_off"], p1["early_on"] - p1["delayed_off"])
    assert figures["gap_ns"] == pytest.approx(worst, abs=0.005)
    assert figures["gap_every_line_ns"] == pytest.approx(worst, abs=0.005)
    assert figures["gap_longest_ns"] == pytest.approx(max(p2["early_on"] - p2["delayed_off"], p1["early_on"] - p1["delayed_off"]), abs=0.005)
    assert figures["early_lead_ns"] == pytest.approx(min(p["delayed_off"] - p["early_off"] for p in (p1, p2)), abs=0.005)
    # SE_B2 goes off as P1 starts, its edge half done 25 ps after it begins
    assert figures["se_b_delay_ns"] == pytest.approx(p1["early_off"] + 0.025, abs=0.005)
    assert "cpu_s" in figures


def test_phase_bench_catches_a_late_line(tmp_path):
    """TR_B11 goes off 1.5 ns late where P2 starts: after XD_B, and after P2's first early line comes on."""
    done, figures = phase_bench(tmp_path, fake_logic(NOMINAL, late={"TR_B11": 1.5}))
    assert done.returncode == 0, done.stdout + done.stderr
    p1, p2 = NOMINAL["p1"], NOMINAL["p2"]
    assert figures["gap_ns"] == pytest.approx(min(p2["early_on"] - p2["delayed_off"], p1["early_on"] - p1["delayed_off"]), abs=0.005)
    assert figures["gap_every_line_ns"] == pytest.approx(p2["early_on"] - (p2["early_off"] + 1.5), abs=0.005)
    assert figures["early_lead_ns"] == pytest.approx(p2["delayed_off"] - (p2["early_off"] + 1.5), abs=0.005)


def test_phase_bench_catches_the_reset_state(tmp_path):
    """Path B's multiplexer open from the operating point on (MX_B and MXB_B), and a 1 ns pulse on CK2 at 50 ns."""
    done, figures = phase_bench(tmp_path, fake_logic(NOMINAL, resting={"MX_B": 0}, glitch="CK2"))
    assert done.returncode == 0, done.stdout + done.stderr
    assert (figures["reset_lines"], figures["reset_op_errors"], figures["reset_errors"]) == (75, 2, 3)


def test_phase_bench_fails_without_an_edge(tmp_path):
    """SE_B2 never goes off after the third period: the CLK54 to SE_B delay cannot be measured."""
    logic = fake_logic(NOMINAL)
    source = next(line for line in logic.splitlines() if line.startswith("VSE_B2 "))
    kept = re.sub(r"pwl\((.*)\)", lambda found: "pwl(" + " ".join(found[1].split()[:10]) + ")", source)
    done, figures = phase_bench(tmp_path, logic.replace(source, kept))
    assert "se_b_delay_ns" not in figures and "gap_ns" not in figures
