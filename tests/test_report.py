"""The chain section of the design notes."""

import pytest

from adcgen import chainbench, report

PAGE = f"Design notes\n\nThe chain\n---------\n\n{report.CHAIN_BEGIN}\nold\n{report.CHAIN_END}\n\nRun times\n"


def corner_result(settle):
    result = chainbench.CornerResult("tt")
    result.levels["127c"] = chainbench.Level("127c", 12.70e-6, 127, 0.5)
    result.levels["128c"] = chainbench.Level("128c", 12.80e-6, 128, 0.3)
    result.steps = [chainbench.Step("127c", "128c", 128, 128, [settle] + [10.0] * 7, [1, 1, 1, 1, 1, 1, 1, 3]),
                    chainbench.Step("128c", "127c", 127, 126, [50.0] * 8, [1] * 8)]
    return result


def test_the_section_replaces_only_what_lies_between_its_markers():
    text = report.replace_section(PAGE, [report.CHAIN_BEGIN, "new", report.CHAIN_END])
    assert "old" not in text and "new" in text
    assert text.startswith("Design notes") and text.endswith("Run times\n")


@pytest.mark.parametrize("page", ["no markers\n", PAGE + report.CHAIN_BEGIN + "\n", PAGE.replace(report.CHAIN_END, "")])
def test_a_page_without_one_pair_of_markers_fails(page):
    with pytest.raises(ValueError, match="markers"):
        report.replace_section(page, [])


def test_the_section_gives_levels_carries_and_failed_steps():
    lines = report.chain_section({"tt": corner_result(210.0)}, None, {}, {}, "make chain")
    text = "\n".join(lines)
    assert lines[0] == report.CHAIN_BEGIN and lines[-1] == report.CHAIN_END
    assert "12.800 / 128 / 0.30 close" in text
    assert "127c to 128c  210" in text
    assert "fails (126)" in text


def test_a_retried_run_is_noted_with_its_first_run_and_step():
    result = corner_result(210.0)
    result.retried = ["tt_step1_retry_1n"]
    text = "\n".join(report.chain_section({"tt": result}, None, {}, {}, "make chain"))
    assert "tt: tt_step1 stalled and ran again at a largest step of 1n in tt_step1_retry_1n" in text


def test_cells_given_as_a_reason_are_the_unmeasured_ones():
    assert report.unmeasured({"stage1": "node in moved", "stage_n": {"in_ff": 10.0}}) == {"stage1": "node in moved"}
    assert report.unmeasured({}) == {}


def test_simple_table_pads_to_the_widest_cell():
    lines = report.simple_table(["a", "bb"], [["ccc", "d"]])
    assert lines[0] == "===  =="
    assert lines[3] == "ccc  d"


# Decision bench section

def decision_case(measured_ns):
    from types import SimpleNamespace
    from adcgen import decision
    plan = SimpleNamespace(index=1, iref=25.6e-6, cell="stage1", carry_scale=1.0)
    names = [decision.Step(sense * current, -sense * current, plan.iref).name
             for current in (100e-9, 50e-9) for sense in (1, -1)]
    values = {"decisions": {name: (None if value is None else value * 1e-9, 1)
                            for name, value in zip(names, measured_ns)}}
    values["decisions"]["100 nA rising, after large"] = (80e-9, 3)
    return plan, values


def test_decisions_just_inside_the_tolerance_hold_and_just_past_it_miss():
    plan, values = decision_case([37.4, 49.9, 62.4, 99.9])
    predictions = {1: {"decision": {"tt": (30.0, 40.0, 50.0, 80.0)}}}
    lines = report.decision_section([plan], predictions, {("stage1", "tt"): values}, "make sizing")
    text = "\n".join(lines)
    assert "30 / 37, held" in text and "40 / 50, held" in text
    assert "50 / 62, held" in text and "80 / 100, held" in text
    plan, values = decision_case([37.6, 29.9, None, 100.1])
    lines = report.decision_section([plan], predictions, {("stage1", "tt"): values}, "make sizing")
    text = "\n".join(lines)
    assert "30 / 38, missed" in text and "40 / 30, missed" in text and "50 / undecided, missed" in text
    assert "80 / 100, missed" in text
    assert "stage1 at tt, rising: predicted 30 ns, bench 38" in text
    assert "most crossings 3" in text


def test_a_cell_the_decision_bench_could_not_read_shows_its_reason():
    from types import SimpleNamespace
    plan = SimpleNamespace(index=1, iref=25.6e-6, cell="stage1", carry_scale=1.0)
    lines = report.decision_section([plan], {1: {"decision": {}}}, {("stage1", "tt"): "simulation failed: x"},
                                    "make sizing")
    assert any("simulation failed: x" in line for line in lines)


# Tails and supply on the chain

def tail_result(corner, bits):
    result = chainbench.CornerResult(corner)
    result.steps = [chainbench.Step("255", "0", 0, 0, bits, [1] * 8)]
    return result


def test_tails_are_the_gaps_between_successive_bits():
    step = chainbench.Step("255", "0", 0, 0, [10.0, 30.0, 25.0, 50.0], [1] * 4)
    assert chainbench.stage_tails(step) == {2: 20.0, 3: -5.0, 4: 25.0}


def test_a_tail_just_inside_the_tolerance_holds_and_just_past_it_misses():
    # stage 2 predicted 40 ns: 49.9 holds, stage 3 predicted 20 ns: 25.1 misses
    bits = [10.0, 59.9, 85.0] + [85.0] * 5
    predicted = {"tails": {2: 40.0, 3: 20.0, 4: 1.0, 5: 1.0, 6: 1.0, 7: 1.0, 8: 1.0}}
    rows, misses = report.tail_rows({"ss_hot": tail_result("ss_hot", bits)}, predicted)
    by_stage = {row[2]: row for row in rows}
    assert by_stage["2"][4] == "40, held" and by_stage["3"][4] == "20, missed"
    assert any(miss.startswith("stage 3 on 255 to 0") for miss in misses)
    assert not any(miss.startswith("stage 2 ") for miss in misses)


def test_a_tail_on_its_line_meets_it_and_just_past_it_misses():
    line = report.sizing.TAIL_LINES_NS[2]
    met, _ = report.tail_rows({"tt": tail_result("tt", [0.0, line] + [line] * 6)}, {})
    missed, _ = report.tail_rows({"tt": tail_result("tt", [0.0, line + 0.1] + [line + 0.1] * 6)}, {})
    assert met[0][6] == "met" and missed[0][6] == "missed"
    # no prediction away from ss_hot
    assert met[0][4] == "-"


def test_the_study_steps_form_one_walk_through_the_study_levels():
    path = chainbench.walk(list(chainbench.STUDY_STEPS), chainbench.STUDY_STEPS[0][0])
    assert len(path) == len(chainbench.STUDY_STEPS) + 1
    windows = {name for name, _, _ in chainbench.windows()}
    assert set(chainbench.STUDY_WINDOWS) <= windows
