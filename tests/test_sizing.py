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

# tests of the chain fixture run on one worker
CHAIN = pytest.mark.xdist_group("sizing_chain")


@pytest.fixture(scope="module")
def chain():
    tables = sizing.Tables()
    plans = sizing.plan_chain(tables=tables)
    return plans, {plan.index: sizing.predict(plan, plans, tables) for plan in plans}


def bench_figures(**changes):
    values = {name: 0.0 for _, name, _ in report.BENCH_ROWS}
    values.update(changes)
    return values


@CHAIN
def test_predictions_by_corner(chain):
    plans, predictions = chain
    figures = predictions[plans[4].index]
    assert sizing.prediction_of("settle_ns", figures, "ss_hot") == figures["settle_ns"]
    assert sizing.prediction_of("settle_ns", figures, "tt") is None
    assert sizing.prediction_of("idd_ua", figures, "tt") == figures["supply_ua"]
    assert sizing.prediction_of("threshold_na", figures, "tt") is None


@CHAIN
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


# slopes, the x1 stage, pedestals, the limiter and the supply

def test_slope_sigmas_by_hand():
    # equal chords of 10 /V and 1 mV: a = 10 mV x sqrt(1.5), c/a = 1 mV x sqrt(0 + 200 / 2)
    a, ca = sizing.slope_threshold_sigmas(1e-3, 10.0, 10.0, 2)
    assert a == pytest.approx(0.010 * math.sqrt(1.5))
    assert ca == pytest.approx(0.010)
    # c's chord 12 and a's 8: the diode leaves 4 mV, the units sqrt((144 + 64) / 2) mV
    a, ca = sizing.slope_threshold_sigmas(1e-3, 12.0, 8.0, 2)
    assert a == pytest.approx(0.008 * math.sqrt(1.5))
    assert ca == pytest.approx(1e-3 * math.sqrt(16 + 104))
    # the other order keeps c/a and moves a
    swapped_a, swapped_ca = sizing.slope_threshold_sigmas(1e-3, 8.0, 12.0, 2)
    assert swapped_ca == pytest.approx(ca) and swapped_a == pytest.approx(0.012 * math.sqrt(1.5))
    # one unit per copy: c/a holds each unit's error whole
    _, single = sizing.slope_threshold_sigmas(1e-3, 10.0, 10.0, 1)
    assert single == pytest.approx(1e-3 * math.sqrt(200))


def test_square_law_slope_error_is_half_the_current_error():
    # I = K / 2 (V - VT)^2, so gm = sqrt(2 K I): the chord between 4 and 9 uA is sqrt(2 K) / 5e-3,
    # half of gm/ID = sqrt(2 K / I) at 6.25 uA
    k, vt = 1e-4, 0.5

    class SquareLaw:
        def look_at(self, name, l, vds, vsb=0.0, id_w=None):
            return vt + math.sqrt(2 * id_w / k)

        def look(self, name, l, vgs, vds, vsb=0.0):
            return k * (vgs - vt)

    chord = sizing.chord(SquareLaw(), (1.0, 1.0), 4e-6, 9e-6)
    assert chord == pytest.approx(math.sqrt(2 * k) / 5e-3)
    assert chord == pytest.approx(math.sqrt(2 * k / 6.25e-6) / 2)


def test_inl_by_hand():
    # stage 1: 2 sigma of 0.2 % over half of 128 codes
    assert sizing.inl_lsb(0.002, 1) == pytest.approx(0.256)
    assert sizing.inl_lsb(0.002, 2) == pytest.approx(0.128)


def test_x1_stage_halves_the_full_scale_behind_it():
    irefs, scales = sizing.chain_scales(8)
    assert irefs == pytest.approx([25.6e-6, 25.6e-6] + [12.8e-6] * 6)
    assert scales == pytest.approx([1, 1, 2, 4, 8, 16, 32, 64])
    plans = sizing.plan_chain()
    second = plans[1]
    assert second.gain == 1 and second.reference_current == pytest.approx(12.8e-6)
    assert second.copy_fingers == sizing.FINGERS // 2 and second.input_scale == pytest.approx(2.0)
    assert sizing.offset_budget_na(second.carry_scale) == pytest.approx(25.0)
    assert plans[2].reference_current == pytest.approx(12.8e-6)


def test_limit_within_its_spread_and_just_past_it():
    # 1.15 x 12.8 uA over 3.2 uA is 4.6: one diode finger gives 1.25, two give 9 / 2 = 1.125
    assert sizing.limiter_fingers(12.8e-6, 3.2e-6) == (2, 9)
    # 0.8 uA: 37 fingers of one give 1.156, within 0.03 of 1.15
    assert sizing.limiter_fingers(25.6e-6, 0.8e-6) == (1, 37)
    # 1.125 lies 0.025 off: a spread just under it takes three diode fingers and 14, 1.167
    assert sizing.limiter_fingers(12.8e-6, 3.2e-6, spread=0.024) == (3, 14)
    assert sizing.limiter_fingers(12.8e-6, 3.2e-6, spread=0.026) == (2, 9)
    # none within the spread: the nearest
    assert sizing.limiter_fingers(12.8e-6, 3.2e-6, most=1, spread=0.0) == (1, 5)


def test_every_limit_lies_between_1_05_and_1_3_of_its_residue():
    for plan in sizing.plan_chain():
        assert 1.05 <= plan.limit_current / plan.reference_current <= 1.3


def test_supply_inputs_sit_at_every_limit_above_full_scale():
    plans = sizing.plan_chain()
    inputs = sizing.chain_inputs(plans, 30e-6)
    assert inputs[0] == pytest.approx(30.05e-6)
    for plan, value in zip(plans, inputs[1:]):
        assert value == pytest.approx(plan.limit_current)


def test_a_wider_pedestal_costs_supply_and_shortens_the_tail(monkeypatch):
    tables = sizing.Tables()
    monkeypatch.setattr(sizing, "PEDESTALS", {**sizing.PEDESTALS, 6: 1 / 32})
    narrow = sizing.plan_chain(tables=tables)
    monkeypatch.setattr(sizing, "PEDESTALS", {**sizing.PEDESTALS, 6: 1 / 8})
    wide = sizing.plan_chain(tables=tables)
    assert wide[5].pedestal > narrow[5].pedestal
    assert sizing.tail_ns(wide[5], tables)[0] < sizing.tail_ns(narrow[5], tables)[0]
    assert sum(sizing.chain_supply(wide, tables)) > sum(sizing.chain_supply(narrow, tables))
