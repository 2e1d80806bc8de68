"""Block runs of the filter at one corner, and the model's parameters from them."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
DECKS = REPOSITORY / "bench" / "model"

# figures that each deck prints, and whether each must be above zero
FIGURES = {
    "transfer_loop": {"ota_dc_gain": True, "loop_crossover_hz": True, "phase_margin_deg": True,
                      "op_summing_error_v": False, "op_cmc_error_v": False},
    "transfer_noise": {"transfer_noise_v2": True, "transfer_noise_ota_output_v2": True},
    "reset_noise": {"reset_noise_v2": True},
    "reset_step": {"reset_residue": False, "reset_time_constant_s": True, "reset_output_residue": False,
                   "reset_start_cf_v": False},
    "transfer_step": {"slew_rate_v_per_s": True, "settling_time_s": True, "settling_error": True,
                      "transfer_gain": True},
    "capacitance": {"unit_capacitance_f": True, "summing_node_capacitance_f": True, "feedback_factor": True},
    "mux": {"mux_resistance_ohm": True, "output_capacitance_f": True},
    "mux_step": {"mux_step_v": False, "mux_step_cm_v": False},
    "poly_noise": {"rppd_resistance_ohm": True, "rppd_noise_ratio": True, "four_kt_j": True,
                   "noise_integral_ratio": True},
}

# Mismatch of one 4 um x 4 um cap_cmim. The kit's capacitors_mod_mismatch.lib draws
# cap_carea_mm = agauss(1, 0.01, 1) and scales each capacitor by 1 + (cap_carea_mm - 1) /
# sqrt(l w / 1 um2), so one unit of 16 um2 has a sigma of 0.01 / 4.
CAPACITOR_SIGMA = 0.01 / math.sqrt(4.0 * 4.0)

# OTA input offset, sigma of 200 fixed-seed samples (the offset tone note, estimate at 3 sigma)
OTA_OFFSET_SIGMA_V = 1.18e-3

LOAD_CAPACITANCE_F = 1e-12
BOLTZMANN = 1.380649e-23

KEYS = ["corner", "temperature_k", "unit_capacitance_f", "summing_node_capacitance_f", "ota_dc_gain",
        "loop_crossover_hz", "phase_margin_deg", "slew_rate_v_per_s", "settling_time_s", "mux_resistance_ohm",
        "load_capacitance_f", "output_capacitance_f", "reset_residue", "mux_step_v", "transfer_noise_v2",
        "reset_noise_v2", "capacitor_sigma", "ota_offset_sigma_v"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error:\s*measure\b|\.?meas\w*\s+\w+\s+\S+.*failed)|measure.*failed!")


class BlockError(Exception):
    """A block run that failed, or a figure that is missing or unreadable."""


def parse_figures(text, wanted, source="log"):
    """The wanted figures from ngspice's output, each printed once as 'name = number'."""
    if "Error" in text or "ERROR" in text:
        line = next(line for line in text.splitlines() if "Error" in line or "ERROR" in line)
        raise BlockError(f"{source}: ngspice reported an error: {line.strip()}")
    if failed := FAILED_MEASURE.search(text):
        raise BlockError(f"{source}: a measure failed: {failed.group(0).strip()}")
    figures = {}
    for name, positive in wanted.items():
        lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise BlockError(f"{source}: no figure {name}")
        if len(lines) > 1:
            raise BlockError(f"{source}: {name} is printed {len(lines)} times")
        match = re.fullmatch(rf"\s*{name}\s*=\s*({NUMBER})\s*", lines[0])
        if not match:
            raise BlockError(f"{source}: unreadable figure: {lines[0].strip()}")
        value = float(match[1])
        if not math.isfinite(value):
            raise BlockError(f"{source}: {name} is not finite")
        if positive and value <= 0:
            raise BlockError(f"{source}: {name} = {value:g} is not above zero")
        figures[name] = value
    return figures


def temperature_k(header_text):
    """The run's temperature in kelvin, from the header's .temp line."""
    found = re.findall(rf"(?im)^\.temp\s+({NUMBER})\s*$", header_text)
    if len(found) != 1:
        raise BlockError("the header holds no single .temp line")
    return float(found[0]) + 273.15


def run_deck(name, folder, header, netlist):
    """One deck in the run folder, with the header and the netlist ahead of its body."""
    text = (DECKS / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    if re.search(r"(?im)^\s*\.(param\s+(vdd|vddd)\b|temp\b|lib\b)", body):
        raise BlockError(f"{name}.sp sets the supply, the temperature or the models itself")
    body = re.sub(r"(?im)^(\.include\s+)(?![/$])(\S+)", lambda match: f"{match[1]}{DECKS / match[2]}", body)
    deck = folder / f"{name}.sp"
    deck.write_text(f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}')
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    return parse_figures(text, FIGURES[name], str(log))


def checks(figures, kelvin):
    """Known answers and operating points that every run must meet before its figures are used."""
    for name in ("op_summing_error_v", "op_cmc_error_v"):
        if abs(figures[name]) > 1e-3:
            raise BlockError(f"the transfer loop is not at a DC solution: {name} = {figures[name]:.3g}")
    ratio = figures["rppd_noise_ratio"]
    if abs(ratio - 1) > 0.1:
        raise BlockError(f"the kit's rppd makes {ratio:.3g} times its 4kTR of thermal noise in .noise")
    fourkt = 4 * BOLTZMANN * kelvin
    if abs(figures["four_kt_j"] / fourkt - 1) > 0.01:
        raise BlockError(f"the noise runs ran at {figures['four_kt_j'] / 4 / BOLTZMANN - 273.15:.1f} C, "
                         f"not at the header's {kelvin - 273.15:.1f} C")
    if abs(figures["noise_integral_ratio"] - 1) > 0.05:
        raise BlockError(f"the integrated noise of 10 kohm and 1 pF is {figures['noise_integral_ratio']:.3g} times kT/C")


def parameters(figures, corner, kelvin):
    """The model's parameter set, in SI units."""
    found = {key: figures[key] for key in KEYS if key in figures}
    found |= {"corner": corner, "temperature_k": kelvin, "load_capacitance_f": LOAD_CAPACITANCE_F,
              "capacitor_sigma": CAPACITOR_SIGMA, "ota_offset_sigma_v": OTA_OFFSET_SIGMA_V}
    return {key: found[key] for key in KEYS}


def run_blocks(folder, header, netlist, corner, jobs=1):
    """Run every deck, check the known answers, and write parameters.json. Returns (parameters, figures)."""
    if jobs not in (1, 2):
        raise BlockError("the block runs take one or two cores")
    if not corner:
        raise BlockError("no corner named")
    folder, header, netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kelvin = temperature_k(header.read_text())
    figures = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        for found in pool.map(lambda name: run_deck(name, folder, header, netlist), FIGURES):
            figures |= found
    checks(figures, kelvin)
    found = parameters(figures, corner, kelvin)
    written = dict(found, source=f"block runs of the model bench's decks at {corner}")
    (folder / "parameters.json").write_text(json.dumps(written, indent=1) + "\n")
    return found, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__, epilog="The defaults are those that signoff gives a "
                                     "command bench or a post: SIGNOFF_DIR/blocks, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER.")
    parser.add_argument("--folder", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "blocks"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    arguments = parser.parse_args()
    if not arguments.header or not arguments.netlist:
        sys.exit("blocks: give --header and --netlist, or run under signoff")
    try:
        found, figures = run_blocks(arguments.folder, arguments.header, arguments.netlist, arguments.corner,
                                    arguments.jobs)
    except (BlockError, OSError) as error:
        sys.exit(f"blocks: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"parameters: {Path(arguments.folder) / 'parameters.json'}")


if __name__ == "__main__":
    main()
