"""Tests of the model benches' own figures, on inputs with known answers."""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import extract  # noqa: E402
import inl  # noqa: E402
import model  # noqa: E402
import sweeps  # noqa: E402
from frames import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")
UNIT = 2.645


def ideal_arrays(unit=UNIT):
    values = {f"{side}{bit}_ff": unit * 2 ** bit for side in "pn" for bit in extract.BITS}
    values.update({"pd_ff": unit, "nd_ff": unit})
    return values


# capacitor weights

def test_ideal_arrays_have_no_ratio_error():
    assert extract.ratio_error_lsb(ideal_arrays()) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("side", ["p", "n"])
def test_one_unit_short_on_bit_7(side):
    # 511 units in all, so the average unit shrinks by 1/512 and bit 7 sits 0.75 units short
    values = ideal_arrays()
    values[f"{side}7_ff"] = 127 * UNIT
    assert extract.ratio_error_lsb(values) == pytest.approx(128 - 127 * 512 / 511, rel=1e-9)
    assert extract.ratio_error_lsb(values) > 0.5


def test_worst_side_is_kept_in_either_order():
    first = ideal_arrays()
    first["p3_ff"], first["n5_ff"] = 8.5 * UNIT, 30 * UNIT
    second = ideal_arrays()
    second["n3_ff"], second["p5_ff"] = 8.5 * UNIT, 30 * UNIT
    assert extract.ratio_error_lsb(first) == pytest.approx(extract.ratio_error_lsb(second))
    assert extract.ratio_error_lsb(first) > 1.5


def test_msb_excess():
    assert inl.msb_excess_lsb(ideal_arrays()) == pytest.approx(0, abs=1e-12)
    values = ideal_arrays()
    values["p8_ff"] = 257 * UNIT
    assert inl.msb_excess_lsb(values, "p") == pytest.approx(2 * 512 / 513 - 1, rel=1e-9)
    assert inl.msb_excess_lsb(values, "n") == pytest.approx(0, abs=1e-12)


# parameter checks and logs

def test_check_rejects_a_broken_run():
    values = {**ideal_arrays(), "tau_ns": 1.0, "aperture_ns": 0.5, "plate_p_ff": 28, "plate_n_ff": 28,
              "threshold_500_mv": 6.0, "threshold_300_mv": 7.0, "threshold_200_mv": 8.0, "threshold_100_mv": 9.0}
    extract.check(values)
    for name, wrong in [("tau_ns", 0.0), ("aperture_ns", 50.0), ("plate_n_ff", -3.0), ("p4_ff", 0.0),
                        ("threshold_200_mv", 41.0)]:
        with pytest.raises(MeasureError):
            extract.check({**values, name: wrong})


def test_error_lines_void_a_log(tmp_path):
    clean = tmp_path / "clean.log"
    clean.write_text("tau_ns = 1.02\n")
    extract.failed(str(clean))
    for text in ["Error: RHS invalid\n", " meas tran kept find held at=3e-7 failed!\n"]:
        broken = tmp_path / "broken.log"
        broken.write_text("tau_ns = 1.02\n" + text)
        with pytest.raises(MeasureError):
            extract.failed(str(broken))


def test_parameter_list_names_every_capacitor():
    values = {**ideal_arrays(), "tau_ns": 1.0, "aperture_ns": 0.5, "plate_p_ff": 28, "plate_n_ff": 29,
              "threshold_500_mv": -0.2, "threshold_300_mv": -0.2, "threshold_200_mv": -0.2,
              "threshold_100_mv": -0.2, "noise_mv": 0.34}
    text = extract.parameter_list(values, seed=7)
    assert text.startswith("`define MODEL_PARAMETERS ")
    for name in ["TAU_NS(1)", "PARASITIC_N_FF(29)", "OFFSET_MV(-0.2)", "SHIFT_100_MV(0)", "P8_FF(677.12)",
                 "ND_FF(2.645)", "SEED(7)"]:
        assert f".{name}" in text


# model output

def test_model_conversions():
    found, flag = extract.conversions(["cal 3", "  i 111", "  q -233", "flag 1", "done"])
    assert found == [("cal", 3), ("i", 111), ("q", -233)]
    assert flag == 1


def test_model_conversions_missing():
    with pytest.raises(MeasureError):
        extract.conversions(["flag 0"])


# agreement

def test_agreement_sign_and_scale():
    # 256 LSB is 0.4 V, so 2.56 LSB of amplitude is 1 % of it
    assert model.agreement_pct((256 + 2.56, 0), (256, 0)) == pytest.approx(1.0)
    assert model.agreement_pct((0, 256), (256 + 2.56, 0)) == pytest.approx(-1.0)


def test_pair_deck_takes_the_extracted_core(tmp_path):
    deck = model.pair_deck("/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in deck and ".include /run/cells.spice" in deck
    assert "core.spice" not in deck and "channel.spice" not in deck
    assert "$ROOT" not in deck and ".subckt channel" in deck


# code density

def staircase(widths, hits=16):
    """Codes of a staircase of hits steps an LSB over codes of the given widths, in LSB."""
    codes, edge = [], 0.0
    level = 0.5 / hits
    edges = []
    for width in widths:
        edge += width
        edges.append(edge)
    while level < edges[-1]:
        codes.append(next(index for index, top in enumerate(edges) if level < top))
        level += 1 / hits
    return codes


def test_ideal_density():
    dnl, worst, missing = inl.linearity(staircase([3] + [1] * 30 + [3]))
    assert dnl == pytest.approx(0, abs=1e-9)
    assert worst == pytest.approx(0, abs=1e-9)
    assert missing == 0


@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_and_missing_code(wide_first):
    inner = [1] * 30
    inner[10], inner[11] = (2, 0) if wide_first else (0, 2)
    codes = staircase([3] + inner + [3])
    dnl, worst, missing = inl.linearity(codes)
    assert missing == 1
    assert abs(dnl) == pytest.approx(1)
    # the edge between the pair moves by one LSB, and the line through the end points is unchanged
    assert abs(worst) == pytest.approx(1)
    assert (worst > 0) == wide_first


def test_half_lsb_step_in_inl():
    inner = [1] * 40
    inner[20] = 1.5
    inner[30] = 0.5
    dnl, worst, missing = inl.linearity(staircase([3] + inner + [3]))
    assert dnl == pytest.approx(0.5, abs=0.07)
    assert worst == pytest.approx(0.5, abs=0.07)
    assert missing == 0


def test_density_input_errors():
    with pytest.raises(MeasureError):
        inl.read_codes(["cal 0", "12", "1x3"])
    with pytest.raises(MeasureError):
        inl.read_codes(["cal 0"])
    with pytest.raises(MeasureError):
        inl.linearity([5, 5, 6, 6])
    with pytest.raises(MeasureError):
        inl.linearity(list(range(100)))


# sweeps of the model


def test_saturation_points():
    codes = [-512, -512, -511, -300, 0, 300, 511, 511, 511]
    bottom, top, low, high = sweeps.saturation(codes, -0.8, 0.2)
    assert (low, high) == (-512, 511)
    assert bottom == pytest.approx(-0.6)
    assert top == pytest.approx(0.4)


def test_saturation_needs_both_ends():
    with pytest.raises(MeasureError):
        sweeps.saturation([-3, -2, -1, 0, 1, 2, 2], -0.1, 0.01)
    with pytest.raises(MeasureError):
        sweeps.saturation([-3, -3, -2, -1, 0, 1, 2], -0.1, 0.01)


def test_blind_band_edges():
    thetas = [0, 1, 2, 3, 4, 5, 6, 7]
    assert sweeps.blind_band(thetas, [1, 1, 0, 0, 0, 1, 1, 1]) == [(2, 4)]
    assert sweeps.blind_band(thetas, [0, 1, 1, 1, 1, 1, 0, 0]) == [(0, 0), (6, 7)]
    assert sweeps.blind_band(thetas, [1] * 8) == []


def test_offset_override():
    text = "`define MODEL_PARAMETERS .TAU_NS(1), .OFFSET_MV(-0.19), .SEED(1)\n"
    assert ".OFFSET_MV(29.6875)" in sweeps.with_offset(text, 29.6875)
    with pytest.raises(MeasureError):
        sweeps.with_offset("`define MODEL_PARAMETERS .TAU_NS(1)\n", 1.0)
