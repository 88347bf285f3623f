"""Tests of the 1/64 mismatch study."""

import math

import numpy as np
import pytest

from adcgen import mismatch

STAGES = range(1, 9)


def leading(stage):
    return 0.5 / 2 ** (8 - stage)


# Hand calculations, with x = 2^(8-k) e the carry error of R(k) = 1 + e in LSB.
#
# Carry formula: stage k moves by x, and every earlier stage j by -x / (1 + e 2^(j-k)), worst
# for stage k - 1 and a negative e. Stage 8 has no carry of its own, and stage 7 sees
# 2 (1 / (1 + e) - 1).
#
# Behavioural model: the code below the stage-k carry is 1 + x wide, the one below the stage
# k - 1 carry 1 - x, and the last transition moves by x, so the mean width is 1 + x / 254. The
# code below the stage-1 carry gives x = 127 / 253.5, the codes below the stage k - 1 carry
# x = 127 / 255.5, and R(8) makes the odd codes 1 - e wide.

def reference_formula(stage):
    if stage == 1:
        return 0.5 / 128
    if stage == 8:
        return 0.2
    return 0.5 / (2 ** (8 - stage) + 0.25)


def reference_model(stage):
    if stage == 1:
        return 127 / 253.5 / 128
    if stage == 8:
        return 0.5
    return 127 / 255.5 / 2 ** (8 - stage)


@pytest.mark.parametrize("stage", STAGES)
def test_reference_error_against_hand_calculation(stage):
    assert mismatch.allowed_error(stage, "reference", "formula") == pytest.approx(reference_formula(stage), rel=1e-9)
    assert mismatch.allowed_error(stage, "reference", "model") == pytest.approx(reference_model(stage), rel=1e-9)


@pytest.mark.parametrize("stage", STAGES)
def test_reference_error_near_half_an_lsb_over_the_carry_weight(stage):
    assert mismatch.allowed_error(stage, "reference", "model") == pytest.approx(leading(stage), rel=0.006)
    if stage <= 4:
        assert mismatch.allowed_error(stage, "reference", "formula") == pytest.approx(leading(stage), rel=0.016)


def test_reference_error_sign():
    # A positive error on R(2) first breaks its own carries at 64 e = 0.5, a negative one first
    # breaks the stage-1 carries, which see 64 |e| / (1 - |e| / 2)
    assert mismatch.largest_error(2, "reference", "formula", 1) == pytest.approx(0.5 / 64, rel=1e-9)
    assert mismatch.largest_error(2, "reference", "formula", -1) == pytest.approx(0.5 / 64.25, rel=1e-9)

    # In the model a positive error also moves the last transition up by x, so x = 127 / 254.5
    assert mismatch.largest_error(2, "reference", "model", 1) == pytest.approx(127 / 254.5 / 64, rel=1e-9)
    assert mismatch.largest_error(2, "reference", "model", -1) == pytest.approx(127 / 255.5 / 64, rel=1e-9)


def test_gain_error_against_hand_calculation():
    # The x2 ratio of stage 1 only scales the full scale
    assert mismatch.allowed_error(1, "gain", "formula") == math.inf
    assert mismatch.allowed_error(1, "gain", "model") == math.inf

    # On stage k it scales F(k) by 1 / (1 + e), which the earlier carries see with weight 2^(9-k)
    for stage in range(2, 9):
        hand = 0.5 / (2 ** (9 - stage) + 0.5 - 2 ** (1 - stage))
        assert mismatch.allowed_error(stage, "gain", "formula") == pytest.approx(hand, rel=1e-9)

    # Stage 2 in the model: code 127 is 1 + 128 e wide against a mean of 1 + 256 e / 508
    assert mismatch.allowed_error(2, "gain", "model") == pytest.approx(0.5 / (128 - 128 / 508), rel=1e-9)


# Yield

def stage_1_copy_a():
    varied = np.zeros((len(mismatch.RATIOS), 8), dtype=bool)
    varied[mismatch.RATIOS.index("copy_a"), 0] = True
    return varied


@pytest.mark.parametrize("sigmas", [1, 2])
def test_yield_of_stage_1_copy_a_against_the_normal_distribution(sigmas):
    # The stage-1 carry error is about 128 e, so the yield is P(|128 e| <= 0.5)
    sigma = 0.5 / 128 / sigmas
    expected = math.erf(0.5 / (128 * sigma * math.sqrt(2)))
    count = mismatch.COUNT
    tolerance = 4 * math.sqrt(expected * (1 - expected) / count)
    result = mismatch.dnl_yield(sigma, mismatch.draws(count), stage_1_copy_a())
    assert result == pytest.approx(expected, abs=tolerance)


def test_sigma_for_yield_of_stage_1_copy_a():
    # With a(1) = 2 (1 + e), code 127 is (1 - 127 e) / (1 + e) wide against a mean width of
    # (255 / (1 + e) - 1) / 254, so |DNL| = 32257 |e| / (254 - e) and a chain passes while
    # |e| <= 127 / 32256.5. At 95 % yield the 1900th smallest |draw| sits on that bound.
    normals = mismatch.draws()
    bound = np.sort(np.abs(normals[:, 0, 0]))[round(mismatch.YIELD_TARGET * mismatch.COUNT) - 1]
    sigma = mismatch.sigma_for_yield(normals, varied=stage_1_copy_a())
    assert sigma == pytest.approx(127 / 32256.5 / bound, rel=1e-4)


def test_yield_falls_with_sigma():
    normals = mismatch.draws(400)
    values = [mismatch.dnl_yield(sigma, normals) for sigma in (0.0005, 0.001, 0.002, 0.004)]
    assert values == sorted(values, reverse=True)
    assert values[0] > values[-1]


@pytest.mark.parametrize("sigma, passes", [(0.49, True), (0.51, False)])
def test_dnl_limit_just_past(sigma, passes):
    # One draw of 1 on R(8) gives R(8) = 1 + sigma, and the odd codes a DNL of -sigma
    normals = np.zeros((1, len(mismatch.RATIOS), 8))
    normals[0, mismatch.RATIOS.index("reference"), 7] = 1.0
    assert bool(mismatch.passing(sigma, normals)[0]) is passes


def test_study_figures_and_section():
    result = mismatch.study()
    assert [row["stage"] for row in result["rows"]] == list(STAGES)
    assert 0 <= result["yield_paper"] < result["yield_three_sigma"] < mismatch.YIELD_TARGET
    assert 0 < result["sigma_target"] < mismatch.PAPER_RATIO / 3

    for line in mismatch.figures(result):
        name, value = line.split(" = ")
        assert name.isidentifier()
        float(value)

    text = mismatch.report_section(result)
    lines = text.splitlines()
    assert lines[0] == "The 1/64 mismatch claim"
    assert lines[1] == "-" * len(lines[0])
    assert "make mismatch" in text
    assert text.count("   * - ") == 9


# Garbled input

@pytest.mark.parametrize("sigma", [0.0, -0.01, math.nan, math.inf])
def test_bad_sigma_fails(sigma):
    with pytest.raises(ValueError, match="sigma"):
        mismatch.dnl_yield(sigma, mismatch.draws(10))


@pytest.mark.parametrize("count", [0, -5, 2.5])
def test_bad_sample_count_fails(count):
    with pytest.raises(ValueError, match="sample count"):
        mismatch.draws(count)


def test_empty_draws_fail():
    with pytest.raises(ValueError, match="draws"):
        mismatch.passing(0.01, np.zeros((0, len(mismatch.RATIOS), 8)))


def test_wrong_mask_fails():
    with pytest.raises(ValueError, match="mask"):
        mismatch.passing(0.01, mismatch.draws(10), np.ones((3, 7), dtype=bool))


def test_search_that_cannot_reach_the_target_fails():
    # With only R(8) varied, even 1/64 keeps every chain inside the limit
    varied = np.zeros((len(mismatch.RATIOS), 8), dtype=bool)
    varied[mismatch.RATIOS.index("reference"), 7] = True
    with pytest.raises(ValueError, match="already reaches"):
        mismatch.sigma_for_yield(mismatch.draws(100), varied=varied)


@pytest.mark.parametrize("stage, kind, message", [(0, "reference", "outside"), (9, "gain", "outside"),
                                                  (2, "copy_c", "unknown error kind")])
def test_bad_stage_or_kind_fails(stage, kind, message):
    with pytest.raises(ValueError, match=message):
        mismatch.stage_error(stage, kind, 0.01)


def test_bad_method_or_sign_fails():
    with pytest.raises(ValueError, match="unknown method"):
        mismatch.worst_error(mismatch.stage_error(1, "reference", 0.01), "guess")
    with pytest.raises(ValueError, match="sign"):
        mismatch.largest_error(1, "reference", "model", 0)


@pytest.mark.parametrize("kind", mismatch.KINDS)
@pytest.mark.parametrize("method", mismatch.METHODS)
def test_no_error_beyond_the_limit_passes(kind, method):
    # The bisection assumes the worst error grows with the ratio error, so no error past the
    # limit may pass
    grid = np.linspace(0, mismatch.ERROR_BRACKET, 181)
    for stage in STAGES:
        for sign in (1, -1):
            limit = mismatch.largest_error(stage, kind, method, sign)
            worst = [mismatch.worst_error(mismatch.stage_error(stage, kind, sign * error), method)
                     for error in grid]
            passing = grid[np.array(worst) <= mismatch.DNL_LIMIT]
            assert passing.max() <= limit, (stage, sign)
