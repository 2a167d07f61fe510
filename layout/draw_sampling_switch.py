#!/usr/bin/env python3
# ============================================================================
# draw_sampling_switch.py   Draws the sampling switches and the VTOP divider
# ============================================================================

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pieces  # noqa: E402
from pieces import Piece, Row, Slot, snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL = "sampling_switch"
db = pieces.db

# ----------------------------------------------------------------------------
# Rows bottom up, p half left and n half right
# ----------------------------------------------------------------------------
# Each side's bootstrap stands beside its switches, its boot capacitor
# outermost. The switches' drains leave at the bottom edge, towards the DAC. A
# "shield" is a substrate tie whose Metal3 drop runs to that edge between the
# bottom-plate lines and X. "iso:" groups devices in an isolated p-well.
SWITCH_P = ["Xboot_cap_p", "ntap:boot_top_p", "Xboot_charge_p", "Xboot_pass_p", "ntap", "Xpass_release_p",
            "ptap", "Xpass_start_p", "Xboot_reset_p", "iso:Xboot_input_p,Xpass_hold_p,Xgate_drop_p",
            "ptap", "Xswitch_p0", "Xswitch_p1", "Xswitch_p2", "Xswitch_p3", "Xswitch_p4", "Xswitch_p5",
            "Xswitch_p6", "shield", "Xtop_p2", "Xtop_p1", "shield"]

# the VTOP decoupling above the top switches, the divider between its halves
CENTRE = ["Xdecap_1", "divider", "Xdecap_2"]


def mirrored(names):
    return [re.sub(r"_p(\d*)\b", r"_n\1", name) for name in reversed(names)]


SWITCH_ROW = SWITCH_P + mirrored(SWITCH_P)[1:]
EDGE_NETS  = [f"BP{side}{bit}" for side in "PN" for bit in range(7)] + ["XP", "XN"]
DIVIDER    = ["VREFP", "divider_1", "divider_2", "divider_3", "divider_4", "divider_5", "divider_6", "VTOP", "VREFN"]

# Logic columns left to right, each gate's NMOS below the channel and its PMOS
# above; each delay load sits beside its inverter
LOGIC = [
    ["ptap"],
    ["Xtrack_invert_n", "Xtrack_invert_p"],
    ["Xtop_idle_n1", "Xtop_idle_n2", "Xtop_idle_p1", "Xtop_idle_p2"],
    ["Xtop_delay1_n", "Xtop_delay1_load", "Xtop_delay1_p"],
    ["Xtop_delay2_n", "Xtop_delay2_p"],
    ["ptap"],
    ["Xtop_enable_n1", "Xtop_enable_n2", "Xtop_enable_p1", "Xtop_enable_p2"],
    ["Xtop_buffer1_n", "Xtop_buffer1_p"],
    ["Xtop_buffer2_n", "Xtop_buffer2_p"],
    ["ptap"],
    ["Xbottom_delay1_n", "Xbottom_delay1_load", "Xbottom_delay1_p"],
    ["Xbottom_delay2_n", "Xbottom_delay2_p"],
    ["Xbottom_buffer_n", "Xbottom_buffer_p"],
    ["ptap"],
    ["Xrelease_delay1_n", "Xrelease_delay1_load", "Xrelease_delay1_p"],
    ["Xrelease_delay2_n", "Xrelease_delay2_p"],
    ["Xrelease_nand_n1", "Xrelease_nand_n2", "Xrelease_nand_p1", "Xrelease_nand_p2"],
    ["ptap"],
]

# Tracks bottom up in each channel. The two sides' nets alternate, so that
# the rises of both halves cross the same tracks; the pairs keep each side's
# tracks in its own half.
SWITCH_TRACKS = ["VSS", "VINP", "VINN", "boot_bottom_p", "boot_bottom_n", "gate_p", "gate_n", "pass_gate_p",
                 "pass_gate_n", "boot_top_p", "boot_top_n", "top_mid_p", "top_mid_n", "VTOP", "top_gate",
                 "bottom_on", "boot_reset_gate", "VDD"]
CENTRE_TRACKS = ["VSS", "VREFP", "VTOP", "VREFN"]
LOGIC_TRACKS  = ["VSS", "TRACK", "RESAMPLE", "top_idle_s1", "top_idle", "top_delay_1", "top_idle_late",
                 "top_enable_s1", "top_enable", "top_disable", "top_gate", "track_b", "bottom_delay_1",
                 "track_b_late", "bottom_on", "release_delay_1", "bottom_on_late", "release_nand_s1",
                 "boot_reset_gate", "VDD"]

# Spines left and right of the rows, from the outermost in
SPINES = (["VDD", "VSS", "top_gate"],
          ["bottom_on", "boot_reset_gate", "VTOP"])
PAIRS  = [("VINP", "VINN"), ("gate_p", "gate_n"), ("boot_bottom_p", "boot_bottom_n"),
          ("boot_top_p", "boot_top_n"), ("pass_gate_p", "pass_gate_n"), ("top_mid_p", "top_mid_n")]

PIECE_GAP   = 0.5
WELL_GAP    = 3.4
CAP_GAP     = 2.0
TIE_GAP     = 1.0
ISO_GAP     = 0.3
ISO_MARGIN  = 0.8
ISO_WELL    = 1.05
ISO_CLEAR   = 2.0
COLUMN_GAP  = 0.8
RISE_WIDTH  = 0.29
EDGE_MARGIN = 0.6
RESISTOR_PITCH = 1.5
SPINE_ROOM  = 0.8


# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------
def mos_piece(canvas, device, left):
    width, length = device.size("w") * 1e6, device.size("l") * 1e6
    fingers = int(device.params.get("ng", "1"))
    drain, gate, source, body = device.nodes
    if width / fingers < 0.3 - 1e-6:
        if fingers > 1:
            raise RuntimeError(f"{device.name}: fingers under 0.3 um are drawn for single-finger devices only")
        return narrow_mos(canvas, device.model, width, length, left, (source, drain, gate, body), device.name)
    piece = pieces.mos_unit(canvas, device.model, width / fingers, length, fingers, left,
                            (source, drain, gate, body), device.name)

    # A drain strip under 0.32 um with its Via1 pad stays below the Metal1
    # minimum area, so a wider pad is drawn between the source bar and the
    # gate strap.
    if width / fingers < 0.32:
        if fingers > 1:
            raise RuntimeError(f"{device.name}: short fingers are drawn for single-finger devices only")
        drain_slot = piece.slots[1]
        canvas.rect("Metal1", drain_slot.x - 0.165, -0.065, drain_slot.x + 0.165, 0.215)
    return piece


def narrow_mos(canvas, model, width, length, left, nets, name):
    """A single finger under 0.3 um, as mos_unit draws it but with the gate bar
    raised clear of the wider contact ends that the kit draws for it."""
    kind = "pmos" if "pmos" in model else "nmos"
    cell = canvas.kit(kind, {"model": model, "w": pieces.micron(width), "l": pieces.micron(length), "ng": 1})
    strips = [box for box in canvas.shapes_of(cell, "Metal1") if box.height() > 0.2]
    gate = canvas.shapes_of(cell, "GatPoly")[0]
    active_top = max(box.top for box in canvas.shapes_of(cell, "Activ"))
    cut_top = max(box.top for box in canvas.shapes_of(cell, "Cont"))
    bar = snap(max(active_top + 0.08, cut_top + 0.12))
    if len(strips) != 2 or bar >= gate.top - 0.01:
        raise RuntimeError(f"{name}: unexpected PCell for a narrow finger")
    x = snap(left - min(cell.dbbox().left, strips[0].left - pieces.GATE_REACH - 0.2))
    canvas.place(cell, x, 0)
    source, drain = (x + strips[0].center().x, x + strips[1].center().x)
    middle = snap((strips[1].bottom + strips[1].top) / 2)

    # source down to its bar
    canvas.rect("Metal1", source - 0.08, pieces.SOURCE_BAR[0], source + 0.08, strips[0].bottom + 0.05)

    # drain up to Metal2, its pad large enough for the Metal1 minimum area
    canvas.via("Via1", drain, middle)
    canvas.rect("Metal1", drain - 0.165, strips[1].bottom - 0.02, drain + 0.165, strips[1].top)
    canvas.rect("Metal2", drain - 0.145, middle - 0.26, drain + 0.145, middle + 0.26)

    # gate bar above the contact ends
    gate_x = x + strips[0].left - pieces.GATE_REACH
    cuts = [gate_x, x + gate.center().x]
    canvas.rect("GatPoly", gate_x - 0.2, bar, max(x + gate.right, cuts[-1] + 0.15), bar + 0.5)
    for centre in cuts:
        canvas.rect("Cont", centre - 0.08, bar + 0.17, centre + 0.08, bar + 0.33)
    canvas.rect("Metal1", gate_x - 0.145, bar + 0.12, cuts[-1] + 0.13, bar + 0.38)

    frame = cell.dbbox().moved(db.DVector(x, 0)) + db.DBox(gate_x - 0.2, pieces.SOURCE_BAR[0], x, bar + 0.5)
    return Piece(name, frame, [Slot(nets[0], source, sum(pieces.SOURCE_BAR) / 2, "Metal1"),
                               Slot(nets[1], drain, middle, "Metal2"),
                               Slot(nets[2], gate_x, bar + 0.25, "Metal1")])


def finger(device):
    return device.size("w") * 1e6 / int(device.params.get("ng", "1"))


def tap_piece(canvas, kind, net, height, left):
    return pieces.tap_unit(canvas, kind, 1.0, snap(max(height, 1.0)), left, net, kind)


def cap_piece(canvas, device, left):
    width, length = device.size("w") * 1e6, device.size("l") * 1e6
    return pieces.mim_piece(canvas, width, length, left, device.nodes[:2], device.name)


def iso_piece(canvas, devices, names, left):
    """NMOS in an isolated p-well: a ring of NWell on VDD over nBuLay, a tie of
    the well between each two devices.

    Magic extracts the p-well over nBuLay as a net of its own. The ties stand
    close enough for it to see one well; its two junction diodes are neither
    extracted nor in the schematic."""
    bulk = {devices[name].nodes[3] for name in names}
    if len(bulk) != 1:
        raise RuntimeError(f"{names} share no bulk net")
    bulk = bulk.pop()
    height = max(finger(devices[name]) for name in names)
    inner_left = snap(left + ISO_WELL)
    cursor = snap(inner_left + ISO_MARGIN)
    inside = []
    for name in names:
        tap = tap_piece(canvas, "ptap1", bulk, height, cursor)
        inside.append(tap)
        device = mos_piece(canvas, devices[name], snap(tap.box.right + ISO_GAP))
        inside.append(device)
        cursor = snap(device.box.right + ISO_GAP)
    inside.append(tap_piece(canvas, "ptap1", bulk, height, cursor))
    box = sum((piece.box for piece in inside), db.DBox())
    inner = db.DBox(inner_left, snap(box.bottom - ISO_MARGIN), snap(box.right + ISO_MARGIN), snap(box.top + ISO_MARGIN))

    # The kit's isolbox marks its ring as a diode device, which the schematic
    # does not hold, so the marker is taken off the placed copy.
    ring = canvas.layout.create_cell("isolbox", "SG13_dev", {
        "l": pieces.micron(inner.width() + 2 * ISO_WELL), "w": pieces.micron(inner.height() + 2 * ISO_WELL),
        "wellwidth": "1.05u", "diode_layer": "nil", "cont_ring": "O"})
    static = canvas.layout.cell(canvas.layout.convert_cell_to_static(ring.cell_index()))
    canvas.layout.delete_cell(ring.cell_index())
    for layer in ((99, 31), (1, 2), (63, 0)):
        index = canvas.layout.find_layer(*layer)
        if index is not None:
            static.shapes(index).clear()
    canvas.place(static, inner.left, inner.bottom)
    outer = inner.enlarged(ISO_WELL, ISO_WELL)
    slots = [slot for piece in inside for slot in piece.slots]
    slots.append(Slot("VDD", inner.left - 0.54, inner.center().y, "Metal1"))
    return Piece("iso", outer, slots)


def divider_piece(canvas, devices, left):
    """Eight rppd units standing side by side, joined end to end by Metal1 straps."""
    units = sorted((name for name in devices if name.startswith("Xdivider_")), key=lambda name: int(name.split("_")[1]))
    chain = [devices[units[0]].nodes[0]] + [devices[name].nodes[1] for name in units]
    for n, name in enumerate(units):
        if devices[name].nodes[:2] != chain[n:n + 2]:
            raise RuntimeError(f"{name} is not in series with its neighbours")
    if chain != DIVIDER:
        raise RuntimeError(f"the divider runs {chain}, not {DIVIDER}")
    width, length = devices[units[0]].size("w") * 1e6, devices[units[0]].size("l") * 1e6
    cell = canvas.kit("rppd", {"w": pieces.micron(width), "l": pieces.micron(length), "b": 0})
    ends = canvas.shapes_of(cell, "Metal1")
    x0 = snap(left - cell.dbbox().left)
    y0 = snap(-cell.dbbox().bottom)
    bottom, top = ends[0].moved(db.DVector(x0, y0)), ends[-1].moved(db.DVector(x0, y0))
    slots, box = [], db.DBox()
    for n in range(len(units)):
        x = snap(x0 + n * RESISTOR_PITCH)
        canvas.place(cell, x, y0)
        box += cell.dbbox().moved(db.DVector(x, y0))
    for n in range(1, len(chain) - 1):
        end = bottom if n % 2 else top
        canvas.rect("Metal1", end.left + (n - 1) * RESISTOR_PITCH, end.bottom, end.right + n * RESISTOR_PITCH, end.top)
        if chain[n] == "VTOP":
            slots.append(Slot("VTOP", end.center().x + (n - 0.5) * RESISTOR_PITCH, end.center().y, "Metal1"))
    slots.append(Slot(chain[0], top.center().x, top.center().y, "Metal1"))
    slots.append(Slot(chain[-1], top.center().x + (len(units) - 1) * RESISTOR_PITCH, top.center().y, "Metal1"))
    return Piece("divider", box, slots)


def row_makers(canvas, devices, names):
    """(gap, maker) for each entry of a row table."""
    items, previous_well = [], None
    for name in names:
        gap, well = PIECE_GAP, None
        if name.startswith("iso:"):
            members = name[4:].split(",")
            make = lambda left, members=members: iso_piece(canvas, devices, members, left)
            gap = ISO_CLEAR
        elif name == "divider":
            make = lambda left: divider_piece(canvas, devices, left)
            gap = CAP_GAP
        elif name in ("ptap", "shield"):
            make = lambda left, name=name: tap_piece(canvas, "ptap1", "VSS", 1.0, left)
        elif name.startswith("ntap"):
            well = name.partition(":")[2] or "VDD"
            make = lambda left, well=well: tap_piece(canvas, "ntap1", well, 1.0, left)
        elif devices[name].model == "cap_cmim":
            make = lambda left, device=devices[name]: cap_piece(canvas, device, left)
            gap = CAP_GAP
        else:
            device = devices[name]
            make = lambda left, device=device: mos_piece(canvas, device, left)
            well = device.nodes[3] if "pmos" in device.model else None
        if well is not None and previous_well is not None and well != previous_well:
            gap = WELL_GAP
        if items and {items[-1][3], name.partition(":")[0]} == {"ptap", "ntap"}:
            gap = max(gap, TIE_GAP)
        if items and items[-1][2] in ("iso", "cap"):
            gap = max(gap, ISO_CLEAR if items[-1][2] == "iso" else CAP_GAP)
        previous_well = well if well is not None else previous_well
        kind = "iso" if name.startswith("iso:") else "cap" if name == "divider" or (
            name in devices and devices[name].model == "cap_cmim") else "mos"
        items.append((gap, make, kind, name.partition(":")[0]))
    return [(gap, make) for gap, make, _, _ in items]


# ----------------------------------------------------------------------------
# Logic block: two rows with one channel between them
# ----------------------------------------------------------------------------
@dataclass
class Block:
    """Two rows and their channel, seen by join_tracks as one row."""
    name: str
    rows: list
    tracks: dict = field(default_factory=dict)

    @property
    def box(self):
        return sum((row.box for row in self.rows), db.DBox())

    @property
    def slots(self):
        return [slot for row in self.rows for slot in row.slots]


def draw_logic(canvas, devices, bottom, centre):
    cells = {kind: canvas.layout.create_cell(f"row_logic_{kind}") for kind in ("nmos", "pmos")}
    placed = {kind: [] for kind in cells}
    names = [name for column in LOGIC for name in column if name in devices]
    heights = {kind: max(finger(devices[name]) for name in names if kind in devices[name].model) for kind in cells}
    cursor, keep = 0.0, canvas.target
    for column in LOGIC:
        ends = []
        for kind, cell in cells.items():
            canvas.target = cell
            left = cursor
            if column == ["ptap"]:
                tap, net = ("ptap1", "VSS") if kind == "nmos" else ("ntap1", "VDD")
                piece = tap_piece(canvas, tap, net, heights[kind], left)
                placed[kind].append(piece)
                ends.append(piece.box.right)
                continue
            for name in column:
                device = devices[name]
                mine = ("nmos" in device.model or device.model == "cap_cmim") if kind == "nmos" else "pmos" in device.model
                if not mine:
                    continue
                make = cap_piece if device.model == "cap_cmim" else mos_piece
                piece = make(canvas, device, left)
                placed[kind].append(piece)
                left = snap(piece.box.right + PIECE_GAP)
            ends.append(left)
        cursor = snap(max(ends) + COLUMN_GAP)

    # one well under the whole PMOS row
    wells = [(net, box) for piece in placed["pmos"] for net, box in piece.wells]
    if {net for net, _ in wells} != {"VDD"}:
        raise RuntimeError("the logic's PMOS row must sit in one VDD well")
    canvas.target = cells["pmos"]
    well = sum((box for _, box in wells), db.DBox())
    canvas.rect("NWell", well.left, well.bottom, well.right, well.top)
    canvas.target = keep

    nmos = Row("logic_nmos", cells["nmos"], placed["nmos"])
    pmos = Row("logic_pmos", cells["pmos"], placed["pmos"])
    nmos.offset = pmos.offset = snap(centre - nmos.box.center().x)
    nmos.shift = snap(bottom - nmos.box.bottom)
    nets = {slot.net for row in (nmos, pmos) for slot in row.slots}
    if nets - set(LOGIC_TRACKS):
        raise RuntimeError(f"no logic track for {sorted(nets - set(LOGIC_TRACKS))}")
    order = [net for net in LOGIC_TRACKS if net in nets]
    base = snap(nmos.box.top + pieces.CHANNEL_MARGIN)
    block = Block("logic", [nmos, pmos])
    block.tracks = {net: snap(base + pieces.TRACK_WIDTH / 2 + n * pieces.TRACK_PITCH) for n, net in enumerate(order)}
    top = snap(base + len(order) * pieces.TRACK_PITCH + pieces.CHANNEL_MARGIN)
    pmos.shift = snap(top - pmos.box.bottom + pmos.shift)
    for row in (nmos, pmos):
        canvas.top.insert(db.DCellInstArray(row.cell.cell_index(), db.DCplxTrans(1.0, 0, False, row.offset, row.shift)))

    # NMOS slots rise on Metal3 and PMOS slots drop on Metal5, so that a rise
    # and a drop in one column never meet.
    for row, metal, cut in ((nmos, "Metal3", "Via3"), (pmos, "Metal5", "Via4")):
        for slot in row.slots:
            y = block.tracks[slot.net]
            canvas.stack(slot.x, slot.y, slot.metal, metal)
            canvas.rect(metal, slot.x - RISE_WIDTH / 2, slot.y - 0.145, slot.x + RISE_WIDTH / 2, y + 0.145)
            canvas.via(cut, slot.x, y)
    return block


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def take_edge_slots(row):
    """Takes the slots that leave at the bottom edge off their pieces; a shield keeps its slot and gets a copy."""
    taken = []
    for piece in row.pieces:
        keep = []
        for slot in piece.slots:
            if slot.net in EDGE_NETS:
                taken.append(slot)
            else:
                keep.append(slot)
        piece.slots = keep
        if piece.name == "ptap1" and getattr(piece, "shield", False):
            taken.append(Slot("shield", piece.slots[0].x, piece.slots[0].y, "Metal1"))
    return taken


def check_placed(devices):
    named = set()
    for name in SWITCH_ROW + CENTRE + [entry for column in LOGIC for entry in column]:
        if name.startswith("iso:"):
            named |= set(name[4:].split(","))
        elif name == "divider":
            named |= {device for device in devices if device.startswith("Xdivider_")}
        elif name.startswith("X"):
            named.add(name)
    unknown, left_out = sorted(named - set(devices)), sorted(set(devices) - named)
    if unknown or left_out:
        raise RuntimeError(f"placement table and schematic differ: not in the schematic {unknown}, not placed {left_out}")


def draw(out):
    ports, devices = pieces.read_subckt(ROOT / "spice" / f"{CELL}.spice", CELL)
    check_placed(devices)
    canvas = pieces.Canvas(CELL)

    left = snap(SPINE_ROOM * (len(SPINES[0]) + 2))
    switches = pieces.build_row(canvas, "switches", row_makers(canvas, devices, SWITCH_ROW), left)
    shields = [n for n, name in enumerate(SWITCH_ROW) if name == "shield"]
    for n in shields:
        switches.pieces[n].shield = True
    edge = take_edge_slots(switches)
    centre_row = pieces.build_row(canvas, "centre", row_makers(canvas, devices, CENTRE), left)
    centre = snap(switches.box.center().x)

    top = pieces.stack_rows(canvas, [switches], SWITCH_TRACKS, 0.0, centre=centre)
    top = pieces.stack_rows(canvas, [centre_row], CENTRE_TRACKS, top, centre=centre)
    logic = draw_logic(canvas, devices, top, centre)
    pieces.join_tracks(canvas, [switches, centre_row, logic], [port for port in ports if port not in EDGE_NETS],
                       SPINES, pairs=PAIRS, centre=centre)

    # bottom-plate lines, X and their shields leave at the bottom edge
    edge_y = snap(switches.box.bottom - EDGE_MARGIN)
    for slot in edge:
        x, y = slot.x + switches.offset, slot.y + switches.shift
        canvas.stack(x, y, slot.metal, "Metal3")
        canvas.rect("Metal3", x - RISE_WIDTH / 2, edge_y, x + RISE_WIDTH / 2, y + 0.145)
        if slot.net != "shield":
            canvas.label("Metal3", slot.net, x, edge_y + 0.2)
    missing = [port for port in EDGE_NETS if port not in {slot.net for slot in edge}]
    if missing:
        raise RuntimeError(f"no drain on the edge for {missing}")

    path = Path(out) / f"{CELL}.gds"
    canvas.write(path)
    return path, canvas.top.dbbox()


def main():
    pieces.run_drawing("Draw the sampling switch and the VTOP divider.", CELL, draw)


if __name__ == "__main__":
    main()
