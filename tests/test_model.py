# ============================================================================
# test_model.py   Real-number model against known transfers
# ============================================================================

import math

import pytest

from donestep import model

LSB = 1.6 / 1024
POINTS = [-0.7993, -0.78, -0.4003, -0.0121, 0.0008, 0.0133, 0.4011, 0.78, 0.7993]


def ideal(vin, span=0.8):
    return min(1023, max(0, math.floor(vin / (2 * span / 1024)) + 512))


@pytest.mark.parametrize("fast", [True, False])
def test_ideal_model_gives_ideal_codes(tmp_path, fast):
    codes = model.run(POINTS, tmp_path, fast=fast)
    assert codes == [ideal(vin) for vin in POINTS]


def test_over_range_clips(tmp_path):
    assert model.run([-0.9, 0.9], tmp_path) == [0, 1023]


def test_reference_span_scales_codes(tmp_path):
    parameters = {"vrefp": 1.004, "vrefn": 0.196}
    codes = model.run(POINTS, tmp_path, parameters)
    assert codes == [ideal(vin, 0.808) for vin in POINTS]
    assert codes[7] == 1006


@pytest.mark.parametrize("offset, step", [(0.025, 1), (-0.025, -1)])
def test_amplifier_output_offset_moves_codes(tmp_path, offset, step):
    parameters = {"amp_in": [-0.9875, 1.0125], "amp_out": [-16.0 + offset, 16.0 + offset]}
    inner = POINTS[1:-1]
    codes = model.run(inner, tmp_path, parameters)
    assert codes == [ideal(vin) + step for vin in inner]


@pytest.mark.parametrize("msb, ideal_codes", [(32.0, True), (31.0, False)])
def test_missing_msb_unit_moves_codes(tmp_path, msb, ideal_codes):
    inputs = [-0.3507, -0.2011, 0.0503, 0.2011, 0.3507]
    codes = model.run(inputs, tmp_path, {"weight_b5": msb})
    errors = [abs(code - ideal(vin)) for code, vin in zip(codes, inputs)]
    # one unit of 64 is 16 LSB of level, spread over the transfer by the scaling
    if ideal_codes:
        assert max(errors) == 0
    else:
        assert max(errors) >= 4


def test_slow_settling_lowers_gain(tmp_path):
    parameters = {"amp_tau": 100.0, "amp_time": 400.0}
    codes = model.run([0.0245], tmp_path, parameters)
    # 100 ns of a 100 ns time constant, against 400 ns, keeps 64.4% of the residue
    kept = (1 - math.exp(-1.0)) / (1 - math.exp(-4.0))
    assert codes == [ideal(0.0125 + 0.012 * kept)]
    assert codes[0] == 524


def test_unknown_parameter_is_refused(tmp_path):
    with pytest.raises(model.ModelError):
        model.run([0.0], tmp_path, {"gain": 16.0})


def test_non_finite_input_is_refused(tmp_path):
    with pytest.raises(model.ModelError):
        model.run([float("nan")], tmp_path)


def test_unreadable_codes_fail(tmp_path):
    path = tmp_path / "bad.codes"
    path.write_text("0 511\n2 512\n")
    with pytest.raises(model.ModelError):
        model.read_codes(str(path), 2)


@pytest.mark.parametrize("share, step", [(0.0625, -2), (-0.0625, 2)])
def test_resample_left_low_moves_codes_below_mid_scale(tmp_path, share, step):
    # D1 = 0 sits 0.8 V below mid-scale, so 0.0625 V/V is 50 mV, two fine LSB
    inputs = [-0.7801, 0.0133, 0.7801]
    codes = model.run(inputs, tmp_path, {"resample_left_low": share})
    assert codes == [ideal(-0.7801) + step, ideal(0.0133), ideal(0.7801)]


@pytest.mark.parametrize("share, step", [(0.0625, 2), (-0.0625, -2)])
def test_resample_left_high_moves_codes_above_mid_scale(tmp_path, share, step):
    # D1 = 63 sits 0.775 V above mid-scale, 48 mV at 0.0625 V/V
    inputs = [-0.7801, 0.0133, 0.7801]
    codes = model.run(inputs, tmp_path, {"resample_left_high": share})
    assert codes == [ideal(-0.7801), ideal(0.0133), ideal(0.7801) + step]


def test_former_kick_parameter_is_refused(tmp_path):
    with pytest.raises(model.ModelError):
        model.run([0.0], tmp_path, {"amp_kick": 0.005})
