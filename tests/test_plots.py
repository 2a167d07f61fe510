# ============================================================================
# test_plots.py   Datasheet plots and their input readers
# ============================================================================

import importlib.util
import os
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest
from PIL import Image

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "tools", "plots.py")

specification = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

COUNT, CYCLES, RATE = 4096, 101, 2e6


def write_codes(path, codes):
    path.write_text("".join(f"{index} {code}\n" for index, code in enumerate(codes)))
    return path


def sine_codes(amplitude, cycles=CYCLES, count=COUNT):
    angle = 2 * np.pi * cycles * np.arange(count) / count + 0.2
    return np.round(511.5 + amplitude * np.sin(angle)).astype(int)


def ramp_codes(per_code=20):
    count = per_code * 1050
    return np.clip(np.floor(np.linspace(-10, 1034, count)), 0, 1023).astype(int)


def check_png(path, width=640, height=400):
    with Image.open(path) as image:
        assert image.size[0] <= width and image.size[1] <= height
    assert os.path.getsize(path) < 100 * 1024


# ----------------------------------------------------------------------------
# Code records
# ----------------------------------------------------------------------------

def test_codes_are_read_in_order(tmp_path):
    path = write_codes(tmp_path / "model.codes", [3, 1023, 0])
    assert list(plots.read_codes(str(path))) == [3, 1023, 0]


@pytest.mark.parametrize("text", ["0 5\n1 x\n", "0 5\n2 6\n", "0 5\n1 1024\n", "0 5\n1 -1\n",
                                  "0 5 7\n", "0 5\n\n1 6\n", "0 nan\n", ""])
def test_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "model.codes"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_codes(str(path))


def test_missing_codes_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_codes(str(tmp_path / "model.codes"))


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def test_half_scale_tone_sits_at_minus_six_dbfs():
    kilohertz, level = plots.spectrum_dbfs(sine_codes(256), RATE)
    peak = int(np.argmax(level))
    assert kilohertz[peak] == pytest.approx(CYCLES * RATE / COUNT / 1e3)
    assert level[peak] == pytest.approx(-6.02, abs=0.05)
    assert len(kilohertz) == COUNT // 2
    assert kilohertz[-1] == pytest.approx(RATE / 2 / 1e3)


def test_spectrum_plot_is_small(tmp_path):
    write_codes(tmp_path / "model.codes", sine_codes(500))
    path, _ = plots.plot_spectrum(str(tmp_path), str(tmp_path), CYCLES, RATE)
    check_png(path)


def test_spectrum_of_wrong_cycles_fails(tmp_path):
    write_codes(tmp_path / "model.codes", sine_codes(500))
    with pytest.raises(plots.PlotError):
        plots.plot_spectrum(str(tmp_path), str(tmp_path), CYCLES + 2, RATE)


# ----------------------------------------------------------------------------
# DNL and INL
# ----------------------------------------------------------------------------

def test_linearity_plot_with_both_ramps(tmp_path):
    write_codes(tmp_path / "ramp_fast.codes", ramp_codes())
    write_codes(tmp_path / "ramp_slow.codes", ramp_codes(30))
    path, _ = plots.plot_linearity(str(tmp_path), str(tmp_path))
    check_png(path)


def test_linearity_needs_the_fast_ramp(tmp_path):
    write_codes(tmp_path / "ramp_slow.codes", ramp_codes())
    with pytest.raises(plots.PlotError):
        plots.plot_linearity(str(tmp_path), str(tmp_path))


def test_garbled_slow_ramp_fails(tmp_path):
    write_codes(tmp_path / "ramp_fast.codes", ramp_codes())
    (tmp_path / "ramp_slow.codes").write_text("0 5\n1 x\n")
    with pytest.raises(plots.PlotError):
        plots.plot_linearity(str(tmp_path), str(tmp_path))


def test_ramp_short_of_an_end_code_fails(tmp_path):
    write_codes(tmp_path / "ramp_fast.codes", np.clip(ramp_codes(), 1, 1023))
    with pytest.raises(plots.PlotError):
        plots.plot_linearity(str(tmp_path), str(tmp_path))


# ----------------------------------------------------------------------------
# Residue settling
# ----------------------------------------------------------------------------

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_settling_plot_is_small(tmp_path):
    time = np.arange(0, 760e-9, 0.1e-9)
    write_table(tmp_path / "amp_char_fast.dat", ["time", "vd"],
                zip(time, 0.8 * np.sin(time / 100e-9)))
    path, _ = plots.plot_settling(str(tmp_path), str(tmp_path))
    check_png(path)


def test_settling_without_vd_fails(tmp_path):
    write_table(tmp_path / "amp_char_fast.dat", ["time", "aop"], [(0, 0), (1e-9, 0.1), (2e-9, 0.2)])
    with pytest.raises(plots.PlotError):
        plots.plot_settling(str(tmp_path), str(tmp_path))


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def write_cell(path, name, width_um, height_um):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal = layout.layer(8, 0)
    cell.shapes(metal).insert(db.DBox(0, 0, width_um, height_um))
    cell.shapes(metal).insert(db.DBox(0.2 * width_um, 0.2 * height_um,
                                      0.3 * width_um, 0.3 * height_um))
    layout.write(str(path))


def test_layout_note_gives_the_cell_size(tmp_path):
    write_cell(tmp_path / "residue_amp_core.gds", "residue_amp_core", 40.0, 20.0)
    path, note = plots.plot_layout(str(tmp_path), str(tmp_path), "residue_amp_core")
    assert note == "cell 40.00 x 20.00 um"
    assert os.path.basename(path) == "layout_core.png"
    check_png(path, width=600, height=600 + plots.TITLE_PIXELS)


def test_layout_without_its_top_cell_fails(tmp_path):
    write_cell(tmp_path / "residue_amp_core.gds", "other", 40.0, 20.0)
    with pytest.raises(plots.PlotError):
        plots.plot_layout(str(tmp_path), str(tmp_path), "residue_amp_core")


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "residue_amp_network.gds").write_bytes(b"not a stream")
    with pytest.raises(plots.PlotError):
        plots.plot_layout(str(tmp_path), str(tmp_path), "residue_amp_network")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_given_folder_without_its_files_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--records", str(tmp_path),
                             "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ramp_fast.codes" in result.stderr
    assert not os.listdir(tmp_path / "out")
