"""Stage bench on stage_n against the sizing predictions, and the bench's own checks."""

from pathlib import Path

import numpy as np
import pytest

from adcgen import cells, netlist, sizing, stagebench, stagecell

CASES = Path(__file__).parent / "cases"
CORNERS = sizing.BENCH_CORNERS
OTHER_CORNERS = ("ff_cold", "sf_cold", "fs_hot")
STEP_AT = 20e-9

# tests that share a bench fixture run on one worker
SCHEMATIC = pytest.mark.xdist_group("stagebench_schematic")
EXTRACTED_GROUP = pytest.mark.xdist_group("stagebench_extracted")

# tolerances of each prediction, absolute and relative, the looser of the two
TOLERANCES = {
    "a_err_pct": (0.1, 0.2),
    "c_err_pct": (0.1, 0.2),
    "r_err_pct": (0.1, 0.2),
    "threshold_na": (10.0, 0.0),
    "offset_na": (10.0, 0.0),
    "toggle_na": (10.0, 0.0),
    "settle_ns": (0.0, 0.25),
    "idd_ua": (0.0, 0.2),
}
EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"
PREDICTED = {"threshold_na": "threshold_na", "offset_na": "offset_na", "toggle_na": "toggle_na",
             "settle_ns": "settle_ns", "idd_ua": "supply_ua"}
SYSTEMATIC = {"a_err_pct": "a", "c_err_pct": "c", "r_err_pct": "r"}


def known_misses(name="stagebench_misses.txt"):
    lines = (CASES / name).read_text().splitlines()
    return {tuple(line.split()) for line in lines if line.strip() and not line.startswith("#")}


def misses(predicted, measured, corner):
    found = set()
    for figure, (absolute, relative) in TOLERANCES.items():
        if figure in SYSTEMATIC:
            want = predicted["systematic"][corner][SYSTEMATIC[figure]]
        else:
            want = predicted[PREDICTED[figure]]
        got = measured[figure]
        if abs(got - want) > max(absolute, relative * abs(want)):
            found.add((corner, figure))
    if abs(measured["offset_na"]) > predicted["offset_budget_na"]:
        found.add((corner, "offset_budget"))
    return found


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    tables = sizing.Tables()
    plans = sizing.plan_chain(tables=tables)
    plan = next(plan for plan in plans if plan.cell == "stage_n")
    figures = stagebench.run(plans, tmp_path_factory.mktemp("stage"), corners=CORNERS, cells=("stage_n",))
    return plan, sizing.predict(plan, plans, tables), figures


@SCHEMATIC
@pytest.mark.parametrize("corner", CORNERS)
def test_predictions_hold_or_are_listed(bench, corner):
    plan, predicted, figures = bench
    found = misses(predicted, figures[("stage_n", corner)], corner)
    assert found <= known_misses(), sorted(found - known_misses())


@pytest.fixture(scope="module")
def extracted_bench(tmp_path_factory):
    tables = sizing.Tables()
    plans = sizing.plan_chain(tables=tables)
    plan = next(plan for plan in plans if plan.cell == "stage_n")
    figures = stagebench.run(plans, tmp_path_factory.mktemp("extracted"), corners=CORNERS, cells=("stage_n",),
                             netlists=EXTRACTED)
    return plan, sizing.predict(plan, plans, tables), figures


@EXTRACTED_GROUP
@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_predictions_hold_or_are_listed(extracted_bench, corner):
    plan, predicted, figures = extracted_bench
    found = misses(predicted, figures[("stage_n", corner)], corner)
    listed = known_misses("stagebench_extracted_misses.txt")
    assert found <= listed, sorted(found - listed)


@SCHEMATIC
@pytest.mark.parametrize("corner", CORNERS)
def test_residue_limit(bench, corner):
    _, _, figures = bench
    limits = figures[("stage_n", corner)]["limit"]
    low, high = stagebench.LIMIT_RANGE
    assert low <= limits[-1] <= high
    assert max(limits) <= high


def test_missing_corner_of_a_prediction_fails():
    predicted = {name: 0.0 for name in PREDICTED.values()}
    predicted.update(systematic={"tt": {"a": 0.0, "c": 0.0, "r": 0.0}}, offset_budget_na=400.0)
    measured = {"a_err_pct": 0.0, "c_err_pct": 0.0, "r_err_pct": 0.0, "threshold_na": 0.0,
                "offset_na": 0.0, "toggle_na": 0.0, "settle_ns": 0.0, "idd_ua": 0.0}
    with pytest.raises(KeyError):
        misses(predicted, measured, "ss_hot")


def test_predicted_threshold_against_hand_calculation(plans):
    # half of stage_n's full scale, 12.8 uA behind the x1 stage 2, since the error model puts the
    # carry at R / a and both are within 0.1 % of ideal
    plan = next(plan for plan in plans if plan.cell == "stage_n")
    predicted = sizing.predict(plan, plans, sizing.Tables())
    assert predicted["threshold_na"] == pytest.approx(6400, abs=7)


# The bench's own checks

def plan_of(bits=3, step=0.0166):
    return sizing.StagePlan(index=4, polarity="pmos", cell="stage4", iref=25.6e-6, pedestal=8e-7,
                            input_kind="passive", unit=(1, 1), cascode=(1, 1), reference=(1, 1),
                            reference_cascode=(1, 1), trim_bits=bits, trim_step=step)


def test_trim_figures_nominal():
    levels = 1 + 0.0166 * (np.arange(8) - 4)
    result = stagebench.trim_figures(plan_of(), levels)
    assert result["monotonic"]
    assert result["middle_steps"] == pytest.approx(0.0, abs=1e-9)
    assert result["span_pct"] == pytest.approx(13.28)


def test_trim_figures_catch_a_reversed_step():
    levels = 1 + 0.0166 * (np.arange(8) - 4)
    levels[5], levels[6] = levels[6], levels[5]
    assert not stagebench.trim_figures(plan_of(), levels)["monotonic"]
    levels = 1 + 0.0166 * (np.arange(8) - 4)
    levels[6], levels[5] = levels[5], levels[6]
    assert not stagebench.trim_figures(plan_of(), levels)["monotonic"]


def test_trim_span_just_short():
    # a span of 12.79 % is below the 12.8 % the slice must reach
    step = 0.1279 / 8
    levels = 1 + step * (np.arange(8) - 4)
    assert stagebench.trim_figures(plan_of(), levels)["span_pct"] < 12.8


def test_settling_picks_the_last_excursion():
    time = np.linspace(0, 400e-9, 4001)
    residue = np.where(time < 100e-9, 1e-6, 0.0)
    residue[2000] = 1e-6
    bit = np.zeros_like(time)
    settle, _ = stagebench.settling(time, residue, bit, plan_of(), 3.3, STEP_AT)
    assert settle == pytest.approx(200e-9 + 0.1e-9 - STEP_AT, abs=0.2e-9)


def test_unsettled_step_fails():
    time = np.linspace(0, 400e-9, 4001)
    residue = 1e-5 * time / time[-1]
    with pytest.raises(stagebench.BenchError, match="not settled"):
        stagebench.settling(time, residue, np.zeros_like(time), plan_of(), 3.3, STEP_AT)


def test_stale_bit_fails():
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(stagebench.BenchError, match="still reads 1"):
        stagebench.settling(time, np.zeros_like(time), np.full_like(time, 3.3), plan_of(), 3.3, STEP_AT)


def test_missing_figure_fails():
    with pytest.raises(stagebench.BenchError, match="threshold"):
        stagebench.evaluate(plan_of(), {"res_high1": 1.0, "res_high2": 2.0, "res_low1": 0.0,
                                        "res_low2": 1.0}, "tt")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "bench.txt"
    path.write_text("0 1 0 x 0 1\n" * 20)
    with pytest.raises(stagebench.BenchError, match="garbled"):
        stagebench.read_waveform(path)
    path.write_text("0 1 0 1\n" * 20)
    with pytest.raises(stagebench.BenchError, match="columns"):
        stagebench.read_waveform(path)
    with pytest.raises(stagebench.BenchError, match="missing"):
        stagebench.read_waveform(tmp_path / "none.txt")


def ramp_case(crossings):
    """A bench waveform whose bit crosses VDD/2 at the given fractions of one up ramp."""
    timing = stagebench.Schedule(plan_of(), 3.3)
    timing.ramps = [(0.0, 1.0, 10e-6, 11e-6), (1.0, 2.0, 11e-6, 10e-6)]
    timing.samples = {name: 0.0 for name in stagebench.POINTS}
    time = np.linspace(0.0, 2.0, 20001)
    bit = np.zeros_like(time)
    for index, at in enumerate(crossings):
        bit[time >= at] = 3.3 if index % 2 == 0 else 0.0
    bit[time >= 1.0] = 3.3
    bit[time >= 1.5] = 0.0
    return timing, time, bit


def test_threshold_from_both_ramps():
    timing, time, bit = ramp_case([0.5])
    values = stagebench.sampled(timing, time, np.zeros_like(time), bit, np.zeros_like(time))
    assert values["threshold"] == pytest.approx(10.5e-6, abs=2e-10)
    assert values["toggle_band"] == pytest.approx(0.0, abs=1e-12)


def test_toggle_band_is_measured():
    timing, time, bit = ramp_case([0.4, 0.45, 0.6])
    values = stagebench.sampled(timing, time, np.zeros_like(time), bit, np.zeros_like(time))
    assert values["toggle_band"] == pytest.approx(0.2e-6, abs=2e-10)


def test_a_ramp_without_crossing_fails():
    timing, time, bit = ramp_case([])
    bit[:] = 0.0
    with pytest.raises(stagebench.BenchError, match="did not cross"):
        stagebench.sampled(timing, time, np.zeros_like(time), bit, np.zeros_like(time))


def test_misses_in_both_orders():
    predicted = {name: 0.0 for name in PREDICTED.values()}
    predicted.update(threshold_na=12800.0, settle_ns=100.0, supply_ua=40.0,
                     systematic={"tt": {"a": 0.0, "c": 0.0, "r": 0.0}})
    measured = {"a_err_pct": 0.05, "c_err_pct": -0.11, "r_err_pct": 0.0, "threshold_na": 12811.0,
                "offset_na": -9.0, "toggle_na": 0.0, "settle_ns": 126.0, "idd_ua": 40.0}
    predicted["offset_budget_na"] = 400.0
    assert misses(predicted, measured, "tt") == {("tt", "c_err_pct"), ("tt", "threshold_na"),
                                                 ("tt", "settle_ns")}
    measured.update(c_err_pct=0.11, threshold_na=12789.0, settle_ns=74.0, offset_na=-401.0)
    assert ("tt", "offset_budget") in misses(predicted, measured, "tt")
    measured.update(offset_na=-9.0)
    assert misses(predicted, measured, "tt") == {("tt", "c_err_pct"), ("tt", "threshold_na"),
                                                 ("tt", "settle_ns")}


def test_trim_bits_hold_their_code_through_each_sample():
    # a PWL point only at each change would ramp every bit across the whole hold
    plan = sizing.plan_chain()[3]
    timing = stagebench.schedule(plan, 3.3)
    for code in range(2 ** plan.trim_bits):
        at = timing.samples[f"trim_{code}"]
        for bit, points in enumerate(timing.bits):
            times, levels = zip(*points)
            assert np.interp(at, times, levels) == pytest.approx(3.3 if (code >> bit) & 1 else 0.0)
    middle = 2 ** (plan.trim_bits - 1)
    at = timing.samples["high1"]
    for bit, points in enumerate(timing.bits):
        times, levels = zip(*points)
        assert np.interp(at, times, levels) == pytest.approx(3.3 if (middle >> bit) & 1 else 0.0)


# The limits at the other corners come from a run of the limit points alone, held against the
# whole bench at tt.
@pytest.fixture(scope="module")
def other_corners(tmp_path_factory, plans):
    return stagebench.limits(plans, tmp_path_factory.mktemp("limit"), ("tt",) + OTHER_CORNERS, cells=("stage_n",))


@SCHEMATIC
@pytest.mark.parametrize("corner", OTHER_CORNERS)
def test_residue_limit_at_the_other_corners(other_corners, corner):
    limits = other_corners[("stage_n", corner)]
    low, high = stagebench.LIMIT_RANGE
    assert low <= limits[-1] <= high
    assert max(limits) <= high


@SCHEMATIC
def test_limit_run_reads_the_limits_of_the_whole_bench(bench, other_corners):
    _, _, figures = bench
    assert other_corners[("stage_n", "tt")] == pytest.approx(figures[("stage_n", "tt")]["limit"], abs=1e-3)


def test_limit_schedule_holds_the_points_above_full_scale_only(plans):
    plan = next(plan for plan in plans if plan.cell == "stage_n")
    timing = stagebench.limit_schedule(plan, 3.3)
    assert list(timing.samples) == list(stagebench.LIMIT_POINTS)
    whole = stagebench.schedule(plan, 3.3)
    assert timing.time < whole.time / 4
    pedestal = stagebench.bench_pedestal(plan)
    for name, at in timing.samples.items():
        assert np.interp(at, *zip(*timing.input)) == pytest.approx(stagebench.POINTS[name] * plan.iref + pedestal)


def test_limits_of_an_unknown_cell_fail(plans, tmp_path):
    with pytest.raises(stagebench.BenchError, match="stage9"):
        stagebench.limits(plans, tmp_path, ("tt",), cells=("stage9",))


def test_limits_without_a_waveform_fail(plans, tmp_path, monkeypatch):
    monkeypatch.setattr(stagebench.spice, "run_many", lambda work, workers: [{"done": 1.0} for _ in work])
    with pytest.raises(stagebench.BenchError, match="missing"):
        stagebench.limits(plans, tmp_path, ("tt",), cells=("stage_n",))


def test_a_trimmed_load_sits_at_its_middle_code():
    plans = sizing.plan_chain()
    text, _ = stagebench.deck(plans[0], plans[1], "cells.spice", "tt")
    assert "xl inl outl irefl bl tal vdl 0 stage2" in text
    assert "xtl irefl tal 0 0 0 0 vdl vdl 0 trim2" in text
    text, _ = stagebench.deck(plans[4], plans[5], "cells.spice", "tt")
    assert "xtl" not in text


# Netlists given in place of the schematic

PORTS = ("IN", "OUT", "IREF", "B", "VDD", "VSS")


def schematic_cell(name="stage_n", ports=PORTS):
    return cells.Cell(name, ports, (), "nmos", "VSS")


def standin(text, extra=()):
    """An extracted-style copy of a schematic subcircuit: its header split over a continuation
    line, and the given wiring capacitors before .ends."""
    lines = text.splitlines()
    header = lines[1].split()
    lines[1] = " ".join(header[:4]) + "\n+ " + " ".join(header[4:])
    return "\n".join(["* stand-in for an extracted cell"] + lines[1:-1] + list(extra) + lines[-1:]) + "\n"


def write_standin(folder, text, name="stage_n"):
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    return path


def test_given_cell_is_taken_without_case(tmp_path):
    text = ".SUBCKT Stage_N in out iref b vdd vss\nXMD nd in vss vss sg13_hv_nmos w=1u l=1u\n.ENDS\n"
    given = stagebench.given_subcircuit(write_standin(tmp_path, text), schematic_cell())
    assert ".SUBCKT Stage_N in out iref b vdd vss" in given


def test_given_cell_joins_continuations(tmp_path):
    text = "* stage_n\n.subckt stage_n IN OUT\n+ IREF B VDD VSS\nCw0 IN VSS 1e-15\n.ends stage_n\n"
    given = stagebench.given_subcircuit(write_standin(tmp_path, text), schematic_cell())
    assert ".subckt stage_n IN OUT IREF B VDD VSS" in given.splitlines()


def test_missing_given_cell_fails(tmp_path):
    with pytest.raises(stagebench.BenchError, match="stage_n.spice for stage_n is missing"):
        stagebench.given_subcircuit(tmp_path / "stage_n.spice", schematic_cell())


def test_given_cell_of_another_name_fails(tmp_path):
    path = write_standin(tmp_path, ".subckt stage_p IN OUT IREF B VDD VSS\n.ends\n")
    with pytest.raises(stagebench.BenchError, match="defines no subcircuit stage_n, only stage_p"):
        stagebench.given_subcircuit(path, schematic_cell())


@pytest.mark.parametrize("ports", ["IN OUT B IREF VDD VSS", "IN OUT IREF B VDD", "IN OUT IREF B VDD VSS G"])
def test_given_cell_with_other_ports_fails(tmp_path, ports):
    path = write_standin(tmp_path, f".subckt stage_n {ports}\n.ends\n")
    with pytest.raises(stagebench.BenchError, match=f"stage_n has ports {ports}, the schematic cell"):
        stagebench.given_subcircuit(path, schematic_cell())


@pytest.mark.parametrize("text", [".subckt stage_n IN OUT IREF B VDD VSS\nCw0 IN VSS 1e-15\n",
                                  "+ IN OUT\n.subckt stage_n IN OUT IREF B VDD VSS\n.ends\n",
                                  ".subckt\n.ends\n"])
def test_garbled_given_cell_fails(tmp_path, text):
    with pytest.raises(stagebench.BenchError, match="garbled"):
        stagebench.given_subcircuit(write_standin(tmp_path, text), schematic_cell())


def test_given_cell_defined_twice_fails(tmp_path):
    text = ".subckt stage_n IN OUT IREF B VDD VSS\n.ends\n" * 2
    with pytest.raises(stagebench.BenchError, match="defines stage_n 2 times"):
        stagebench.given_subcircuit(write_standin(tmp_path, text), schematic_cell())


@pytest.fixture(scope="module")
def plans():
    return sizing.plan_chain()


def test_a_folder_gives_the_cell_and_its_slice(plans, tmp_path):
    plan = plans[0]
    for cell in stagecell.stage_cells(plan):
        write_standin(tmp_path, netlist.subcircuit(cell), cell.name)
    assert set(stagebench.given_netlists(plan, tmp_path)) == {"stage1", "trim1"}


def test_a_mapping_without_the_slice_fails(plans, tmp_path):
    plan = plans[0]
    path = write_standin(tmp_path, netlist.subcircuit(stagecell.stage(plan)), "stage1")
    with pytest.raises(stagebench.BenchError, match="no netlist given for trim1"):
        stagebench.given_netlists(plan, {"stage1": path})


def test_schematic_netlist_is_unchanged_without_given_cells(plans, tmp_path):
    path = stagebench.write_netlist(plans, tmp_path / "cells.spice")
    names = []
    expected = []
    for plan in plans:
        for cell in stagecell.stage_cells(plan):
            if cell.name not in names:
                names.append(cell.name)
                expected.append(netlist.subcircuit(cell))
    assert path.read_text() == "\n".join(expected)


def test_given_cell_replaces_the_schematic(plans, tmp_path):
    plan = next(plan for plan in plans if plan.cell == "stage_n")
    text = standin(netlist.subcircuit(stagecell.stage(plan)), ["Cw0 IN VSS 4e-14"])
    given = stagebench.given_netlists(plan, {"stage_n": write_standin(tmp_path, text)})
    written = stagebench.write_netlist(plans, tmp_path / "cells.spice", given).read_text()
    assert written.count(".subckt stage_n ") == 1
    assert "Cw0 IN VSS 4e-14" in written


def test_given_netlist_that_redefines_the_load_fails(plans, tmp_path):
    plan = next(plan for plan in plans if plan.cell == "stage_n")
    load = stagebench.load_for(plan, plans)
    text = netlist.subcircuit(stagecell.stage(plan)) + netlist.subcircuit(stagecell.stage(load))
    given = stagebench.given_netlists(plan, {"stage_n": write_standin(tmp_path, text)})
    with pytest.raises(stagebench.BenchError, match="also defines stage_p"):
        stagebench.write_netlist(plans, tmp_path / "cells.spice", given)


@pytest.fixture(scope="module")
def standin_bench(tmp_path_factory, plans):
    folder = tmp_path_factory.mktemp("standin")
    plan = next(plan for plan in plans if plan.cell == "stage_n")
    write_standin(folder, standin(netlist.subcircuit(stagecell.stage(plan)),
                                  ["Cw0 IN VSS 4e-14", "Cw1 IN OUT 5e-15", "Cw2 OUT VSS 1e-14"]))
    return stagebench.run(plans, tmp_path_factory.mktemp("standin_run"), corners=("tt",), cells=("stage_n",),
                          netlists=folder)


@SCHEMATIC
def test_extracted_figures_stand_beside_the_schematic(bench, standin_bench):
    # the stand-in adds wiring capacitance only: the static figures stay and the step slows
    _, _, figures = bench
    schematic, extracted = figures[("stage_n", "tt")], standin_bench[("stage_n", "tt")]
    for name in ("a_err_pct", "c_err_pct", "r_err_pct"):
        assert extracted[name] == pytest.approx(schematic[name], abs=0.01)
    assert extracted["threshold_na"] == pytest.approx(schematic["threshold_na"], abs=2.0)
    assert extracted["settle_ns"] > schematic["settle_ns"]
