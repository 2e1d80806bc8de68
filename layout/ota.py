"""The OTA with its switched-capacitor CMFB, drawn from KLayout's IHP PCells and wired by hand.

Each device is one PCell (or one per row where devices share a source), whose source and drain
stripes on Metal1 meet horizontal Metal2 tracks through Via1 wherever a stripe crosses a track of
its own net. Vertical Metal3 spines join the tracks, gate bars and taps of their net through vias
at every crossing. The p half of the circuit lies left of the axis x = 0 and the n half is its
mirror image on the right.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "ota.gds"

# Devices: kind, finger width (um), length (um), fingers of one device
# The sinks are 41 fingers of 8 um in the schematic and 40 of 8.2 um here, so that they split
# into drain stripes of two fingers; the total width is the same.
DEVICES = {
    "tail": ("pmos", 10, 0.5, 50),
    "top": ("pmos", 10, 0.5, 28),
    "input": ("pmos", 10, 0.25, 24),
    "pcas": ("pmos", 2.5, 0.2, 28),
    "ncas": ("nmos", 3, 0.25, 28),
    "sink": ("nmos", 8.2, 1, 40),
    "ctrl": ("nmos", 3, 0.5, 12),
    "pbtail": ("pmos", 10, 0.5, 4),
    "nbtail": ("nmos", 8, 1, 4),
    "pshsnk": ("nmos", 8, 1, 1),
    "nshsrc": ("pmos", 10, 0.5, 1),
    "nshift": ("pmos", 6, 0.25, 1),
    "pshift": ("nmos", 0.5, 1, 1),
    "nbpair": ("nmos", 6, 1, 2),
    "nbload": ("pmos", 6, 0.5, 2),
    "pbpair": ("pmos", 8, 0.5, 2),
    "pbload": ("nmos", 2, 1, 2),
    "tgn": ("nmos", 2, 0.13, 1),
    "tgp": ("pmos", 4, 0.13, 1),
    "cmrn": ("nmos", 4, 0.13, 4),
    "cmrp": ("pmos", 4, 0.13, 8),
    "cmrc": ("nmos", 1, 0.13, 1),
}
CAP = 4  # unit cap_cmim side, um

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
PORTS = "INP INN OUTP OUTN VCMO VBP VBPC VBNC VBN VBCM CK1 CK1B CK2 CK2B CMR CMRB VDDA VSS".split()
PAIRS = {"foldp": "foldn", "topp": "topn", "OUTP": "OUTN", "ncasgp": "ncasgn", "pcasgp": "pcasgn",
         "shiftp": "shiftn", "nboostp": "nboostn", "nmirp": "nmirn", "pshiftp": "pshiftn",
         "pboostp": "pboostn", "pmirp": "pmirn", "refpo": "refno", "refpc": "refnc"}

TRACK = 0.5  # Metal2 track pitch over a device
VIA = 0.19

lib = gdstk.Library("ota")
cell = lib.new_cell("ota")
pcells = {}
strips, bars, tracks, spines, straps = [], [], [], [], []


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def side_net(net, side):
    return PAIRS.get(net, net) if side > 0 else net


class Mos:
    """One PCell of fingers between stripes, origin at the bottom left of its active area.

    strips names the net of each stripe and gates the net of each finger, left to right; a
    finger named "dummy" lies between two stripes of one net and has its gate tied to them.
    """

    def __init__(self, kind, width, length, strips_, gates, x, y, below=(), extend=None, reach=None, diode=None):
        assert len(strips_) == len(gates) + 1
        self.pitch, self.x, self.y, self.w, self.l = snap(length + 0.38), snap(x), snap(y), width, length
        name = f"{kind}_w{width:g}_l{length:g}_ng{len(gates)}".replace(".", "p")
        pcells[name] = (kind, {"w": f"{width * len(gates):.4g}u", "l": f"{length:g}u", "ng": len(gates)})
        cell.add(gdstk.Reference(name, (self.x, self.y)))
        self.width = len(gates) * self.pitch + 0.3
        self.reach = reach or {}
        for k, net in enumerate(strips_):
            low = self.y - (extend or {}).get(net, 0)
            strips.append((net, self.sx(k), low, self.y + width))
            if low < self.y:
                box("m1", self.sx(k) - 0.08, low, self.sx(k) + 0.08, self.y)
            if net == diode:
                box("m1", self.sx(k) - 0.08, self.y + width, self.sx(k) + 0.08, self.y + width + 0.5)
        for net in dict.fromkeys(gates):
            fingers = [k for k, gate in enumerate(gates) if gate == net]
            if net == "dummy":
                for k in fingers:
                    self.tie(k, 0 if k == 0 else len(gates))
                    assert strips_[k] == strips_[k + 1]
            else:
                self.bar(net, fingers, "bottom" if net in below else "top")

    def sx(self, k):
        return self.x + k * self.pitch + 0.15

    def fx(self, k):
        return self.x + k * self.pitch + 0.34 + self.l / 2

    def bar(self, net, fingers, where):
        half = max(self.l / 2, 0.15) + 0.02
        x0, x1 = self.fx(fingers[0]) - half, self.fx(fingers[-1]) + half
        if net in self.reach:
            x0, x1 = min(x0, self.reach[net] - 0.3), max(x1, self.reach[net] + 0.3)
        if where == "top":
            edge, y0, y1 = self.y + self.w + 0.18, self.y + self.w + 0.38, self.y + self.w + 0.68
        else:
            edge, y0, y1 = self.y - 0.18, self.y - 0.68, self.y - 0.38
        box("poly", self.fx(fingers[0]) - half, y0, self.fx(fingers[-1]) + half, y1)
        box("m1", x0, y0, x1, y1)
        near = y0 if where == "top" else y1
        for k in fingers:
            box("poly", self.fx(k) - self.l / 2, edge, self.fx(k) + self.l / 2, near)
            square("cont", self.fx(k), (y0 + y1) / 2, 0.16)
        bars.append((net, x0, x1, (y0 + y1) / 2))

    def tie(self, k, outer):
        fc, y0, y1 = self.fx(k), self.y - 0.68, self.y - 0.38
        box("poly", fc - 0.15, y0, fc + 0.15, y1)
        box("poly", fc - self.l / 2, y1, fc + self.l / 2, self.y - 0.18)
        square("cont", fc, (y0 + y1) / 2, 0.16)
        xs = self.sx(outer)
        box("m1", min(xs - 0.08, fc - 0.13), y0, max(xs + 0.08, fc + 0.13), y1)
        box("m1", xs - 0.08, y0, xs + 0.08, self.y)


def mos(side, device, strips_, gates, inner, y, below=(), extend=None, reach=None, diode=None):
    """A Mos on one side of the axis, its stripes and fingers listed from the axis outwards."""
    kind, w, l, _ = DEVICES[device]
    strips_ = [side_net(net, side) for net in strips_]
    gates = [side_net(net, side) for net in gates]
    below = [side_net(net, side) for net in below]
    extend = {side_net(net, side): depth for net, depth in (extend or {}).items()}
    reach = {side_net(net, side): side * x for net, x in (reach or {}).items()}
    span = len(gates) * snap(l + 0.38) + 0.3
    diode = diode and side_net(diode, side)
    if side > 0:
        return Mos(kind, w, l, strips_, gates, inner, y, below, extend, reach, diode)
    return Mos(kind, w, l, strips_[::-1], gates[::-1], -inner - span, y, below, extend, reach, diode)


def track(net, y, x0, x1, height=0.24):
    tracks.append([net, snap(y), min(x0, x1) - 0.15, max(x0, x1) + 0.15, height])


def sides_track(net, y, inner, outer):
    for side in (-1, 1):
        track(side_net(net, side), y, side * inner, side * outer)


def spine(net, x, y0, y1, width=0.3, strips_=False):
    spines.append((net, snap(x), min(y0, y1), max(y0, y1), width, strips_))


def sides_spine(net, x, y0, y1, width=0.3, strips_=False):
    for side in (-1, 1):
        spine(side_net(net, side), side * x, y0, y1, width, strips_)


def strap(net, y, x0, x1):
    straps.append((net, snap(y), min(x0, x1) - 0.3, max(x0, x1) + 0.3))


def tap(net, x0, x1, y, well=False, reach=None):
    """A substrate or well tap along x, its Metal1 carried on to reach where a spine meets it."""
    x0, x1 = min(x0, x1), max(x0, x1)
    box("activ", x0, y, x1, y + 0.36)
    if not well:
        box("psd", x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.46)
    n = int((x1 - x0 - 0.3) // 0.36) + 1
    start = (x0 + x1) / 2 - (n - 1) * 0.36 / 2
    for k in range(n):
        square("cont", start + k * 0.36, y + 0.18, 0.16)
    for x in () if reach is None else reach if isinstance(reach, tuple) else (reach,):
        x0, x1 = min(x0, x - 0.3), max(x1, x + 0.3)
    box("m1", x0, y + 0.05, x1, y + 0.31)
    bars.append((net, x0, x1, y + 0.18))


def sides_tap(net, inner, outer, y, well=False, reach=None):
    for side in (-1, 1):
        tap(side_net(net, side), side * inner, side * outer, y, well, None if reach is None else side * reach)


def well(x0, y0, x1, y1):
    box("nwell", x0, y0, x1, y1)


def connect():
    """Vias wherever a stripe, bar, track, spine or strap meets another of its own net."""
    for net, y, x0, x1, h in tracks:
        box("m2", x0, y - h / 2, x1, y + h / 2)
        for snet, sx, sy0, sy1 in strips:
            if snet == net and x0 <= sx <= x1 and sy0 + 0.15 <= y <= sy1 - 0.15:
                square("v1", sx, y, VIA)
                box("m1", sx - 0.105, y - 0.145, sx + 0.105, y + 0.145)
        for pnet, px, py0, py1, *_ in spines:
            if pnet == net and x0 + 0.1 <= px <= x1 - 0.1 and py0 + 0.1 <= y <= py1 - 0.1:
                square("v2", px, y, VIA)
    for net, x, y0, y1, w, on_strips in spines:
        box("m3", x - w / 2, y0, x + w / 2, y1)
        for snet, sx, sy0, sy1 in strips if on_strips else ():
            if snet == net and abs(sx - x) < 0.01 and sy0 < y1 and y0 < sy1:
                y = max(sy0, y0) + 0.4
                square("v1", sx, y, VIA)
                box("m1", sx - 0.105, y - 0.145, sx + 0.105, y + 0.145)
                box("m2", sx - 0.145, y - 0.25, sx + 0.145, y + 0.25)
                square("v2", sx, y, VIA)
        for bnet, bx0, bx1, by in bars:
            if bnet == net and bx0 + 0.12 <= x <= bx1 - 0.12 and y0 + 0.1 <= by <= y1 - 0.1:
                square("v1", x, by, VIA)
                square("m2", x, by, 0.4)
                square("v2", x, by, VIA)
    for net, y, x0, x1 in straps:
        box("m4", x0, y - 0.15, x1, y + 0.15)
        for pnet, px, py0, py1, *_ in spines:
            if pnet == net and x0 + 0.1 <= px <= x1 - 0.1 and py0 + 0.1 <= y <= py1 - 0.1:
                square("v3", px, y, VIA)


def label(net, x, y):
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=30, texttype=25))


def make_pcells(folder):
    spec, made = folder / "pcells.json", folder / "pcells.gds"
    spec.write_text(json.dumps([[name, kind, params] for name, (kind, params) in sorted(pcells.items())]))
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"), "-rd", f"spec={spec}", "-rd", f"out={made}"],
                   env=env, check=True)
    for made_cell in gdstk.read_gds(str(made)).cells:
        if made_cell.name in pcells:
            lib.add(made_cell)


def row(y, device, nets, dummy_net):
    """A centred row of one PCell: two-finger drain stripes named left to right between stripes
    of dummy_net, with a dummy finger at each end."""
    kind, w, l, _ = DEVICES[device]
    strips_, gates = [dummy_net, dummy_net], ["dummy"]
    for drain, gate in nets:
        strips_ += [drain, dummy_net]
        gates += [gate, gate]
    strips_.append(dummy_net)
    gates.append("dummy")
    span = len(gates) * snap(l + 0.38) + 0.3
    return Mos(kind, w, l, strips_, gates, -span / 2, y, below=("INN",))


def levels(y, ks):
    return [y + 0.25 + TRACK * k for k in ks]


def same(*devices):
    sizes = {DEVICES[name][:3] for name in devices}
    assert len(sizes) == 1, f"{devices} share one PCell and must have one finger size"


def caps():
    """Sense capacitors in the lower row and refresh capacitors above, the p side's on the left."""
    pitch, tm1 = 5.8, 0.11
    for y, top, bottom in ((1.0, "cmc", "OUTP"), (7.0, "refpc", "refpo")):
        for side in (-1, 1):
            inner, outer = 1.6, 1.6 + 3 * pitch + CAP
            for k in range(4):
                x = side * (inner + k * pitch) - (CAP if side < 0 else 0)
                cell.add(gdstk.Reference("cmim", (x, y)))
            box("m5", side * (inner - 0.6), y - 0.6, side * (outer + 0.6), y + CAP + 0.6)
            box("tm1", side * (inner + tm1), y + tm1, side * (outer - tm1), y + CAP - tm1)
        box("tm1", -1.8, 1.0 + tm1, 1.8, 1.0 + CAP - tm1)
    pcells["cmim"] = ("cmim", {"w": f"{CAP}u", "l": f"{CAP}u"})

    # top plates down to Metal4 beside the bottom plates
    for x, y in ((0, 3.0), (-24.9, 9.0), (24.9, 9.0)):
        square("tv1", x, y, 0.42)
        square("m5", x, y, 0.62)
        square("v4", x, y, VIA)
        square("m4", x, y, 0.4)
        square("v3", x, y, VIA)
        if x:
            box("tm1", x - 0.84, 7.0 + tm1, x + 0.84, 7.0 + CAP - tm1)
            box("tm1", x, 7.0 + tm1, 19.0 if x > 0 else -19.0, 7.0 + CAP - tm1)

    # bottom plates down to Metal3
    for x, y in ((-10.0, 3.0), (10.0, 3.0), (-15.76, 10.0), (15.76, 10.0)):
        square("v4", x, y, VIA)
        square("m4", x, y, 0.4)
        square("v3", x, y, VIA)


def width(name):
    return DEVICES[name][1]


def fingers(name):
    return DEVICES[name][3]


def draw():
    for name in ("tgp", "cmrp"):
        assert DEVICES[name][1:3] == DEVICES["tgp"][1:3], "the reset PMOS shares the PCell of the refresh gates"
    assert DEVICES["tgn"][2] == DEVICES["cmrn"][2] == DEVICES["tgp"][2], "the switch columns need one gate length"
    assert fingers("cmrn") <= fingers("cmrp") - 2
    same("nbtail", "pshsnk")
    same("tail", "top", "pbtail")

    # CMFB capacitors, with the top plates' and the bottom plates' way down
    caps()
    spine("cmc", 0, 2.8, 21.0 + width("ctrl") + 0.8)
    strap("refpc", 9.0, -24.9, -12.66)
    strap("refnc", 9.0, 12.66, 24.9)
    spine("refpc", -24.9, 8.7, 9.3)
    spine("refnc", 24.9, 8.7, 9.3)

    # CMFB switches: refresh gates and reset switches, their stripes in columns shared by both rows
    y10, y9 = 14.0, 21.0
    tg_inner, out_inner, pitch = 12.0, 15.1, DEVICES["tgp"][2] + 0.38
    columns = ["OUTP", "refpo", "VCMO"] + ["OUTP", "VCMO"] * (fingers("cmrp") // 2)
    reset = ["VCMO", "OUTP"] * (fingers("cmrn") // 2) + ["VCMO"]
    top10, top9 = y10 + width("tgp"), y9 + max(width("tgn"), width("cmrn"))
    for side in (-1, 1):
        mos(side, "tgp", ["cmc", "refpc", "VBCM"], ["CK2B", "CK1B"], tg_inner, y10, below=["CK1B"],
            reach={"CK2B": 13.8, "CK1B": 14.4})
        mos(side, "tgp", columns, ["CK2B", "CK1B"] + ["CMRB"] * fingers("cmrp"), out_inner, y10, below=["CK1B"],
            reach={"CK2B": 13.8, "CK1B": 14.4, "CMRB": out_inner + pitch * len(columns) + 0.5})
        mos(side, "tgn", ["cmc", "refpc", "VBCM"], ["CK2", "CK1"], tg_inner, y9, below=["CK1"],
            reach={"CK2": 13.8, "CK1": 14.4})
        mos(side, "tgn", columns[:3], ["CK2", "CK1"], out_inner, y9, below=["CK1"], reach={"CK2": 13.8, "CK1": 14.4})
        mos(side, "cmrn", reset, ["CMR"] * fingers("cmrn"), out_inner + 4 * pitch, y9,
            reach={"CMR": out_inner + pitch * (len(reset) + 4) + 0.5})
        well(side * (tg_inner - 0.4), y10 - 1.6, side * (out_inner + pitch * len(columns) + 0.95), top10 + 1.3)
        tap("VDDA", side * tg_inner, side * (out_inner + pitch * len(columns)), y10 - 1.3, well=True, reach=side * 31.5)
    Mos("nmos", width("cmrc"), DEVICES["cmrc"][2], ["cmc", "VBCM"], ["CMR"], -0.15, y10, reach={"CMR": -0.6})
    for k, net in enumerate(["cmc", "refpc", "VBCM"]):
        sides_spine(net, tg_inner + 0.15 + pitch * k, y10, y9 + width("tgn"), strips_=True)
    for k, net in enumerate(columns):
        top = y9 + width("tgn") if k < 3 else y9 + width("cmrn") if 4 <= k < 4 + len(reset) else top10
        sides_spine(net, out_inner + 0.15 + pitch * k, y10, top, strips_=True)
    sides_spine("refpc", tg_inner + 0.15 + pitch, 8.7, y10)
    sides_spine("refpo", out_inner + 0.15 + pitch, 9.7, y10)
    spine("VBCM", 0.51, y10, 17.2, strips_=True)
    spine("cmc", 0, y10, y10 + width("cmrc"), strips_=True)
    cmr, cmrb = out_inner + pitch * (len(reset) + 4) + 0.5, out_inner + pitch * len(columns) + 0.5
    spine("CMR", -0.6, y10 + width("cmrc") + 0.3, y9 + width("cmrn") + 0.8)
    for net, x, y in (("CK2B", 13.8, top10 + 0.53), ("CK1B", 14.4, y10 - 0.53), ("CK2", 13.8, y9 + width("tgn") + 0.53),
                      ("CK1", 14.4, y9 - 0.53), ("CMR", cmr, y9 + width("cmrn") + 0.53)):
        for side in (-1, 1):
            spine(net, side * x, y - 0.3, y + 0.3)
        strap(net, y, -x, x)
    for side in (-1, 1):
        spine("CMRB", side * cmrb, top10 + 0.23, top10 + 1.43)
    strap("CMRB", top10 + 1.2, -cmrb, cmrb)
    strap("OUTP", 14.6, -(out_inner + 0.15 + pitch * (len(columns) - 2)), -10.0)
    strap("OUTN", 14.6, 10.0, out_inner + 0.15 + pitch * (len(columns) - 2))
    strap("VCMO", 15.2, -(out_inner + 0.15 + pitch * (len(columns) - 1)), out_inner + 0.15 + pitch * (len(columns) - 1))
    strap("cmc", 16.4, -12.15, 12.15)
    strap("VBCM", 17.0, -13.17, 13.17)

    # CMFB control devices
    ctrl = [("foldp", "cmc")] * (fingers("ctrl") // 2) + [("foldn", "cmc")] * (fingers("ctrl") // 2)
    row(y9, "ctrl", ctrl, "VSS")
    sides_track("foldp", y9 + 0.75, 0.5, 11.6)
    sides_track("foldp", y9 + 1.75, 0.5, 11.6)
    track("VSS", y9 + 1.25, -11.6, 11.6)
    substrate = max(top9, y9 + width("ctrl")) + 1.2
    sides_spine("VSS", 5.0, y9 + 1.0, substrate + 0.3)
    tap("VSS", -29.2, 29.2, substrate, reach=(-30.6, 30.6))

    # sinks, two rows
    sink = [("foldp", "VBN")] * (fingers("sink") // 4) + [("foldn", "VBN")] * (fingers("sink") // 4)
    y8 = substrate + 1.4
    y7 = y8 + width("sink") + 1.6
    for y in (y8, y7):
        row(y, "sink", sink, "VSS")
        for y_ in levels(y, (1, 5, 9, 13)):
            track("VSS", y_, -30.9, 30.9)
        for y_ in levels(y, (3, 7, 11, 15)):
            sides_track("foldp", y_, 0.5, 29.0)
    tap("VSS", -29.2, 29.2, y7 + width("sink") + 1.2, reach=(-30.6, 30.6))

    # NMOS cascodes
    y6 = y7 + width("sink") + 2.7
    for side in (-1, 1):
        mos(side, "ncas", ["foldp", "OUTP"] * (fingers("ncas") // 2) + ["foldp"], ["ncasgp"] * fingers("ncas"), 0.6, y6)
        mos(side, "ncas", ["VSS", "VSS"], ["dummy"], 18.84, y6)
    sides_track("OUTP", y6 + 0.75, 0.6, 18.54)
    sides_track("foldp", y6 + 1.75, 0.6, 18.54)
    sides_track("VSS", y6 + 2.75, 18.84, 30.9)
    substrate = y6 + width("ncas") + 1.2
    tap("VSS", -29.2, 29.2, substrate, reach=(-30.6, 30.6))

    # input pair, common centroid over two rows of ABBA
    yb = substrate + 2.5
    ya = yb + width("input") + 1.6
    a, b = ("foldn", "INP"), ("foldp", "INN")
    for y, unit in ((yb, [b, a, a, b]), (ya, [a, b, b, a])):
        row(y, "input", unit * (fingers("input") // 8), "tail")
        for y_ in levels(y, (1, 5, 9, 13, 17)):
            track("tail", y_, -8.5, 8.5)
        for y_ in levels(y, (3, 11)):
            track("foldp", y_, -8.5, 8.5)
        for y_ in levels(y, (7, 15)):
            track("foldn", y_, -8.5, 8.5)
    # INP bars on top and INN bars below, joined by spines over the upper and the lower row
    spine("INP", -5.5, yb + width("input") + 0.2, ya + width("input") + 0.8)
    spine("INN", 5.5, yb - 0.8, ya - 0.2)
    sides_spine("foldp", 2.0, y9 + 0.5, ya + width("nshift") + 0.8)
    well(-9.3, substrate + 0.9, 9.3, ya + width("input") + 1.9)
    tap("tail", -8.0, 8.0, substrate + 1.2, well=True)
    tap("tail", -8.0, 8.0, ya + width("input") + 1.2, well=True)

    # NMOS boosters and the PMOS boosters' followers and loads, beside the lower input row
    for side in (-1, 1):
        mos(side, "nbpair", ["ncasgp", "nboostp", "nmirp", "nboostp", "ncasgp"], ["shiftp", "VBNC", "VBNC", "shiftp"],
            9.9, yb, below=["shiftp"], reach={"shiftp": 24.3})
        mos(side, "nbtail", ["VSS", "nboostp", "VSS", "nboostp", "VSS", "pshiftp"], ["VBN"] * 5, 16.3, yb)
        mos(side, "pbload", ["pcasgp", "VSS", "pmirp", "VSS", "pcasgp"], ["pmirp"] * 4, 24.1, yb, diode="pmirp")
        mos(side, "pshift", ["pshiftp", "VDDA"], ["topp"], 24.1, yb + 4.5, extend={"VDDA": 1.4, "pshiftp": 0.9})
    sides_track("ncasgp", yb + 0.75, 9.9, 16.15)
    sides_track("nboostp", yb + 1.75, 9.9, 23.5)
    sides_track("nmirp", yb + 2.75, 9.9, 17.35)
    sides_track("VSS", yb + 4.75, 16.3, 30.9)
    sides_track("pcasgp", yb + 0.25, 16.45, 29.92)
    sides_track("pmirp", yb + 0.75, 17.65, 29.92)
    sides_track("VSS", yb + 1.25, 24.1, 30.9)
    sides_track("VDDA", yb + 3.25, 25.5, 31.65)
    sides_track("pshiftp", yb + 3.75, 22.55, 24.4)

    # PMOS boosters and the NMOS boosters' loads and followers, beside the upper input row
    top = ya + max(width("nbload"), width("nshsrc"))
    for side in (-1, 1):
        mos(side, "pbpair", ["pcasgp", "pboostp", "pmirp", "pboostp", "pcasgp"], ["pshiftp", "VBPC", "VBPC", "pshiftp"],
            11.4, ya, below=["pshiftp"], reach={"pshiftp": 22.7})
        mos(side, "nbload", ["ncasgp", "VDDA", "nmirp", "VDDA", "ncasgp"], ["nmirp"] * 4, 17.7, ya, reach={"nmirp": 17.2})
        mos(side, "nshsrc", ["VDDA", "shiftp"], ["VBP"], 22.3, ya, reach={"VBP": 22.5})
        mos(side, "nshift", ["shiftp", "VSS"], ["foldp"], 25.9, ya)
        well(side * 11.1, ya - 1.0, side * 15.6, ya + width("pbpair") + 1.8)
        well(side * 17.4, ya - 1.0, side * 23.8, top + 1.8)
        well(side * 25.6, ya - 1.0, side * 27.2, ya + width("nshift") + 1.8)
        tap(side_net("pboostp", side), side * 11.4, side * 15.22, ya + width("pbpair") + 1.1, well=True)
        tap("VDDA", side * 17.7, side * 23.48, top + 1.1, well=True, reach=side * 31.5)
        tap(side_net("shiftp", side), side * 25.9, side * 26.83, ya + width("nshift") + 1.1, well=True, reach=side * 24.3)
    sides_track("pcasgp", ya + 0.75, 11.4, 16.75)
    sides_track("pmirp", ya + 1.75, 11.4, 17.95)
    sides_track("pboostp", ya + 2.75, 11.4, 15.22)
    sides_track("ncasgp", ya + 0.25, 15.85, 21.52)
    sides_track("VDDA", ya + 1.25, 17.7, 31.65)
    sides_track("nmirp", ya + 2.25, 17.05, 21.52)
    sides_track("shiftp", ya + 3.25, 23.2, 26.2)
    sides_track("VSS", ya + 4.25, 26.5, 30.9)

    # PMOS cascodes
    y3 = ya + width("input") + 5.4
    for side in (-1, 1):
        mos(side, "pcas", ["topp", "OUTP"] * (fingers("pcas") // 2) + ["topp"], ["pcasgp"] * fingers("pcas"), 0.6, y3)
        mos(side, "pcas", ["VDDA", "VDDA"], ["dummy"], 17.44, y3)
    sides_track("VDDA", y3 + 0.25, 17.44, 31.65)
    sides_track("topp", y3 + 0.75, 0.6, 25.15)
    sides_track("OUTP", y3 + 1.75, 0.6, 17.14)
    sides_tap("VDDA", 0.6, 18.3, y3 - 1.4, well=True, reach=31.5)

    # current sources on VBP, two rows
    y2 = y3 + width("pcas") + 1.7
    y1 = y2 + width("tail") + 1.7
    top_d, tail_d, pbtail_d = fingers("top") // 4, fingers("tail") // 2, fingers("pbtail") // 2
    first = [("pboostp", "VBP")] * pbtail_d + [("topp", "VBP")] * top_d + [("tail", "VBP")] * (tail_d - tail_d // 2) \
        + [("topn", "VBP")] * top_d + [("pboostn", "VBP")] * pbtail_d
    second = [("topp", "VBP")] * top_d + [("tail", "VBP")] * (tail_d // 2) + [("topn", "VBP")] * top_d
    for y, nets in ((y2, second), (y1, first)):
        row(y, "tail", nets, "VDDA")
        for y_ in levels(y, (1, 5, 9, 13, 17)):
            track("VDDA", y_, -31.65, 31.65)
        for y_ in levels(y, (3, 11)):
            sides_track("topp", y_, 0.4, 28.3)
        for y_ in levels(y, (7, 15)):
            track("tail", y_, -11.0, 11.0)
    sides_track("pboostp", y1 + 9.75, 12.85, 26.6)
    well(-29.0, y3 - 1.7, 29.0, y1 + width("tail") + 1.9)
    tap("VDDA", -28.0, 28.0, y1 + width("tail") + 1.1, well=True)

    # spines between the rows
    sides_spine("OUTP", 10.0, 2.8, y3 + 2.0)
    sides_spine("tail", 4.0, substrate + 1.1, y1 + 8.0)
    sides_spine("ncasgp", 16.0, y6 + width("ncas") + 0.3, ya + 0.5)
    sides_spine("pcasgp", 16.6, yb, y3 + width("pcas") + 0.8)
    sides_spine("nmirp", 17.2, yb + 2.5, ya + width("nbload") + 1.2)
    sides_spine("pmirp", 17.8, yb + 0.5, ya + 2.0)
    sides_spine("shiftp", 24.3, yb - 0.8, ya + width("nshift") + 1.5)
    sides_spine("pshiftp", 22.7, yb + 3.5, ya - 0.3)
    sides_spine("pboostp", 13.0, ya + 2.5, y1 + 10.1)
    sides_spine("VBN", 20.0, y8 + width("sink") + 0.3, yb + width("nbtail") + 0.8)
    sides_spine("VBP", 22.5, ya + width("nshsrc") + 0.2, y1 + width("tail") + 0.8)
    sides_spine("topp", 25.0, yb + 5.2, y1 + 8.1)
    sides_spine("VBNC", 12.8, yb + width("nbpair") + 0.3, yb + width("nbpair") + 0.8)
    sides_spine("VBPC", 13.6, ya + width("pbpair") + 0.3, ya + width("pbpair") + 0.8)
    sides_spine("foldp", 26.37, ya + width("nshift") + 0.3, ya + width("nshift") + 0.8)
    strap("VBNC", yb + width("nbpair") + 0.53, -12.8, 12.8)
    strap("VBPC", ya + width("pbpair") + 0.53, -13.6, 13.6)
    strap("foldp", ya + width("nshift") + 0.53, -26.37, -2.0)
    strap("foldn", ya + width("nshift") + 0.53, 2.0, 26.37)
    sides_spine("VDDA", 31.5, y10 - 1.4, y1 + width("tail") + 1.4, width=0.6)
    sides_spine("VSS", 30.6, y9 + 1.0, ya + 4.4, width=0.6)

    # ports, on Metal3 spines and Metal4 straps
    for net, x, y, layer in (("INP", -5.5, ya + 5.4, 30), ("INN", 5.5, yb + 5.0, 30), ("OUTP", -10.0, y8 + 2.4, 30),
                             ("OUTN", 10.0, y8 + 2.4, 30), ("VCMO", 0.0, 15.2, 50), ("VBP", -22.5, y2 + 3.8, 30),
                             ("VBPC", 0.0, ya + width("pbpair") + 0.53, 50), ("VBNC", 0.0, yb + width("nbpair") + 0.53, 50),
                             ("VBN", -20.0, y7 + 4.6, 30), ("VBCM", 5.0, 17.0, 50), ("CK1", 0.0, y9 - 0.53, 50),
                             ("CK1B", 0.0, y10 - 0.53, 50), ("CK2", 0.0, y9 + width("tgn") + 0.53, 50),
                             ("CK2B", 0.0, top10 + 0.53, 50), ("CMR", 5.0, y9 + width("cmrn") + 0.53, 50),
                             ("CMRB", 5.0, top10 + 1.2, 50), ("VDDA", -31.5, yb + 5.0, 30), ("VSS", -30.6, y8 + 2.4, 30)):
        cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer, texttype=25))
    assert sorted(label.text for label in cell.labels) == sorted(PORTS)


if __name__ == "__main__":
    draw()
    connect()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    make_pcells(OUT.parent)
    lib.write_gds(str(OUT))
