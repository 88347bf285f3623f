import math

import pytest

from adcgen import frontend, kit, sizing
from adcgen.frontend import FrontendError
from adcgen.gmid import Table, TableError

# The study's settling of stage 1 at ss_hot on the stage sizes, from `make frontend`
STUDY_SETTLE_DOWN_NS = {"active": 67.6, "follower": 73.5}
SETTLE_TOLERANCE = 0.05

CONTRACT = {
    "nmos": {"IN", "CAS", "PG", "PCAS", "VDD", "VSS"},
    "pmos": {"IN", "CAS", "NG", "NCAS", "VDD", "VSS"},
}


def by_name(items):
    return {device.name: device for device in items}


# Device lists

@pytest.mark.parametrize("polarity", frontend.POLARITIES)
@pytest.mark.parametrize("kind", frontend.KINDS)
def test_devices_are_kit_devices_on_the_contract_nets(kind, polarity):
    items = frontend.devices(kind, polarity)
    assert {device.model for device in items} <= set(kit.DEVICES.values())
    assert len({device.name for device in items}) == len(items)
    nets = {getattr(device, terminal) for device in items
            for terminal in ("drain", "gate", "source", "bulk")}
    expected = CONTRACT[polarity] | ({"G"} if kind != "pedestal" else set())
    assert expected <= nets
    assert frontend.gate_net(kind) in nets

    # the diode unit sits on the mirror's own rail
    diode = next(device for device in items if device.name == "XMD")
    assert diode.polarity == polarity
    assert diode.source == ("VSS" if polarity == "nmos" else "VDD")


@pytest.mark.parametrize("kind", ["active", "follower"])
def test_pmos_block_uses_no_nmos_stage_bias(kind):
    nets = {device.gate for device in frontend.devices(kind, "pmos")}
    assert not nets & {"PG", "PCAS"}


def test_sizes_reach_the_devices():
    items = frontend.devices("pedestal", "nmos", {"unit_w": 9.3, "unit_l": 9.3, "pedestal_ua": 12.8})
    diode = next(device for device in items if device.name == "XMD")
    source = next(device for device in items if device.name == "XPED")
    assert (diode.w, diode.l) == (9.3, 9.3)
    assert source.w == pytest.approx(16.0)
    assert source.fingers == 32


def test_current_gain_is_repeated_devices():
    items = frontend.devices("active", "nmos", {"drive_copies": 4})
    assert len([device for device in items if device.name.startswith("XDC")]) == 4


def test_every_size_has_a_reason():
    for table in (frontend.SIZES, frontend.PMOS_SIZES):
        for name, (value, reason) in table.items():
            assert name in frontend.SIZES, name
            assert value > 0 and len(reason.split()) >= 3, name


@pytest.mark.parametrize("kind, polarity, sizes", [
    ("nokind", "nmos", None),
    ("active", "cmos", None),
    ("active", "nmos", {"unit_width": 6.0}),
    ("active", "nmos", {"drive_copies": 2.5}),
    ("active", "nmos", {"drive_copies": 0}),
    ("follower", "nmos", {"follower_sink_copies": 2.5}),
    ("follower", "pmos", {"follower_pedestal_fingers": 0}),
    ("follower", "nmos", {"level_fingers": True}),
])
def test_bad_arguments_fail(kind, polarity, sizes):
    with pytest.raises(FrontendError):
        frontend.devices(kind, polarity, sizes)


# Follower input

@pytest.mark.parametrize("polarity", frontend.POLARITIES)
def test_follower_bias_copies_are_whole_fingers_of_the_iref_device(polarity):
    size = frontend.sizes_with(None, polarity)
    width = size["iref_w"] / size["iref_fingers"]
    devices = by_name(frontend.devices("follower", polarity))
    other = frontend.complement(polarity)
    expected = {"XIB": size["follower_pedestal_fingers"], "XIBC": size["follower_pedestal_fingers"],
                "XFLB": size["follower_sink_fingers"], "XVB": size["level_fingers"]}
    for name, fingers in expected.items():
        device = devices[name]
        assert device.polarity == other, name
        assert device.fingers == fingers, name
        assert device.w == pytest.approx(width * fingers, abs=1e-3), name
    assert devices["XIB"].l == size["iref_l"]
    assert devices["XIB"].gate == frontend.nets(polarity)["bias"]
    assert devices["XIBC"].gate == frontend.nets(polarity)["bias_cascode"]


@pytest.mark.parametrize("polarity", frontend.POLARITIES)
def test_nothing_but_the_pedestal_and_the_common_gate_device_carries_current_at_x(polarity):
    devices = frontend.devices("follower", polarity)
    channels = {device.name for device in devices if "X" in (device.drain, device.source)}
    assert channels == {"XIBC", "XCG"}
    gates = {device.name for device in devices if device.gate == "X"}
    assert gates == {"XFL", "XCX"}

    # the common-gate device runs from X into the input, the follower from X to the mirror gate
    devices = by_name(devices)
    assert (devices["XCG"].drain, devices["XCG"].source) == ("X", "IN")
    assert devices["XFL"].source == "G"


def test_follower_pedestal_matches_the_removal_in_fingers():
    assert frontend.pedestal_ua("follower") == pytest.approx(4.8)
    bench = by_name(frontend.bench_devices("follower"))
    pedestal = by_name(frontend.devices("follower", "nmos"))["XIB"]
    assert bench["XRB"].fingers == 2 * pedestal.fingers
    assert bench["XRB"].w / bench["XRB"].fingers == pytest.approx(pedestal.w / pedestal.fingers)
    assert bench["XREF"].fingers == frontend.SIZES["iref_fingers"][0]


def test_follower_names_stay_apart_from_the_stage_devices():
    # the stage builder adds the block's devices under their own names
    from adcgen import stagecell

    for plan in sizing.plan_chain(stages=4)[:2]:
        names = [device.name for device in stagecell.stage(plan).devices]
        assert len(names) == len(set(names))
        own = set(names) - {device.name for device in frontend.devices(plan.input_kind, plan.polarity,
                                                                          plan.input_sizes)}
        for kind in frontend.LOOPED:
            block = {device.name for device in frontend.devices(kind, plan.polarity)}
            assert not own & block, own & block


def test_pmos_follower_sits_in_its_own_well():
    assert by_name(frontend.devices("follower", "pmos"))["XFL"].bulk == "G"
    assert by_name(frontend.devices("follower", "nmos"))["XFL"].bulk == "VSS"


def test_pmos_sizes_apply_to_the_pmos_block_only():
    assert by_name(frontend.devices("follower", "pmos"))["XFL"].w == frontend.PMOS_SIZES["follower_w"][0]
    assert by_name(frontend.devices("follower", "nmos"))["XFL"].w == frontend.SIZES["follower_w"][0]


@pytest.mark.parametrize("current_ua, fingers", [(4.8, 12), (0.4, 1), (25.6, 64)])
def test_bias_currents_in_whole_fingers(current_ua, fingers):
    assert frontend.bias_fingers(frontend.sizes_with(), current_ua) == fingers


@pytest.mark.parametrize("current_ua", [4.81, 0.39, 0.0])
def test_bias_current_off_the_finger_grid_fails(current_ua):
    with pytest.raises(FrontendError, match="whole number"):
        frontend.bias_fingers(frontend.sizes_with(), current_ua)


# Benches

def test_bench_holds_the_devices_of_the_block():
    deck = frontend.step_deck("active")
    for line in frontend.device_lines(frontend.devices("active", "nmos"), {"VDD": "VDD_BLOCK"}).splitlines():
        assert line in deck
    assert deck.splitlines()[0].endswith("generated by adcgen.frontend from frontend_step.sp.j2")


def test_pmos_bench_is_turned_upside_down():
    deck = frontend.step_deck("follower", polarity="pmos")
    block = frontend.device_lines(frontend.devices("follower", "pmos"), {"VSS": "VSS_BLOCK"})
    for line in block.splitlines():
        assert line in deck
    assert "iin in 0 dc 25.7u" in deck
    assert "iref 0 ng 25.6u" in deck
    assert "vblock vss_block vss 0" in deck


def test_step_deck_measures_the_headroom_of_the_pedestal_cascode():
    deck = frontend.step_deck("follower")
    expected = "let margin_full_xibc = abs(v(x) - v(nib)) - abs(@n.xibc.nsg13_hv_pmos[vdss])"
    assert expected in deck
    assert "margin_full_xibc" in frontend.step_figures("follower")


def test_only_looped_inputs_have_a_loop():
    with pytest.raises(FrontendError):
        frontend.loop_deck("pedestal", "ss_hot")
    assert "vinj in_inject in_loop" in frontend.loop_deck("follower", "ss_hot")


def test_unknown_corner_or_polarity_fails():
    with pytest.raises(FrontendError):
        frontend.step_deck("active", corner="nocorner")
    with pytest.raises(FrontendError):
        frontend.step_deck("active", polarity="cmos")


# Choice

def row(kind, settle, margin=None, supply=40.0, offset=0.1):
    result = {"kind": kind, "settle_down_ns": settle, "supply_ua": supply, "stage2_settle_down_ns": 30.0,
              "offset_nominal_lsb": 0.0, "offset_pelgrom_lsb": offset, "offset_sim_lsb": offset,
              "headroom_v": 0.1, "headroom_device": "XCD"}
    if kind in frontend.LOOPED:
        for prefix in ("", "stage2_"):
            result[f"{prefix}phase_margin_deg"] = {(corner, current): 60.0 for corner in frontend.CORNERS
                                                   for current in frontend.LOOP_CURRENTS_UA}
            result[f"{prefix}overshoot_pct"] = {corner: 1.0 for corner in frontend.CORNERS}
        if margin is not None:
            result["phase_margin_deg"][("ff_cold", 30.0)] = margin
    else:
        result["phase_margin_deg"] = None
    return result


def candidates(pedestal=250.0, active=70.0, follower=80.0, active_margin=None, follower_margin=None):
    return [row("pedestal", pedestal), row("active", active, active_margin),
            row("follower", follower, follower_margin)]


def test_fastest_input_is_chosen_in_both_orders():
    for settle, winner in (({"active": 70.0, "follower": 71.0}, "active"),
                           ({"active": 71.0, "follower": 70.0}, "follower"),
                           ({"pedestal": 69.0}, "pedestal")):
        rows = candidates(**settle)
        assert frontend.choose(rows)[0] == winner
        assert frontend.choose(rows[::-1])[0] == winner


def test_fewer_misses_win_over_speed_in_both_orders():
    rows = [row("pedestal", 250.0), row("active", 70.0, offset=5.0), row("follower", 80.0, offset=0.19)]
    assert frontend.choose(rows)[0] == "follower"
    assert frontend.choose(rows[::-1])[0] == "follower"
    rows = [row("pedestal", 250.0), row("active", 70.0, offset=0.19), row("follower", 80.0, offset=5.0)]
    assert frontend.choose(rows)[0] == "active"
    assert frontend.choose(rows[::-1])[0] == "active"


def test_equal_settling_takes_the_lower_supply():
    rows = [row("pedestal", 80.0, supply=30.0), row("active", 80.0, supply=47.0),
            row("follower", 80.0, supply=31.0)]
    assert frontend.choose(rows)[0] == "pedestal"
    assert frontend.choose(rows[::-1])[0] == "pedestal"


def test_input_short_of_its_phase_margin_is_not_chosen():
    chosen, reason = frontend.choose(candidates(active=70.0, follower=80.0, active_margin=44.9))
    assert chosen == "follower"
    assert "44.9" in reason and "left out" in reason


def test_both_loops_short_of_their_margin_leave_the_pedestal_input():
    chosen, reason = frontend.choose(candidates(active_margin=44.9, follower_margin=30.0))
    assert chosen == "pedestal"
    assert "44.9" in reason and "30.0" in reason


def test_phase_margin_at_the_limit_is_enough():
    assert frontend.choose(candidates(active_margin=45.0))[0] == "active"


def test_settling_line_in_the_reason():
    assert "meets the 90 ns" in frontend.choose(candidates(active=90.0, follower=95.0))[1]
    assert "misses the 90 ns" in frontend.choose(candidates(active=90.1, follower=95.0))[1]


@pytest.mark.parametrize("value", ["73", None, math.nan, math.inf, True])
def test_garbled_settling_fails(value):
    with pytest.raises(FrontendError, match="settle_down_ns"):
        frontend.choose(candidates(follower=value))


def test_missing_settling_fails():
    rows = candidates()
    del rows[2]["settle_down_ns"]
    with pytest.raises(FrontendError, match="settle_down_ns"):
        frontend.choose(rows)


def test_missing_or_garbled_phase_margin_fails():
    missing = candidates()
    del missing[2]["phase_margin_deg"][("tt", 1.0)]
    with pytest.raises(FrontendError, match="tt, 1 uA"):
        frontend.choose(missing)

    garbled = candidates()
    garbled[1]["phase_margin_deg"][("tt", 1.0)] = "n/a"
    with pytest.raises(FrontendError):
        frontend.choose(garbled)


def test_a_missing_candidate_fails():
    with pytest.raises(FrontendError):
        frontend.choose(candidates()[:2])
    with pytest.raises(FrontendError):
        frontend.choose([row("pedestal", 250.0), row("active", 70.0), row("active", 80.0)])


# Summary

def step_figures(settle=70.0, left=0.0, margins=None):
    figures = {"settle_down_ns": settle, "settle_up_ns": 180.0, "down_left_na": left,
               "up_left_na": 0.0, "block_low_ua": 28.0, "block_top_ua": 27.0, "removal_ua": 19.2,
               "vin_low": 1.4, "pedestal_error_lsb": 0.1, "high_error_lsb": 0.2}
    for name, value in (margins or {"xmd": 0.1, "xibc": 0.05}).items():
        figures[f"margin_full_{name}"] = value
        figures[f"margin_top_{name}"] = value - 0.05
    return figures


def results_of(kind, dc_phase=-2.0, dc_gain_db=30.0, seeds=(1, 2, 3), **step):
    results = {(kind, "step"): step_figures(**step), (kind, "stage2_step"): step_figures(settle=30.0)}
    results.update({(kind, "seed", seed): {"pedestal_error_lsb": 0.1 * seed} for seed in seeds})
    if kind in frontend.LOOPED:
        for loop in ("loop", "stage2_loop"):
            for corner in frontend.CORNERS:
                figures = {"overshoot_pct": 1.0}
                for index in range(1, len(frontend.LOOP_CURRENTS_UA) + 1):
                    figures.update({f"pm_{index}": 60.0, f"dc_phase_{index}": dc_phase,
                                    f"dc_gain_db_{index}": dc_gain_db})
                results[(kind, loop, corner)] = figures
    return results


def test_unsettled_step_fails():
    with pytest.raises(FrontendError, match="not settled"):
        frontend.summarise("pedestal", results_of("pedestal", left=50.0))


def test_unsettled_stage2_step_fails():
    results = results_of("pedestal")
    results[("pedestal", "stage2_step")]["down_left_na"] = 100.0
    with pytest.raises(FrontendError, match="stage 2 has not settled"):
        frontend.summarise("pedestal", results)


def test_missing_stage2_run_fails():
    results = results_of("follower")
    del results[("follower", "stage2_loop", "sf_cold")]
    with pytest.raises(FrontendError, match="stage2_loop sf_cold run is missing"):
        frontend.summarise("follower", results)


def test_too_few_mismatch_samples_fail():
    with pytest.raises(FrontendError, match="mismatch samples"):
        frontend.summarise("pedestal", results_of("pedestal", seeds=(1,)))


def test_summary_of_a_sound_loop():
    row = frontend.summarise("follower", results_of("follower", dc_phase=-89.9))
    assert row["offset_sim_lsb"] == pytest.approx(0.1)
    assert row["supply_ua"] == pytest.approx(47.2)
    assert row["stage2_settle_down_ns"] == 30.0
    for name in ("phase_margin_deg", "stage2_phase_margin_deg"):
        assert len(row[name]) == len(frontend.CORNERS) * len(frontend.LOOP_CURRENTS_UA)


@pytest.mark.parametrize("dc_phase, dc_gain_db", [(-90.1, 30.0), (179.0, 30.0), (-2.0, 0.0)])
def test_loop_without_negative_feedback_at_dc_fails(dc_phase, dc_gain_db):
    with pytest.raises(FrontendError, match="at DC"):
        frontend.summarise("active", results_of("active", dc_phase, dc_gain_db))


def test_least_headroom_is_found_in_both_orders():
    for margins in ({"xibc": -0.03, "xmd": 0.07}, {"xmd": 0.07, "xibc": -0.03}):
        row = frontend.summarise("follower", results_of("follower", margins=margins))
        assert (row["headroom_v"], row["headroom_device"]) == (-0.03, "XIBC")
        assert row["headroom_top_v"] == pytest.approx(-0.08)


def test_missing_headroom_fails():
    results = results_of("pedestal")
    step = results[("pedestal", "step")]
    results[("pedestal", "step")] = {name: value for name, value in step.items()
                                     if not name.startswith("margin_full_")}
    with pytest.raises(FrontendError, match="no headroom figures at full input"):
        frontend.summarise("pedestal", results)


# Misses

def full_row(kind, **changes):
    result = row(kind, 70.0)
    result.update({"offset_nominal_lsb": 0.1, "offset_pelgrom_lsb": 0.1, "offset_sim_lsb": 0.1,
                   "stage2_settle_down_ns": 30.0, "headroom_v": 0.05, "headroom_device": "XIBC"})
    if kind in frontend.LOOPED:
        result["overshoot_pct"] = {corner: 1.0 for corner in frontend.CORNERS}
        result["stage2_phase_margin_deg"] = dict(result["phase_margin_deg"])
        result["stage2_overshoot_pct"] = dict(result["overshoot_pct"])
    for name, value in changes.items():
        if isinstance(value, tuple):
            result[name][value[0]] = value[1]
        else:
            result[name] = value
    return result


def test_figures_at_their_limits_are_no_misses():
    rows = [full_row("pedestal", settle_down_ns=90.0, offset_nominal_lsb=-0.2, headroom_v=0.0),
            full_row("active", offset_sim_lsb=0.2, overshoot_pct=("tt", 5.0),
                     phase_margin_deg=(("tt", 1.0), 45.0)),
            full_row("follower", stage2_settle_down_ns=35.0, stage2_overshoot_pct=("ss_hot", 5.0),
                     stage2_phase_margin_deg=(("ff_cold", 30.0), 45.0))]
    assert frontend.misses(rows) == []


def test_figures_just_past_their_limits_are_misses():
    rows = [full_row("pedestal", settle_down_ns=90.1, offset_nominal_lsb=-0.21, headroom_v=-0.01),
            full_row("active", offset_sim_lsb=0.21, overshoot_pct=("tt", 5.1),
                     phase_margin_deg=(("tt", 1.0), 44.9)),
            full_row("follower", stage2_settle_down_ns=35.1, stage2_overshoot_pct=("ss_hot", 5.2),
                     stage2_phase_margin_deg=(("ff_cold", 30.0), 44.8))]
    found = frontend.misses(rows)
    assert len(found) == 9
    for text in ("90.1 ns", "0.21 LSB", "XIBC 0.01 V below", "5.1 %", "44.9 degrees", "35.1 ns",
                 "stage 2 overshoots", "5.2 %", "44.8 degrees"):
        assert any(text in sentence for sentence in found), text


def test_garbled_figure_in_misses_fails():
    with pytest.raises(FrontendError):
        frontend.misses([full_row("pedestal", offset_pelgrom_lsb="0.1")])
    with pytest.raises(FrontendError):
        frontend.misses([full_row("follower", headroom_v=None)])


# Pelgrom

def test_missing_tables_fail(tmp_path):
    with pytest.raises(TableError, match="missing"):
        frontend.pelgrom_offset_lsb("pedestal", folder=tmp_path)


def test_follower_offset_has_the_terms_of_a_pedestal_of_its_size():
    follower = frontend.pelgrom_offset_lsb("follower")
    assert follower == pytest.approx(frontend.pelgrom_offset_lsb("pedestal", {"pedestal_ua": 4.8}))
    assert follower < frontend.pelgrom_offset_lsb("active")


# Simulation

@pytest.mark.parametrize("kind", sorted(STUDY_SETTLE_DOWN_NS))
def test_looped_inputs_settle_as_the_study_found(kind, tmp_path):
    sizes = sizing.stage_sizes(sizing.plan_chain())["nmos"]
    figures = frontend.spice.run(frontend.step_deck(kind, sizes=sizes), tmp_path,
                                 figures=frontend.step_figures(kind))
    assert figures["down_left_na"] < frontend.BAND_NA
    assert figures["settle_down_ns"] == pytest.approx(STUDY_SETTLE_DOWN_NS[kind], rel=SETTLE_TOLERANCE)


def test_follower_pedestal_is_exact_without_mismatch(tmp_path):
    # the nominal offset comes only from drain voltages, so it stays far below the line
    sizes = sizing.stage_sizes(sizing.plan_chain())["nmos"]
    figures = frontend.spice.run(frontend.step_deck("follower", sizes=sizes), tmp_path,
                                 figures=frontend.step_figures("follower"))
    assert abs(figures["pedestal_error_lsb"]) < 0.1 * frontend.OFFSET_LINE_LSB


def test_pedestal_settling_against_hand_calculation(tmp_path):
    # (C / gm)(1 + ln(I / 50 nA)) at the final current, with C the five gates and the input load
    size = frontend.sizes_with()
    current = size["pedestal_ua"] + frontend.LOW_UA
    table = Table("nmos", "ss", 125)
    gate = table.look_at("vgs", size["unit_l"], 1.0, id_w=current * 1e-6 / size["unit_w"])
    gm = table.look("gm_w", size["unit_l"], gate, 1.0) * size["unit_w"]
    capacitance = 5 * table.look("cgg_w", size["unit_l"], gate, 1.0) * size["unit_w"]
    capacitance += frontend.BENCH["cin_ff"] * 1e-15
    hand_ns = 1e9 * capacitance / gm * (1 + math.log(current / frontend.LOW_UA))

    figures = frontend.spice.run(frontend.step_deck("pedestal"), tmp_path,
                                 figures=frontend.step_figures("pedestal"))
    assert 0.7 * hand_ns < figures["settle_down_ns"] < 1.4 * hand_ns, (hand_ns, figures)
