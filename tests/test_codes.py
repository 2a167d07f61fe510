# ============================================================================
# test_codes.py   Reading bench tables and pairing samples with codes
# ============================================================================

import os

import numpy as np
import pytest

from donestep import codes, waveforms

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2


def write_table(path, conversions, period=500e-9, step=1e-9):
    """A bench table with one TRACK fall and one VALID pulse per conversion."""
    time = np.arange(0, period * (len(conversions) + 1), step)
    columns = {"time": time, "track": np.zeros_like(time), "valid": np.zeros_like(time),
               "vinp": np.full_like(time, 0.6), "vinn": np.full_like(time, 0.6)}
    for bit in range(10):
        columns[f"dout{bit}"] = np.zeros_like(time)
    for index, (vin, code) in enumerate(conversions):
        start = index * period
        sampling = (time >= start) & (time < start + 50e-9)
        columns["track"][sampling] = VDD
        holding = (time >= start) & (time < start + period)
        columns["vinp"][holding] = 0.6 + vin / 2
        columns["vinn"][holding] = 0.6 - vin / 2
        answer = start + period + 10e-9
        columns["valid"][(time >= answer) & (time < answer + 25e-9)] = VDD
        for bit in range(10):
            if code >> bit & 1:
                columns[f"dout{bit}"][time >= answer] = VDD
            else:
                columns[f"dout{bit}"][time >= answer] = 0
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_codes_pair_with_their_samples(tmp_path):
    path = tmp_path / "adc.dat"
    write_table(path, [(-0.5, 192), (0.25, 672), (0.7, 960)])
    found = codes.conversions(waveforms.read_table(path), VDD)
    assert [item.code for item in found] == [192, 672, 960]
    assert [item.vin for item in found] == pytest.approx([-0.5, 0.25, 0.7])
    assert found[0].sample_time == pytest.approx(50e-9, abs=1e-9)


def test_bit_order_is_lsb_first(tmp_path):
    path = tmp_path / "adc.dat"
    write_table(path, [(0.0, 1), (0.0, 512)])
    assert [item.code for item in codes.conversions(waveforms.read_table(path), VDD)] == [1, 512]


def test_record_without_valid_fails(tmp_path):
    path = tmp_path / "adc.dat"
    write_table(path, [])
    with pytest.raises(waveforms.WaveformError):
        codes.conversions(waveforms.read_table(path), VDD)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "time_back.dat", "missing.dat"])
def test_garbled_tables_fail(name):
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_table(os.path.join(CASES, name))


def test_missing_column_fails():
    table = waveforms.read_table(os.path.join(CASES, "no_valid.dat"))
    with pytest.raises(waveforms.WaveformError):
        codes.conversions(table, VDD)


def test_mid_level_bit_fails(tmp_path):
    path = tmp_path / "adc.dat"
    write_table(path, [(0.0, 3)])
    text = path.read_text().splitlines()
    header = text[0].split()
    where = header.index("dout0")
    rows = []
    for line in text[1:]:
        fields = line.split()
        if float(fields[0]) > 500e-9:
            fields[where] = "0.6"
        rows.append(" ".join(fields))
    path.write_text("\n".join([text[0]] + rows) + "\n")
    with pytest.raises(waveforms.WaveformError):
        codes.conversions(waveforms.read_table(path), VDD)


# ----------------------------------------------------------------------------
# Agreement of model and transistor codes
# ----------------------------------------------------------------------------
def test_agreement_known_answer():
    largest, mean = codes.agreement([100, 512, 1000, 3], [101, 512, 998, 3])
    assert largest == 2
    assert mean == pytest.approx(0.25)


def test_agreement_sign_is_model_less_transistors():
    assert codes.agreement([10, 10], [9, 9]) == (1, 1.0)
    assert codes.agreement([9, 9], [10, 10]) == (1, -1.0)


def test_agreement_largest_in_both_orders():
    assert codes.agreement([0, 5], [3, 5])[0] == 3
    assert codes.agreement([5, 0], [5, 3])[0] == 3
    assert codes.agreement([7, 0], [0, 1])[0] == 7


def test_agreement_refuses_unequal_or_garbled_input():
    with pytest.raises(ValueError):
        codes.agreement([1, 2], [1])
    with pytest.raises(ValueError):
        codes.agreement([], [])
    with pytest.raises(ValueError):
        codes.agreement([1024], [0])
    with pytest.raises(ValueError):
        codes.agreement([1.5], [1])
