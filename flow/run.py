#!/usr/bin/env python3
"""nitfir2_logic through the kit's stock ORFS flow to detailed routing, timed at slow and fast."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "flow"
DESIGN = "nitfir2_logic"
PLATFORM = "ihp-sg13g2"
CORES = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# kit cells of the RTL and of the routed netlist

def rtl_cells(text):
    """Kit cell instances of the elaborated RTL (Yosys JSON, sequencer left out): {name: master}."""
    try:
        modules = json.loads(text)["modules"]
        cells = modules[DESIGN]["cells"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the elaborated RTL can't be read: {error}")
    found = {name: cell["type"] for name, cell in cells.items() if cell["type"].startswith("sg13g2_")}
    if not found:
        raise FlowError("the elaborated RTL has no kit cell")
    return found


def routed_cells(text):
    """Instances of the routed database, one 'name master dont_touch' a line: {name: master}."""
    cells = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != 3 or words[2] not in ("0", "1"):
            raise FlowError(f"line {number} of the routed cell list can't be read: {line!r}")
        cells[words[0].replace("\\[", "[").replace("\\]", "]")] = words[1]
    if not cells:
        raise FlowError("the routed cell list is empty")
    return cells


def changed_cells(expected, routed):
    """Kit cells of the RTL that are missing from the routed netlist or have another master."""
    problems = []
    for name, master in sorted(expected.items()):
        if name not in routed:
            problems.append(f"{name} ({master}) is missing")
        elif routed[name] != master:
            problems.append(f"{name} is {routed[name]}, not {master}")
    return problems


# detailed routing

def route_violations(report, log):
    """Violations in the router's DRC report, which must agree with the last count in its log."""
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif not (re.match(r"\s+srcs:", line) or re.match(r"\s+bbox = \(", line) or not line.strip()):
            raise FlowError(f"line {number} of the DRC report can't be read: {line!r}")
    finished = log.find("[INFO DRT-0198] Complete detail routing.")
    if finished < 0:
        raise FlowError("the detailed router did not finish")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log[:finished])
    if not counts:
        raise FlowError("the router's log gives no count of violations")
    if int(counts[-1]) != count:
        raise FlowError(f"the DRC report lists {count} violations and the router's log {counts[-1]}")
    return count


# timing

def worst_slacks(text):
    """report_worst_slack -max and -min, in ns: {'max': x, 'min': y}."""
    slacks = {}
    for kind, value in re.findall(r"(?m)^worst slack (max|min) (\S+)$", text):
        if kind in slacks:
            raise FlowError(f"the timing report gives the worst {kind} slack twice")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise FlowError(f"the worst {kind} slack {value!r} is not a number")
        if not math.isfinite(slacks[kind]):
            raise FlowError(f"the worst {kind} slack is {value}, so nothing is constrained")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"the timing report has no worst {kind} slack")
    return slacks


def timing_checks(text):
    """Each endpoint's worst path from report_checks -format json: (kind, path type, endpoint, slack in ns)."""
    try:
        checks = json.loads(text)["checks"]
        found = [(check["type"], check["path_type"], check["endpoint"], float(check["slack"]) * 1e9) for check in checks]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the timing paths can't be read: {error}")
    if not found or not all(math.isfinite(slack) for *_, slack in found):
        raise FlowError("the timing paths are empty or hold a slack that is not finite")
    return found


def corner_summary(worst, checks):
    """Worst slack of each kind at one corner, in ns. The paths must reach the worst slacks."""
    summary = {"setup": worst["max"], "hold": worst["min"]}
    for kind, path_type, name in (("data_check", "max", "gap"), ("path_delay", "max", "se_b"),
                                  ("check", "max", "register_setup"), ("check", "min", "register_hold")):
        slacks = [slack for check, path, _, slack in checks if check == kind and path == path_type]
        if not slacks:
            raise FlowError(f"the timing paths hold no {kind} of type {path_type}")
        summary[name] = min(slacks)
    for path_type, figure in (("max", "setup"), ("min", "hold")):
        reached = min(slack for _, path, _, slack in checks if path == path_type)
        if abs(reached - summary[figure]) > 0.001:
            raise FlowError(f"the worst {figure} path ({reached:.4f} ns) misses the worst slack ({summary[figure]:.4f} ns)")
    return summary


def worst_of(corners):
    """Worst setup and hold slack over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(summary["setup"] for summary in corners.values()), min(summary["hold"] for summary in corners.values())


# the flow

def run(command, log, cwd, env=None):
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}")
    if done.returncode:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{' '.join(map(str, command[:3]))} failed, see {log}:\n{tail}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path} can't be read: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", required=True, help="Yosys JSON of the elaborated RTL with the sequencer left out")
    arguments = parser.parse_args()

    for variable in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    liberty = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    flow_home = Path(os.environ["FLOW_HOME"])
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    orfs = work / "orfs"
    orfs.mkdir(parents=True)

    expected = rtl_cells(read(arguments.rtl))
    kept = work / "kit_cells.txt"
    kept.write_text("".join(f"{name} {master}\n" for name, master in sorted(expected.items())))

    # synthesis to detailed routing, with the seed and cores fixed
    env = dict(os.environ, FLOW_KIT_CELLS=str(kept))
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={SOURCE / 'config.mk'}", f"WORK_HOME={orfs}",
         f"NUM_CORES={CORES}", "route"], work / "orfs.log", orfs, env)
    stage = f"{PLATFORM}/{DESIGN}/base"
    routed = orfs / "results" / stage / "5_route.odb"
    violations = route_violations(read(orfs / "reports" / stage / "5_route_drc.rpt"),
                                  read(orfs / "logs" / stage / "5_2_route.log"))

    # parasitics and the kit cells of the routed netlist
    env = dict(os.environ, FLOW_ROUTED=str(routed), FLOW_SPEF=str(work / "routed.spef"),
               FLOW_CELLS=str(work / "routed_cells.txt"),
               FLOW_RCX_RULES=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"))
    run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(SOURCE / "extract.tcl")], work / "extract.log", work, env)
    problems = changed_cells(expected, routed_cells(read(work / "routed_cells.txt")))
    if problems:
        raise FlowError("kit cells of the RTL changed in the flow:\n  " + "\n  ".join(problems))

    # one corner loaded at a time
    corners = {}
    for corner, library in CORNERS.items():
        env = dict(os.environ, FLOW_ROUTED=str(routed), FLOW_SPEF=str(work / "routed.spef"),
                   FLOW_LIBERTY=str(liberty / library), FLOW_SDC=str(SOURCE / f"{DESIGN}.sdc"),
                   FLOW_WORST=str(work / f"{corner}_worst.rpt"), FLOW_CHECKS=str(work / f"{corner}_checks.json"))
        run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(SOURCE / "timing.tcl")],
            work / f"{corner}_timing.log", work, env)
        corners[corner] = corner_summary(worst_slacks(read(work / f"{corner}_worst.rpt")),
                                         timing_checks(read(work / f"{corner}_checks.json")))
    setup, hold = worst_of(corners)

    print(f"Worst slack in ns of {DESIGN}, routed, 5% derate, from {work}")
    print(f"{'corner':8}{'setup':>9}{'hold':>9}{'gaps':>9}{'SE_B':>9}{'reg setup':>11}{'reg hold':>10}")
    for corner, summary in corners.items():
        print(f"{corner:8}" + "".join(f"{summary[name]:{width}.4f}" for name, width in
              (("setup", 9), ("hold", 9), ("gap", 9), ("se_b", 9), ("register_setup", 11), ("register_hold", 10))))
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
