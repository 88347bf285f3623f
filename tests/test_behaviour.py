"""Tests of the behavioural model of the chain."""

import math

import numpy as np
import pytest

from adcgen import behaviour
from adcgen.behaviour import Chain, Stage, ideal_chain, perturbed

LSB = 100e-9
IREF = 25.6e-6
TOP = 30e-6


def bisect(chain, steps=35):
    """Transitions by bisection on "code at least c" over 0 to 30 uA, to under 1e-15 A."""
    codes = np.arange(1, 2 ** chain.bits)
    low = np.zeros(codes.size)
    high = np.full(codes.size, TOP)
    for _ in range(steps):
        middle = (low + high) / 2
        reached = behaviour.code(chain, middle) >= codes
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)
    assert TOP / 2 ** steps < 1e-15
    return high


def width(values, code):
    return values[code] - values[code - 1]


# Ideal chain

def test_ideal_transitions():
    values = behaviour.transitions(ideal_chain())
    codes = np.arange(1, 256)
    assert values.shape == (255,)
    assert np.abs(values - (codes - 0.5) * LSB).max() < 1e-12

    result = behaviour.linearity(values)
    assert result.lsb == pytest.approx(LSB, rel=1e-12)
    assert result.worst_dnl < 1e-9
    assert result.worst_inl < 1e-9
    assert result.missing == ()


def test_ideal_codes_of_the_singletons():
    chain = ideal_chain()
    singletons = {1e-6: 10, 3.5e-6: 35, 7e-6: 70, 10.5e-6: 105, 17.5e-6: 175, 21e-6: 210}
    for current, expected in singletons.items():
        assert behaviour.code(chain, current) == expected
    assert list(behaviour.code(chain, np.array(list(singletons)))) == list(singletons.values())
    assert behaviour.code(chain, 0.0) == 0
    assert behaviour.code(chain, TOP) == 255


def test_ideal_full_scale():
    assert behaviour.full_scale(ideal_chain()) == pytest.approx(np.ones(8))
    below, above = behaviour.carry_errors(ideal_chain())
    assert np.abs(below).max() == 0 and np.abs(above).max() == 0


# Exact transitions against a search

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_transitions_match_bisection(seed):
    rng = np.random.default_rng(seed)
    stages = [Stage(copy_a=2 * (1 + 0.02 * rng.standard_normal()),
                    copy_b=2 * (1 + 0.02 * rng.standard_normal()),
                    reference=1 + 0.02 * rng.standard_normal(),
                    offset=0.005 * rng.random())
              for _ in range(8)]
    chain = Chain(stages)
    values = behaviour.transitions(chain)
    assert 0 < values[0] and values[-1] < TOP
    assert np.abs(bisect(chain) - values).max() < 2e-15


def test_missing_code_matches_bisection():
    chain = perturbed(ideal_chain(), 1, copy_a=2.02)
    assert np.abs(bisect(chain) - behaviour.transitions(chain)).max() < 2e-15


# One stage perturbed

def test_copy_a_of_stage_4_one_percent_high():
    chain = perturbed(ideal_chain(), 4, copy_a=2.02)
    values = behaviour.transitions(chain)

    # The stage-4 carry lies where 8 r(1) reaches R / a, and below it stages 5 to 8 see at most
    # 2 / 2.02 of their full scale, 16 x (2 / 2.02 - 1) = -0.158 LSB
    carry = 16 * (2 / 2.02 - 1)
    assert values[15] == pytest.approx(IREF / (8 * 2.02) - 50e-9, abs=1e-15)
    assert width(values, 15) == pytest.approx(LSB * (1 + carry), abs=1e-15)
    assert width(values, 16) == pytest.approx(LSB * 2 / 2.02, abs=1e-15)

    # Stages 1 to 3 see the full scale F(4) = 2 / 2.02, so their carries grow by 32 x 1 % in the
    # LSB of stages 4 to 8, which is 2 / 2.02 of 100 nA
    assert width(values, 31) == pytest.approx(LSB * 1.32 * 2 / 2.02, abs=1e-15)

    below, above = behaviour.carry_errors(chain)
    assert below[3] == pytest.approx(carry, rel=1e-12)
    assert below[2] == pytest.approx(0.32, rel=1e-12)
    assert below[1] == pytest.approx(64 * (1 / (0.5 + 0.5 * 2 / 2.02) - 1), rel=1e-12)
    assert np.abs(above).max() == 0


def test_copy_a_of_stage_1_one_percent_high_misses_a_code():
    chain = perturbed(ideal_chain(), 1, copy_a=2.02)
    values = behaviour.transitions(chain)

    # 128 x (2 / 2.02 - 1) = -1.27 LSB takes all of code 127 and a quarter of code 126
    carry = 128 * (2 / 2.02 - 1)
    assert behaviour.carry_errors(chain)[0][0] == pytest.approx(carry, rel=1e-12)
    assert values[127] == pytest.approx(IREF / 2.02 - 50e-9, abs=1e-15)
    assert width(values, 127) == 0
    assert width(values, 126) == pytest.approx(LSB * (2 + carry), abs=1e-15)

    result = behaviour.linearity(values)
    assert result.missing == (127,)
    assert result.dnl[126] == pytest.approx(-1)
    assert result.worst_dnl == pytest.approx(1)
    assert result.worst_dnl_code == 127


def test_reference_of_stage_3_one_percent_high_widens_the_code_below_its_carry():
    chain = perturbed(ideal_chain(), 3, reference=1.01)
    values = behaviour.transitions(chain)

    # Below the stage-3 carry stages 4 to 8 run 1 % over their full scale, 32 x 1 % = 0.32 LSB,
    # and stage 2 loses as much at its own carry because F(3) = 1.005
    assert width(values, 31) == pytest.approx(LSB * 1.32, abs=1e-15)
    assert width(values, 63) == pytest.approx(LSB * 0.68, abs=1e-15)

    below, _ = behaviour.carry_errors(chain)
    assert below[2] == pytest.approx(0.32, rel=1e-12)
    assert below[1] == pytest.approx(64 * (1 / 1.005 - 1), rel=1e-12)

    result = behaviour.linearity(values)
    assert result.dnl[30] > 0.3
    assert result.dnl[62] < -0.3


def test_comparator_offset_of_stage_2():
    # 400 nA of offset at the stage-2 comparison node is o = 1/64, so the stages behind start
    # 64 x 1/64 = 1 LSB into their range above the carry, and R + o runs them 1 LSB over below it
    chain = perturbed(ideal_chain(), 2, offset=1 / 64)
    below, above = behaviour.carry_errors(chain)
    assert above[1] == pytest.approx(1.0)
    assert below[1] == pytest.approx(1.0)
    values = behaviour.transitions(chain)
    assert width(values, 63) == pytest.approx(2 * LSB, abs=1e-15)
    assert width(values, 64) == 0
    assert behaviour.linearity(values).missing == (64, 192)


# Missing code limit

@pytest.mark.parametrize("error, missing", [(0.89, False), (0.91, True)])
def test_missing_code_just_past_the_limit(error, missing):
    # R(8) = 1 + e leaves the odd codes (1 - e) of the mean width
    result = behaviour.linearity(behaviour.transitions(perturbed(ideal_chain(), 8, reference=1 + error)))
    assert result.dnl[0] == pytest.approx(-error, abs=1e-9)
    assert result.missing == (tuple(range(1, 255, 2)) if missing else ())


# Worst picks

def two_copy_b_errors(stage_2_lsb, stage_3_lsb):
    """Carry errors of the given size at the stage-2 and stage-3 carries, through copy B.

    Copy B alone leaves F(k) alone, so it moves only the carries of its own stage. The codes
    below the carry also scale by 1 / (1 + error), which is under 1.3 % here.
    """
    chain = perturbed(ideal_chain(), 2, copy_b=2 * (1 + stage_2_lsb / 64))
    return perturbed(chain, 3, copy_b=2 * (1 + stage_3_lsb / 32))


def test_worst_dnl_larger_error_first():
    result = behaviour.linearity(behaviour.transitions(two_copy_b_errors(-0.4, 0.3)))
    assert result.worst_dnl == pytest.approx(0.4, abs=0.02)
    assert result.worst_dnl_code % 128 == 63


def test_worst_dnl_larger_error_second():
    result = behaviour.linearity(behaviour.transitions(two_copy_b_errors(0.3, -0.4)))
    assert result.worst_dnl == pytest.approx(0.4, abs=0.02)
    assert result.worst_dnl_code % 64 == 31


@pytest.mark.parametrize("moves, code", [({3: 0.3, 5: -0.4}, 5), ({3: -0.4, 5: 0.3}, 3)])
def test_worst_inl_in_both_orders(moves, code):
    values = np.arange(1.0, 8.0)
    for moved, shift in moves.items():
        values[moved - 1] += shift
    result = behaviour.linearity(values)
    assert result.worst_inl == pytest.approx(0.4)
    assert result.worst_inl_code == code


def test_batch_agrees_with_single_chains():
    chains = [two_copy_b_errors(-0.4, 0.3), two_copy_b_errors(0.3, -0.4), ideal_chain()]
    arrays = [np.vstack([behaviour.ratio_arrays(chain)[index] for chain in chains]) for index in range(4)]
    values = behaviour.batch_transitions(*arrays)
    for row, chain in zip(values, chains):
        assert np.array_equal(row, behaviour.transitions(chain))
    assert behaviour.worst_dnl(values) == pytest.approx(
        [behaviour.linearity(row).worst_dnl for row in values])


# Garbled input

@pytest.mark.parametrize("ratios, message", [
    ({"copy_a": -2.0}, "positive"),
    ({"copy_b": 0.0}, "positive"),
    ({"reference": -1.0}, "reference must be positive"),
    ({"reference": math.nan}, "not a finite number"),
    ({"offset": math.inf}, "not a finite number"),
    ({"copy_a": "2"}, "not a finite number"),
])
def test_garbled_stage_fails(ratios, message):
    with pytest.raises(ValueError, match=message):
        perturbed(ideal_chain(), 2, **ratios)


def test_chain_without_stages_fails():
    with pytest.raises(ValueError, match="no stages"):
        Chain(())


def test_garbled_chain_currents_fail():
    with pytest.raises(ValueError, match="Iref"):
        Chain(ideal_chain().stages, iref=0.0)
    with pytest.raises(ValueError, match="input offset"):
        Chain(ideal_chain().stages, input_offset=math.nan)


def test_nan_input_current_fails():
    with pytest.raises(ValueError, match="input current"):
        behaviour.code(ideal_chain(), np.array([1e-6, math.nan]))


def test_negative_gain_in_a_batch_fails():
    copy_a, copy_b, reference, offset = behaviour.ratio_arrays(ideal_chain())
    copy_b[0, 5] = -2.0
    with pytest.raises(ValueError, match="monotonic"):
        behaviour.batch_transitions(copy_a, copy_b, reference, offset)


@pytest.mark.parametrize("values, message", [
    ([1.0, 2.0, math.nan], "finite"),
    ([1.0, 3.0, 2.0], "monotonic"),
    ([1.0, 2.0, 3.0, 4.0], "2\\^N - 1"),
    ([1.0], "2\\^N - 1"),
    ([], "2\\^N - 1"),
    ([2.0, 2.0, 2.0], "coincide"),
])
def test_garbled_transitions_fail(values, message):
    with pytest.raises(ValueError, match=message):
        behaviour.linearity(values)


def test_stage_of_the_wrong_type_fails():
    with pytest.raises(ValueError, match="not a Stage"):
        Chain([Stage(), {"copy_a": 2.0}])


# the x1 stage

def test_design_chain_converts_as_the_paper_chain():
    design = behaviour.design_chain()
    assert np.allclose(behaviour.transitions(design), behaviour.transitions(ideal_chain()))
    assert behaviour.full_scale(design) == pytest.approx([1, 1] + [0.5] * 6)


def test_copy_b_of_the_x1_stage_one_percent_high():
    # below the 63/64 carry the stages behind see c(2) R(2) / a(2) = 1.01 of their full scale:
    # 64 codes x 1 % wider, and the same error as an x2 stage 2
    chain = perturbed(behaviour.design_chain(), 2, copy_b=1.01)
    below, above = behaviour.carry_errors(chain)
    assert below[1] == pytest.approx(0.64)
    assert above[1] == 0.0
    paper = behaviour.carry_errors(perturbed(ideal_chain(), 2, copy_b=2.02))[0][1]
    assert below[1] == pytest.approx(paper)
    assert np.allclose(bisect(chain), behaviour.transitions(chain), atol=1e-15)
