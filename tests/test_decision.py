"""The decision bench's own checks on made-up waveforms."""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from adcgen import decision as dc
from adcgen import sizing

# the module's tests share its fixtures, so they run on one worker
pytestmark = pytest.mark.xdist_group("decision_stage1")

VDD = 3.0
IREF = sizing.IREF


def plan(index=1, carry_scale=None):
    carry_scale = 2 ** (index - 1) if carry_scale is None else carry_scale
    return SimpleNamespace(index=index, iref=IREF, trim_bits=0, trimmed=False, replica_fingers=2,
                           carry_scale=carry_scale, gain=2)


# Levels and steps

def test_walk_reaches_each_small_level_from_its_opposite_and_from_a_far_end():
    walk = dc.levels(plan())
    steps = dc.steps(walk)
    names = [step.name for step in steps]
    assert len(names) == 8 and len(set(names)) == 8
    for current in (100, 50):
        for sense in ("rising", "falling"):
            assert f"{current} nA {sense}, after small" in names
            assert f"{current} nA {sense}, after large" in names


def test_later_stages_decide_their_own_carry_current():
    names = [step.name for step in dc.steps(dc.levels(plan(3)), IREF)]
    assert "400 nA rising, after small" in names and "200 nA falling, after large" in names


def test_the_x1_stage_and_the_stage_behind_it_decide_100_and_200_nA():
    _, scales = sizing.chain_scales(8)
    assert scales[:4] == [1.0, 1.0, 2.0, 4.0]
    names = [step.name for step in dc.steps(dc.levels(plan(2, scales[1])), IREF)]
    assert "100 nA rising, after small" in names and "50 nA falling, after large" in names
    names = [step.name for step in dc.steps(dc.levels(plan(3, scales[2])), IREF)]
    assert "200 nA rising, after small" in names


def test_a_step_to_the_far_end_or_within_one_side_decides_nothing():
    assert not dc.Step(IREF, -100e-9).decides
    assert not dc.Step(100e-9, 50e-9).decides
    assert dc.Step(-100e-9, 100e-9).decides


def test_a_step_just_under_the_large_share_counts_as_small():
    just_under = dc.Step(100e-9, -0.499 * IREF)
    just_over = dc.Step(100e-9, -0.5 * IREF)
    assert just_under.name.endswith("after small")
    assert just_over.name.endswith("after large")


def test_input_for_puts_the_net_current_about_the_threshold():
    assert dc.input_for(100e-9, 12.8e-6, IREF) == pytest.approx(12.85e-6)
    assert dc.input_for(-50e-9, 12.8e-6, IREF) == pytest.approx(12.775e-6)
    assert dc.input_for(IREF, 12.8e-6, IREF) == IREF
    assert dc.input_for(-IREF, 12.8e-6, IREF) == 0.0


# Threshold

def ramps(threshold, lag):
    """A bit on two ramps of 100 nA either side of the threshold, lagging the input by lag (A)."""
    time = np.linspace(0, 20e-6, 20001)
    timing = SimpleNamespace(ramps=[(0.0, 10e-6, 12.7e-6, 12.9e-6), (10e-6, 20e-6, 12.9e-6, 12.7e-6)])
    up = 12.7e-6 + 0.2e-6 * time / 10e-6
    down = 12.9e-6 - 0.2e-6 * (time - 10e-6) / 10e-6
    bit = np.where(time <= 10e-6, up > threshold + lag, down > threshold - lag) * VDD
    return time, bit, timing


def test_threshold_takes_out_the_lag_of_either_sign():
    for lag in (5e-9, -5e-9):
        time, bit, timing = ramps(12.81e-6, lag)
        assert dc.threshold_of(time, bit, timing, VDD) == pytest.approx(12.81e-6, abs=0.1e-9)


def test_a_ramp_without_a_crossing_fails():
    time, bit, timing = ramps(13.5e-6, 0.0)
    with pytest.raises(dc.DecisionError, match="did not cross"):
        dc.threshold_of(time, bit, timing, VDD)


# Decisions

def holds(steps_and_bits):
    """A waveform from (net before, net after, list of (time after the step, bit level)) per hold."""
    time, bit, changes = [], [], []
    start = 0.0
    for before, net, points in steps_and_bits:
        changes.append((start, before, net))
        samples = np.linspace(start, start + dc.HOLD, 1001)
        level = np.full(samples.shape, points[0][1])
        for at, value in points:
            level[samples >= start + at] = value
        time.append(samples)
        bit.append(level)
        start += dc.HOLD + 1e-9
    timing = SimpleNamespace(changes=changes, plan=plan())
    return np.concatenate(time), np.concatenate(bit), timing


def test_decision_is_the_last_crossing_and_counts_every_crossing():
    time, bit, timing = holds([(-100e-9, 100e-9, [(0, 0.0), (30e-9, VDD), (40e-9, 0.0), (60e-9, VDD)])])
    seconds, crossings = dc.decisions(time, bit, timing, VDD)["100 nA rising, after small"]
    assert seconds == pytest.approx(60e-9, abs=1.1e-9)
    assert crossings == 3


def test_decisions_of_both_senses_are_told_apart():
    time, bit, timing = holds([(-100e-9, 100e-9, [(0, 0.0), (20e-9, VDD)]),
                               (100e-9, -100e-9, [(0, VDD), (45e-9, 0.0)])])
    figures = dc.decisions(time, bit, timing, VDD)
    assert figures["100 nA rising, after small"][0] == pytest.approx(20e-9, abs=1.1e-9)
    assert figures["100 nA falling, after small"][0] == pytest.approx(45e-9, abs=1.1e-9)


def test_a_bit_that_ends_on_the_wrong_side_is_undecided():
    time, bit, timing = holds([(-100e-9, 100e-9, [(0, 0.0), (20e-9, VDD), (500e-9, 0.0)])])
    assert dc.decisions(time, bit, timing, VDD)["100 nA rising, after small"] == (None, 2)


def test_a_bit_that_never_moves_is_undecided():
    time, bit, timing = holds([(-100e-9, 100e-9, [(0, 0.0)])])
    assert dc.decisions(time, bit, timing, VDD)["100 nA rising, after small"] == (None, 0)


def test_a_hold_without_samples_fails():
    time, bit, timing = holds([(-100e-9, 100e-9, [(0, 0.0), (20e-9, VDD)])])
    timing.changes = [(5e-6, -100e-9, 100e-9)]
    with pytest.raises(dc.DecisionError, match="fewer than ten samples"):
        dc.decisions(time, bit, timing, VDD)


def test_a_schedule_without_a_deciding_step_fails():
    time, bit, timing = holds([(-IREF, -100e-9, [(0, 0.0)])])
    with pytest.raises(dc.DecisionError, match="no step that changes the bit"):
        dc.decisions(time, bit, timing, VDD)


def test_residue_error_is_read_at_the_end_of_a_rising_hold():
    time, _, timing = holds([(-100e-9, 100e-9, [(0, 0.0)]), (100e-9, -100e-9, [(0, 0.0)])])
    replica = 800e-9
    residue = np.full(time.shape, replica + 100e-9 + 7e-9)
    errors = dc.residues(time, residue, timing, replica)
    assert list(errors) == ["100 nA rising, after small"]
    assert errors["100 nA rising, after small"] == pytest.approx(7e-9)


# Waveform files

def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(dc.DecisionError, match="missing"):
        dc.read(tmp_path / "bench.txt")


def test_a_garbled_waveform_fails(tmp_path):
    path = tmp_path / "bench.txt"
    path.write_text("0 1 0 2 0\n" * 20)
    with pytest.raises(dc.DecisionError, match="columns"):
        dc.read(path)


# Stage 1 on the bench

CASES = Path(__file__).parent / "cases"
LINES = {"100 nA rising, after small": 40e-9, "100 nA falling, after small": 40e-9,
         "50 nA rising, after small": 70e-9, "50 nA falling, after small": 70e-9}


def known_misses():
    lines = (CASES / "decision_misses.txt").read_text().splitlines()
    return {line.strip() for line in lines if line.strip() and not line.startswith("#")}


@pytest.fixture(scope="module")
def stage_one(tmp_path_factory):
    tables = sizing.Tables()
    plans = sizing.plan_chain(tables=tables)
    figures = dc.run(plans, tmp_path_factory.mktemp("decision"), ("ss_hot",), ["stage1"], jobs=2)
    return tables, plans[0], figures[("stage1", "ss_hot")]


def test_stage_one_decides_its_carry_lines_at_ss_hot(stage_one):
    _, _, figures = stage_one
    for name, line in LINES.items():
        seconds, crossings = figures["decisions"][name]
        assert seconds is not None and seconds <= line, name
        assert crossings == 1, name


def test_stage_one_decides_as_the_sizing_predicts(stage_one):
    tables, plan, figures = stage_one
    predicted = sizing.decision_ns(plan, tables, "ss_hot") + sizing.decision_ns(plan, tables, "ss_hot", 0.5)
    found = set()
    for name, expected in zip(LINES, predicted):
        seconds, _ = figures["decisions"][name]
        if seconds is None or abs(1e9 * seconds - expected) > 0.25 * expected:
            found.add(f"ss_hot {name}")
    assert found <= known_misses(), sorted(found - known_misses())
