#!/usr/bin/env python3
# ============================================================================
# draw_cdac.py   Draws the binary DAC, its drivers and resample gates
# ============================================================================
#
# Usage: python3 layout/draw_cdac.py --out build/layout
# Sizes and the units of each bit come from spice/cdac.spice at every run;
# the tables below fix only the order of the columns, rows and tracks.

import argparse
import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pieces  # noqa: E402
from pieces import Piece, Slot, snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
# Side of each column of units, left to right. The pattern is its own mirror
# image, so that the point reflection through the centre maps each side onto
# itself and every bit can be placed in symmetric pairs.
COLUMNS = "npnpnpnppnpnpnpn"
ROWS    = 8
PITCH   = 10.0

# Bottom-plate lines under each column, by bit, left to right
LINE_BITS  = ["5", "4", "3", "2", "1", "0", "6"]
LINE_START = 0.1
LINE_PITCH = 0.8
LINE_WIDTH = 0.4

# TopMetal1 strips on VSS between the columns, so that a unit's neighbours
# across a column edge are grounded whichever side they belong to. Strips
# between the rows as well would add about 90 fF to each X, and a Metal5
# grid under the gaps about 20 fF.
TOP_STRIP_WIDTH = 1.64
HOLE            = 1.0

# Top-plate exits below the array: the XP columns drop to TopMetal1 under the
# XN bar on TopMetal2
X_BAR_WIDTH = 2.0
X_COLUMN    = 2.0
X_CHAIN     = 1.64

# ----------------------------------------------------------------------------
# Drivers: rows bottom up and the order of the tracks
# ----------------------------------------------------------------------------
MAX_FINGER = 2.0

# The resample gates and their buffers take fingers of up to 6 um. Wide
# fingers conduct better near threshold at ss_cold, and the extraction keeps
# the device count of the narrower gates that they replaced.
RESAMPLE_FINGER = 6.0
RESAMPLE_GATES  = ("resample_on", "resample_gate_p", "resample_delay")
PIECE_GAP  = 0.5
WELL_GAP   = 3.4
TAP_REACH  = 14.0
SPINE_ROOM = 0.8

TRACKS_FIRST = ["|", "BPP5", "BPP4", "BPP3", "BPP2", "BPP1", "BPP0", "BPP6", "|",
                "BPN5", "BPN4", "BPN3", "BPN2", "BPN1", "BPN0", "BPN6", "|", "AOP", "AON", "|",
                "VREFP", "VREFN", "VDD", "VSS", "resample_on", "resample_gate_p", "enable", "enable_b"]


# ----------------------------------------------------------------------------
# Unit placement
# ----------------------------------------------------------------------------
def array_units(devices):
    """{side: {bottom net: units}} of the units whose top plates are XP and XN, and their size."""
    groups, sizes = {"p": {}, "n": {}}, set()
    for device in devices.values():
        if device.model != "cap_cmim" or device.nodes[0] not in ("XP", "XN"):
            continue
        side = "p" if device.nodes[0] == "XP" else "n"
        groups[side][device.nodes[1]] = groups[side].get(device.nodes[1], 0) + 1
        sizes.add((device.size("w") * 1e6, device.size("l") * 1e6))
    if len(sizes) != 1:
        raise RuntimeError(f"the DAC units differ in size: {sorted(sizes)}")
    return groups, sizes.pop()


def bit_of(net):
    return net[-1]


def assign(groups):
    """{(column, row): bottom net} with each bit's units in pairs mirrored through the centre.

    The units in the first and last rows see a dummy row beyond them, so
    each bit takes its share of those places, and the single units (LSB and
    spare) share the pair nearest the centre."""
    cols = len(COLUMNS)
    if COLUMNS != COLUMNS[::-1]:
        raise RuntimeError("the column pattern must be its own mirror image")
    centre = ((cols - 1) / 2, (ROWS - 1) / 2)
    placed = {}
    for side, nets in groups.items():
        cells = sorted(((c, r) for c in range(cols) if COLUMNS[c] == side for r in range(ROWS)),
                       key=lambda cell: ((cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2, cell))
        pairs, seen = [], set()
        for cell in cells:
            if cell not in seen:
                mirror = (cols - 1 - cell[0], ROWS - 1 - cell[1])
                pairs.append((cell, mirror))
                seen |= {cell, mirror}
        ends = [pair for pair in pairs if pair[0][1] in (0, ROWS - 1)]
        inner = [pair for pair in pairs if pair[0][1] not in (0, ROWS - 1)]

        bits = sorted(nets, key=lambda net: (nets[net], net))
        whole = {net: nets[net] // 2 for net in bits}
        singles = [net for net in bits if nets[net] % 2]
        shared = [tuple(singles[k:k + 2]) for k in range(0, len(singles), 2)]
        demand = sum(whole.values()) + len(shared)
        if demand > len(pairs):
            raise RuntimeError(f"side {side}: {demand} pairs of units, {len(pairs)} places")

        # end pairs by largest remainder
        ideal = {net: whole[net] * len(ends) / len(pairs) for net in bits}
        target = len(ends) if demand == len(pairs) else min(len(ends), round(sum(ideal.values())))
        quota = {net: int(ideal[net]) for net in bits}
        for net in sorted(bits, key=lambda net: ideal[net] - quota[net], reverse=True):
            if sum(quota.values()) >= target:
                break
            quota[net] += 1

        for group in shared:
            cell, mirror = inner.pop(0)
            placed[cell] = group[0]
            if len(group) > 1:
                placed[mirror] = group[1]
        for net in bits:
            for k in range(whole[net]):
                source = ends if k < quota[net] else inner
                if not source:
                    raise RuntimeError(f"side {side}: no place left for {net}")
                cell, mirror = source.pop(0)
                placed[cell] = placed[mirror] = net
    return placed


# ----------------------------------------------------------------------------
# Array drawing
# ----------------------------------------------------------------------------
def dac_array(canvas, left, width, length, placed):
    """Units with a dummy ring and grounded shields; bottom plates leave at the top, X at the bottom."""
    cols, gap = len(COLUMNS), PITCH - width
    frame = gap / 2
    x0 = snap(left + frame)
    y0 = snap(frame + 0.6 + 3 * X_BAR_WIDTH + 5.5)

    def corner(i, j):
        return snap(x0 + i * PITCH), snap(y0 + j * PITCH)

    def active(i, j):
        return 1 <= i <= cols and 1 <= j <= ROWS and (i - 1, j - 1) in placed

    def dummy(i, j):
        return i in (0, cols + 1) or j in (0, ROWS + 1)

    right = snap(x0 + (cols + 1) * PITCH + width + frame)
    top = snap(y0 + (ROWS + 1) * PITCH + length + frame)
    bottom = snap(y0 - frame)

    # Units, and the dummies and empty places tied to VSS. The dummy rows
    # above and below the columns keep bare top plates, joined along the row,
    # so that each column's top plates can reach over the end units' margins
    # as far as they reach between two units.
    for i in range(cols + 2):
        for j in range(ROWS + 2):
            x, y = corner(i, j)
            if active(i, j) or dummy(i, j):
                pieces.mim_unit(canvas, width, length, x, y)
            if active(i, j):
                continue
            canvas.rect("Metal5", x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6)
            canvas.via("Via4", x + width / 2, y - 0.3)
            if not dummy(i, j):
                canvas.rect("TopMetal1", x - 0.02, y - 0.02, x + width + 0.02, y + length + 0.02)
            elif i in (0, cols + 1):
                canvas.rect("TopMetal1", x - frame, y - frame, x + width + frame, y + length + frame)
            else:
                canvas.rect("TopMetal1", x - frame, y - 0.02, x + width + frame, y + length + 0.02)

    # TopMetal1 strips between the columns, tied down to the plane at every row edge
    verticals = [corner(i, 0)[0] + width + frame for i in range(cols + 1)]
    horizontals = [corner(0, j)[1] + length + frame for j in range(ROWS + 1)]
    for x in verticals:
        canvas.rect("TopMetal1", x - TOP_STRIP_WIDTH / 2, bottom, x + TOP_STRIP_WIDTH / 2, top)
        for y in horizontals:
            canvas.stack(x, y, "TopMetal1", "Metal4")

    # Bottom-plate lines on Metal3 under each column, up to the top edge, under
    # a grounded Metal4 plane that the units reach through small holes.
    slots, holes = [], []
    line_x = {bit: LINE_START + n * LINE_PITCH for n, bit in enumerate(LINE_BITS)}
    for c in range(cols):
        nets = {}
        for r in range(ROWS):
            if (c, r) in placed:
                nets.setdefault(placed[(c, r)], []).append(r)
        if len(nets) > len(LINE_BITS):
            raise RuntimeError(f"column {c} holds {len(nets)} bits, more than its lines")
        for net, rows in nets.items():
            if bit_of(net) not in line_x:
                raise RuntimeError(f"{net} has no line")
            x = corner(c + 1, 0)[0] + line_x[bit_of(net)]
            for r in rows:
                y = corner(c + 1, r + 1)[1] + HOLE / 2
                canvas.via("Via4", x, y, alone=("Metal4",))
                canvas.via("Via3", x, y)
                holes.append(pieces.db.DBox(x - HOLE / 2, y - HOLE / 2, x + HOLE / 2, y + HOLE / 2))
            low = corner(c + 1, min(rows) + 1)[1]
            canvas.rect("Metal3", x - LINE_WIDTH / 2, low, x + LINE_WIDTH / 2, top)
            slots.append(Slot(net, x, top, "Metal3"))
    dbu = canvas.layout.dbu
    plane = pieces.db.Region(pieces.db.DBox(left, bottom, right, top).to_itype(dbu))
    plane -= pieces.db.Region([hole.to_itype(dbu) for hole in holes])
    canvas.target.shapes(canvas.layer("Metal4")).insert(plane)

    # plane ties, between the first and the last two columns
    for i in (0, cols):
        x = corner(i, 0)[0] + width + frame
        slots.append(Slot("VSS", x, top - 0.6, "Metal4"))

    # Top plates: a TopMetal1 chain up each column, between the grounded
    # strips, leaving by TopMetal2 from its lowest unit. Each end of a chain
    # stops 1.66 um short of the dummy row, over the end unit's margin.
    drop_top = snap(bottom - 1.7)
    drop_via = snap(drop_top - 0.95)
    column_end = snap(drop_via - 0.95)
    xn_bar = (snap(column_end - 2.0 - X_BAR_WIDTH), snap(column_end - 2.0))
    xp_bar = (snap(xn_bar[0] - 2.0 - X_BAR_WIDTH), snap(xn_bar[0] - 2.0))
    stub = snap(gap - 0.04 - 1.66)
    spans = {"p": [], "n": []}
    for c in range(cols):
        x = corner(c + 1, 0)[0] + width / 2
        low, high = corner(c + 1, 1)[1], corner(c + 1, ROWS)[1] + length
        canvas.rect("TopMetal1", x - X_CHAIN / 2, low - 0.02 - stub, x + X_CHAIN / 2, high + 0.02 + stub)
        canvas.square("TopVia2", x, low + length / 2, 0.9)
        side = COLUMNS[c]
        if side == "n":
            canvas.rect("TopMetal2", x - X_COLUMN / 2, xn_bar[0], x + X_COLUMN / 2, low + length / 2 + 1.0)
        else:
            canvas.rect("TopMetal2", x - X_COLUMN / 2, column_end, x + X_COLUMN / 2, low + length / 2 + 1.0)
            canvas.square("TopVia2", x, drop_via, 0.9)
            canvas.rect("TopMetal1", x - X_COLUMN / 2, xp_bar[0], x + X_COLUMN / 2, drop_top)
        spans[side].append(x)
    canvas.rect("TopMetal2", min(spans["n"]) - X_COLUMN / 2, xn_bar[0], max(spans["n"]) + X_COLUMN / 2, xn_bar[1])
    canvas.rect("TopMetal1", min(spans["p"]) - X_COLUMN / 2, xp_bar[0], max(spans["p"]) + X_COLUMN / 2, xp_bar[1])
    labels = {"XP": ("TopMetal1", min(spans["p"]), sum(xp_bar) / 2),
              "XN": ("TopMetal2", min(spans["n"]), sum(xn_bar) / 2)}
    piece = Piece("array", pieces.db.DBox(left, xp_bar[0] - 0.6, right, top), slots)
    return piece, labels


# ----------------------------------------------------------------------------
# Driver rows
# ----------------------------------------------------------------------------
def finger_limit(device):
    return RESAMPLE_FINGER if device.nodes[1] in RESAMPLE_GATES else MAX_FINGER


def fingers_for(width, limit=MAX_FINGER):
    count = max(1, math.ceil(width / limit - 1e-9))
    while abs(round(width / count / pieces.GRID) * pieces.GRID * count - width) > 1e-6:
        count += 1
    return count


def bit_order(device):
    """Bit of a driver device from the nets it touches; the shared timing goes first.

    The stack devices on a code input touch only their bit's inner node, which
    must keep them in the bit's slice and off the shared channels."""
    for net in device.nodes:
        match = re.search(r"(?:gate|sense)_[pn](\d)$|^BP[PN](\d)$|_p(\d)_s\d$", net)
        if match:
            return (int(match[1] or match[2] or match[3]), device.name)
    return (-1, device.name)


def narrow_unit(canvas, model, finger, length, left, nets, name):
    """One finger under 0.3 um, which the kit draws as a dogbone 0.3 um tall.

    mos_unit places its gate bar and strap from the finger width, which here
    would sit on the dogbone's contacts, so they are set from the active's
    top instead, and the gate is drawn up to the bar."""
    kind = "pmos" if "pmos" in model else "nmos"
    cell = canvas.kit(kind, {"model": model, "w": pieces.micron(finger), "l": pieces.micron(length), "ng": 1})
    strips = sorted({(round(box.left, 3), round(box.right, 3), round(box.bottom, 3), round(box.top, 3))
                     for box in canvas.shapes_of(cell, "Metal1")})
    gate = canvas.shapes_of(cell, "GatPoly")[0]
    active = max(box.top for box in canvas.shapes_of(cell, "Activ"))
    if len(strips) != 2:
        raise RuntimeError(f"{name}: the PCell drew {len(strips)} strips for one finger")
    x = snap(left - min(cell.dbbox().left, strips[0][0] - pieces.GATE_REACH - 0.2))
    canvas.place(cell, x, 0)
    (s0, s1, s_low, _), (d0, d1, d_low, d_high) = strips
    source, drain = x + (s0 + s1) / 2, x + (d0 + d1) / 2

    # source to the bar below
    bottom, top = pieces.SOURCE_BAR
    canvas.rect("Metal1", x + s0, bottom, x + s1, s_low + 0.05)

    # drain up to Metal2, on a pad of the minimum Metal1 area
    middle = (d_low + d_high) / 2
    canvas.square("Metal1", drain, middle, 0.32)
    canvas.via("Via1", drain, middle)
    canvas.rect("Metal2", drain - 0.145, middle - 0.26, drain + 0.145, middle + 0.26)

    # gate bar above the dogbone
    gate_x = x + s0 - pieces.GATE_REACH
    centre = x + (gate.left + gate.right) / 2
    canvas.rect("GatPoly", x + gate.left, gate.top - 0.05, x + gate.right, active + pieces.GATE_POLY[0] + 0.05)
    canvas.rect("GatPoly", gate_x - 0.2, active + pieces.GATE_POLY[0], max(x + gate.right, centre + 0.15),
                active + pieces.GATE_POLY[1])
    for cut in (gate_x, centre):
        canvas.rect("Cont", cut - 0.08, active + pieces.GATE_CUT[0], cut + 0.08, active + pieces.GATE_CUT[1])
    canvas.rect("Metal1", gate_x - 0.145, active + pieces.GATE_METAL[0], centre + 0.13, active + pieces.GATE_METAL[1])

    frame = cell.dbbox().moved(pieces.db.DVector(x, 0)) + pieces.db.DBox(gate_x - 0.2, bottom, x, active + pieces.GATE_POLY[1])
    piece = Piece(name, frame, [
        Slot(nets[0], source, (bottom + top) / 2, "Metal1"),
        Slot(nets[1], drain, middle, "Metal2"),
        Slot(nets[2], gate_x, active + (pieces.GATE_METAL[0] + pieces.GATE_METAL[1]) / 2, "Metal1"),
    ])
    if kind == "pmos":
        well = canvas.shapes_of(cell, "NWell")[0]
        piece.wells.append((nets[3], well.moved(pieces.db.DVector(x, 0))))
    return piece


def mos_maker(canvas, device):
    width, length = device.size("w") * 1e6, device.size("l") * 1e6
    count = fingers_for(width, finger_limit(device))
    drain, gate, source, body = device.nodes
    nets = (source, drain, gate, body)
    if width < 0.3:
        return lambda left: narrow_unit(canvas, device.model, width, length, left, nets, device.name)

    # a drain strip of 0.3 um with its via pad falls short of the Metal1 area
    def make(left):
        piece = pieces.mos_unit(canvas, device.model, width / count, length, count, left, nets, device.name)
        if width / count < 0.35:
            drain_slot = piece.slots[1]
            canvas.square("Metal1", drain_slot.x, drain_slot.y, 0.32)
        return piece
    return make


def frame_width(canvas, device):
    width = device.size("w") * 1e6
    count = fingers_for(width, finger_limit(device))
    return pieces.mos_frame(canvas, device.model, width / count, device.size("l") * 1e6, count)


def mixed_row(canvas, name, groups, left, extra=()):
    """Groups of one kind of device side by side, each between ties and with a tie within reach of every active.

    Neighbouring groups of one kind share the tie between them, so that the
    PMOS of two bit slices sit in one well."""
    items, previous = [], None
    for devices in groups:
        pmos = "pmos" in devices[0].model
        kind, net = ("ntap1", "VDD") if pmos else ("ptap1", "VSS")
        height = snap(max(device.size("w") * 1e6 / fingers_for(device.size("w") * 1e6, finger_limit(device))
                          for device in devices))

        def tap(left, kind=kind, net=net, height=height):
            return pieces.tap_unit(canvas, kind, 1.0, height, left, net, "tap")

        if previous != pmos:
            items.append((WELL_GAP if previous is not None else 0, tap))
        since = 0.0
        for device in devices:
            width = frame_width(canvas, device)
            if since + width > TAP_REACH:
                items.append((PIECE_GAP + 0.3, tap))
                since = 0.0
            items.append((PIECE_GAP, mos_maker(canvas, device)))
            since += width + PIECE_GAP
        items.append((PIECE_GAP + 0.3, tap))
        previous = pmos
    items += [(2.0, maker) for maker in extra]
    return pieces.build_row(canvas, name, items, left)


def driver_rows(canvas, devices, left):
    """The shared timing with its delay loads, then the bit slices in two rows, largest bits nearest the array.

    Each slice holds a bit's logic beside its drivers and resample gates, so
    that its gate nets stay within one channel."""
    slices = {}
    for device in sorted(devices.values(), key=bit_order):
        if device.model == "cap_cmim":
            continue
        bit = bit_order(device)[0]
        slices.setdefault(bit, {"n": [], "p": []})["p" if "pmos" in device.model else "n"].append(device)

    loads = [device for device in devices.values() if device.model == "cap_cmim" and device.nodes[0] not in ("XP", "XN")]
    makers = [lambda x, device=device: pieces.mim_piece(canvas, device.size("w") * 1e6, device.size("l") * 1e6, x,
                                                       device.nodes[:2], device.name) for device in loads]
    timing = slices.pop(-1)
    timing_row = mixed_row(canvas, "timing", [group for group in (timing["n"], timing["p"]) if group], left, makers)

    # bits by falling load, split where the drawn width reaches half
    def slice_width(bit):
        return sum(frame_width(canvas, device) + PIECE_GAP for group in slices[bit].values() for device in group)

    bits = sorted(slices, key=lambda bit: -slice_width(bit))
    total, running, rows = sum(map(slice_width, bits)), 0.0, [[], []]
    for bit in bits:
        rows[0 if running < total / 2 else 1].append(bit)
        running += slice_width(bit)
    drawn = []
    for name, row_bits in zip(("bits_large", "bits_small"), rows):
        groups = []
        for k, bit in enumerate(row_bits):
            order = ("n", "p") if k % 2 == 0 else ("p", "n")
            groups += [slices[bit][kind] for kind in order if slices[bit][kind]]
        drawn.append(mixed_row(canvas, name, groups, left))
    return drawn + [timing_row]


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def draw_cdac(out, netlist):
    ports, devices = pieces.read_subckt(netlist, "cdac")
    canvas = pieces.Canvas("cdac")
    groups, (width, length) = array_units(devices)
    placed = assign(groups)

    left = snap(SPINE_ROOM * 40)
    labels = {}

    def array_piece(x):
        piece, found = dac_array(canvas, x, width, length, placed)
        labels.update(found)
        return piece

    array = pieces.build_row(canvas, "array", [(0, array_piece)], left)
    rows = [array] + driver_rows(canvas, devices, left)

    nets = {slot.net for row in rows for slot in row.slots}
    order = [net for net in TRACKS_FIRST if net in nets or net == pieces.SHIELD]
    order += sorted(nets - set(order))
    centre = array.box.center().x
    pieces.stack_rows(canvas, rows, order, 0.0, centre=centre)

    owners = {}
    for row in rows:
        for net in row.tracks:
            if not net.startswith(pieces.SHIELD):
                owners.setdefault(net, []).append(row.name)
    shared = [net for net in order if len(owners.get(net, [])) > 1]
    p_side = [net for net in shared if re.search(r"(BPP\d|AOP|_p\d)$", net)]
    n_side = [net for net in shared if re.search(r"(BPN\d|AON|_n\d)$", net)]
    common = [net for net in shared if net not in p_side + n_side]
    half = len(common) // 2
    spines = (common[:half] + list(reversed(p_side)), common[half:] + list(reversed(n_side)))
    pieces.join_tracks(canvas, rows, [port for port in ports if port not in labels], spines, "VSS")

    for port, (metal, x, y) in labels.items():
        canvas.label(metal, port, x + array.offset, y + array.shift)
    path = Path(out) / "cdac.gds"
    canvas.write(path)
    return path, canvas.top.dbbox()


def main():
    parser = argparse.ArgumentParser(description="Draw the DAC.")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--netlist", default=str(ROOT / "spice" / "cdac.spice"))
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    pieces.load_kit()
    start = time.time()
    path, box = draw_cdac(args.out, args.netlist)
    print(f"cdac: {box.width():.2f} x {box.height():.2f} um, {path}, {time.time() - start:.2f} s")


if __name__ == "__main__":
    main()
