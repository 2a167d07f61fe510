#!/usr/bin/env python3
# ============================================================================
# draw_residue_amp.py   Draws the residue amplifier's core and network cells
# ============================================================================
#
# Usage: python3 layout/draw_residue_amp.py --out build/layout
# Sizes come from the schematics at every run; the tables below fix only the
# order of the pieces and of the tracks.

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pieces  # noqa: E402
from pieces import Piece, Slot, snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Network: rows bottom up, and the order of the tracks
# ----------------------------------------------------------------------------
# Each side's summing node switches stand at the end of the NMOS row, past a
# substrate tie that keeps them off the output switches.
NETWORK_NMOS = ["ptap", "Xjp1", "Xjp2", "Xrip", "ptap", "Xopa1", "Xopb1", "Xspb", "Xcdi", "Xros",
                "Xsnb", "Xonb1", "Xona1", "ptap", "Xrin", "Xjn2", "Xjn1", "ptap"]
NETWORK_PMOS = ["ntap", "Xopa2", "Xopb2", "Xspa", "Xsna", "Xonb2", "Xona2", "ntap"]

# C_F units bottom up: p and n for the two sides, d for a dummy on VSS
CF_PATTERN = ["ddddddd",
              "dpndnpd",
              "dpndnpd",
              "ddddddd"]

# CMFB units bottom up, by the net of each unit's bottom plate; the n side's
# array is the mirror image of the p side's, at the far side of C_F
CMFB_PATTERN = {"p": [["cpa", "cpb", "cpa", "cpb"],
                      ["cpb", "cpa", "cpb"]],
                "n": [["cna", "cnb", "cna", "cnb"],
                      ["cnb", "cna", "cnb"]]}

# Tracks bottom up. A shield mark (|) is a grounded track between its two
# neighbours; the summing nodes and the top plates X sit between shields or
# quiet nets, apart from the outputs and the CMFB plates, which follow the
# outputs while the amplifier is busy.
NETWORK_TRACKS = ["|", "SUMP", "VTOP", "SUMN", "|", "join_mid_p", "XP", "JOIN", "XN", "join_mid_n", "|",
                  "AOP", "AON", "|", "cpa", "cna", "|", "cpb", "cnb", "|", "CMFB", "VSS", "RST", "RSTB", "VDD",
                  "SENSE", "SENSEB", "VREFP", "VREFN"]

# Spines left and right of the rows, from the outermost in, alike on both sides
NETWORK_SPINES = (["|", "SUMP", "|", "AOP", "cpa", "|", "cpb", "|", "VSS"],
                  ["|", "SUMN", "|", "AON", "cna", "|", "cnb", "|", "CMFB"])

# Pairs whose tracks are drawn to equal length
NETWORK_PAIRS  = [("SUMP", "SUMN"), ("join_mid_p", "join_mid_n"), ("XP", "XN"), ("AOP", "AON"), ("cpa", "cna"),
                  ("cpb", "cnb")]

PIECE_GAP  = 0.5
WELL_GAP   = 3.4
SPINE_ROOM = 0.8


# ----------------------------------------------------------------------------
# Pieces from the schematic
# ----------------------------------------------------------------------------
def mos_maker(canvas, device, fingers=None, nets=None, name=None):
    """A maker of one PCell for a device, or for some of its fingers."""
    width, length = device.size("w") * 1e6, device.size("l") * 1e6
    count = int(device.params.get("ng", "1"))
    drain, gate, source, body = device.nodes
    nets = nets or (source, drain, gate, body)
    return lambda left: pieces.mos_unit(canvas, device.model, width / count, length, fingers or count,
                                        left, nets, name or device.name)


def row_items(canvas, devices, names, well_net, tap_height):
    items, previous = [], None
    for name in names:
        if name in ("ptap", "ntap"):
            net = "VSS" if name == "ptap" else well_net
            items.append((PIECE_GAP + 0.3, lambda left, kind=name, net=net: pieces.tap_unit(
                canvas, kind + "1", 1.0, tap_height, left, net, kind)))
            continue
        device = devices[name]
        gap = WELL_GAP if previous is not None and "pmos" in device.model and device.nodes[3] != previous else PIECE_GAP
        items.append((gap, mos_maker(canvas, device)))
        previous = device.nodes[3] if "pmos" in device.model else None
    return items


def finger_height(devices, names):
    heights = [devices[name].size("w") * 1e6 / int(devices[name].params.get("ng", "1"))
               for name in names if name in devices]
    return snap(max(heights))


# ----------------------------------------------------------------------------
# Capacitor arrays
# ----------------------------------------------------------------------------
def cf_array(canvas, left, width, length, pattern, sides, dummy_net):
    """C_F units in a grid with a dummy ring; each side's columns leave at the top.

    sides maps 'p' and 'n' to (top plate net, bottom plate net). Top plates go
    up on TopMetal2 over the dummies, bottom plates on Metal4 under them."""
    px, py = snap(width + 2.0), snap(length + 2.0)
    x0, y0 = snap(left + 0.6), 0.6
    rows, cols = len(pattern), len(pattern[0])

    def corner(r, c):
        return x0 + c * px, y0 + r * py

    for r in range(rows):
        for c in range(cols):
            pieces.mim_unit(canvas, width, length, *corner(r, c))

    # dummy plates joined along the ring
    # Active units are joined only by the TopMetal2 rise and the Metal4 drop
    # of their column: a TopMetal1 or Metal5 bridge between two of them adds
    # fringe capacitance across C_F.
    for r in range(rows):
        for c in range(cols):
            kind, (x, y) = pattern[r][c], corner(r, c)
            if c + 1 < cols and kind == "d" and pattern[r][c + 1] == "d":
                canvas.rect("TopMetal1", x + width + 0.02, y - 0.02, x + px - 0.02, y + length + 0.02)
                canvas.rect("Metal5", x + width + 0.6, y - 0.6, x + px - 0.6, y + length + 0.6)
            if r + 1 < rows and kind == "d" and pattern[r + 1][c] == "d":
                canvas.rect("TopMetal1", x - 0.02, y + length + 0.02, x + width + 0.02, y + py - 0.02)
                canvas.rect("Metal5", x - 0.6, y + length + 0.6, x + width + 0.6, y + py - 0.6)

    top_plate = y0 + (rows - 1) * py + length + 0.02
    pad = snap(top_plate + 1.7)
    slots = []

    # columns of each side
    for c in range(cols):
        active = [r for r in range(rows) if pattern[r][c] != "d"]
        if not active:
            continue
        kinds = {pattern[r][c] for r in active}
        if len(kinds) != 1 or active != list(range(active[0], active[-1] + 1)):
            raise RuntimeError(f"C_F column {c} must hold one side's units in one run")
        top_net, bottom_net = sides[kinds.pop()]
        x, _ = corner(0, c)
        rise, drop = x + 1.2, x + width - 1.5
        for r in active:
            canvas.square("TopVia2", rise, corner(r, c)[1] + length / 2, 0.9)
        canvas.rect("TopMetal2", rise - 1.0, corner(active[0], c)[1] + length / 2 - 1.0, rise + 1.0, pad + 3.2)
        canvas.rect("TopMetal1", rise - 1.0, pad, rise + 1.0, pad + 3.2)
        canvas.square("TopVia2", rise, pad + 2.25, 0.9)
        canvas.stack(rise, pad + 0.85, "TopMetal1", "Metal3")
        slots.append(Slot(top_net, rise, pad + 0.85, "Metal3"))
        for r in active:
            canvas.via("Via4", drop, corner(r, c)[1] + length + 0.3)
        via_y = corner(active[0], c)[1] + length + 0.3
        canvas.rect("Metal4", drop - 0.2, via_y - 0.2, drop + 0.2, pad + 1.05)
        slots.append(Slot(bottom_net, drop, pad + 0.85, "Metal4"))

    # dummy ring tie, at the top left corner
    if pattern[-1][0] != "d":
        raise RuntimeError("the C_F pattern needs a dummy at its top left corner")
    x, y = corner(rows - 1, 0)
    canvas.rect("TopMetal1", x - 0.02, y + length, x + 2.0, pad + 3.2)
    canvas.rect("Metal5", x - 0.6, y + length, x + 2.0, pad + 1.2)
    canvas.stack(x + 1.0, pad + 0.85, "TopMetal1", "Metal3")
    slots.append(Slot(dummy_net, x + 1.0, pad + 0.85, "Metal3"))

    right = x0 + (cols - 1) * px + width + 0.6
    return Piece("cf_array", pieces.db.DBox(left, 0, right, pad + 3.2), slots)


def cmfb_array(canvas, left, width, length, pattern, top_net, mirror=False):
    """CMFB units under one TopMetal1 plate; each unit's bottom plate leaves at the top edge.

    The plate's tab stands right of the units, or left of them when mirrored."""
    px = py = snap(width + 1.5)
    rows, cols = len(pattern), max(map(len, pattern))
    tab_room = 2.6
    x0, y0 = snap(left + 0.6 + (tab_room if mirror else 0.0)), 0.6
    slots = []
    exit_y = y0 + (rows - 1) * py + length + 0.3
    for r, row in enumerate(pattern):
        for c, net in enumerate(row):
            x, y = x0 + (cols - 1 - c if mirror else c) * px, y0 + r * py
            pieces.mim_unit(canvas, width, length, x, y)
            inset = 0.6 if (r == rows - 1) != mirror else width - 0.6
            drop = x + inset
            canvas.via("Via4", drop, y + length + 0.3, alone=("Metal4",) if r == rows - 1 else ())
            if r < rows - 1:
                canvas.rect("Metal4", drop - 0.2, y + length + 0.1, drop + 0.2, exit_y + 0.2)
            slots.append(Slot(net, drop, exit_y, "Metal4"))
    right = x0 + (cols - 1) * px + width
    top = y0 + (rows - 1) * py + length + 0.02
    if mirror:
        canvas.rect("TopMetal1", x0 - tab_room, y0 - 0.02, right + 0.02, top)
        tab_x = x0 - 1.8
    else:
        canvas.rect("TopMetal1", x0 - 0.02, y0 - 0.02, right + tab_room, top)
        tab_x = right + 1.8
    tab_y = y0 + ((rows - 1) * py + length) / 2
    canvas.stack(tab_x, tab_y, "TopMetal1", "Metal3")
    slots.append(Slot(top_net, tab_x, tab_y, "Metal3"))
    return Piece("cmfb_array", pieces.db.DBox(left, 0, right + (0.6 if mirror else tab_room), top + 0.58), slots)


def cap_size(devices, name):
    return devices[name].size("w") * 1e6, devices[name].size("l") * 1e6


# ----------------------------------------------------------------------------
# Network cell
# ----------------------------------------------------------------------------
def draw_network(out):
    ports, devices = pieces.read_subckt(ROOT / "spice" / "residue_amp_network.spice", "residue_amp_network")
    canvas = pieces.Canvas("residue_amp_network")

    # C_F sides and CMFB groups, checked against the schematic
    units = {}
    for name, device in devices.items():
        if device.model == "cap_cmim":
            units.setdefault(tuple(device.nodes[:2]), []).append(name)
    sides = {"p": tuple(devices["Xcfp1"].nodes[:2]), "n": tuple(devices["Xcfn1"].nodes[:2])}
    for side, nets in sides.items():
        drawn = sum(line.count(side) for line in CF_PATTERN)
        if drawn != len(units.get(nets, [])):
            raise RuntimeError(f"C_F side {side}: {drawn} units drawn, {len(units.get(nets, []))} in the schematic")
    cmfb_net = devices["Xcpa1"].nodes[0]
    cmfb_rows = [row for side in CMFB_PATTERN.values() for row in side]
    for net in {net for row in cmfb_rows for net in row}:
        drawn = sum(row.count(net) for row in cmfb_rows)
        if drawn != len(units.get((cmfb_net, net), [])):
            raise RuntimeError(f"CMFB group {net}: {drawn} units drawn, {len(units.get((cmfb_net, net), []))} in the schematic")
    drawn_caps = sum(len(line) for line in CF_PATTERN) - sum(line.count("d") for line in CF_PATTERN) + sum(map(len, cmfb_rows))
    if drawn_caps != sum(map(len, units.values())):
        raise RuntimeError("the schematic has capacitors that no pattern draws")
    listed = set(NETWORK_NMOS + NETWORK_PMOS)
    left_out = [name for name, device in devices.items() if device.model != "cap_cmim" and name not in listed]
    if left_out:
        raise RuntimeError(f"no place for {left_out}")

    left = snap(SPINE_ROOM * (len(NETWORK_SPINES[0]) + 2))
    nmos = pieces.build_row(canvas, "nmos", row_items(canvas, devices, NETWORK_NMOS, "VSS",
                                                      finger_height(devices, NETWORK_NMOS)), left)
    pmos = pieces.build_row(canvas, "pmos", row_items(canvas, devices, NETWORK_PMOS, "VDD",
                                                      finger_height(devices, NETWORK_PMOS)), left)
    cf_w, cf_l = cap_size(devices, "Xcfp1")
    cm_w, cm_l = cap_size(devices, "Xcpa1")
    caps = pieces.build_row(canvas, "caps", [
        (0, lambda x: cmfb_array(canvas, x, cm_w, cm_l, CMFB_PATTERN["p"], cmfb_net)),
        (2.0, lambda x: cf_array(canvas, x, cf_w, cf_l, CF_PATTERN, sides, "VSS")),
        (2.0, lambda x: cmfb_array(canvas, x, cm_w, cm_l, CMFB_PATTERN["n"], cmfb_net, mirror=True)),
    ], left)
    rows = [nmos, pmos, caps]
    pieces.stack_rows(canvas, rows, NETWORK_TRACKS, 0.0, centre=caps.box.center().x)
    pieces.join_tracks(canvas, rows, ports, NETWORK_SPINES, "VSS", NETWORK_PAIRS, caps.box.center().x)
    path = Path(out) / "residue_amp_network.gds"
    canvas.write(path)
    return path, canvas.top.dbbox()


# ----------------------------------------------------------------------------
# Core: rows bottom up
# ----------------------------------------------------------------------------
# A name is one device in one PCell. A Pair interdigitates two devices in
# units of that many fingers as ABBA..., with a dummy at each end on the dummy
# net and the middle group at the centre; part (k, n) draws the k-th of n equal
# shares of their fingers. ("part", name, k, n) is the k-th of n equal parts of
# one device. "tap" ties the well of its neighbour, or the substrate, and
# "tap:NET" names the well.
@dataclass
class Pair:
    first: str
    second: str
    fingers: int
    dummy: str = None
    middle: object = None
    part: tuple = (0, 1)


SINKS_A = Pair("Xsp", "Xsn", 2, "VSS", Pair("Xcp", "Xcn", 2), part=(0, 2))
SINKS_B = Pair("Xsp", "Xsn", 2, "VSS", part=(1, 2))
INPUT   = Pair("Xinp", "Xinn", 2, "tail")
LOADS_A = Pair("Xplp", "Xpln", 5, "VDD", part=(0, 2))
LOADS_B = Pair("Xplp", "Xpln", 5, "VDD", part=(1, 2))

# Each PMOS cascode is drawn in two halves so that a well tie falls between
# them, within reach of every finger.
CORE_ROWS = [
    ("passives",  ["Xclp", "Xrf", "Xrpc", "Xcln"]),
    ("bias_n",    ["tap", "Xref", "Xl1", "Xl2", "Xl2s", "Xl3", "Xl4", "Xl4s", "Xl7", "Xl8", "Xl8s", "Xl5", "Xl6",
                   "Xm4", "Xm8a", "Xm8b", "Xfi2", "Xfi4", "Xdbn", "Xdbc", "tap"]),
    ("sinks_a",   ["tap", SINKS_A, "tap"]),
    ("sinks_b",   ["tap", SINKS_B, "tap"]),
    ("cascode_n", ["tap", "Xb5p", "Xb6p", "Xb4p", "Xncp", "tap", "Xncn", "Xb4n", "Xb6n", "Xb5n", "tap"]),
    ("input",     ["tap", ("part", "Xtail", 0, 2), "tap:tail", INPUT, "tap:tail", ("part", "Xtail", 1, 2), "tap"]),
    ("cascode_p", ["tap", "Xbtp", "Xb1p", "Xb2p", "tap:ptp", ("part", "Xpcp", 0, 2), ("part", "Xpcp", 1, 2),
                   ("part", "Xpcn", 0, 2), ("part", "Xpcn", 1, 2), "tap:ptn", "Xb2n", "Xb1n", "Xbtn", "tap"]),
    ("loads_a",   ["tap", LOADS_A, "tap"]),
    ("loads_b",   ["tap", LOADS_B, "tap"]),
    ("bias_p",    ["tap", "Xm1", "Xm3", "Xm7", "Xm2", "Xm5", "Xm6", "Xlm", "Xfi1", "Xfi3", "Xdfold", "Xdpc", "Xdbl",
                   "tap:lmc", "Xlc", "tap:pcs", "Xm9"]),
]

# Tracks bottom up: the two nets of each pair side by side between shields,
# so that each has the other and a shield for neighbours; the shared nets
# above them
CORE_PAIRS  = [("INP", "INN"), ("foldp", "foldn"), ("gbp", "gbn"), ("OUTP", "OUTN"), ("ptp", "ptn"),
               ("bsp", "bsn"), ("bop", "bon"), ("bdp", "bdn"), ("btp", "btn")]
CORE_SHARED = ["VDD", "tail", "VSS", "vbn", "CMFB", "vpc", "vbc", "vfold", "vbl", "vbp1", "vbp2", "IBIAS",
               "FAST", "fastb", "fastq", "l2", "l4", "l8", "m8", "lmc", "pcd", "pcs"]
CORE_TRACKS = [net for pair in CORE_PAIRS for net in ("|", *pair)] + ["|", *CORE_SHARED]

# Spines from the outermost in, alike on both sides; the shared nets beyond the left half's
CORE_SPINES = ([*CORE_SHARED, *[net for p, _ in reversed(CORE_PAIRS) for net in ("|", p)], "|"],
               [*[net for _, n in reversed(CORE_PAIRS) for net in ("|", n)], "|"])

TAP_REACH = 19.0  # the kit allows 20 um from any active to its tie


def fingers_of(device):
    return int(device.params.get("ng", "1"))


def split(total, size):
    return [size] * (total // size) + ([total % size] if total % size else [])


def unit(device, fingers, name, nets=None):
    drain, gate, source, body = device.nodes
    return {"kind": "mos", "device": device, "fingers": fingers, "name": name,
            "nets": nets or (source, drain, gate, body)}


def expand(devices, entry):
    """Units of one table entry, left to right."""
    if isinstance(entry, str):
        if entry.startswith("tap"):
            return [{"kind": "tap", "net": entry.partition(":")[2] or None, "name": "tap"}]
        device = devices[entry]
        kind = {"cap_cmim": "mim", "rppd": "res"}.get(device.model, "mos")
        return [unit(device, fingers_of(device), entry) if kind == "mos" else {"kind": kind, "device": device, "name": entry}]
    if isinstance(entry, tuple):
        _, name, k, n = entry
        device = devices[name]
        total = fingers_of(device)
        sizes = [total // n + (1 if i < total % n else 0) for i in range(n)]
        return [unit(device, sizes[k], f"{name}.{k}")]
    pair = entry
    first, second, size = pair.first, pair.second, pair.fingers
    a, b = devices[first], devices[second]
    k, n = pair.part
    shares = {name: fingers_of(devices[name]) // n + (1 if k < fingers_of(devices[name]) % n else 0) for name in (first, second)}
    units = {name: split(shares[name], size) for name in (first, second)}
    if len(units[first]) != len(units[second]):
        raise RuntimeError(f"{first} and {second} split into unequal numbers of units")
    order = ("AB" + "BA") * len(units[first])
    order = order[:2 * len(units[first])]
    taken = {first: 0, second: 0}
    sequence = []
    for letter in order:
        name = first if letter == "A" else second
        sequence.append(unit(devices[name], units[name][taken[name]], f"{name}.{k}.{taken[name]}"))
        taken[name] += 1
    if pair.middle:
        half = len(sequence) // 2
        sequence[half:half] = expand(devices, pair.middle)
    if pair.dummy:
        body = a.nodes[3]
        ends = [unit(a, size, f"{first}.{k}.dummy{end}", (pair.dummy, pair.dummy, pair.dummy, body)) for end in range(2)]
        sequence = [ends[0], *sequence, ends[1]]
    for part in sequence:
        part["group"] = f"{first}.{k}"
    return sequence


def core_items(canvas, devices, entries):
    """Makers for one row, with ties added so that no active lies beyond TAP_REACH of one."""
    units = [part for entry in entries for part in expand(devices, entry)]
    pmos = any(part["kind"] == "mos" and "pmos" in part["device"].model for part in units)
    tap_kind = "ntap1" if pmos else "ptap1"

    def well(part):
        if part["kind"] == "mos":
            return part["nets"][3] if "pmos" in part["device"].model else None
        if part["kind"] == "tap":
            return part["net"]
        return None

    def width(part):
        if part["kind"] == "mos":
            device = part["device"]
            finger = device.size("w") * 1e6 / fingers_of(device)
            return pieces.mos_frame(canvas, device.model, finger, device.size("l") * 1e6, part["fingers"])
        return 1.5

    # tie nets from the neighbours
    for n, part in enumerate(units):
        if part["kind"] == "tap" and part["net"] is None:
            if not pmos:
                part["net"] = "VSS"
            else:
                near = [well(other) for other in units[n + 1:] + units[:n][::-1] if other["kind"] == "mos"]
                part["net"] = near[0]

    # ties at even steps through each interdigitated group, which keeps it symmetric
    spread, n = [], 0
    while n < len(units):
        group = units[n].get("group")
        size = 1
        while group and n + size < len(units) and units[n + size].get("group") == group:
            size += 1
        members = units[n:n + size]
        steps = math.ceil(sum(width(part) + PIECE_GAP for part in members) / (TAP_REACH - 3.0)) if group else 1
        cuts = {round(i * size / steps) for i in range(1, steps)}
        for index, part in enumerate(members):
            if index in cuts:
                spread.append({"kind": "tap", "net": well(part) if pmos else "VSS", "name": "tap"})
            spread.append(part)
        n += size
    units = spread

    # ties within reach, one run of a well or of the substrate at a time
    if any(part["kind"] == "mos" for part in units):
        placed, since, run = [], None, None
        for part in units:
            net = well(part) if pmos else "VSS"
            if part["kind"] == "tap":
                placed.append(part)
                since, run = 0.0, part["net"]
                continue
            if part["kind"] != "mos":
                placed.append(part)
                continue
            if net != run or (since > 0 and since + width(part) > TAP_REACH):
                placed.append({"kind": "tap", "net": net, "name": "tap"})
                since, run = 0.0, net
            placed.append(part)
            since += width(part) + PIECE_GAP
            if since > TAP_REACH:
                placed.append({"kind": "tap", "net": net, "name": "tap"})
                since = 0.0
        units = [part for n, part in enumerate(placed)
                 if not (part["kind"] == "tap" and n + 1 < len(placed) and placed[n + 1]["kind"] == "tap"
                         and placed[n + 1]["net"] == part["net"])]

    items, previous = [], None
    for part in units:
        net = well(part)
        gap = WELL_GAP if previous is not None and net is not None and net != previous else PIECE_GAP
        previous = net if net is not None else previous
        items.append((gap, maker(canvas, part, tap_kind, units)))
    return items


def maker(canvas, part, tap_kind, units):
    if part["kind"] == "tap":
        height = max((part_height(other) for other in units if other["kind"] == "mos"), default=1.0)
        return lambda left: pieces.tap_unit(canvas, tap_kind, 1.0, height, left, part["net"], part["name"])
    device = part["device"]
    if part["kind"] == "mim":
        size = (device.size("w") * 1e6, device.size("l") * 1e6)
        return lambda left: pieces.mim_piece(canvas, *size, left, device.nodes[:2], part["name"])
    if part["kind"] == "res":
        size = (device.size("w") * 1e6, device.size("l") * 1e6)
        return lambda left: pieces.resistor_unit(canvas, *size, left, device.nodes[:2], part["name"])
    finger = device.size("w") * 1e6 / fingers_of(device)
    return lambda left: pieces.mos_unit(canvas, device.model, finger, device.size("l") * 1e6, part["fingers"],
                                        left, part["nets"], part["name"])


def part_height(part):
    device = part["device"]
    return snap(device.size("w") * 1e6 / fingers_of(device))


def fitted_rows(devices):
    """CORE_ROWS without devices that the schematic no longer has, and with its new ones in the bias rows."""
    named = set()
    for _, entries in CORE_ROWS:
        for entry in entries:
            if isinstance(entry, Pair):
                named |= {entry.first, entry.second} | ({entry.middle.first, entry.middle.second} if entry.middle else set())
            elif isinstance(entry, tuple):
                named.add(entry[1])
            elif not entry.startswith("tap"):
                named.add(entry)
    rows = {name: [entry for entry in entries if not isinstance(entry, str) or entry.startswith("tap") or entry in devices]
            for name, entries in CORE_ROWS}
    for name in sorted(named - set(devices)):
        print(f"note: {name} is in the placement table but not in the schematic")
    for name, device in devices.items():
        if name in named:
            continue
        print(f"note: {name} is placed in a bias row, as the placement table does not name it")
        if device.model in ("cap_cmim", "rppd"):
            rows["passives"].append(name)
        elif "nmos" in device.model:
            rows["bias_n"][-1:-1] = [name]
        elif device.nodes[3] == "VDD":
            rows["bias_p"][1:1] = [name]
        else:
            rows["bias_p"] += [f"tap:{device.nodes[3]}", name]
    return [(name, rows[name]) for name, _ in CORE_ROWS]


def draw_core(out):
    ports, devices = pieces.read_subckt(ROOT / "spice" / "residue_amp_core.spice", "residue_amp_core")
    canvas = pieces.Canvas("residue_amp_core")
    table = fitted_rows(devices)
    drawn = {}
    for _, entries in table:
        for entry in entries:
            for part in expand(devices, entry):
                if part["kind"] != "tap" and "dummy" not in part["name"]:
                    name = part["device"].name
                    drawn[name] = drawn.get(name, 0) + part.get("fingers", 1)
    for name, device in devices.items():
        wanted = fingers_of(device) if device.model.startswith("sg13") else 1
        if drawn.get(name) != wanted:
            raise RuntimeError(f"{name}: {drawn.get(name, 0)} fingers drawn, {wanted} in the schematic")
    nets = {net for device in devices.values() for net in device.nodes}
    order = [net for net in CORE_TRACKS if net in nets or net == pieces.SHIELD] + sorted(nets - set(CORE_TRACKS))
    for net in sorted(nets - set(CORE_TRACKS)):
        print(f"note: {net} has no place in the track order and goes last")

    left = snap(SPINE_ROOM * (len(CORE_SPINES[0]) + 2))
    rows = [pieces.build_row(canvas, name, core_items(canvas, devices, entries), left) for name, entries in table]
    widest = max(row.box.width() for row in rows)
    pieces.stack_rows(canvas, rows, order, 0.0, centre=left + widest / 2)
    spines = ([net for net in order if net not in CORE_TRACKS] + CORE_SPINES[0], CORE_SPINES[1])
    pieces.join_tracks(canvas, rows, ports, spines, "VSS", CORE_PAIRS, left + widest / 2)
    path = Path(out) / "residue_amp_core.gds"
    canvas.write(path)
    return path, canvas.top.dbbox()


def main():
    parser = argparse.ArgumentParser(description="Draw the residue amplifier's leaf cells.")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--cell", choices=["residue_amp_core", "residue_amp_network"], action="append")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    pieces.load_kit()
    for cell in args.cell or ["residue_amp_network", "residue_amp_core"]:
        start = time.time()
        path, box = {"residue_amp_network": draw_network, "residue_amp_core": draw_core}[cell](args.out)
        print(f"{cell}: {box.width():.2f} x {box.height():.2f} um, {path}, {time.time() - start:.2f} s")


if __name__ == "__main__":
    main()
