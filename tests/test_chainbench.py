"""The chain bench's own checks on made-up waveforms."""

import numpy as np
import pytest

from adcgen import chainbench as cb
from adcgen import spice

VDD = 3.0


def bit_levels(code_trace, bits=8):
    """Bit voltages, MSB first, of a code per sample."""
    code_trace = np.asarray(code_trace)
    return np.stack([((code_trace >> bit) & 1) * VDD for bit in reversed(range(bits))], axis=1)


# Steps and the walk

def test_step_list_has_every_step_once_and_both_ways():
    steps = cb.step_list()
    assert len(steps) == 86
    assert len(set(steps)) == len(steps)
    assert all((b, a) in steps for a, b in steps)
    assert ("127c", "128c") in steps and ("0", "255") in steps and ("10", "210") in steps
    assert ("10", "127c") not in steps


def test_walk_takes_every_step_once():
    steps = cb.step_list()
    path = cb.walk(steps)
    assert sorted(zip(path, path[1:])) == sorted(steps)


def test_walk_refuses_a_step_without_its_way_back():
    with pytest.raises(cb.ChainError, match="different number"):
        cb.walk([("0", "10"), ("10", "0"), ("0", "35")])


def test_walk_refuses_two_separate_loops():
    with pytest.raises(cb.ChainError, match="connected"):
        cb.walk([("0", "10"), ("10", "0"), ("35", "70"), ("70", "35")])


def test_segments_share_their_ends_and_cover_the_walk():
    path = cb.walk(cb.step_list())
    pieces = cb.segments(path, 4)
    assert len(pieces) == 4
    assert all(a[-1] == b[0] for a, b in zip(pieces, pieces[1:]))
    assert sum(len(piece) - 1 for piece in pieces) == len(path) - 1


def test_a_shorter_ramp_keeps_its_window_and_its_holds():
    chosen = [("128c", 12.7e-6, 12.8e-6)]
    schedule, marks = cb.window_schedule(chosen, ramp=1e-6)
    (name, settled, (up, down), (back, end)), = marks
    assert name == "128c" and down - up == pytest.approx(1e-6 + cb.RAMP_HOLD)
    assert end - back == pytest.approx(1e-6 + cb.RAMP_HOLD)
    assert max(value for _, value in schedule.points) == 12.8e-6
    long_schedule, _ = cb.window_schedule(chosen)
    assert long_schedule.time - schedule.time == pytest.approx(2 * (cb.RAMP - 1e-6))


def test_steps_in_one_run_make_one_job(tmp_path):
    levels = {name: cb.Level(name, value, code, 0.5)
              for name, value, code in (("127c", 12.71e-6, 127), ("128c", 12.81e-6, 128))}
    steps = [("127c", "128c"), ("128c", "127c")]
    assert len(cb.step_jobs("tt", tmp_path / "adc8.spice", levels, tmp_path, steps)) == 2
    (job, times), = cb.step_jobs("tt", tmp_path / "adc8.spice", levels, tmp_path, steps, runs=1)
    assert [(start, end) for start, end, _ in times] == steps


# Codes and ramps

def test_codes_weigh_the_first_bit_most():
    levels = bit_levels([0, 1, 128, 255])
    assert list(cb.codes(levels, VDD)) == [0, 1, 128, 255]


def test_codes_read_a_level_just_under_half_supply_as_zero():
    levels = np.full((1, 8), 0.0)
    levels[0, 0] = VDD / 2 - 0.01
    levels[0, 7] = VDD / 2 + 0.01
    assert list(cb.codes(levels, VDD)) == [1]


def ramp_case(up_lag, down_lag, glitch=False):
    """A window from 12.6 to 12.9 uA with transitions at 12.65, 12.75 and 12.85 uA, ramped up in
    one unit of time and down in another, each followed by a hold of 0.3, and read with a lag in
    input on each ramp."""
    time = np.linspace(0.0, 2.6, 2601)
    rising = time <= 1.3
    current = np.interp(time, [0.0, 1.0, 1.3, 2.3, 2.6], [12.6, 12.9, 12.9, 12.6, 12.6]) * 1e-6
    edges = np.array([12.65, 12.75, 12.85]) * 1e-6
    seen = np.where(rising, current - up_lag, current + down_lag)
    code = 126 + np.searchsorted(edges, seen, side="right")
    if glitch:
        # the carry's lower bits flip back for a moment after the MSB went up
        after = np.nonzero(rising & (code == 128))[0][:5]
        code[after] = 127
    return time, code, current


UP, DOWN = (0.0, 1.3), (1.3, 2.6)


def test_ramp_transitions_average_out_equal_lags():
    time, code, current = ramp_case(20e-9, 20e-9)
    found = cb.ramp_transitions(time, code, current, UP, DOWN, steady=0.2)
    assert sorted(found) == [127, 128, 129]
    assert found[128] == pytest.approx(12.75e-6, abs=1e-9)


@pytest.mark.parametrize("lags", [(30e-9, 10e-9), (10e-9, 30e-9)])
def test_ramp_transitions_split_unequal_lags(lags):
    time, code, current = ramp_case(*lags)
    found = cb.ramp_transitions(time, code, current, UP, DOWN, steady=0.2)
    shift = (lags[0] - lags[1]) / 2
    assert found[128] == pytest.approx(12.75e-6 + shift, abs=1e-9)


def test_ramp_transitions_skip_a_glitch_after_the_carry():
    time, code, current = ramp_case(0.0, 0.0, glitch=True)
    found = cb.ramp_transitions(time, code, current, UP, DOWN, steady=0.2)
    assert found[128] == pytest.approx(12.75e-6, abs=2e-9)


def test_ramp_transitions_fail_on_an_empty_ramp():
    time, code, current = ramp_case(0.0, 0.0)
    with pytest.raises(cb.ChainError, match="no samples"):
        cb.ramp_transitions(time, code, current, (5.0, 6.0), (1.0, 2.0))


def test_ramp_transitions_fail_when_the_code_moves_at_the_end_of_a_ramp():
    time, code, current = ramp_case(0.0, 0.0)
    code = code.copy()
    code[1250] = 126
    with pytest.raises(cb.ChainError, match="never settled"):
        cb.ramp_transitions(time, code, current, UP, DOWN, steady=0.2)


def test_ramp_transitions_fail_on_a_transition_read_one_way_only():
    time, code, current = ramp_case(0.0, 0.0)
    code = np.where(time > 1.3, np.maximum(code, 127), code)
    with pytest.raises(cb.ChainError, match="one ramp only"):
        cb.ramp_transitions(time, code, current, UP, DOWN, steady=0.2)


# Levels

def window_128(shift=0.0):
    return cb.Window("128c", 126, {127: 12.65e-6 + shift, 128: 12.75e-6 + shift, 129: 12.85e-6 + shift})


def test_carry_levels_sit_50_na_from_the_transition_with_their_codes():
    levels, misses = cb.place_levels({"128c": window_128()})
    assert not misses
    assert levels["127c"].value == pytest.approx(12.70e-6)
    assert (levels["127c"].code, levels["128c"].code) == (127, 128)
    assert levels["128c"].distance_lsb == pytest.approx(0.5)


def test_a_level_just_inside_04_lsb_is_close_and_just_outside_is_not():
    assert cb.Level("a", 0.0, 0, 0.399).close
    assert not cb.Level("a", 0.0, 0, 0.401).close


def test_a_narrow_code_puts_the_carry_level_close_and_in_the_next_code():
    window = cb.Window("128c", 126, {127: 12.65e-6, 128: 12.75e-6, 129: 12.78e-6})
    levels, _ = cb.place_levels({"128c": window})
    assert levels["128c"].code == 129
    assert levels["128c"].close


def test_a_singleton_missing_an_edge_is_a_miss():
    window = cb.Window("105", 103, {104: 10.35e-6, 105: 10.45e-6})
    levels, misses = cb.place_levels({"105": window})
    assert "105" not in levels
    assert misses and "code 105" in misses[0]


def test_singleton_level_is_the_centre_of_its_measured_code():
    window = cb.Window("105", 103, {104: 10.35e-6, 105: 10.46e-6, 106: 10.54e-6, 107: 10.65e-6})
    levels, _ = cb.place_levels({"105": window})
    assert levels["105"].value == pytest.approx(10.50e-6)
    assert levels["105"].code == 105


# Steps

def step_case(traces, at=10, hold=30):
    time = np.arange(60, dtype=float)
    return time, bit_levels(traces), at, hold


def test_a_step_reads_each_bits_last_crossing_and_count():
    trace = [127] * 12 + [255] * 3 + [128] * 4 + [129] * 2 + [128] * 39
    time, levels, at, hold = step_case(trace)
    final, settle, crossings = cb.measure_step(time, levels, VDD, at, hold)
    assert final == 128
    assert settle[0] == pytest.approx(2e9)
    assert crossings[0] == 1
    assert crossings[7] == 3
    assert settle[7] == pytest.approx(11e9)


def test_a_stale_bit_fails_the_step_even_though_nothing_moved():
    time, levels, at, hold = step_case([1] * 60)
    final, settle, crossings = cb.measure_step(time, levels, VDD, at, hold)
    step = cb.Step("255", "0", 0, final, settle, crossings)
    assert not step.settled
    assert np.isnan(step.settle_ns)


def test_a_step_without_samples_fails():
    time, levels, _, _ = step_case([0] * 60)
    with pytest.raises(cb.ChainError, match="no samples"):
        cb.measure_step(time, levels, VDD, 100.0, 10.0)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_worst_step_is_the_slowest_whichever_comes_first(order):
    result = cb.CornerResult("tt")
    values = {1: 120.0, 2: 340.0}
    for key in order:
        result.steps.append(cb.Step("0", str(key), 0, 0, [values[key]] + [0.0] * 7, [1] * 8))
    assert result.worst.settle_ns == 340.0


def test_a_failed_step_is_not_the_worst_settled_one():
    result = cb.CornerResult("tt")
    result.steps.append(cb.Step("0", "255", 255, 254, [900.0] + [0.0] * 7, [1] * 8))
    result.steps.append(cb.Step("255", "0", 0, 0, [100.0] + [0.0] * 7, [1] * 8))
    assert result.worst.end == "0"


def test_decision_time_is_the_deciding_stages_bit():
    steps = [cb.Step("127c", "128c", 128, 128, [80.0, 200.0] + [0.0] * 6, [1] * 8),
             cb.Step("63c", "64c", 64, 64, [0.0, 55.0, 300.0] + [0.0] * 5, [1] * 8),
             cb.Step("0", "255", 255, 255, [10.0] * 8, [1] * 8)]
    assert cb.decision_times(steps) == {("127c", "128c"): 80.0, ("63c", "64c"): 55.0}


# Waveform files and supply readings

def test_waveform_missing_fails(tmp_path):
    with pytest.raises(cb.ChainError, match="missing"):
        cb.read_waveform(tmp_path / "none.txt")


def test_waveform_garbled_fails(tmp_path):
    path = tmp_path / "chain.txt"
    path.write_text("0 1 2\n0 x 2\n")
    with pytest.raises(cb.ChainError, match="garbled"):
        cb.read_waveform(path)


def test_waveform_with_a_column_short_fails(tmp_path):
    path = tmp_path / "chain.txt"
    np.savetxt(path, np.zeros((20, 17)))
    with pytest.raises(cb.ChainError, match="17 columns"):
        cb.read_waveform(path)


def test_waveform_columns_come_apart_in_order(tmp_path):
    path = tmp_path / "chain.txt"
    data = np.zeros((20, 18))
    data[:, 0::2] = np.arange(20)[:, None]
    data[:, 1] = 3.0
    data[:, 15] = 1.0
    data[:, 17] = 5e-4
    np.savetxt(path, data)
    time, bits, supply = cb.read_waveform(path)
    assert bits.shape == (20, 8)
    assert bits[0, 0] == 3.0 and bits[0, 7] == 1.0
    assert supply[0] == 5e-4


def test_supply_reads_the_end_of_each_hold():
    time = np.linspace(0.0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 1e-4, 2e-4)
    readings = cb.supply_figures(time, current, [0.0, 0.5e-6], [0.0, 1e-6], hold=0.4e-6)
    assert readings == pytest.approx([1e-4, 2e-4])


def test_supply_without_samples_fails():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(cb.ChainError, match="no supply sample"):
        cb.supply_figures(time, np.zeros(11), [5e-6], [0.0])


# Supply from the cells

def test_residues_double_and_subtract_and_stop_at_the_limit():
    values = cb.residues(12.8e-6, stages=4, iref=25.6e-6)
    assert [residue for residue, _ in values] == pytest.approx([12.85e-6, 0.1e-6, 0.1e-6, 0.2e-6])
    assert [scale for _, scale in values] == pytest.approx([25.6e-6, 25.6e-6, 12.8e-6, 12.8e-6])
    limited = cb.residues(30e-6, stages=3)
    assert limited[1][0] == pytest.approx(1.15 * 25.6e-6)
    assert limited[2][0] == pytest.approx(1.15 * 12.8e-6)


def test_residues_of_the_x1_stage_subtract_half_its_full_scale():
    # 19.2 uA sets bit 1 and leaves 12.9 uA, above half of stage 2's 25.6 uA
    values = cb.residues(19.2e-6, stages=3, iref=25.6e-6)
    assert values[1][0] == pytest.approx(12.9e-6)
    assert values[2][0] == pytest.approx(0.1e-6)


def test_cell_supply_stays_on_its_side_of_the_carry():
    points = {0.4: 100.0, 0.6: 300.0, 0.9: 330.0}
    assert cb.cell_supply(points, 0.45) == 100.0
    assert cb.cell_supply(points, 0.75) == pytest.approx(315.0)


def test_cell_supply_without_a_point_on_its_side_fails():
    with pytest.raises(cb.ChainError, match="no stage bench point"):
        cb.cell_supply({0.6: 1.0, 0.9: 2.0}, 0.2)


def test_supply_estimate_adds_every_stage_and_the_bias():
    flat = {0.0: 10.0, 0.4: 10.0, 0.6: 20.0, 1.3: 20.0}
    points = {1: flat, 2: flat, 3: flat}
    # 25.5 uA sets all three bits
    assert cb.supply_estimate(points, 5.0, 25.5e-6) == pytest.approx(65.0)
    assert cb.supply_estimate(points, 5.0, 0.0) == pytest.approx(35.0)


def test_every_window_ends_on_code_centres_and_holds_its_level():
    for name, start, stop in cb.windows():
        for edge in (start, stop):
            assert abs(edge / cb.LSB - round(edge / cb.LSB)) < 1e-9, (name, edge)
    for code in cb.SINGLETONS:
        name, start, stop = next(window for window in cb.windows() if window[0] == str(code))
        assert start < cb.nominal_transition(code) and cb.nominal_transition(code + 1) < stop


# retries at shorter largest steps

def test_a_stalled_run_is_retried_at_each_shorter_step_until_it_passes(monkeypatch, tmp_path):
    decks = []

    def fake_run_many(work, workers, keep_failures):
        decks.extend(job["deck"] for job in work)
        return [spice.SpiceError("stall") if f" 0 {cb.RETRY_STEPS[-1]} uic" not in job["deck"]
                and "stalls" in job["deck"] else {"done": 1.0} for job in work]

    monkeypatch.setattr(cb.spice, "run_many", fake_run_many)
    work = [{"deck": f"stalls\ntran 2n 1u 0 {cb.MAX_STEP} uic", "rundir": tmp_path / "a"},
            {"deck": f"passes\ntran 2n 1u 0 {cb.MAX_STEP} uic", "rundir": tmp_path / "b"}]
    outcomes = cb.run_jobs(work, 1)
    assert outcomes == [{"done": 1.0}, {"done": 1.0}]
    assert work[0]["rundir"] == tmp_path / f"a_retry_{cb.RETRY_STEPS[-1]}"
    assert work[1]["rundir"] == tmp_path / "b"
    assert len(decks) == 2 + len(cb.RETRY_STEPS)


def test_a_run_that_stalls_at_every_step_stays_a_failure(monkeypatch, tmp_path):
    monkeypatch.setattr(cb.spice, "run_many",
                        lambda work, workers, keep_failures: [spice.SpiceError("stall") for _ in work])
    work = [{"deck": f"tran 2n 1u 0 {cb.MAX_STEP} uic", "rundir": tmp_path / "a"}]
    assert isinstance(cb.run_jobs(work, 1)[0], spice.SpiceError)
    assert work[0]["rundir"] == tmp_path / "a"


def test_the_first_run_and_step_of_a_retry_are_read_from_its_folder():
    assert cb.retried_run("tt_ramp0_retry_1n") == ("tt_ramp0", "1n")
    with pytest.raises(cb.ChainError):
        cb.retried_run("tt_ramp0")
    with pytest.raises(cb.ChainError):
        cb.retried_run("tt_ramp0_retry_3n")


# Changes of a held code

def test_a_change_just_inside_the_last_part_counts_and_one_just_before_does_not():
    time = np.array([0.0, 1.0, 2.0, 2.001, 3.0, 4.0])
    assert cb.changes(time, [5, 5, 5, 6, 6, 6], 2.0, 4.0) == 1
    assert cb.changes(time, [5, 5, 6, 6, 6, 6], 2.0, 4.0) == 0


def test_every_change_of_a_toggling_code_counts():
    time = np.arange(10.0)
    assert cb.changes(time, [0, 1, 0, 1, 0, 1, 0, 1, 0, 1], 4.5, 9.0) == 5


def test_a_trace_that_stops_short_of_the_end_fails():
    with pytest.raises(cb.ChainError, match="does not cover"):
        cb.changes(np.array([0.0, 1.0, 2.0]), [1, 1, 1], 1.0, 3.0)


def test_a_window_without_samples_fails():
    with pytest.raises(cb.ChainError, match="no sample"):
        cb.changes(np.array([0.0, 1.0, 3.0]), [1, 1, 1], 1.5, 2.5)


# Held cases

def test_each_held_case_has_a_folder_of_its_own(tmp_path):
    folders = {cb.held_job("tt", tmp_path / "adc8.spice", tmp_path, case)["rundir"] for case in cb.HELD_CASES}
    assert len(folders) == len(cb.HELD_CASES)


def test_the_carry_case_steps_onto_the_128c_level_after_its_settling(tmp_path):
    job = cb.held_job("tt", tmp_path / "adc8.spice", tmp_path, "0->128c")
    assert f"{cb.POWER_UP + 2e-6 + cb.EDGE:.9g} {cb.CARRY_LEVEL:.9g}" in job["deck"]
    assert cb.CARRY_LEVEL == pytest.approx(12.80e-6)


def test_a_held_run_without_its_waveform_fails(tmp_path):
    with pytest.raises(cb.ChainError):
        cb.still_moving({"rundir": tmp_path}, "tt")


def test_a_held_run_whose_code_still_toggles_counts_its_changes(tmp_path):
    time = np.linspace(0.0, 9e-6, 901)
    trace = np.where(time > 8e-6, (np.arange(901) // 5) % 2, 0)
    levels = bit_levels(trace)
    rows = [[value for bit in range(8) for value in (moment, levels[index, bit] * 1.2)] + [moment, 5e-4]
            for index, moment in enumerate(time)]
    np.savetxt(tmp_path / cb.WAVEFORM, np.array(rows))
    moved, last = cb.still_moving({"rundir": tmp_path}, "tt")
    assert moved > 10 and last == trace[-1]


def test_the_new_held_cases_step_onto_12_87_ua_and_hold_1_540_ua(tmp_path):
    step = cb.held_job("tt", tmp_path / "adc8.spice", tmp_path, "0->12.87 uA")["deck"]
    assert f"{cb.POWER_UP + 2e-6 + cb.EDGE:.9g} 1.287e-05" in step
    held = cb.held_job("tt", tmp_path / "adc8.spice", tmp_path, "1.540 uA")["deck"]
    assert f"{cb.POWER_UP + 8e-6:.9g} 1.54e-06" in held


def test_the_step_down_holds_12_86_ua_for_1_5_us_then_12_74_ua_for_3_us(tmp_path):
    deck = cb.held_job("tt", tmp_path / "adc8.spice", tmp_path, "12.86->12.74 uA")["deck"]
    up = cb.POWER_UP + 2e-6
    assert f"{up + cb.EDGE:.9g} 1.286e-05 {up + 1.5e-6:.9g} 1.286e-05" in deck
    assert f"{up + 1.5e-6 + cb.EDGE:.9g} 1.274e-05 {up + 4.5e-6:.9g} 1.274e-05" in deck


def test_the_step_below_191_192_holds_19_26_ua_for_1_5_us_then_19_14_ua_for_3_us(tmp_path):
    deck = cb.held_job("tt", tmp_path / "adc8.spice", tmp_path, "19.26->19.14 uA")["deck"]
    up = cb.POWER_UP + 2e-6
    assert f"{up + cb.EDGE:.9g} 1.926e-05 {up + 1.5e-6:.9g} 1.926e-05" in deck
    assert f"{up + 1.5e-6 + cb.EDGE:.9g} 1.914e-05 {up + 4.5e-6:.9g} 1.914e-05" in deck
    assert cb.EDGE == pytest.approx(1e-9)


def test_held_levels_take_a_hold_of_their_own():
    _, ends = cb.held_schedule((0.0, 1e-6, 2e-6), (1e-6, 3e-6), 2e-6)
    assert ends == pytest.approx([cb.POWER_UP + 2e-6, cb.POWER_UP + 3e-6, cb.POWER_UP + 6e-6])
    _, swapped = cb.held_schedule((0.0, 1e-6, 2e-6), (3e-6, 1e-6), 2e-6)
    assert swapped == pytest.approx([cb.POWER_UP + 2e-6, cb.POWER_UP + 5e-6, cb.POWER_UP + 6e-6])
    _, shared = cb.held_schedule((0.0, 1e-6, 2e-6), 2e-6, 2e-6)
    assert shared == pytest.approx([cb.POWER_UP + 2e-6, cb.POWER_UP + 4e-6, cb.POWER_UP + 6e-6])


@pytest.mark.parametrize("holds", [(1e-6,), (1e-6, 1e-6, 1e-6), ()])
def test_held_levels_with_a_hold_too_many_or_too_few_fail(holds):
    with pytest.raises(cb.ChainError):
        cb.held_schedule((0.0, 1e-6, 2e-6), holds, 2e-6)


def test_the_ramp_case_crosses_1_48_to_1_62_ua_at_5_na_per_us(tmp_path):
    job = cb.held_job("tt", tmp_path / "adc8.spice", tmp_path, "ramp 15/16")
    start = cb.POWER_UP + cb.FIRST_SETTLE
    assert f"{start:.9g} 1.48e-06 {start + 28e-6:.9g} 1.62e-06" in job["deck"]
    low, high, duration = cb.HELD_RAMPS["ramp 15/16"]
    assert (high - low) / duration == pytest.approx(5e-3)
    assert cb.ramp_window("ramp 15/16") == pytest.approx((start, start + 28e-6 + cb.RAMP_HOLD))


# Longest stretch without a hold

def stretch(moves, start=0.0, end=2e-6):
    time = np.concatenate([[start - 1e-9], np.linspace(start, end, 20001)])
    code = np.zeros(len(time), dtype=int)
    for moment in moves:
        code[time >= moment] += 1
    return cb.longest_unsettled(time, code, start, end)


def test_one_clean_transition_leaves_no_unsettled_stretch():
    assert stretch([1e-6]) == 0.0


def test_chatter_just_inside_the_hold_passes_and_just_past_it_fails():
    # changes 190 ns apart never hold 200 ns, so the stretch runs from the first to the last change
    assert stretch([0.5e-6, 0.69e-6, 0.88e-6]) == pytest.approx(0.38e-6, abs=1e-9)
    assert stretch([0.5e-6, 0.701e-6]) == 0.0
    assert stretch([0.5e-6, 0.699e-6, 0.9e-6]) == pytest.approx(0.199e-6, abs=1e-9)
    assert stretch([0.5e-6, 0.699e-6, 0.898e-6]) == pytest.approx(0.398e-6, abs=1e-9)
    assert stretch([0.5e-6, 0.6e-6, 0.699e-6]) <= cb.RAMP_STEADY
    assert stretch([0.5e-6, 0.6e-6, 0.701e-6]) > cb.RAMP_STEADY


@pytest.mark.parametrize("order", [1, -1])
def test_the_longest_of_two_stretches_counts_in_either_order(order):
    short = [0.2e-6, 0.3e-6]
    long = [1.0e-6, 1.1e-6, 1.2e-6, 1.3e-6]
    first, second = (short, long) if order == 1 else ([m - 0.8e-6 for m in long], [m + 1.0e-6 for m in short])
    assert stretch(first + second) == pytest.approx(0.3e-6, abs=1e-9)


def test_a_stretch_still_open_at_the_end_counts_up_to_the_end():
    assert stretch([1.9e-6, 1.95e-6]) == pytest.approx(0.1e-6, abs=1e-9)


def test_a_ramp_trace_that_stops_short_fails():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(cb.ChainError, match="does not cover"):
        cb.longest_unsettled(time, np.zeros(101, dtype=int), 0.1e-6, 2e-6)


def test_a_held_ramp_without_its_waveform_fails(tmp_path):
    with pytest.raises(cb.ChainError):
        cb.ramp_unsettled({"rundir": tmp_path}, "tt", "ramp 15/16")


def test_held_lines_name_the_ramp_stretch_and_the_held_changes():
    lines = cb.held_lines({("tt", "ramp 15/16"): (3.5e-7, 16), ("tt", "1.540 uA"): (7, 15),
                           ("ss_hot", "0 nA"): "ngspice stopped"})
    assert lines == ["chain.tt.held.ramp 15/16 = 350 ns at most without holding 200 ns, code 16",
                     "chain.tt.held.1.540 uA = 7 changes in the last 2 us, code 15",
                     "chain.ss_hot.held.0 nA = fails: ngspice stopped"]


# Hold inside a transition's band

def band_trace(moments, rising=True):
    time = np.linspace(0.0, 10e-6, 10001)
    current = 1.50e-6 + (1 if rising else -1) * 1e-3 * time
    code = np.full(len(time), 15)
    for number, moment in enumerate(moments):
        code[time >= moment] = 16 if number % 2 == 0 else 15
    return time, code, current


@pytest.mark.parametrize("rising", [True, False])
def test_the_inputs_at_the_changes_come_in_time_order_on_either_ramp(rising):
    time, code, current = band_trace([4e-6, 5e-6, 6.5e-6], rising)
    values = cb.change_inputs(time, code, current, 1e-6, 9e-6)
    expected = [float(np.interp(moment, time, current)) for moment in (4e-6, 5e-6, 6.5e-6)]
    assert values == pytest.approx(expected, abs=2e-12)
    assert (values[0] < values[-1]) == rising


def test_a_change_just_outside_the_window_is_left_out():
    time, code, current = band_trace([4e-6, 8.9e-6])
    assert cb.change_inputs(time, code, current, 1e-6, 8.8e-6) == pytest.approx([1.504e-6], abs=2e-12)
    assert cb.change_inputs(time, code, current, 1e-6, 9e-6) == pytest.approx([1.504e-6, 1.5089e-6], abs=2e-12)
    assert cb.change_inputs(time, code, current, 4.0005e-6, 9e-6) == pytest.approx([1.5089e-6], abs=2e-12)
    assert len(cb.change_inputs(time, code, current, 3.9995e-6, 9e-6)) == 2


def test_a_ramp_without_a_change_has_no_band():
    time, code, current = band_trace([])
    with pytest.raises(cb.ChainError, match="does not change"):
        cb.change_inputs(time, code, current, 1e-6, 9e-6)


def test_a_band_ramp_that_stops_short_fails():
    time, code, current = band_trace([4e-6])
    with pytest.raises(cb.ChainError, match="does not cover"):
        cb.change_inputs(time, code, current, 1e-6, 12e-6)


def test_the_band_ramp_crosses_20_na_at_1_na_per_us_about_its_centre():
    schedule = cb.band_ramp(1.545e-6)
    start = cb.POWER_UP + cb.FIRST_SETTLE
    assert schedule.points[2] == pytest.approx((start, 1.535e-6))
    assert schedule.points[3] == pytest.approx((start + 20e-6, 1.555e-6))
    assert cb.input_at(schedule, [start + 9.6e-6])[0] == pytest.approx(1.5446e-6)


def test_the_band_hold_ramps_at_the_same_rate_and_holds_4_us():
    schedule = cb.band_hold(1.545e-6, 1.5463e-6)
    start = cb.POWER_UP + cb.FIRST_SETTLE
    assert schedule.points[3] == pytest.approx((start + 11.3e-6, 1.5463e-6))
    assert schedule.time == pytest.approx(start + 11.3e-6 + 4e-6)


@pytest.mark.parametrize("middle, inside", [(1.5351e-6, True), (1.5549e-6, True), (1.5349e-6, False),
                                            (1.5551e-6, False)])
def test_a_band_middle_off_its_ramp_fails(middle, inside):
    if inside:
        assert cb.band_hold(1.545e-6, middle).time > 0
    else:
        with pytest.raises(cb.ChainError, match="off its ramp"):
            cb.band_hold(1.545e-6, middle)


def test_a_held_ramp_without_its_waveform_gives_no_band_and_no_run(tmp_path):
    found = cb.band_study(tmp_path / "adc8.spice", tmp_path, ["sf_cold"], {"sf_cold": {"rundir": tmp_path}})
    assert found["sf_cold"].startswith("no band on the held ramp")
    assert not (tmp_path / "sf_cold_band_ramp").exists()


def test_held_lines_name_the_band_and_its_hold():
    lines = cb.held_lines({("sf_cold", cb.BAND_CASE): (98, 17, 1.5451e-6, 1.5474e-6, 1.54625e-6),
                           ("ff_cold", cb.BAND_CASE): "no band on the slow ramp: ngspice stopped"})
    assert lines == ["chain.sf_cold.held.band 15/16 = 98 changes in the last 2 us held at 1.5463 uA, "
                     "band 1.5451 to 1.5474 uA, code 17",
                     "chain.ff_cold.held.band 15/16 = fails: no band on the slow ramp: ngspice stopped"]


def test_a_failed_run_raises_its_reason_and_a_finished_one_passes():
    with pytest.raises(cb.ChainError, match="timestep too small"):
        cb.raise_failed(spice.SpiceError("timestep too small"))
    assert cb.raise_failed({"done": 1.0}) is None
