"""Tests of the comparator's thresholds across the conversion, on inputs with known answers."""

import math
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import extract  # noqa: E402
from frames import MeasureError, log_values  # noqa: E402

CASES = os.path.join(HERE, "cases")
UNIT = 2.645
LSB_MV = 1.5625


def ideal_arrays(unit=UNIT):
    values = {f"{side}{bit}_ff": unit * 2 ** bit for side in "pn" for bit in extract.BITS}
    values.update({"pd_ff": unit, "nd_ff": unit})
    return values


def with_thresholds(values, at500, at300, at200, at100):
    return {**values, "threshold_500_mv": at500, "threshold_300_mv": at300,
            "threshold_200_mv": at200, "threshold_100_mv": at100}


# common modes of the decisions

def test_common_modes_of_an_ideal_array():
    levels = extract.decision_common_modes(ideal_arrays(), 0.0, 0.0)
    expected = [0.5, 0.3, 0.2, 0.15, 0.125, 0.1125, 0.10625, 0.103125, 0.1015625, 0.10078125]
    assert levels == pytest.approx(expected, abs=1e-12)


def test_parasitic_shrinks_the_steps():
    # a parasitic of 512 units halves every side's share
    levels = extract.decision_common_modes(ideal_arrays(), 512 * UNIT, 512 * UNIT)
    assert levels[:3] == pytest.approx([0.5, 0.4, 0.35], abs=1e-12)


def test_common_modes_average_the_sides():
    # a P side of half the capacitance with the same parasitic moves twice as far on its own
    values = ideal_arrays()
    for bit in extract.BITS:
        values[f"p{bit}_ff"] /= 2
    values["pd_ff"] /= 2
    levels = extract.decision_common_modes(values, 0.0, 0.0)
    assert levels[1] == pytest.approx(0.3, abs=1e-12)


# interpolation

@pytest.mark.parametrize("level, expected", [
    (0.6, 1.0), (0.5, 1.0), (0.4, 2.0), (0.3, 3.0), (0.25, 4.5), (0.2, 6.0), (0.15, 8.0), (0.1, 10.0), (0.05, 10.0),
])
def test_threshold_between_common_modes(level, expected):
    values = with_thresholds({}, 1.0, 3.0, 6.0, 10.0)
    assert extract.threshold_at(level, values) == pytest.approx(expected, abs=1e-12)


# spread

def test_spread_of_one_lsb_at_the_end():
    # only the 0.1 V threshold moves, by one LSB; the tenth decision sits at 0.1008 V
    values = with_thresholds(ideal_arrays(), 2.0, 2.0, 2.0, 2.0 + LSB_MV)
    assert extract.spread_lsb(values, 0.0, 0.0) == pytest.approx(1 - 0.0078125, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_spread_in_either_direction(sign):
    values = with_thresholds(ideal_arrays(), 1.0 * sign, 2.0 * sign, 3.0 * sign, 4.0 * sign)
    assert extract.spread_lsb(values, 0.0, 0.0) == pytest.approx((3.9921875 - 1.0) / LSB_MV, abs=1e-9)


@pytest.mark.parametrize("peak", [5.0, -5.0])
def test_spread_with_its_extreme_in_the_middle(peak):
    values = with_thresholds(ideal_arrays(), 0.0, peak, 0.0, 0.0)
    assert extract.spread_lsb(values, 0.0, 0.0) == pytest.approx(5.0 / LSB_MV, abs=1e-9)


def test_decision_thresholds_in_order():
    values = with_thresholds(ideal_arrays(), 0.0, -2.0, -4.0, -8.0)
    found = extract.decision_thresholds(values, 0.0, 0.0)
    assert len(found) == 10
    assert found[:4] == pytest.approx([0.0, -2.0, -4.0, -6.0], abs=1e-12)


def test_broken_thresholds_fail():
    values = with_thresholds(ideal_arrays(), 1.0, 1.0, 1.0, 1.0)
    del values["threshold_200_mv"]
    with pytest.raises(MeasureError):
        extract.spread_lsb(values, 0.0, 0.0)
    for wrong in [math.nan, 45.0, -40.0]:
        with pytest.raises(MeasureError):
            extract.spread_lsb(with_thresholds(ideal_arrays(), 1.0, wrong, 1.0, 1.0), 0.0, 0.0)


# the deck's log

def test_thresholds_from_a_log():
    values = log_values(os.path.join(CASES, "thresholds.log"), extract.THRESHOLDS)
    assert values["threshold_300_mv"] == pytest.approx(6.90624)
    assert values["threshold_100_mv"] == pytest.approx(10.0936)


@pytest.mark.parametrize("name", ["thresholds_missing.log", "thresholds_garbled.log"])
def test_broken_logs_fail(name):
    with pytest.raises(MeasureError):
        log_values(os.path.join(CASES, name), extract.THRESHOLDS)


# the model's parameters

def test_parameters_are_the_first_threshold_and_its_changes():
    values = with_thresholds(ideal_arrays(), 6.0, 7.0, 8.5, 10.0)
    values.update({"tau_ns": 1.0, "aperture_ns": 0.5, "plate_p_ff": 28, "plate_n_ff": 29, "noise_mv": 0.0})
    text = extract.parameter_list(values)
    for name in ["OFFSET_MV(6)", "SHIFT_300_MV(1)", "SHIFT_200_MV(2.5)", "SHIFT_100_MV(4)"]:
        assert f".{name}," in text


def model_codes(tmp_path, shift_mv):
    """Codes of a staircase of four steps an LSB across mid-scale, on an ideal model whose
    threshold moves by shift_mv after the first decision. The steps sit off the code edges."""
    values = with_thresholds(ideal_arrays(), 0.0, shift_mv, shift_mv, shift_mv)
    values.update({"tau_ns": 1.0, "aperture_ns": 0.5, "plate_p_ff": 0.0, "plate_n_ff": 0.0, "noise_mv": 0.0})
    lines = extract.run_model(str(tmp_path), "density_tb", extract.parameter_list(values),
                              ["lowest=-0.0124", "highest=0.0125", f"step={LSB_MV * 1e-3 / 4}"], "density")
    return [int(line) for line in lines if line.strip().lstrip("-").isdigit()]


def gaps(codes):
    found = set(codes)
    return [code for code in range(min(codes) + 1, max(codes)) if code not in found]


def test_model_with_one_threshold_misses_no_code(tmp_path):
    codes = model_codes(tmp_path, 0.0)
    assert gaps(codes) == []
    inner = [codes.count(code) for code in range(min(codes) + 1, max(codes))]
    assert min(inner) >= 3 and max(inner) <= 5


@pytest.mark.parametrize("sign", [1, -1])
def test_model_misses_codes_when_the_threshold_moves(tmp_path, sign):
    # Two LSB between the first decision's threshold and the others' leave two codes out
    # at mid-scale, and the code beside them three LSB wide
    codes = model_codes(tmp_path, sign * 2 * LSB_MV)
    missing = gaps(codes)
    assert len(missing) == 2
    assert missing[1] - missing[0] == 1
    assert max(codes.count(code) for code in set(codes)) in (12, 13)
