# ============================================================================
# test_characterise.py   Model parameters from block deck figures
# ============================================================================

import math

import pytest

from donestep import characterise

SPAN = 0.8


def amplifier_figures(low_out=-0.040, high_out=0.031):
    # a gain of 16 about the 12.5 mV of SHIFT, zero residue in the last two cycles
    inputs = [-0.0375, 0.0, 0.025, 0.0625]
    figures = {f"amp_in_{index}": value for index, value in enumerate(inputs)}
    figures.update({f"amp_out_{index}": 16 * (value - 0.0125)
                    for index, value in enumerate(inputs)})
    figures.update({"amp_time_ns": 100.0, "amp_tau_ns": 12.0, "amp_slew_v_per_ns": 0.04,
                    "low_in": -0.7875, "low_out": low_out,
                    "high_in": 0.7875, "high_out": high_out})
    return figures


@pytest.mark.parametrize("code, level", [(0, -0.7875), (32, 0.0125), (63, 0.7875)])
def test_shifted_level(code, level):
    assert characterise.shifted_level(code, SPAN) == pytest.approx(level, abs=1e-12)


def test_resample_left_from_the_end_cycles():
    parameters = characterise.amplifier_parameters(amplifier_figures(), SPAN)
    # 40 mV below the table over 0.8 V below mid-scale, 31 mV above over 0.775 V
    assert parameters["resample_left_low"] == pytest.approx(0.05, rel=1e-9)
    assert parameters["resample_left_high"] == pytest.approx(0.04, rel=1e-9)
    assert parameters["amp_in"][1] == 0.0
    assert parameters["amp_out"][2] == pytest.approx(0.2)


def test_held_value_on_the_table_leaves_nothing():
    parameters = characterise.amplifier_parameters(amplifier_figures(0.0, 0.0), SPAN)
    assert parameters["resample_left_low"] == pytest.approx(0.0, abs=1e-12)
    assert parameters["resample_left_high"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("name", ["high_out", "low_in", "amp_out_3", "amp_tau_ns"])
def test_missing_figure_fails(name):
    figures = amplifier_figures()
    del figures[name]
    with pytest.raises(characterise.CharacterisationError):
        characterise.amplifier_parameters(figures, SPAN)


@pytest.mark.parametrize("name", ["low_out", "amp_in_2"])
def test_non_finite_figure_fails(name):
    figures = amplifier_figures()
    figures[name] = math.nan
    with pytest.raises(characterise.CharacterisationError):
        characterise.amplifier_parameters(figures, SPAN)


def test_falling_table_fails():
    figures = amplifier_figures()
    figures["amp_out_2"] = figures["amp_out_1"] - 0.01
    with pytest.raises(characterise.CharacterisationError):
        characterise.amplifier_parameters(figures, SPAN)


def test_implausible_span_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.amplifier_parameters(amplifier_figures(), 0.08)
