"""Bad requests to the sizing tool, and a hand check of its matching figures."""

import math

import pytest

from adcgen import sizing


def test_negative_full_scale():
    with pytest.raises(sizing.SizingError, match="full scale"):
        sizing.plan_chain(full_scale=-25.6e-6)


@pytest.mark.parametrize("stages", [3, 9])
def test_stage_count(stages):
    with pytest.raises(sizing.SizingError, match=f"stages = {stages}"):
        sizing.plan_chain(stages=stages)


def test_missing_corner(tmp_path):
    with pytest.raises(sizing.SizingError, match="corner tt"):
        sizing.plan_chain(tables=tmp_path)


def test_budget_that_cannot_be_met():
    targets = dict(sizing.TARGETS)
    targets[1] = dict(targets[1], ca=0.01)
    with pytest.raises(sizing.SizingError, match="stage 1: no nmos unit"):
        sizing.plan_chain(targets=targets)


def test_unit_sigma_by_hand():
    # 4 x 7 mV um and 0.5 % um over sqrt(100 um2)
    vt, beta = sizing.unit_sigma("nmos", 4.0, 10.0, 10.0)
    assert vt == pytest.approx(0.028 / 10)
    assert beta == pytest.approx(0.005 / 10)
    assert sizing.total((vt, beta)) == pytest.approx(math.hypot(0.0028, 0.0005))


def test_stage_one_meets_its_matching_targets():
    plan = sizing.plan_chain()[0]
    sigmas = sizing.mirror_sigmas("nmos", sizing.GM_ID_MATCHED, plan.unit)
    assert sizing.total(sigmas["ca"]) <= 0.003
    assert sigmas["a"][0] <= 0.007
