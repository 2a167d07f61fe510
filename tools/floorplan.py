#!/usr/bin/env python3
# ============================================================================
# floorplan.py   Placement of the drawn cells and inter-block route estimates
# ============================================================================
#
# Usage: python3 tools/floorplan.py [--layout build/layout] [--plot doc/plots/floorplan.png]
# Reads the drawn cells from make layout, places them as in PLACEMENT and
# prints each inter-block net's route length (half perimeter of its pins)
# and its load at 0.2 fF/um, the figures entered in spice/donestep_core.spice.

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
FF_PER_UM = 0.2
LABEL_PURPOSE = 25
SUPPLIES = {"VDD", "VSS"}

# ----------------------------------------------------------------------------
# Placement: cell, lower left corner in um, mirrored about the x axis
# ----------------------------------------------------------------------------
PLACEMENT = {
    "cdac":                (0.0,     0.0,   False),
    "sampling_switch":     (0.0,   -130.0,  True),
    "residue_amp_core":    (-240.0,   0.0,  False),
    "residue_amp_network": (-115.0, -110.0, True),
    "residue_amp_phases":  (-115.0, -145.0, False),
    "comparator":          (-171.0,  -90.0, False),
}

# cell port to core net, where they differ
NETS = {
    "comparator":       {"INP": "XN", "INN": "XP", "OUTP": "CMP", "OUTN": "CMPN"},
    "residue_amp_core": {"INP": "SUMP", "INN": "SUMN", "OUTP": "AOP", "OUTN": "AON", "FAST": "FAST_Q"},
}


def read_cell(folder, name):
    """The cell's box and, for each port, the box of the metal shape under its label."""
    path = Path(folder) / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"floorplan: there is no {path}; run make layout first")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    ports = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL_PURPOSE:
            continue
        metal = layout.find_layer(info.layer, 0)
        for shape in top.shapes(index).each():
            if not shape.is_text() or shape.text.string in ports:
                continue
            point = db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
            box = db.DBox(point, point)
            if metal is not None:
                region = db.Region(top.begin_shapes_rec(metal))
                touched = region.interacting(db.Region(db.Box(shape.text.x - 1, shape.text.y - 1,
                                                              shape.text.x + 1, shape.text.y + 1)))
                if not touched.is_empty():
                    box = touched.bbox().to_dtype(layout.dbu)
            ports[shape.text.string] = box
    return top.dbbox(), ports


def place(folder):
    """Boxes of the placed cells, and each net's pin boxes as (cell, x0, y0, x1, y1)."""
    boxes, pins = {}, {}
    for name, (x, y, mirrored) in PLACEMENT.items():
        box, ports = read_cell(folder, name)
        height = box.height()

        def moved(px, py):
            return x + px - box.left, (y + height - (py - box.bottom)) if mirrored else y + py - box.bottom

        boxes[name] = (x, y, box.width(), height)
        for port, shape in ports.items():
            net = NETS.get(name, {}).get(port, port)
            if net in SUPPLIES:
                continue
            (ax, ay), (bx, by) = moved(shape.left, shape.bottom), moved(shape.right, shape.top)
            pins.setdefault(net, []).append((name, min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)))
    return boxes, pins


def reach(pin, x, y):
    """The point of a pin's shape nearest to (x, y)."""
    _, x0, y0, x1, y1 = pin
    return min(max(x, x0), x1), min(max(y, y0), y1)


def routes(pins):
    """Nets that join two or more cells, with the half perimeter of their nearest pin points in um."""
    result = {}
    for net, shapes in sorted(pins.items()):
        if len({shape[0] for shape in shapes}) < 2:
            continue
        centre_x = sum((shape[1] + shape[3]) / 2 for shape in shapes) / len(shapes)
        centre_y = sum((shape[2] + shape[4]) / 2 for shape in shapes) / len(shapes)
        points = [reach(shape, centre_x, centre_y) for shape in shapes]
        xs = [x for x, _ in points]
        ys = [y for _, y in points]
        result[net] = (max(xs) - min(xs)) + (max(ys) - min(ys))
    return result


def plot(boxes, pins, lengths, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for name, (x, y, width, height) in boxes.items():
        axes.add_patch(Rectangle((x, y), width, height, fill=False, linewidth=1.2))
        axes.text(x + width / 2, y + height / 2, name.replace("residue_amp_", "amp "), ha="center",
                  va="center", fontsize=8)
    for net, colour in (("XP", "tab:red"), ("XN", "tab:blue"), ("AOP", "tab:orange"), ("AON", "tab:green")):
        shapes = pins.get(net, [])
        if not shapes:
            continue
        centre_x = sum((shape[1] + shape[3]) / 2 for shape in shapes) / len(shapes)
        centre_y = sum((shape[2] + shape[4]) / 2 for shape in shapes) / len(shapes)
        points = [reach(shape, centre_x, centre_y) for shape in shapes]
        if len(points) > 1:
            axes.plot([x for x, _ in points], [y for _, y in points], "o-", color=colour, markersize=3,
                      linewidth=0.8, label=f"{net} {lengths.get(net, 0):.0f} um")
    axes.set_aspect("equal")
    axes.autoscale_view()
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title("donestep_adc floorplan of the drawn cells", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--layout", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--plot", default=None)
    args = parser.parse_args()

    boxes, pins = place(args.layout)
    lengths = routes(pins)
    print(f"{'net':<10} {'route um':>9} {'load fF':>8}  cells")
    for net, length in lengths.items():
        cells = sorted({shape[0] for shape in pins[net]})
        print(f"{net:<10} {length:9.1f} {length * FF_PER_UM:8.1f}  {' '.join(cells)}")
    if args.plot:
        plot(boxes, pins, lengths, args.plot)
        print(f"plot: {args.plot}")


if __name__ == "__main__":
    sys.exit(main())
