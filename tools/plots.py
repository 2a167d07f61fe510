#!/usr/bin/env python3
# ============================================================================
# plots.py   Datasheet plots from model runs and the layout
# ============================================================================
#
# Usage: python3 tools/plots.py --model RUN_FOLDER --records RECORDS_FOLDER
#                               --layout build/layout --out doc/plots
# Every input is optional, and a plot is left out only when its input is not
# given. An input that is given but cannot be read fails the run, after the
# other plots have been written.

import argparse
import glob
import io
import os
import sys

import klayout.db as db
import klayout.lay as lay
import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from donestep import histogram, spectrum, waveforms  # noqa: E402

# ----------------------------------------------------------------------------
# Figure settings
# ----------------------------------------------------------------------------

FIGURE_SIZE   = (6.4, 4.0)
DPI           = 100
LEVELS        = 1024
FULL_SCALE    = (LEVELS / 2) ** 2 / 2
FLOOR_DBFS    = -160.0
LAYOUT_BOX    = 600
MARGIN        = 0.03
PALETTE       = 64
TITLE_PIXELS  = 30
COLOURS       = {"fast": "tab:blue", "slow": "tab:orange"}
LAYOUT_CELLS  = ("residue_amp_core", "residue_amp_network", "residue_amp_phases", "cdac", "comparator",
                 "sampling_switch")


class PlotError(RuntimeError):
    pass


def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True)
    return fig, axes


def save(fig, path, note=""):
    # a palette of a few colours keeps dense traces well under 100 kB
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE).save(path, optimize=True)
    return path, note


def needed_file(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise PlotError(f"{path} not found")
    return path


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_codes(path):
    """Codes of a model record, lines 'index code' with the index counting from 0."""
    codes = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle):
                fields = line.split()
                try:
                    index, code = (int(field) for field in fields)
                except ValueError:
                    raise PlotError(f"{path}:{number + 1}: not 'index code'") from None
                if index != number:
                    raise PlotError(f"{path}:{number + 1}: index {index}, expected {number}")
                if not 0 <= code < LEVELS:
                    raise PlotError(f"{path}:{number + 1}: code {code} out of range")
                codes.append(code)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    except UnicodeDecodeError:
        raise PlotError(f"{path} is not text") from None
    if not codes:
        raise PlotError(f"{path} holds no codes")
    return np.array(codes)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def spectrum_dbfs(codes, rate):
    """Frequency in kHz and power in dBFS of bins 1 to N/2."""
    power = spectrum.power_spectrum(codes)

    # DC is left out, and empty bins are drawn at the floor
    bins = np.arange(1, len(power))
    floor = FULL_SCALE * 10 ** (FLOOR_DBFS / 10)
    level = 10 * np.log10(np.maximum(power[1:], floor) / FULL_SCALE)
    return bins * rate / len(codes) / 1e3, level


def plot_spectrum(folder, out, cycles, rate):
    path = needed_file(folder, "model.codes")
    codes = read_codes(path)
    count = len(codes)
    try:
        kilohertz, level = spectrum_dbfs(codes, rate)
        sndr = spectrum.sndr_db(codes, cycles)
        sfdr = spectrum.sfdr_db(codes, cycles)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None

    fig, axes = figure()
    label = f"SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB"
    axes.plot(kilohertz, level, color=COLOURS["fast"], linewidth=0.6, label=label)
    axes.set_xlim(0, rate / 2 / 1e3)
    axes.set_ylim(max(FLOOR_DBFS, np.floor(level.min() / 10) * 10), 5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBFS)")
    tone = cycles * rate / count / 1e3
    axes.set_title(f"Model output spectrum, {tone:.1f} kHz input, {count} samples")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right")
    fig.tight_layout()
    return save(fig, os.path.join(out, "spectrum.png"))


# ----------------------------------------------------------------------------
# DNL and INL
# ----------------------------------------------------------------------------

def plot_linearity(folder, out):
    records = [("fast", needed_file(folder, "ramp_fast.codes"))]
    slow = os.path.join(folder, "ramp_slow.codes")
    if os.path.exists(slow):
        records.append(("slow", slow))

    fig, (dnl_axes, inl_axes) = figure(rows=2)
    for setting, path in records:
        try:
            dnl, inl = histogram.from_ramp(read_codes(path))
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from None
        codes = np.arange(1, len(dnl) + 1)
        colour = COLOURS[setting]
        dnl_axes.plot(codes, dnl, color=colour, linewidth=0.6,
                      label=f"{setting}, worst {histogram.worst(dnl):.2f} LSB")
        inl_axes.plot(codes, inl, color=colour, linewidth=0.8,
                      label=f"{setting}, worst {histogram.worst(inl):.2f} LSB")

    for axes, name in ((dnl_axes, "DNL"), (inl_axes, "INL")):
        axes.set_ylabel(f"{name} (LSB)")
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="upper right", fontsize="small")
    inl_axes.set_xlabel("Code")
    inl_axes.set_xlim(0, LEVELS - 1)
    dnl_axes.set_title("Model DNL and INL from a slow ramp")
    fig.tight_layout()
    return save(fig, os.path.join(out, "dnl_inl.png"))


# ----------------------------------------------------------------------------
# Residue settling
# ----------------------------------------------------------------------------

def plot_settling(folder, out):
    path = needed_file(folder, "amp_char_fast.dat")
    try:
        table = waveforms.read_table(path)
        time = waveforms.column(table, "time")
        output = waveforms.column(table, "vd")
    except waveforms.WaveformError as error:
        message = str(error)
        raise PlotError(message if path in message else f"{path}: {message}") from None
    except UnicodeDecodeError:
        raise PlotError(f"{path} is not text") from None

    fig, axes = figure()
    axes.plot(time * 1e9, output, color=COLOURS["fast"], linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlim(time[0] * 1e9, time[-1] * 1e9)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("AOP - AON (V)")
    axes.set_title("Residue amplifier output through the characterisation", fontsize=10)
    axes.grid(True, linewidth=0.3)
    fig.tight_layout()
    return save(fig, os.path.join(out, "residue_settling.png"))


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def layer_properties():
    if not os.environ.get("PDK_ROOT"):
        return None
    pattern = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                           "klayout", "tech", "*.lyp")
    found = sorted(glob.glob(pattern))
    return found[0] if found else None


def plot_layout(folder, out, name):
    path = needed_file(folder, f"{name}.gds")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise PlotError(f"{path} has no cell {name}")
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"cell {name} in {path} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "true")
    view.set_config("grid-show-ruler", "true")
    index = view.load_layout(path, True)
    view.cellview(index).set_cell_name(name)

    # The PDK colours are preferred, and without them every layer keeps its default colour.
    properties = layer_properties()
    loaded = False
    if properties:
        try:
            view.load_layer_props(properties)
            loaded = any(True for _ in view.each_layer())
        except RuntimeError as error:
            print(f"plots: {properties}: {error}", file=sys.stderr)
    if not loaded:
        print("plots: default layer colours for the layout", file=sys.stderr)
        view.clear_layers()
        view.add_missing_layers()
    view.max_hier()

    # KLayout draws its scale ruler below the shapes, so room is left for it under the cell
    margin = MARGIN * max(box.width(), box.height())
    frame = db.DBox(box.left - margin, box.bottom - 3 * margin, box.right + margin, box.top + margin)
    scale = LAYOUT_BOX / max(frame.width(), frame.height())
    width = round(frame.width() * scale)
    height = round(frame.height() * scale)
    view.zoom_box(frame)
    pixels = view.get_pixels(width, height)
    image = plt.imread(io.BytesIO(pixels.to_png_data()), format="png")

    # title band above the rendering, which is drawn at one pixel a pixel
    fig = plt.figure(figsize=(width / DPI, (height + TITLE_PIXELS) / DPI), dpi=DPI)
    axes = fig.add_axes((0, 0, 1, height / (height + TITLE_PIXELS)))
    axes.imshow(image, interpolation="none")
    axes.set_axis_off()
    scale_note = f"{box.width():.2f} x {box.height():.2f} um"
    fig.text(0.5, 1 - TITLE_PIXELS / 2 / (height + TITLE_PIXELS), f"{name}, {scale_note}",
             ha="center", va="center")
    short = name.replace("residue_amp_", "")
    return save(fig, os.path.join(out, f"layout_{short}.png"), f"cell {scale_note}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def report(path, note=""):
    size = os.path.getsize(path)
    line = f"wrote {path} ({size / 1024:.1f} kB)"
    print(f"{line}, {note}" if note else line)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots of donestep_adc")
    parser.add_argument("--model", help="run folder holding model.codes and amp_char_fast.dat")
    parser.add_argument("--records", help="folder holding ramp_fast.codes and ramp_slow.codes")
    parser.add_argument("--layout", help="folder holding the drawn cells' GDS files")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"), help="PNG folder")
    parser.add_argument("--cycles", type=int, default=2039, help="input cycles in model.codes")
    parser.add_argument("--rate", type=float, default=2e6, help="conversion rate, S/s")
    args = parser.parse_args()
    if not (args.model or args.records or args.layout):
        parser.error("give at least one of --model, --records and --layout")

    for option in ("model", "records", "layout"):
        folder = getattr(args, option)
        if folder is not None and not os.path.isdir(folder):
            raise PlotError(f"--{option} {folder} is not a folder")
    if not args.rate > 0:
        raise PlotError(f"--rate {args.rate} must be positive")
    os.makedirs(args.out, exist_ok=True)

    plots = []
    if args.model:
        plots.append(lambda: plot_spectrum(args.model, args.out, args.cycles, args.rate))
        plots.append(lambda: plot_settling(args.model, args.out))
    if args.records:
        plots.append(lambda: plot_linearity(args.records, args.out))
    if args.layout:
        for name in LAYOUT_CELLS:
            plots.append(lambda name=name: plot_layout(args.layout, args.out, name))

    # every plot is tried, so that one bad input does not hide the others
    failures = []
    for plot in plots:
        try:
            report(*plot())
        except PlotError as error:
            print(f"plots: {error}", file=sys.stderr)
            failures.append(error)
    if failures:
        raise PlotError(f"{len(failures)} of {len(plots)} plots failed")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        raise SystemExit(f"plots: {error}")
