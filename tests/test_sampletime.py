"""Sample timing: crossings, fallback, parsing, device count, and one transition on adc8."""

from pathlib import Path

import numpy as np
import pytest

from adcgen import sampletime
from adcgen.sampletime import LSB, SampleError

NETLIST = Path(__file__).resolve().parents[1] / "build" / "spice" / "adc8.spice"

USAGE = """Total elapsed time (seconds) = 25.120
Netlist loading time = 0.0390054
Subckt and Param expansion time = 0.747559
Netlist parsing time = 0.511781
Total iterations = 9967
Circuit Equations = 3857
Total analysis time (seconds) = 24.3
"""


# Crossings

def test_crossing_interpolates_in_either_order():
    assert sampletime.crossing((1.0, -2.0), (3.0, 2.0)) == pytest.approx(2.0)
    assert sampletime.crossing((3.0, 2.0), (1.0, -2.0)) == pytest.approx(2.0)
    assert sampletime.crossing((12.725e-6, -67.3e-9), (12.775e-6, 30.9e-9)) == pytest.approx(12.7593e-6, abs=1e-10)


@pytest.mark.parametrize("second", [(3.0, 0.5), (3.0, 0.0)])
def test_crossing_missing_from_the_sweep(second):
    assert sampletime.crossing((1.0, 2.0), second) is None


@pytest.mark.parametrize("first, second", [((1.0, float("nan")), (3.0, 2.0)), ((1.0, -2.0), (1.0, 2.0))])
def test_crossing_of_garbled_points_fails(first, second):
    with pytest.raises(SampleError):
        sampletime.crossing(first, second)


@pytest.mark.parametrize("code, stage", [(128, 1), (127, 8), (64, 2), (252, 6), (254, 7), (255, 8), (1, 8), (2, 7)])
def test_deciding_stage(code, stage):
    assert sampletime.deciding_stage(code) == stage


@pytest.mark.parametrize("code", [0, 256])
def test_deciding_stage_outside_the_codes_fails(code):
    with pytest.raises(ValueError):
        sampletime.deciding_stage(code)


def test_plan_shares_the_code_between_neighbouring_transitions():
    edges = sampletime.predicted()
    sides = sampletime.plan_sides((1, 2, 128), edges)
    assert sorted(sides) == [0, 1, 2, 127, 128]
    assert sides[0].centre == pytest.approx(0.0, abs=1e-15)
    assert sides[1].centre == pytest.approx(LSB, abs=1e-15)
    assert sides[128].centre == pytest.approx(128 * LSB, abs=1e-15)
    assert list(sampletime.plan_sides((128, 2, 1), edges)) == list(sides)


def side(code, centre, current, read, stage=1, failed=""):
    result = sampletime.Side(code, centre, failed, read)
    result.currents = np.zeros(8)
    result.currents[stage - 1] = current
    return result


def test_transition_from_two_codes():
    transition = sampletime.Transition(128, 1, 12.75e-6)
    assert sampletime.from_sides(transition, side(127, 12.7e-6, -117.2e-9, 127), side(128, 12.8e-6, 80.9e-9, 128)) == ""
    assert transition.found == pytest.approx(12.7e-6 + 117.2 / 198.1 * 0.1e-6, abs=1e-12)
    assert transition.below == (12.7e-6, 127) and transition.above == (12.8e-6, 128)
    assert transition.points == 2 * sampletime.ROWS


def test_transition_with_a_wrong_code_falls_back():
    transition = sampletime.Transition(128, 1, 12.75e-6)
    reason = sampletime.from_sides(transition, side(127, 12.7e-6, -117.2e-9, 127), side(128, 12.8e-6, -20e-9, 127))
    assert "codes 127 and 127" in reason


def test_transition_with_one_sign_falls_back():
    transition = sampletime.Transition(128, 1, 12.75e-6)
    reason = sampletime.from_sides(transition, side(127, 12.7e-6, 117.2e-9, 127), side(128, 12.8e-6, 80.9e-9, 128))
    assert "keeps its sign" in reason


def test_transition_with_a_failed_sweep_falls_back():
    transition = sampletime.Transition(128, 1, 12.75e-6)
    failed = side(127, 12.7e-6, 0.0, -1, failed="Error: no such vector v(b7)")
    reason = sampletime.from_sides(transition, failed, side(128, 12.8e-6, 80.9e-9, 128))
    assert "sweep of code 127 failed" in reason


# Fallback

def step(at, code=128):
    return lambda x: code if x >= at else code - 1


def test_bisection_finds_the_step():
    found, probes = sampletime.bisect(step(12.7601e-6), 128, 12.65e-6, 12.85e-6, LSB / 64)
    assert found == pytest.approx(12.7601e-6, abs=LSB / 64)
    assert probes == 2 + 7


def test_bisection_uses_known_codes():
    known = {12.725e-6: 127, 12.775e-6: 128}
    _, probes = sampletime.bisect(step(12.7601e-6), 128, 12.725e-6, 12.775e-6, LSB / 64, known=known)
    assert probes == 5


def test_bisection_with_an_undecided_probe_fails():
    with pytest.raises(SampleError, match="undecided"):
        sampletime.bisect(lambda x: None, 128, 12.65e-6, 12.85e-6, LSB / 64)


def test_bisection_outside_its_bracket_fails():
    with pytest.raises(SampleError, match="bracket"):
        sampletime.bisect(step(13.0e-6), 128, 12.65e-6, 12.85e-6, LSB / 64)


def test_bisection_past_its_probe_limit_fails():
    with pytest.raises(SampleError, match="probes"):
        sampletime.bisect(step(12.7601e-6), 128, 12.65e-6, 12.85e-6, LSB / 64, limit=8)
    found, probes = sampletime.bisect(step(12.7601e-6), 128, 12.65e-6, 12.85e-6, LSB / 64, limit=9)
    assert probes == 9


class FakeSweeper:
    """Probes answered from a step in the code, None inside a band where the session fails."""

    def __init__(self, at, failing=()):
        self.at, self.failing, self.inputs = at, failing, []

    def probe(self, x, guesses):
        self.inputs.append(x)
        if any(low <= x <= high for low, high in self.failing):
            return None, 2 * sampletime.ROWS, 20000
        return (128 if x >= self.at else 127), sampletime.ROWS, 5000


def test_fallback_bisects_between_the_centres():
    transition = sampletime.Transition(128, 1, 12.75e-6, below=(12.7e-6, 127), above=(12.8e-6, 128))
    sweeper = FakeSweeper(12.7601e-6)
    sampletime.fall_back(transition, sweeper, sampletime.behaviour.ideal_chain())
    assert transition.fell_back and not transition.failure
    assert transition.found == pytest.approx(12.7601e-6, abs=LSB / 64)
    assert all(12.7e-6 < x < 12.8e-6 for x in sweeper.inputs)
    assert transition.points == len(sweeper.inputs) * sampletime.ROWS


def test_fallback_with_an_undecided_probe_is_a_failed_transition():
    transition = sampletime.Transition(128, 1, 12.75e-6, below=(12.7e-6, 127), above=(12.8e-6, 127))
    sweeper = FakeSweeper(12.7601e-6, failing=[(12.64e-6, 12.66e-6)])
    sampletime.fall_back(transition, sweeper, sampletime.behaviour.ideal_chain())
    assert transition.fell_back and "undecided" in transition.failure
    assert np.isnan(transition.found)


# ngspice output

def test_usage_is_parsed():
    usage = sampletime.parse_usage(USAGE)
    assert usage["elapsed_s"] == pytest.approx(25.12)
    assert usage["iterations"] == 9967
    assert usage["equations"] == 3857


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("Total elapsed time (seconds) = 25.120\n", ""),
    lambda text: text.replace("= 25.120", "= 25.1.20"),
    lambda text: text.replace("Total iterations = 9967", "Total iterations = many"),
    lambda text: "",
])
def test_missing_or_garbled_usage_fails(garble):
    with pytest.raises(SampleError):
        sampletime.parse_usage(garble(USAGE))


def test_cpu_time_against_ngspice_clock():
    assert sampletime.check_cpu(24.9, 25.1) == pytest.approx(24.9 / 25.1)
    assert sampletime.check_cpu(14.7, 29.7) == pytest.approx(14.7 / 29.7)
    with pytest.raises(SampleError):
        sampletime.check_cpu(27.0, 25.1)
    for process, elapsed in ((0.0, 25.1), (24.9, float("nan")), (-1.0, 25.1)):
        with pytest.raises(SampleError):
            sampletime.check_cpu(process, elapsed)


def test_sweep_file_is_checked(tmp_path):
    columns = ["v(b7)", "@n.x1.xs1.xf.nsg13_hv_nmos[ids]"]
    path = tmp_path / "sweep.txt"
    with pytest.raises(SampleError, match="missing"):
        sampletime.read_sweep(path, columns)
    path.write_text(" v-sweep v(b7) @n.x1.xs1.xf.nsg13_hv_nmos[ids]\n 0 3.3 1e-7\n 1 3.3 8e-8\n")
    assert sampletime.read_sweep(path, columns).shape == (2, 3)
    path.write_text(" v-sweep v(b6) @n.x1.xs1.xf.nsg13_hv_nmos[ids]\n 0 3.3 1e-7\n")
    with pytest.raises(SampleError, match="columns"):
        sampletime.read_sweep(path, columns)
    path.write_text(" v-sweep v(b7) @n.x1.xs1.xf.nsg13_hv_nmos[ids]\n 0 3.3 nan\n")
    with pytest.raises(SampleError, match="garbled"):
        sampletime.read_sweep(path, columns)
    path.write_text(" v-sweep v(b7) @n.x1.xs1.xf.nsg13_hv_nmos[ids]\n 0 3.3 1e-7x\n")
    with pytest.raises(SampleError, match="garbled"):
        sampletime.read_sweep(path, columns)


# Netlist

NESTED = """* two levels
.subckt pair a b VDD VSS
XN a b VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XP a b VDD VDD sg13_hv_pmos w=2u
+ l=1u ng=2
.ends pair
.subckt quad a b VDD VSS
X1 a b VDD VSS pair
X2 b a VDD VSS pair
M1 a b VSS VSS nch
.ends quad
.subckt adc8 a b VDD VSS
XA a b VDD VSS quad
XB a b VDD VSS quad
XC a b VDD VSS pair
.ends adc8
"""


def test_devices_are_counted_through_every_level():
    assert sampletime.count_devices(NESTED) == 2 * (2 * 2 + 1) + 2


def test_an_undefined_or_circular_cell_fails():
    with pytest.raises(SampleError, match="not defined"):
        sampletime.count_devices(NESTED.replace("XC a b VDD VSS pair", "XC a b VDD VSS triple"))
    with pytest.raises(SampleError, match="itself"):
        sampletime.count_devices(NESTED.replace("X2 b a VDD VSS pair", "X2 b a VDD VSS quad"))
    with pytest.raises(SampleError, match="not defined"):
        sampletime.count_devices(NESTED, top="adc4")


def test_stage_without_its_comparator_fails():
    text = NETLIST.read_text()
    with pytest.raises(SampleError, match="comparator"):
        sampletime.stage_nodes(text.replace("XF X T TA VSS", "XG X T TA VSS"))


def test_a_code_without_a_transition_fails_before_the_session(tmp_path):
    for transitions in ((), (0,), (128, 256)):
        with pytest.raises(SampleError):
            sampletime.run(NETLIST, tmp_path, transitions=transitions)
    assert not (tmp_path / sampletime.LOG).exists()


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SampleError, match="missing"):
        sampletime.run(tmp_path / "adc8.spice", tmp_path, transitions=(128,))


# One transition on adc8

def test_one_transition_on_adc8(tmp_path):
    result = sampletime.run(NETLIST, tmp_path, transitions=(128,))
    transition = result.transitions[0]
    assert result.devices == 567
    assert not transition.fell_back and not transition.failure
    assert abs(transition.error_lsb) < 0.3
    assert transition.below[1] == 127 and transition.above[1] == 128
    assert transition.points == 2 * sampletime.ROWS
    assert 0 < result.ratio <= 1.02
    assert result.usage["iterations"] == sum(side.iterations for side in result.sides.values())
