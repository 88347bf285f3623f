"""The trim slices alone: every code, at tt and ss_hot."""

import pytest

from adcgen import sizing, stagebench

PLANS = sizing.plan_chain()
SLICES = [(plan, corner) for plan in PLANS if plan.trimmed for corner in sizing.BENCH_CORNERS]


@pytest.fixture(scope="module", params=SLICES, ids=lambda case: f"{case[0].slice_cell}-{case[1]}")
def levels(request, tmp_path_factory):
    plan, corner = request.param
    return plan, stagebench.slice_levels(plan, tmp_path_factory.mktemp("slice"), corner)


def test_monotonic(levels):
    plan, values = levels
    assert stagebench.trim_figures(plan, values)["monotonic"]


def test_middle_code_within_half_a_step(levels):
    plan, values = levels
    assert abs(stagebench.trim_figures(plan, values)["middle_steps"]) < 0.5


def test_span(levels):
    plan, values = levels
    assert stagebench.trim_figures(plan, values)["span_pct"] >= 12.8


def test_step_against_hand_calculation(levels):
    # 17 reference fingers of Iref / 64, a quarter of them per finger of the p diode, spread over
    # the half range: 17 / (64 x 4 x 32) = 0.2075 % of Iref on stage 1, doubling per stage
    plan, values = levels
    hand = 17 / (64 * 4 * 2 ** (plan.trim_bits - 1))
    assert stagebench.trim_figures(plan, values)["step_pct"] / 100 == pytest.approx(hand, rel=0.1)
