"""Bad requests to the sizing tool, and a hand check of its matching figures."""

import math

import pytest

from adcgen import report, sizing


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


# the extracted section of the report

@pytest.fixture(scope="module")
def chain():
    tables = sizing.Tables()
    plans = sizing.plan_chain(tables=tables)
    return plans, {plan.index: sizing.predict(plan, plans, tables) for plan in plans}


def bench_figures(**changes):
    values = {name: 0.0 for _, name, _ in report.BENCH_ROWS}
    values.update(changes)
    return values


def test_predictions_by_corner(chain):
    plans, predictions = chain
    figures = predictions[plans[4].index]
    assert sizing.prediction_of("settle_ns", figures, "ss_hot") == figures["settle_ns"]
    assert sizing.prediction_of("settle_ns", figures, "tt") is None
    assert sizing.prediction_of("idd_ua", figures, "tt") == figures["supply_ua"]
    assert sizing.prediction_of("threshold_na", figures, "tt") is None


def test_extracted_section_shows_all_three(chain):
    plans, predictions = chain
    bench = {("stage_n", "tt"): bench_figures(settle_ns=37.0)}
    extracted = {("stage_n", "tt"): bench_figures(settle_ns=48.0), ("stage_n", "ss_hot"): "simulation failed: x"}
    capacitance = ({"stage_n": {"in_ff": 390.0}}, {"stage_n": {"in_ff": 401.0}})
    text = "\n".join(report.extracted_section(plans, predictions, bench, extracted, capacitance, "make sizing"))
    assert "- / 37.0 / 48.0" in text
    assert "read / simulation failed: x" in text or "not run / simulation failed: x" in text
    assert "stage_n IN" in text and "401" in text and "missed" in text


# command lines of the sizing and its page

STAGE_CELLS = ("stage1", "trim1", "stage2", "trim2", "stage3", "trim3", "stage4", "trim4", "stage_n", "stage_p")


def test_cells_command_writes_every_stage_cell_once(tmp_path, capsys):
    assert sizing.main(["cells", "--out", str(tmp_path)]) == 0
    assert sorted(path.stem for path in tmp_path.iterdir()) == sorted(STAGE_CELLS)
    assert capsys.readouterr().out.split() == [str(tmp_path / f"{name}.spice") for name in STAGE_CELLS]


def test_predictions_command_prints_every_distinct_cell(capsys):
    assert sizing.main(["predictions", "--stages", "4"]) == 0
    out = capsys.readouterr().out
    assert "stage4 (stage 4)" in out and "stage_n" not in out
    assert out.count("gate area (um2) = ") == 4


def test_commands_without_tables_fail(tmp_path, capsys):
    assert sizing.main(["cells", "--tables", str(tmp_path), "--out", str(tmp_path / "spice")]) == 2
    assert report.main(["sizing", "--tables", str(tmp_path), "--report", str(tmp_path / "sizing.rst")]) == 2
    assert "corner tt" in capsys.readouterr().err
    assert not (tmp_path / "spice").exists() and not (tmp_path / "sizing.rst").exists()


@pytest.mark.parametrize("argv", [[], ["nopage"]])
def test_report_needs_a_known_page(argv):
    with pytest.raises(SystemExit):
        report.main(argv)
