# ============================================================================
# pieces.py   Kit cells, vias, rows and named wires for drawn blocks
# ============================================================================

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),   "GatPoly":   (5, 0),   "Cont":      (6, 0),
    "Metal1":    (8, 0),   "Via1":      (19, 0),  "Metal2":    (10, 0),
    "Via2":      (29, 0),  "Metal3":    (30, 0),  "Via3":      (49, 0),
    "Metal4":    (50, 0),  "Via4":      (66, 0),  "Metal5":    (67, 0),
    "TopVia1":   (125, 0), "TopMetal1": (126, 0), "TopVia2":   (133, 0),
    "TopMetal2": (134, 0), "NWell":     (31, 0),  "pSD":       (14, 0),
}
LABEL_PURPOSE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut size and the pad drawn round it on the metal below and above
CUT_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
PAD_BELOW = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.62, "TopVia2": 1.9}
PAD_ABOVE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 1.64, "TopVia2": 2.0}

# A pad of a stack that no wire joins must meet the metal's minimum area.
PAD_ALONE = {"Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": 0.62, "TopMetal1": 1.64}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def micron(value):
    return f"{round(value, 4):g}u"


# ----------------------------------------------------------------------------
# Kit PCells
# ----------------------------------------------------------------------------
def load_kit():
    """Registers the kit's PCell library SG13_dev."""
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    for part in (root / "python", root / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(part) not in sys.path:
            sys.path.append(str(part))
    import pya  # noqa: F401  the kit's PCells import it

    # The kit writes and deletes fixed file names in the temporary folder while
    # it loads, so two drawings started together race. Each load gets its own.
    import shutil
    import tempfile
    private, shared = tempfile.mkdtemp(prefix="pcells-"), tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)


# ----------------------------------------------------------------------------
# Schematic reading
# ----------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    def size(self, key, default=None):
        text = self.params.get(key)
        if text is None:
            if default is None:
                raise ValueError(f"{self.name} has no {key}")
            return default
        return spice_number(text)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def read_subckt(path, name):
    """(ports, {instance: Device}) of the kit devices in one .subckt; sizes in um."""
    lines, joined = Path(path).read_text().splitlines(), []
    for line in lines:
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    ports, devices, inside = None, {}, False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = Device(words[0], nodes[:-1], nodes[-1], params)
    if ports is None:
        raise ValueError(f"{path} has no .subckt {name}")
    return ports, devices


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
@dataclass
class Slot:
    """A point where a named net leaves a piece, on one metal."""
    net: str
    x: float
    y: float
    metal: str


@dataclass
class Piece:
    """A placed group of shapes with its slots, in the coordinates of the top cell."""
    name: str
    box: db.DBox
    slots: list = field(default_factory=list)
    wells: list = field(default_factory=list)  # (net, DBox)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.target = self.top
        self.kit_cells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.target.shapes(self.layer(name)).insert(box)
        return box

    def square(self, name, x, y, size):
        return self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y):
        number, _ = LAYERS[metal]
        index = self.layout.layer(number, LABEL_PURPOSE)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DPoint(snap(x), snap(y)))))

    def kit(self, pcell, params):
        """One kit PCell variant, made once and placed as often as needed."""
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.kit_cells:
            cell = self.layout.create_cell(pcell, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {pcell}")
            self.kit_cells[key] = cell
        return self.kit_cells[key]

    def place(self, cell, x, y, rotation=0):
        trans = db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        self.target.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def shapes_of(self, cell, name):
        index = self.layer(name)
        return sorted((shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()),
                      key=lambda box: (box.left, box.bottom))

    def via(self, cut, x, y, alone=()):
        """One cut with its pads; pads on the metals named in alone are made large enough to stand alone."""
        below, above = METALS[CUTS.index(cut)], METALS[CUTS.index(cut) + 1]
        self.square(cut, x, y, CUT_SIZE[cut])
        self.square(below, x, y, max(PAD_BELOW[cut], PAD_ALONE.get(below, 0) if below in alone else 0))
        self.square(above, x, y, max(PAD_ABOVE[cut], PAD_ALONE.get(above, 0) if above in alone else 0))

    def stack(self, x, y, start, end):
        """Cuts from metal start to metal end at one point, the metals between as lone pads."""
        low, high = sorted((METALS.index(start), METALS.index(end)))
        inner = METALS[low + 1:high]
        for level in range(low, high):
            self.via(CUTS[level], x, y, alone=inner)

    def write(self, path):
        for cell in list(self.kit_cells.values()):
            self.layout.convert_cell_to_static(cell.cell_index())
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.top.write(str(path), options)


# ----------------------------------------------------------------------------
# Transistor units
# ----------------------------------------------------------------------------
SOURCE_BAR  = (-0.65, -0.25)  # M1 bar below the active that joins the even strips
GATE_POLY   = (0.18, 0.58)    # poly bar above the active, from its top
GATE_METAL  = (0.25, 0.51)
GATE_CUT    = (0.30, 0.46)
GATE_REACH  = 0.45            # gate slot this far left of the active


def mos_unit(canvas, model, finger, length, fingers, left, nets, name):
    """One PCell of a few fingers, its frame starting at left and its active at y = 0.

    nets is (even strips, odd strips, gate, body). The even strips meet in a
    Metal1 bar under the active, the odd strips in a Metal2 strap across it,
    and the gates in a poly bar above it with a Metal1 strap."""
    kind = "pmos" if "pmos" in model else "nmos"
    cell = canvas.kit(kind, {"model": model, "w": micron(finger * fingers), "l": micron(length), "ng": fingers})
    strips = [box for box in canvas.shapes_of(cell, "Metal1") if box.height() > finger - 0.01]
    gates = [box for box in canvas.shapes_of(cell, "GatPoly") if box.height() > finger]
    gates = sorted({(round(box.left, 3), round(box.right, 3)) for box in gates})
    strips = sorted({(round(box.left, 3), round(box.right, 3)) for box in strips})
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{name}: the PCell drew {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    x = snap(left - min(cell.dbbox().left, strips[0][0] - GATE_REACH - 0.2))
    canvas.place(cell, x, 0)
    centres = [x + (a + b) / 2 for a, b in strips]
    even, odd = centres[0::2], centres[1::2]

    # even strips
    bottom, top = SOURCE_BAR
    for a, b in strips[0::2]:
        canvas.rect("Metal1", x + a, bottom, x + b, 0)
    canvas.rect("Metal1", x + strips[0][0], bottom, x + strips[-1 if fingers % 2 == 0 else -2][1], top)

    # odd strips
    middle = finger / 2
    for centre in odd:
        canvas.via("Via1", centre, middle)
    canvas.rect("Metal2", odd[0] - 0.145, middle - 0.26, odd[-1] + 0.145, middle + 0.26)

    # gates
    gate_x = x + strips[0][0] - GATE_REACH
    cuts = [gate_x] + [x + (a + b) / 2 for a, b in gates]
    canvas.rect("GatPoly", gate_x - 0.2, finger + GATE_POLY[0], max(x + gates[-1][1], cuts[-1] + 0.15), finger + GATE_POLY[1])
    for centre in cuts:
        canvas.rect("Cont", centre - 0.08, finger + GATE_CUT[0], centre + 0.08, finger + GATE_CUT[1])
    canvas.rect("Metal1", gate_x - 0.145, finger + GATE_METAL[0], cuts[-1] + 0.13, finger + GATE_METAL[1])

    frame = cell.dbbox().moved(db.DVector(x, 0)) + db.DBox(gate_x - 0.2, SOURCE_BAR[0], x, finger + GATE_POLY[1])
    piece = Piece(name, frame, [
        Slot(nets[0], even[0], (bottom + top) / 2, "Metal1"),
        Slot(nets[1], odd[0], middle, "Metal2"),
        Slot(nets[2], gate_x, finger + (GATE_METAL[0] + GATE_METAL[1]) / 2, "Metal1"),
    ])
    if kind == "pmos":
        well = canvas.shapes_of(cell, "NWell")[0]
        piece.wells.append((nets[3], well.moved(db.DVector(x, 0))))
    return piece


def tap_unit(canvas, kind, width, height, left, net, name):
    """A substrate (ptap1) or well (ntap1) tie, its active from y = 0."""
    cell = canvas.kit(kind, {"w": micron(width), "l": micron(height)})
    x = snap(left - cell.dbbox().left)
    canvas.place(cell, x, 0)
    metal = max(canvas.shapes_of(cell, "Metal1"), key=lambda box: box.area()).moved(db.DVector(x, 0))
    piece = Piece(name, cell.dbbox().moved(db.DVector(x, 0)), [Slot(net, metal.center().x, metal.top - 0.2, "Metal1")])
    if kind == "ntap1":
        piece.wells.append((net, db.DBox(x - 0.31, -0.31, x + width + 0.31, height + 0.31)))
    return piece


def mos_frame(canvas, model, finger, length, fingers):
    """The width of the frame that mos_unit draws."""
    kind = "pmos" if "pmos" in model else "nmos"
    cell = canvas.kit(kind, {"model": model, "w": micron(finger * fingers), "l": micron(length), "ng": fingers})
    strip = min(box.left for box in canvas.shapes_of(cell, "Metal1"))
    return cell.dbbox().right - min(cell.dbbox().left, strip - GATE_REACH - 0.2)


def resistor_unit(canvas, width, length, left, nets, name):
    """An rppd PCell laid on its side, its ends on Metal1 at the left and right."""
    cell = canvas.kit("rppd", {"w": micron(width), "l": micron(length), "b": 0})
    turn = db.DCplxTrans(1.0, 90, False, 0, 0)
    box = turn * cell.dbbox()
    x, y = snap(left - box.left), snap(-box.bottom)
    canvas.place(cell, x, y, rotation=90)
    moved = db.DCplxTrans(1.0, 90, False, x, y)
    ends = sorted((moved * box for box in canvas.shapes_of(cell, "Metal1")), key=lambda box: box.left)
    return Piece(name, moved * cell.dbbox(), [Slot(nets[0], ends[0].center().x, ends[0].center().y, "Metal1"),
                                               Slot(nets[1], ends[-1].center().x, ends[-1].center().y, "Metal1")])


def mim_piece(canvas, width, length, left, nets, name):
    """One cap_cmim with its top plate raised on a tab and its bottom plate dropped to Metal4."""
    x, y = snap(left + 0.6), 0.6
    plate = canvas.shapes_of(mim_unit(canvas, width, length, x, y), "TopMetal1")[0]
    canvas.rect("TopMetal1", x + 0.2, y + plate.top - 0.1, x + 2.2, y + length + 2.25)
    canvas.stack(x + 1.2, y + length + 1.4, "TopMetal1", "Metal3")
    canvas.via("Via4", x + width - 1.0, y + length + 0.3, alone=("Metal4",))
    return Piece(name, db.DBox(left, 0, x + width + 0.6, y + length + 2.25), [
        Slot(nets[0], x + 1.2, y + length + 1.4, "Metal3"),
        Slot(nets[1], x + width - 1.0, y + length + 0.3, "Metal4")])


def mim_unit(canvas, width, length, x, y):
    """One cap_cmim, its MIM's lower left corner at (x, y)."""
    cell = canvas.kit("cmim", {"w": micron(width), "l": micron(length)})
    canvas.place(cell, x, y)
    return cell


# ----------------------------------------------------------------------------
# Rows, channels and spines
# ----------------------------------------------------------------------------
VERTICAL_WIDTH = 0.29   # Metal3 from a slot to its track
TRACK_WIDTH    = 0.4    # Metal4 track of a net in a channel
TRACK_PITCH    = 0.8
SPINE_PITCH    = 0.8    # Metal3 spines at the left, joining one net's tracks
CHANNEL_MARGIN = 0.6


@dataclass
class Row:
    name: str
    cell: object
    pieces: list
    shift: float = 0.0
    offset: float = 0.0
    tracks: dict = field(default_factory=dict)  # net: y

    @property
    def box(self):
        return sum((piece.box for piece in self.pieces), db.DBox()).moved(db.DVector(self.offset, self.shift))

    @property
    def slots(self):
        return [Slot(slot.net, slot.x + self.offset, slot.y + self.shift, slot.metal) for piece in self.pieces for slot in piece.slots]


def build_row(canvas, name, items, left):
    """Pieces side by side in a cell of their own. items holds (gap before, maker of a piece at a left edge)."""
    cell, keep = canvas.layout.create_cell(f"row_{name}"), canvas.target
    canvas.target = cell
    pieces, cursor = [], left
    for gap, make in items:
        piece = make(snap(cursor + gap) if pieces else snap(cursor))
        pieces.append(piece)
        cursor = piece.box.right
    row = Row(name, cell, pieces)
    draw_wells(canvas, row)
    canvas.target = keep
    return row


def stack_rows(canvas, rows, order, bottom, centre=None):
    """Rows from bottom up, each with its channel above it; returns the top of the last channel.

    With a centre, each row is moved sideways so that its middle lies there."""
    cursor = bottom
    for row in rows:
        if centre is not None:
            row.offset = snap(centre - row.box.center().x)
        row.shift = snap(cursor - row.box.bottom)
        canvas.top.insert(db.DCellInstArray(row.cell.cell_index(), db.DCplxTrans(1.0, 0, False, row.offset, row.shift)))
        cursor = channel(canvas, row, order, row.box.top)
    return cursor


def draw_wells(canvas, row):
    """One NWell rectangle over each run of pieces whose wells share a net."""
    runs = []
    for piece in row.pieces:
        for net, box in piece.wells:
            if runs and runs[-1][0] == net and box.left - runs[-1][1].right < 3.4:
                runs[-1][1] += box
            else:
                runs.append([net, db.DBox(box)])
    for net, box in runs:
        canvas.rect("NWell", box.left, box.bottom, box.right, box.top)
    return runs


SHIELD = "|"   # in a track order, a grounded track or spine between its two neighbours


def shielded(sequence):
    """The sequence with each run of shield marks cut to one, and none at all if it holds no net."""
    kept = []
    for item in sequence:
        if item == SHIELD and kept and kept[-1] == SHIELD:
            continue
        kept.append(item)
    return kept if any(item != SHIELD for item in kept) else []


def channel(canvas, row, order, base):
    """Tracks above a row, one a net in the order given, and a Metal3 rise from each slot to its track."""
    present = {slot.net for slot in row.slots}
    missing = present - set(order)
    if missing:
        raise RuntimeError(f"row {row.name}: no track order for {sorted(missing)}")
    nets = shielded([net for net in order if net == SHIELD or net in present])
    row.tracks = {}
    for n, net in enumerate(nets):
        row.tracks[f"{SHIELD}{n}" if net == SHIELD else net] = snap(base + CHANNEL_MARGIN + TRACK_WIDTH / 2 + n * TRACK_PITCH)
    for slot in row.slots:
        track = row.tracks[slot.net]
        canvas.stack(slot.x, slot.y, slot.metal, "Metal3")
        canvas.rect("Metal3", slot.x - VERTICAL_WIDTH / 2, slot.y - 0.145, slot.x + VERTICAL_WIDTH / 2, track + 0.145)
        canvas.via("Via3", slot.x, track)
    top = base + CHANNEL_MARGIN + len(nets) * TRACK_PITCH + CHANNEL_MARGIN
    return snap(top)


def join_tracks(canvas, rows, ports, spines, ground=None, pairs=(), centre=None):
    """Draws each track from its leftmost slot to its rightmost, and a spine for each net on several channels.

    spines holds the nets whose spines stand left of the rows and those that
    stand right of them, each list from the outermost in, so that the tracks
    of the two halves of a differential circuit run apart. Shield marks in a
    track order or a spine list become tracks and spines of the net ground,
    which run the whole width and meet at every crossing. The two tracks of
    each of pairs in a channel reach as far as each other's mirror image
    about centre, so that both halves carry the same length."""
    owners = {}
    for row in rows:
        for net in row.tracks:
            if not net.startswith(SHIELD):
                owners.setdefault(net, []).append(row)
    shared = {net for net, held in owners.items() if len(held) > 1}
    listed = [net for sequence in spines for net in sequence if net != SHIELD]
    if shared - set(listed) or len(listed) != len(set(listed)):
        raise RuntimeError(f"each net on several channels needs one spine: {sorted(shared - set(listed))}")
    lefts, rights = (shielded([net for net in sequence if net == SHIELD or net in shared]) for sequence in spines)
    shields = any(net.startswith(SHIELD) for row in rows for net in row.tracks) or SHIELD in lefts + rights
    if shields and ground is None:
        raise RuntimeError("shield marks need a ground net")
    if shields and ground not in shared:
        lefts.insert(0, ground)
    left = min(row.box.left for row in rows) - 1.0
    right = max(row.box.right for row in rows) + 1.0
    names = [[f"{SHIELD}{side}{n}" if net == SHIELD else net for n, net in enumerate(reversed(sequence))]
             for side, sequence in zip("LR", (lefts, rights))]
    spine_x = {net: snap(left - n * SPINE_PITCH) for n, net in enumerate(names[0])}
    spine_x |= {net: snap(right + n * SPINE_PITCH) for n, net in enumerate(names[1])}

    # grounded tracks run the whole width
    grounded = {(row.name, net) for row in rows for net in row.tracks if net.startswith(SHIELD) or net == ground}
    full = (min(spine_x.values(), default=left), max(spine_x.values(), default=right))
    ground_ys = sorted(row.tracks[net] for row in rows for net in row.tracks if (row.name, net) in grounded)
    partner = {a: b for a, b in pairs} | {b: a for a, b in pairs}
    for row in rows:
        reach = {net: [slot.x for slot in row.slots if slot.net == net] + ([spine_x[net]] if net in spine_x else [])
                 for net in row.tracks}
        for net, y in row.tracks.items():
            xs = list(reach[net])
            if (row.name, net) in grounded:
                xs += list(full)
            if partner.get(net) in row.tracks:
                xs += [2 * centre - x for x in reach[partner[net]]]
            canvas.rect("Metal4", min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)
            if net in spine_x and (row.name, net) not in grounded:
                canvas.via("Via3", spine_x[net], y)

    # spine spans: a net's own tracks, a shield's two neighbours, the ground net every grounded track
    span = {net: [row.tracks[net] for row in owners[net]] for net in spine_x if net in owners}
    if shields:
        span[ground] = span.get(ground, []) + ground_ys
    for sequence in names:
        for n, net in enumerate(sequence):
            if net.startswith(SHIELD):
                ys = [y for other in sequence[max(n - 1, 0):n + 2] if not other.startswith(SHIELD) for y in span[other]]
                inside = [y for y in ground_ys if min(ys) <= y <= max(ys)]
                nearest = min(ground_ys, key=lambda y: min(abs(y - min(ys)), abs(y - max(ys))))
                span[net] = ys + ([] if inside else [nearest])
    for net, x in spine_x.items():
        ys = span[net]
        canvas.rect("Metal3", x - VERTICAL_WIDTH / 2, min(ys) - 0.145, x + VERTICAL_WIDTH / 2, max(ys) + 0.145)
        if net == ground or net.startswith(SHIELD):
            for y in ground_ys:
                if min(ys) <= y <= max(ys):
                    canvas.via("Via3", x, y)

    for port in ports:
        if port not in owners:
            raise RuntimeError(f"the port {port} is on no track")
        row = owners[port][0]
        xs = [slot.x for slot in row.slots if slot.net == port] + ([spine_x[port]] if port in spine_x else [])
        canvas.label("Metal4", port, min(xs), row.tracks[port])
    return spine_x


# ----------------------------------------------------------------------------
# Command line of a drawing script
# ----------------------------------------------------------------------------
def run_drawing(description, name, draw):
    """Parses --out, loads the kit and reports the drawn cell's size."""
    import argparse
    import time

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    load_kit()
    start = time.time()
    path, box = draw(args.out)
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {path}, {time.time() - start:.2f} s")
