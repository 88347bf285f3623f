"""Node capacitance bench: the method against hand calculations, and the bench's own checks."""

import math
from pathlib import Path

import pytest

from adcgen import netlist, nodecap, sizing, stagebench, stagecell

TOLERANCE = 0.25

# tests that share the schematic and stand-in runs run on one worker
BENCHES = pytest.mark.xdist_group("nodecap_benches")


def standin(text, extra):
    """An extracted-style copy of a schematic subcircuit: its header split over a continuation
    line, and the given wiring capacitors before .ends."""
    lines = text.splitlines()
    header = lines[1].split()
    lines[1] = " ".join(header[:4]) + "\n+ " + " ".join(header[4:])
    return "\n".join(["* stand-in for an extracted cell"] + lines[1:-1] + list(extra) + lines[-1:]) + "\n"


def near(measured, expected, tolerance=TOLERANCE):
    return abs(measured - expected) <= tolerance * expected


@pytest.fixture(scope="module")
def chain():
    tables = sizing.Tables()
    return tables, sizing.plan_chain(tables=tables)


@pytest.fixture(scope="module")
def schematic(chain, tmp_path_factory):
    _, plans = chain
    return nodecap.run(plans, tmp_path_factory.mktemp("nodecap"), cells=("stage_n", "stage1"), jobs=3)


@pytest.fixture(scope="module")
def extracted(chain, tmp_path_factory):
    # stage_n and stage1 with wiring on IN and G, and some elsewhere that must not count
    _, plans = chain
    folder = tmp_path_factory.mktemp("extracted")
    wiring = {"stage_n": ["Cw0 IN VSS 4e-14", "Cw1 IN OUT 5e-15", "Cw2 OUT VSS 1e-14"],
              "stage1": ["Cw0 G VSS 6e-14", "Cw1 IN VSS 2e-14", "Cw2 TA VSS 1e-14"]}
    for plan in (plans[0], next(plan for plan in plans if plan.cell == "stage_n")):
        for cell in stagecell.stage_cells(plan):
            (folder / f"{cell.name}.spice").write_text(standin(netlist.subcircuit(cell), wiring.get(cell.name, [])))
    return nodecap.run(plans, tmp_path_factory.mktemp("nodecap_extracted"), cells=("stage_n", "stage1"),
                       netlists=folder, jobs=3)


# The method against hand calculations

@pytest.mark.xfail(strict=False, reason="listed miss: the sizing's figure is taken at ss_hot and the "
                   "pedestal current, the bench's at tt and the carry, so they differ by 38 %")
@BENCHES
def test_stage_n_input_against_the_sizing_prediction(chain, schematic):
    # IN of stage_n is the diode and mirror gate node: five unit gates as the sizing counts them.
    # The sizing takes them at ss_hot and the pedestal current, where the diode sits after a step
    # to zero, and the bench at tt and the carry.
    tables, plans = chain
    plan = next(plan for plan in plans if plan.cell == "stage_n")
    predicted = sizing.predict(plan, plans, tables)["input_cap_ff"]
    measured = schematic["stage_n"]["in_ff"]
    assert not near(measured, predicted / 2)
    assert not near(measured, 2 * predicted)
    assert near(measured, predicted), f"{measured:.1f} fF measured, {predicted:.1f} fF predicted"


@BENCHES
def test_stage_n_input_against_five_gates_at_the_carry(chain, schematic):
    # the same five unit gates from the tt table, at the current the bench sets
    tables, plans = chain
    plan = next(plan for plan in plans if plan.cell == "stage_n")
    carry = plan.iref / 2 + stagebench.bench_pedestal(plan)
    expected = 5e15 * sizing.gate_capacitance(tables.get(plan.polarity), plan.unit, carry)
    measured = schematic["stage_n"]["in_ff"]
    assert not near(measured, expected / 2)
    assert not near(measured, 2 * expected)
    assert near(measured, expected), f"{measured:.1f} fF measured, {expected:.1f} fF from the tables"


@BENCHES
def test_extracted_wiring_adds_to_its_nodes_only(schematic, extracted):
    assert extracted["stage_n"]["in_ff"] - schematic["stage_n"]["in_ff"] == pytest.approx(45.0, abs=0.5)
    assert extracted["stage1"]["in_ff"] - schematic["stage1"]["in_ff"] == pytest.approx(20.0, abs=0.5)
    assert extracted["stage1"]["g_ff"] - schematic["stage1"]["g_ff"] == pytest.approx(60.0, abs=0.5)


# The bench's own checks

CELL = """* stage_n
.subckt stage_n IN OUT IREF B VDD VSS
XMD nd IN VSS VSS sg13_hv_nmos w=8.51u l=3u ng=1
XCD IN CAS nd VSS sg13_hv_nmos w=10.29u l=1u ng=1
XFL VDD X G VSS sg13_hv_nmos w=200u l=0.5u ng=1
Cw0 G nd 1e-15
.ends stage_n
"""


def test_probe_is_brought_out_and_other_nets_grounded():
    lines = nodecap.prepared(CELL, "stage_n", ["G"]).splitlines()
    assert ".subckt stage_n IN OUT IREF B VDD VSS G" in lines
    grounds = sorted(line.split()[1] for line in lines if line.startswith("cground"))
    assert grounds == ["CAS", "X", "nd"]
    assert lines[-1] == ".ends stage_n"


def test_start_netlist_has_no_grounds():
    text = nodecap.prepared(CELL, "stage_n", ["G"], grounds=False)
    assert "cground" not in text
    assert ".subckt stage_n IN OUT IREF B VDD VSS G" in text


def test_missing_probe_net_fails():
    with pytest.raises(nodecap.NodecapError, match="no inner net G"):
        nodecap.prepared(CELL.replace(" G ", " Y "), "stage_n", ["G"])


def test_resistive_extraction_fails():
    with pytest.raises(nodecap.NodecapError, match="resistors"):
        nodecap.prepared(CELL.replace("Cw0 G nd 1e-15", "R0 G G.1 12"), "stage_n", ["G"])


@pytest.mark.parametrize("text, reason", [(CELL.replace(".ends stage_n\n", ""), "no .ends"),
                                          (CELL.replace("stage_n", "stage_p"), "defines it 0 times"),
                                          (CELL + CELL, "defines it 2 times")])
def test_garbled_cell_fails(text, reason):
    with pytest.raises(nodecap.NodecapError, match=reason):
        nodecap.prepared(text, "stage_n", [])


def test_measured_nodes(chain):
    _, plans = chain
    assert nodecap.measured_nodes(plans[0]) == ["in", "g"]
    assert nodecap.measured_nodes(plans[4]) == ["in"]


def test_decks(chain):
    _, plans = chain
    plan, load = plans[0], stagebench.load_for(plans[0], plans)
    start = nodecap.deck(plan, load, "cells.spice", 0.495)
    assert "cground" not in start and "itest" not in start and ".nodeset" not in start
    assert "iin vdl in pwl(0 0 1e-06 1.2672e-05)" in start
    measure = nodecap.deck(plan, load, "cells.spice", 0.505, state={"in": 1.2, "x1.g": 1.1})
    assert "iin vdl in dc 1.2928e-05" in measure
    assert ".nodeset v(in)=1.2 v(x1.g)=1.1" in measure
    assert "x1 in out iref b ta vdd 0 g stage1" in measure
    assert "cground_g g 0 1" in measure and "itest_g 0 g dc 0 ac 0" in measure
    # the start-up records its last 5 ns at no larger step than its own
    assert "tran 1e-09 3e-06 2.995e-06 1e-09 uic" in start


def write_state(tmp_path, text):
    path = tmp_path / "state.txt"
    path.write_text(text)
    return path


def test_state_is_the_last_time_point(tmp_path):
    path = write_state(tmp_path, " time in x1.g vdd#branch time\n 1e-6 1.0 2.0 -1e-5 1e-6\n 2e-6 1.1 2.1 -1e-5 2e-6\n")
    assert nodecap.read_state(path) == {"in": 1.1, "x1.g": 2.1}


@pytest.mark.parametrize("text, reason", [("", "no time point"),
                                          (" time in x1.g\n 1e-6 1.0\n", "2 values"),
                                          (" time in x1.g\n 1e-6 1.0 abc\n", "x1.g = abc"),
                                          (" time in x1.g\n 1e-6 1.0 nan\n", "x1.g = nan"),
                                          (" time out\n 1e-6 1.0\n", "no node in")])
def test_garbled_state_fails(tmp_path, text, reason):
    with pytest.raises(nodecap.NodecapError, match=reason):
        nodecap.read_state(write_state(tmp_path, text))


def test_missing_state_fails(tmp_path):
    with pytest.raises(nodecap.NodecapError, match="missing"):
        nodecap.read_state(tmp_path / "state.txt")


def test_transient_start_under_the_grounds_fails(tmp_path):
    log = tmp_path / "nodecap.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    nodecap.check_log(log)
    log.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(nodecap.NodecapError, match="transient start"):
        nodecap.check_log(log)
    with pytest.raises(nodecap.NodecapError, match="missing"):
        nodecap.check_log(tmp_path / "none.log")


@pytest.mark.parametrize("shift", [-nodecap.DRIFT * 1.01, nodecap.DRIFT * 1.01])
def test_operating_point_off_the_start_fails(shift):
    with pytest.raises(nodecap.NodecapError, match="mV apart"):
        nodecap.check_drift({"in_volts": 1.0 + shift}, {"in": 1.0}, ["in"])


@pytest.mark.parametrize("shift", [-nodecap.DRIFT * 0.99, nodecap.DRIFT * 0.99])
def test_operating_point_near_the_start_passes(shift):
    nodecap.check_drift({"in_volts": 1.0 + shift}, {"in": 1.0}, ["in"])


def test_operating_point_without_a_figure_fails():
    with pytest.raises(nodecap.NodecapError, match="no operating point"):
        nodecap.check_drift({}, {"in": 1.0}, ["in"])


def side(low, high, node="in"):
    return {f"{node}_low": low, f"{node}_high": high}


def test_larger_side_counts_in_both_orders():
    assert nodecap.capacitance([side(4e-13, 4e-13), side(5e-13, 5e-13)], "in") == 5e-13
    assert nodecap.capacitance([side(5e-13, 5e-13), side(4e-13, 4e-13)], "in") == 5e-13


@pytest.mark.parametrize("factor", [1 - nodecap.FLATNESS * 1.01, 1 + nodecap.FLATNESS * 1.01])
def test_figure_that_moves_with_frequency_fails(factor):
    with pytest.raises(nodecap.NodecapError, match="apart"):
        nodecap.capacitance([side(4e-13 * factor, 4e-13)], "in")


@pytest.mark.parametrize("factor", [1 - nodecap.FLATNESS * 0.99, 1 + nodecap.FLATNESS * 0.99])
def test_figure_flat_within_the_limit_passes(factor):
    assert nodecap.capacitance([side(4e-13 * factor, 4e-13)], "in") == 4e-13


@pytest.mark.parametrize("values, reason", [({}, "missing"), (side(math.nan, 4e-13), "garbled"),
                                            (side(-4e-13, -4e-13), "not a capacitance"),
                                            (side(4e-13, 4e-13, "g"), "missing")])
def test_bad_figure_fails(values, reason):
    with pytest.raises(nodecap.NodecapError, match=reason):
        nodecap.capacitance([values], "in")


def test_no_run_fails():
    with pytest.raises(nodecap.NodecapError, match="no run"):
        nodecap.capacitance([], "in")


def test_unknown_cell_fails(chain, tmp_path):
    _, plans = chain
    with pytest.raises(nodecap.NodecapError, match="no stage cell named stage9"):
        nodecap.run(plans, tmp_path, cells=("stage9",))


def test_extracted_cell_with_other_ports_fails(chain, tmp_path):
    _, plans = chain
    plan = next(plan for plan in plans if plan.cell == "stage_n")
    text = netlist.subcircuit(stagecell.stage(plan)).replace("IN OUT IREF B", "IN OUT B IREF", 1)
    (tmp_path / "stage_n.spice").write_text(text)
    with pytest.raises(stagebench.BenchError, match="has ports IN OUT B IREF"):
        nodecap.run(plans, tmp_path / "run", cells=("stage_n",), netlists=tmp_path)


def test_missing_extracted_cell_fails(chain, tmp_path):
    _, plans = chain
    with pytest.raises(stagebench.BenchError, match="missing"):
        nodecap.run(plans, tmp_path / "run", cells=("stage_n",), netlists=tmp_path)


# input nodes against their budgets

def budget_case(chain, values):
    _, plans = chain
    return {row[0] + " " + row[1]: row for row in nodecap.held(plans, values)}


def test_budget_just_past_the_limit(chain):
    later = nodecap.LATER_BUDGET_FF
    rows = budget_case(chain, {"stage_n": {"in_ff": later}, "stage_p": {"in_ff": later + 0.1}})
    assert rows["stage_n IN"][4] and not rows["stage_p IN"][4]


def test_stage_1_counts_the_source(chain):
    budget = nodecap.BUDGET_FF[1]
    rows = budget_case(chain, {"stage1": {"in_ff": budget - nodecap.SOURCE_FF + 0.1, "g_ff": budget}})
    assert rows["stage1 IN"][2] == pytest.approx(budget + 0.1)
    assert not rows["stage1 IN"][4]
    assert rows["stage1 G"][4], "G carries no source capacitance"


@pytest.mark.parametrize("values", [{"stage1": {"in_ff": 10.0}}, {"stage_n": {"in_ff": float("nan")}},
                                    {"stage_n": {"in_ff": -5.0}}, {}])
def test_missing_or_garbled_capacitance_fails(chain, values):
    with pytest.raises(nodecap.NodecapError):
        budget_case(chain, values)


# The extracted stage_n against its budget, with the listed misses of tests/cases. make sizing
# measures every extracted tile.

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"


def listed_misses():
    lines = (Path(__file__).parent / "cases" / "nodecap_misses.txt").read_text().splitlines()
    return {tuple(line.split()) for line in lines if line.strip() and not line.startswith("#")}


def test_extracted_input_nodes_hold_or_are_listed(chain, tmp_path):
    _, plans = chain
    figures = nodecap.run(plans, tmp_path, cells=("stage_n",), netlists=EXTRACTED, jobs=2, strict=False)
    rows = nodecap.held(plans, figures)
    unmeasured = {cell for cell, value in figures.items() if isinstance(value, str)}
    assert {row[0] for row in rows} | unmeasured == {"stage_n"}
    found = {(cell, node) for cell, node, _, _, met in rows if not met} | {(cell, "unmeasured") for cell in unmeasured}
    assert found <= listed_misses(), sorted(found - listed_misses())


def test_a_cell_given_as_a_reason_is_left_out_of_the_budgets(chain):
    rows = budget_case(chain, {"stage1": "node in sits at 1.18 V", "stage_n": {"in_ff": 10.0}})
    assert set(rows) == {"stage_n IN"}
