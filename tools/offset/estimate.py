#!/usr/bin/env python3
"""3-sigma estimate of the 27 MHz offset tone from the mismatch of one OTA's devices."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

FULL_SCALE = 0.4
FEEDBACK_UNITS = 24
TAP_UNITS = 28
UNIT_FF = 24.6

# Devices whose mismatch is drawn together; every other OTA device and the shared bias cell
# are drawn without mismatch in that run
GROUPS = {
    "input pair": ["Xinp", "Xinn"],
    "sinks": ["Xsinkp", "Xsinkn"],
    "CMFB control": ["Xctrlp", "Xctrln"],
    "top sources": ["Xtopp", "Xtopn"],
    "cascodes": ["Xncasp", "Xncasn", "Xpcasp", "Xpcasn"],
    "NMOS boosters": ["Xnshsrcp", "Xnshsrcn", "Xnshiftp", "Xnshiftn", "Xnbtailp", "Xnbtailn", "Xnbinp",
                      "Xnbrefp", "Xnbinn", "Xnbrefn", "Xnbmirp", "Xnbdiop", "Xnbmirn", "Xnbdion"],
    "PMOS boosters": ["Xpshiftp", "Xpshiftn", "Xpshsnkp", "Xpshsnkn", "Xpbtailp", "Xpbtailn", "Xpbinp",
                      "Xpbrefp", "Xpbinn", "Xpbrefn", "Xpbmirp", "Xpbdiop", "Xpbmirn", "Xpbdion"],
}
MOS = re.compile(r"^(X\w+)\s.*\bsg13_lv_[np]mos\b")


def netlist(source, mismatched):
    """Copy of a cell whose devices outside mismatched carry mm_ok=0; None keeps every device's."""
    lines = []
    for line in source.read_text().splitlines():
        found = MOS.match(line)
        if found and mismatched is not None and found[1] not in mismatched:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def ngspice(folder, name, deck, pattern):
    (folder / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    found = re.search(pattern, done.stdout)
    if done.returncode != 0 or not found or not math.isfinite(float(found[1])):
        sys.exit(f"{folder / name} gave no {pattern}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(found[1])


def run(folder, seed):
    deck = (folder / "deck.sp").read_text().replace(".option seed=1 ", f".option seed={seed} ")
    return ngspice(folder, f"seed{seed}.sp", deck, r"(?m)^offset_mv = (\S+)$")


def nominal(folder):
    """Gate capacitance of one input device and every node voltage, at the nominal operating point."""
    deck = (folder / "deck.sp").read_text().replace("mos_tt_mismatch", "mos_tt")
    deck = deck.replace(".include nodeset.spice\n", "")
    deck = deck.replace("print offset_mv", "print @n.xota.xinp.nsg13_lv_pmos[cgg]\nprint all > nodes.txt")
    gate = ngspice(folder, "nominal.sp", deck, r"(?m)^@n\.xota\.xinp\.nsg13_lv_pmos\[cgg\] = (\S+)$")
    nodes = re.findall(r"(?m)^(\w[\w.]*) = (\S+)$", (folder / "nodes.txt").read_text())
    (folder / "nodeset.spice").write_text("".join(f".nodeset v({name})={value}\n" for name, value in nodes
                                                  if name != "offset_mv"))
    return gate


def sample(folder, mismatched, seeds, workers):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "ota.spice").write_text(netlist(ROOT / "spice" / "ota.spice", mismatched))
    (folder / "bias.spice").write_text(netlist(ROOT / "spice" / "bias.spice", set()))
    deck = (HERE / "ota_offset.sp").read_text()
    deck = deck.replace("OTA_NETLIST", "ota.spice").replace("BIAS_NETLIST", "bias.spice")
    deck = deck.replace(".lib cornerMOSlv.lib", f".lib {KIT}/models/cornerMOSlv.lib")
    deck = deck.replace(".lib cornerRES.lib", f".lib {KIT}/models/cornerRES.lib")
    deck = deck.replace(".lib cornerCAP.lib", f".lib {KIT}/models/cornerCAP.lib")
    deck = deck.replace("../../spice/", f"{ROOT}/spice/").replace("NODESET", "nodeset.spice")
    (folder / "deck.sp").write_text(deck)
    gate = nominal(folder)
    with ThreadPoolExecutor(workers) as pool:
        offsets = np.array(list(pool.map(lambda seed: run(folder, seed), seeds)))
    if np.all(offsets == offsets[0]):
        sys.exit(f"every seed in {folder} gave the same offset, so no mismatch acted")
    return offsets.std(ddof=1), gate


def offset_tone(sigma_mv, gate_f):
    """Noise gain, and the 27 MHz tone at 3 sigma in mV and in dB against full scale.

    Each path's output offset is its input offset times the noise gain of the transfer
    configuration, and the tone at half the output rate is half their difference."""
    if not (sigma_mv > 0 and gate_f > 0):
        raise ValueError(f"sigma {sigma_mv} mV and gate {gate_f} F must be positive")
    parasitic_units = gate_f / (UNIT_FF * 1e-15)
    noise_gain = (FEEDBACK_UNITS + TAP_UNITS + parasitic_units) / FEEDBACK_UNITS
    tone_mv = 3 * math.sqrt(2) * sigma_mv * noise_gain / 2
    return noise_gain, tone_mv, 20 * math.log10(tone_mv * 1e-3 / FULL_SCALE)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=200, help="seeds 1 to N for the whole OTA")
    parser.add_argument("--group-samples", type=int, default=60, help="seeds 1 to N for each group")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "offset")
    arguments = parser.parse_args()

    sigma, gate = sample(arguments.folder / "all", None, range(1, arguments.samples + 1), arguments.workers)

    noise_gain, tone_mv, tone_db = offset_tone(sigma, gate)
    print(f"ota_offset_sigma_mv = {sigma:.4f}")
    print(f"pair_gate_ff = {gate * 1e15:.1f}")
    print(f"noise_gain = {noise_gain:.3f}")
    print(f"offset_tone_3sigma_mv = {tone_mv:.3f}")
    print(f"offset_tone_3sigma_db = {tone_db:.2f}")

    for name, devices in GROUPS.items():
        folder = arguments.folder / name.replace(" ", "_").lower()
        group_sigma, _ = sample(folder, set(devices), range(1, arguments.group_samples + 1), arguments.workers)
        print(f"sigma_mv {name} = {group_sigma:.4f}")


if __name__ == "__main__":
    main()
