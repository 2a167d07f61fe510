#!/usr/bin/env python3
# ============================================================================
# draw_comparator.py   Draws the StrongARM comparator with its SR latch
# ============================================================================
#
# Usage: python3 layout/draw_comparator.py --out build/layout
# Sizes come from the schematic at every run; the tables below fix only the
# order of the pieces and of the tracks.

import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402
import pieces  # noqa: E402
from pieces import Piece, Slot, snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Rows bottom up
# ----------------------------------------------------------------------------
# Each row is a left half, a middle and a right half. The right half is the
# mirror image of the left, piece by piece, and holds the half of DB, LP, SETB
# and OUTP. The input pair stands alone in the top row, so that INP and INN
# meet no other channel. "XMIP/k" is the k-th of two equal parts of a device,
# "dummy" a part of XMIP with every terminal on its body, "tap" ties the
# substrate or the well of the row, and "~" turns a piece about its own axis.
# The outer input units are turned so that each INP gate meets an INN gate,
# and both inputs see the same neighbours on their way to TAIL.
ROWS = [
    ("logic_n", ["tap", "XMRN1", "XMRN2", "tap"], ["XMCKN", "XMGN2", "XMGN1"], ["tap", "XMSN2", "XMSN1", "tap"]),
    ("logic_p", ["tap", "XMRP1", "XMRP2", "tap"], ["XMCKP", "XMGP1", "XMGP2"], ["tap", "XMSP2", "XMSP1", "tap"]),
    ("latch_n", ["tap", "XMBNN", "tap", "XMRDA", "XMRLN", "XMLA", "XMRT/0"], ["tap"],
                ["XMRT/1", "XMLB", "XMRLP", "XMRDB", "tap", "XMBPN", "tap"]),
    ("latch_p", ["tap", "XMBNP", "tap", "XMXA", "XMT/0"], [], ["XMT/1", "XMXB", "tap", "XMBPP", "tap"]),
    ("input",   ["tap", "dummy", "~XMIP/0", "XMIN/0"], ["dummy"], ["XMIN/1", "~XMIP/1", "dummy", "tap"]),
]

# ----------------------------------------------------------------------------
# Tracks and spines
# ----------------------------------------------------------------------------
# Tracks bottom up, filtered per channel. The two nets of each pair lie side
# by side between grounded shields, so that both see the same neighbours.
# The latch nodes take the lowest tracks, which keeps their rises short and
# crossed by no other net's. DB runs below DA: the common-centroid input row
# leaves the two nets' surroundings unlike, and in this order what remains of
# the difference cancels in the offset, below 10 uV at tt and ss_hot.
TRACKS = ["VSS", "|", "LN", "LP", "|", "RSTB", "SETB", "|", "OUTN", "OUTP", "|", "RNN", "SNN", "|",
          "EN", "CLK", "CLKB", "GMID", "EVALB", "|", "DB", "DA", "|", "VDD", "TAIL", "|", "INP", "INN", "|"]

# Spines left and right of the rows, from the outermost in; the pair nets
# mirror each other
SPINES = (["VSS", "CLK", "EVALB", "TAIL", "|", "OUTN", "|", "RSTB", "|", "LN", "|", "DA", "|"],
          ["VDD", "CLKB", "EN", "|", "OUTP", "|", "SETB", "|", "LP", "|", "DB", "|"])

# Pairs whose tracks are drawn to equal length. A shared net is its own
# pair, so that its tracks cross the spines of both halves alike.
PAIRS = [("INP", "INN"), ("DA", "DB"), ("LN", "LP"), ("OUTN", "OUTP"), ("RSTB", "SETB"), ("RNN", "SNN"),
         *[(net, net) for net in ("VDD", "CLK", "CLKB", "EN", "EVALB", "TAIL")]]

PIECE_GAP  = 0.5
TAP_GAP    = 0.8
WELL_GAP   = 3.4
SPINE_ROOM = 0.8

COMMON_CENTROID = ["input"]   # rows whose mirror image maps each net onto itself
NARROW_FINGER   = 0.4   # a lone drain pad on a finger this narrow is under the Metal1 area

MIRRORED = itertools.count()


# ----------------------------------------------------------------------------
# Pieces from the schematic
# ----------------------------------------------------------------------------
def fingers_of(device):
    return int(device.params.get("ng", "1"))


def parts(devices, entry):
    """(device, fingers, nets, name) of one table entry, or None for a tie."""
    if entry == "tap":
        return None
    if entry == "dummy":
        device = devices["XMIP"]
        body = device.nodes[3]
        return device, fingers_of(device) // 2, (body,) * 4, "XMIP.dummy"
    name, _, part = entry.partition("/")
    device = devices[name]
    drain, gate, source, body = device.nodes
    fingers = fingers_of(device) // 2 if part else fingers_of(device)
    return device, fingers, (source, drain, gate, body), entry


def row_items(canvas, devices, halves):
    """Makers for one row; a tie takes the well of the nearest PMOS, or the substrate."""
    left, middle, right = halves
    entries = [*left, *middle, *right]
    flipped = [False] * (len(left) + len(middle)) + [True] * len(right)
    flipped = [side != entry.startswith("~") for side, entry in zip(flipped, entries)]
    placed = [parts(devices, entry.lstrip("~")) for entry in entries]
    found = [part for part in placed if part]
    pmos = "pmos" in found[0][0].model
    height = snap(max(part[0].size("w") * 1e6 / fingers_of(part[0]) for part in found))
    wells = []
    for n, part in enumerate(placed):
        if part is None:
            near = [other for other in placed[n + 1:] + placed[:n][::-1] if other]
            wells.append(near[0][2][3] if pmos else "VSS")
        else:
            wells.append(part[2][3] if pmos else None)

    # The gap depends on both neighbours alike, so that the halves mirror.
    items = []
    for n, part in enumerate(placed):
        pair = placed[n - 1:n + 1] if n else []
        if pmos and n and wells[n - 1] != wells[n]:
            gap = WELL_GAP
        elif None in pair:
            gap = TAP_GAP
        else:
            gap = PIECE_GAP
        if part is None:
            kind = "ntap1" if pmos else "ptap1"
            make = (lambda left, kind=kind, net=wells[n]: pieces.tap_unit(canvas, kind, 1.0, height, left, net, "tap"))
        else:
            device, fingers, nets, name = part
            finger = device.size("w") * 1e6 / fingers_of(device)
            length = device.size("l") * 1e6
            make = (lambda left, device=device, finger=finger, length=length, fingers=fingers, nets=nets, name=name:
                    mos(canvas, device.model, finger, length, fingers, left, nets, name))
        items.append((gap, mirror(canvas, make) if flipped[n] else make))
    return items


def mos(canvas, model, finger, length, fingers, left, nets, name):
    """mos_unit, with the drain pads of a narrow finger grown to the Metal1 minimum area."""
    piece = pieces.mos_unit(canvas, model, finger, length, fingers, left, nets, name)
    if finger < NARROW_FINGER:
        drain = piece.slots[1]
        canvas.rect("Metal1", drain.x - 0.145, drain.y - 0.17, drain.x + 0.145, drain.y + 0.17)
    return piece


def mirror(canvas, make):
    """A maker of the mirror image of a piece, drawn in a cell of its own."""
    def draw(left):
        row = canvas.target
        canvas.target = canvas.layout.create_cell(f"mirror_{next(MIRRORED)}")
        piece = make(0.0)
        cell, canvas.target = canvas.target, row
        shift = snap(left + piece.box.right)
        flip = db.DCplxTrans(1.0, 180, True, shift, 0)
        row.insert(db.DCellInstArray(cell.cell_index(), flip))
        return Piece(piece.name, flip * piece.box, [Slot(slot.net, shift - slot.x, slot.y, slot.metal) for slot in piece.slots],
                     [(net, flip * box) for net, box in piece.wells])
    return draw


def even_rises(canvas, row):
    """Carries each rise of the lower net of a pair on to its partner's track.

    The rises of both nets then have the same length, and so the same
    coupling to the rises beside them in each half."""
    for first, second in PAIRS:
        if first == second or first not in row.tracks or second not in row.tracks:
            continue
        low, high = sorted((first, second), key=row.tracks.get)
        top = row.tracks[high]
        for slot in row.slots:
            if slot.net == low:
                width = pieces.VERTICAL_WIDTH
                canvas.rect("Metal3", slot.x - width / 2, row.tracks[low], slot.x + width / 2, top + 0.145)


def even_tracks(canvas, rows, spine_x, centre):
    """Draws both tracks of each pair over the span of the two together.

    Mirrored spans alone are not enough where the mirror maps a net onto
    itself, as in the common-centroid input row."""
    for row in rows:
        for first, second in PAIRS:
            if first == second or first not in row.tracks or second not in row.tracks:
                continue
            xs = [slot.x for slot in row.slots if slot.net in (first, second)]
            xs += [spine_x[net] for net in (first, second) if net in spine_x]
            xs += [2 * centre - x for x in xs]
            for net in (first, second):
                y = row.tracks[net]
                half = pieces.TRACK_WIDTH / 2
                canvas.rect("Metal4", min(xs) - 0.2, y - half, max(xs) + 0.2, y + half)


def even_spines(canvas, spine_x, centre):
    """Draws each pair spine and each shield spine over its own span and its mirror image's.

    A pair's tracks lie a pitch apart in every channel, and a shield spine
    follows its neighbours, so the spine ends of the two halves would
    otherwise differ. On DA and DB that was worth 0.1 mV of offset."""
    layer = canvas.layer("Metal3")
    boxes = [shape.dbbox() for shape in canvas.top.shapes(layer).each() if not shape.is_text()]
    partner = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
    at = {x: net for net, x in spine_x.items()}
    width = pieces.VERTICAL_WIDTH
    for x, net in [(x, net) for x, net in at.items() if x < centre]:
        mirror = snap(2 * centre - x)
        other = at.get(mirror, "")
        if not (net.startswith(pieces.SHIELD) and other.startswith(pieces.SHIELD)) and partner.get(net) != other:
            continue
        spans = [box for box in boxes if abs(box.center().x - x) < 0.001 or abs(box.center().x - mirror) < 0.001]
        low, high = min(box.bottom for box in spans), max(box.top for box in spans)
        for side in (x, mirror):
            canvas.rect("Metal3", side - width / 2, low, side + width / 2, high)


def check_table(devices):
    drawn = {}
    for _, *halves in ROWS:
        for entry in [entry for half in halves for entry in half]:
            part = parts(devices, entry.lstrip("~"))
            if part and entry != "dummy":
                drawn[part[0].name] = drawn.get(part[0].name, 0) + part[1]
    for name, device in devices.items():
        if drawn.get(name) != fingers_of(device):
            raise RuntimeError(f"{name}: {drawn.get(name, 0)} fingers drawn, {fingers_of(device)} in the schematic")
    nets = {net for device in devices.values() for net in device.nodes}
    missing = nets - set(TRACKS)
    if missing:
        raise RuntimeError(f"no track for {sorted(missing)}")


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def draw(out):
    ports, devices = pieces.read_subckt(ROOT / "spice" / "comparator.spice", "comparator")
    check_table(devices)
    canvas = pieces.Canvas("comparator")
    left = snap(SPINE_ROOM * (len(SPINES[0]) + 2))
    rows = [pieces.build_row(canvas, name, row_items(canvas, devices, halves), left) for name, *halves in ROWS]
    centre = left + max(row.box.width() for row in rows) / 2
    pieces.stack_rows(canvas, rows, TRACKS, 0.0, centre=centre)
    for row in rows:
        even_rises(canvas, row)
    spine_x = pieces.join_tracks(canvas, rows, ports, SPINES, "VSS", PAIRS, centre)
    even_spines(canvas, spine_x, centre)
    even_tracks(canvas, [row for row in rows if row.name in COMMON_CENTROID], spine_x, centre)
    path = Path(out) / "comparator.gds"
    canvas.write(path)
    return path, canvas.top.dbbox()


def main():
    pieces.run_drawing("Draw the comparator.", "comparator", draw)


if __name__ == "__main__":
    main()
