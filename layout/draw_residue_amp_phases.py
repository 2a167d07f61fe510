#!/usr/bin/env python3
# ============================================================================
# draw_residue_amp_phases.py   Draws the residue amplifier's phase logic
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pieces  # noqa: E402
from pieces import Row, snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL = "residue_amp_phases"

# ----------------------------------------------------------------------------
# Gates left to right
# ----------------------------------------------------------------------------
# Each column holds one gate, its NMOS below the channel and its PMOS above.
# A delay stage's gate load sits in the column of the stage that drives it.
# "tap" puts a substrate tie under a well tie.
GATES = [
    ["tap"],
    ["Xai2", "Xai1"], ["Xai4", "Xai3"],
    ["Xno3", "Xno4", "Xno1", "Xno2"], ["Xbu2", "Xbu1"],
    ["Xrd2", "Xrc1", "Xrd1"], ["Xrd4", "Xrd3"], ["Xrd6", "Xrc2", "Xrd5"], ["Xrd8", "Xrd7"],
    ["tap"],
    ["Xrn3", "Xrn4", "Xrn1", "Xrn2"], ["Xri2", "Xri1"],
    ["Xjd2", "Xjc1", "Xjd1"], ["Xjd4", "Xjd3"],
    ["Xjn3", "Xjn4", "Xjn1", "Xjn2"],
    ["tap"],
    ["Xsd2", "Xsc1", "Xsd1"], ["Xsd4", "Xsd3"],
    ["Xsn3", "Xsn4", "Xsn1", "Xsn2"], ["Xsi2", "Xsi1"],
    ["tap"],
]

# Tracks bottom up: the supplies at the rows' edges, the pins' nets next to
# their drivers' nets
TRACKS = ["VSS", "AMPLIFY", "HOLD", "ab", "a", "idle", "no1", "busy", "rd1", "rd2", "rd3", "rd4", "rn1", "RSTB",
          "RST", "jd1", "jd2", "jn1", "JOIN", "sd1", "sd2", "sn1", "SENSEB", "SENSE", "VDD"]

PIECE_GAP   = 0.5
COLUMN_GAP  = 0.8
TAP_WIDTH   = 1.0
RISE_WIDTH  = 0.29
MIN_STRIP   = 0.32


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def device_piece(canvas, device, left):
    width, length = device.size("w") * 1e6, device.size("l") * 1e6
    fingers = int(device.params.get("ng", "1"))
    drain, gate, source, body = device.nodes
    piece = pieces.mos_unit(canvas, device.model, width / fingers, length, fingers, left,
                            (source, drain, gate, body), device.name)

    # A drain strip under 0.31 um with its Via1 pad stays below the Metal1
    # minimum area, so its pad is lengthened.
    finger = width / fingers
    if finger < MIN_STRIP:
        if fingers > 1:
            raise RuntimeError(f"{device.name}: short fingers are drawn for single-finger devices only")
        drain_slot = piece.slots[1]
        canvas.rect("Metal1", drain_slot.x - 0.145, drain_slot.y - MIN_STRIP / 2, drain_slot.x + 0.145,
                    drain_slot.y + MIN_STRIP / 2)
    return piece


def draw_rows(canvas, devices):
    """Both rows, column by column, so that each gate's NMOS and PMOS start at one x."""
    cells = {kind: canvas.layout.create_cell(f"row_{kind}") for kind in ("nmos", "pmos")}
    placed = {kind: [] for kind in cells}
    heights = {kind: max([devices[name].size("w") * 1e6 / int(devices[name].params.get("ng", "1"))
                          for name in devices if kind in devices[name].model] + [1.0]) for kind in cells}
    cursor, keep = 0.0, canvas.target
    for column in GATES:
        ends = []
        for kind, cell in cells.items():
            canvas.target = cell
            left = cursor
            if column == ["tap"]:
                tap = "ptap1" if kind == "nmos" else "ntap1"
                net = "VSS" if kind == "nmos" else "VDD"
                piece = pieces.tap_unit(canvas, tap, TAP_WIDTH, snap(heights[kind]), left, net, "tap")
                placed[kind].append(piece)
                ends.append(piece.box.right)
                continue
            for name in column:
                if kind not in devices[name].model:
                    continue
                piece = device_piece(canvas, devices[name], left)
                placed[kind].append(piece)
                left = snap(piece.box.right + PIECE_GAP)
            ends.append(left)
        cursor = snap(max(ends) + COLUMN_GAP)
    # one well under the whole PMOS row
    wells = [(net, box) for piece in placed["pmos"] for net, box in piece.wells]
    if len({net for net, _ in wells}) != 1:
        raise RuntimeError(f"the PMOS row needs one well net, not {sorted({net for net, _ in wells})}")
    canvas.target = cells["pmos"]
    well = sum((box for _, box in wells), pieces.db.DBox())
    canvas.rect("NWell", well.left, well.bottom, well.right, well.top)
    canvas.target = keep
    return Row("nmos", cells["nmos"], placed["nmos"]), Row("pmos", cells["pmos"], placed["pmos"])


# ----------------------------------------------------------------------------
# Channel between the rows
# ----------------------------------------------------------------------------
def draw_channel(canvas, nmos, pmos, ports):
    """One Metal4 track a net between the rows.

    NMOS slots rise on Metal3 and PMOS slots drop on Metal5, so that a rise and
    a drop in one column never meet, whatever the order of their tracks."""
    nets = {slot.net for row in (nmos, pmos) for slot in row.slots}
    missing = nets - set(TRACKS)
    if missing:
        raise RuntimeError(f"no track for {sorted(missing)}")
    order = [net for net in TRACKS if net in nets]
    base = snap(nmos.box.top + pieces.CHANNEL_MARGIN)
    tracks = {net: snap(base + pieces.TRACK_WIDTH / 2 + n * pieces.TRACK_PITCH) for n, net in enumerate(order)}
    top = snap(base + len(order) * pieces.TRACK_PITCH + pieces.CHANNEL_MARGIN)

    pmos.shift = snap(top - pmos.box.bottom)
    canvas.top.insert(pieces.db.DCellInstArray(nmos.cell.cell_index(), pieces.db.DCplxTrans(1.0, 0, False, 0, 0)))
    canvas.top.insert(pieces.db.DCellInstArray(pmos.cell.cell_index(), pieces.db.DCplxTrans(1.0, 0, False, 0, pmos.shift)))

    reach = {net: [] for net in order}
    for row, metal, cut in ((nmos, "Metal3", "Via3"), (pmos, "Metal5", "Via4")):
        for slot in row.slots:
            y = tracks[slot.net]
            canvas.stack(slot.x, slot.y, slot.metal, metal)
            canvas.rect(metal, slot.x - RISE_WIDTH / 2, slot.y - 0.145, slot.x + RISE_WIDTH / 2, y + 0.145)
            canvas.via(cut, slot.x, y)
            reach[slot.net].append(slot.x)
    for net, y in tracks.items():
        canvas.rect("Metal4", min(reach[net]) - 0.2, y - pieces.TRACK_WIDTH / 2, max(reach[net]) + 0.2,
                    y + pieces.TRACK_WIDTH / 2)
    for port in ports:
        if port not in tracks:
            raise RuntimeError(f"the port {port} is on no track")
        canvas.label("Metal4", port, min(reach[port]), tracks[port])


def draw(out):
    ports, devices = pieces.read_subckt(ROOT / "spice" / f"{CELL}.spice", CELL)
    listed = [name for column in GATES for name in column if name != "tap"]
    unknown = sorted(set(listed) - set(devices))
    left_out = sorted(set(devices) - set(listed))
    if unknown or left_out:
        raise RuntimeError(f"placement table and schematic differ: not in the schematic {unknown}, not placed {left_out}")
    canvas = pieces.Canvas(CELL)
    nmos, pmos = draw_rows(canvas, devices)
    draw_channel(canvas, nmos, pmos, ports)
    path = Path(out) / f"{CELL}.gds"
    canvas.write(path)
    return path, canvas.top.dbbox()


def main():
    pieces.run_drawing("Draw the residue amplifier's phase logic.", CELL, draw)


if __name__ == "__main__":
    main()
