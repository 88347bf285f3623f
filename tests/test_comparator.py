"""The decision model of the comparator against hand calculations and the tables."""

import dataclasses

import pytest

from adcgen import comparator as cm
from adcgen import sizing


def node(**changes):
    values = dict(a=50e-15, miller=2e-15, t=10e-15, gm=40e-6, go=0.0, low_edge=1.1, high_edge=2.1,
                  trip=1.6, logic=0.0)
    values.update(changes)
    return cm.Node(**values)


# Travel against its two limits

def test_travel_without_miller_follows_the_parabola_of_an_integrating_inverter():
    model = node(miller=1e-19)
    parabola, _ = cm.hand_check(model.gm, model.a, model.t, model.miller, 100e-9, 0.5)
    assert cm.travel(model, 100e-9, 0.5, slope=1e-6) == pytest.approx(parabola, rel=0.02)


def test_travel_with_a_strong_inverter_is_held_by_the_miller_coupling():
    model = node(gm=40e-3)
    _, slope = cm.hand_check(model.gm, model.a, model.t, model.miller, 100e-9, 0.5)
    assert cm.travel(model, 100e-9, 0.5, slope=1e-6) == pytest.approx(slope, rel=0.02)


def test_the_input_lag_slows_travel_and_the_old_current_speeds_its_start():
    model = node()
    plain = cm.travel(model, 100e-9, 0.5, slope=1e-6)
    assert cm.travel(model, 100e-9, 0.5, lag=10e-9, slope=1e-6) > plain
    assert cm.travel(model, 100e-9, 0.5, slope=0.05) < plain


def test_travel_of_no_swing_takes_no_time():
    assert cm.travel(node(), 100e-9, 0.0) == 0.0
    assert cm.travel(node(), 100e-9, -0.1) == 0.0


def test_travel_just_inside_its_longest_time_passes_and_just_past_it_fails():
    # Miller-limited, about swing x miller / current plus a few ns
    model = node(gm=40e-3, miller=2e-15)
    assert cm.travel(model, 1e-9, 0.95, slope=1e-6) < cm.LONGEST
    with pytest.raises(cm.ComparatorError, match="does not move"):
        cm.travel(model, 1e-9, 1.05, slope=1e-6)


def test_travel_without_a_net_current_fails():
    with pytest.raises(cm.ComparatorError, match="does not move"):
        cm.travel(node(), 0.0, 0.5, slope=1e-6)


# Decisions of both polarities

@pytest.mark.parametrize("low, high", [(1.1, 2.3), (1.5, 1.9)])
def test_rising_is_the_upward_travel_on_an_nmos_stage_and_the_downward_one_on_a_pmos_stage(monkeypatch, low,
                                                                                          high):
    model = node(low_edge=low, high_edge=high, trip=1.7)
    monkeypatch.setattr(cm, "model", lambda *args: model)
    up = cm.travel(model, 100e-9, 1.7 - low, slope=cm.SLOPE_FACTOR * cm.BOLTZMANN * 300.15 / cm.CHARGE)
    down = cm.travel(model, 100e-9, high - 1.7, slope=cm.SLOPE_FACTOR * cm.BOLTZMANN * 300.15 / cm.CHARGE)
    nmos = dataclasses.make_dataclass("Plan", ["polarity"])("nmos")
    pmos = dataclasses.make_dataclass("Plan", ["polarity"])("pmos")
    assert cm.decision(nmos, None, "tt", 27, 3.3, 100e-9) == pytest.approx((up, down))
    assert cm.decision(pmos, None, "tt", 27, 3.3, 100e-9) == pytest.approx((down, up))


def test_the_model_refuses_another_comparator():
    plans = sizing.plan_chain(comparator="traff")
    with pytest.raises(cm.ComparatorError, match="shifted"):
        cm.model(plans[0], sizing.Tables(), "tt", 27, 3.3, 100e-9)


# The model on the tables

# tests of the chain fixture run on one worker
CHAIN = pytest.mark.xdist_group("comparator_chain")


@pytest.fixture(scope="module")
def chain():
    tables = sizing.Tables()
    return tables, sizing.plan_chain(tables=tables)


@CHAIN
def test_the_bit_trips_inside_the_dead_band_at_both_bench_corners(chain):
    tables, plans = chain
    for plan in plans:
        for corner in sizing.BENCH_CORNERS:
            process, vdd, temp = sizing.CORNERS[corner]
            model = cm.model(plan, tables, process, temp, vdd, 100e-9 * plan.carry_scale)
            assert model.low_edge < model.trip < model.high_edge


@CHAIN
def test_a_larger_net_current_decides_sooner(chain):
    tables, plans = chain
    slow = sizing.decision_ns(plans[0], tables, "ss_hot", 0.5)
    fast = sizing.decision_ns(plans[0], tables, "ss_hot", 1.0)
    assert all(quick < late for quick, late in zip(fast, slow))


@CHAIN
def test_trip_of_equal_inverters_sits_where_their_currents_meet(chain):
    tables, _ = chain
    n, p = tables.get("nmos"), tables.get("pmos")
    level = cm.trip(n, p, (0.3, 1.0), (0.3, 1.0), 3.3)
    assert n.look("id_w", 1.0, level, level) == pytest.approx(p.look("id_w", 1.0, 3.3 - level, 3.3 - level),
                                                              rel=1e-3)
    assert cm.trip(n, p, (0.3, 4.0), (0.3, 1.0), 3.3) > level


# Cells of every candidate

@pytest.mark.parametrize("kind", sizing.COMPARATORS)
def test_every_candidate_builds_each_cell_with_unique_device_names(kind):
    from adcgen import stagecell
    for cell in stagecell.distinct_cells(sizing.plan_chain(comparator=kind)):
        names = [device.name.upper() for device in cell.devices]
        assert len(names) == len(set(names)), cell.name


def test_an_unknown_comparator_fails():
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.plan_chain(comparator="nokit")


@CHAIN
def test_the_shifted_pair_drives_its_pmos_from_the_shifter_on_both_polarities(chain):
    from adcgen import stagecell
    _, plans = chain
    for plan in plans[:2]:
        devices = {device.name: device for device in stagecell.stage(plan).devices}
        pmos = [devices[name] for name in ("XF", "XU") if devices[name].polarity == "pmos"]
        nmos = [devices[name] for name in ("XF", "XU") if devices[name].polarity == "nmos"]
        assert [device.gate for device in pmos] == ["TP"] and [device.gate for device in nmos] == ["T"]
        assert devices["XSH"].gate == "T" and devices["XSH"].source == "TP"


@CHAIN
def test_nothing_switched_hangs_on_iref_or_loads_the_comparison_node_per_finger(chain):
    from adcgen import stagecell
    _, plans = chain
    plan = plans[0]
    stage, trim = stagecell.stage_cells(plan)
    devices = {device.name: device for device in stage.devices}
    assert devices["XDC"].gate == "DG"
    switches = [device for device in trim.devices if device.name.startswith("XTW")]
    assert len(switches) == plan.trim_bits and all(device.fingers == 1 for device in switches)


@CHAIN
def test_only_stage_4_and_the_untrimmed_pmos_cell_draw_a_hysteresis_current_from_their_comparison_node(chain):
    from adcgen import stagebench, stagecell
    _, plans = chain
    names = ("XHY", "XHYA", "XHYD")
    shares = {"stage4": sizing.TRIMMED_HYSTERESIS[4], "stage_p": sizing.HYSTERESIS}
    assert shares["stage4"] < shares["stage_p"]
    for plan in stagebench.distinct_plans(plans):
        devices = {device.name: device for device in stagecell.stage(plan).devices}
        if plan.cell not in shares:
            assert not set(names) & set(devices), plan.cell
            continue
        sink, into, away = (devices[name] for name in names)
        assert sink.polarity == into.polarity == away.polarity == "nmos"
        assert (sink.gate, sink.source, sink.drain) == ("IREF", "VSS", "nhy")
        # from A (TA on a trimmed stage) while B is 0, from VDD while B is 1, never from OUT
        node = "TA" if plan.trimmed else "A"
        assert (into.gate, into.source, into.drain) == ("BN", "nhy", node)
        assert (away.gate, away.source, away.drain) == ("B", "nhy", "VDD")

        # its W/L against one Iref finger
        finger = plan.reference_finger[0] / plan.reference_finger[1]
        current = plan.iref / sizing.FINGERS * sink.w / sink.l / finger
        assert current == pytest.approx(shares[plan.cell] * plan.iref, rel=0.02)
        if plan.trimmed:
            assert plan.hysteresis_current * 1e9 < sizing.offset_budget_na(plan.carry_scale)


@CHAIN
def test_only_stage_1_holds_its_dump_gate_with_a_capacitor(chain):
    from adcgen import stagebench, stagecell
    _, plans = chain
    for plan in stagebench.distinct_plans(plans):
        devices = {device.name: device for device in stagecell.stage(plan).devices}
        if plan.index != 1:
            assert "XDGC" not in devices, plan.cell
            continue
        capacitor = devices["XDGC"]
        assert (capacitor.polarity, capacitor.gate, capacitor.drain, capacitor.source) == ("pmos", "DG", "VDD", "VDD")
        # about half a picofarad of gate oxide
        assert capacitor.w * capacitor.l == pytest.approx(112.0)
