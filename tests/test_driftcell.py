"""The drift run's arithmetic: carry error, trim choice and the per-sample summary."""

import math

import pytest

from adcgen import driftcell


def figures(a=0.0, c=0.0, offset=0.0, trim=(0.99, 1.0, 1.01)):
    return {"a_err_pct": a, "c_err_pct": c, "ca_err_pct": 100 * ((1 + c / 100) / (1 + a / 100) - 1),
            "offset_na": offset, "trim": list(trim)}


def test_carry_by_hand():
    # copy B 0.1 % low against A: 128 x (0.999 x 1.0 - 1) = -0.128 LSB at the middle code
    assert driftcell.carry_lsb(figures(c=-0.1), 1) == pytest.approx(-0.128, abs=1e-6)


def test_carry_sense_of_the_offset():
    # a positive comparator offset of 25.6 nA adds 0.1 % of Iref, 0.128 LSB
    assert driftcell.carry_lsb(figures(offset=25.6), 1) == pytest.approx(0.128, abs=1e-6)


def test_code_choice_in_both_orders():
    assert driftcell.choose_code(figures(trim=(0.995, 1.0004, 1.002))) == 1
    assert driftcell.choose_code(figures(trim=(1.002, 1.0004, 0.995))) == 1
    assert driftcell.choose_code(figures(trim=(0.998, 1.0003, 1.0001))) == 2
    assert driftcell.choose_code(figures(trim=(1.0001, 1.0003, 0.998))) == 0


def test_summary_keeps_a_sample_that_misses():
    results = {(1, 27): figures(), (1, -40): "the bit did not cross VDD/2", (1, 125): figures(c=0.2)}
    rows = driftcell.summarise(results)
    assert rows[0]["code"] == 1
    assert "-40 C" in rows[0]["miss"]
    assert rows[0]["carry_125"] == pytest.approx(128 * 0.002, abs=1e-6)


def test_summary_without_the_trim_run():
    rows = driftcell.summarise({(3, 27): "garbled", (3, 125): figures()})
    assert "27 C run not read" in rows[0]["miss"]
    assert "code" not in rows[0]


def test_garbled_figures_fail():
    with pytest.raises(KeyError):
        driftcell.carry_lsb({"a_err_pct": 0.0}, 0)


def test_two_rms_from_magnitudes():
    # magnitudes 1 and 1 of a spread about zero: RMS 1, so 2 sigma is 2
    assert driftcell.two_rms([{"x": 1.0}, {"x": 1.0}], "x") == pytest.approx(2.0)
    assert math.isnan(driftcell.two_rms([{"x": 1.0}], "x"))


def test_a_figure_just_inside_the_tolerance_holds_and_just_past_it_does_not():
    assert driftcell.held(0.20, 0.249)
    assert not driftcell.held(0.20, 0.251)
    assert driftcell.held(0.20, 0.151) and not driftcell.held(0.20, 0.149)
    assert not driftcell.held(0.20, float("nan"))
