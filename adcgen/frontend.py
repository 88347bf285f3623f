"""Input of stages 1 and 2: large pedestal against active input, simulated at ss_hot."""

import argparse
import math
import statistics
import sys
from pathlib import Path

from . import gmid, kit, spice
from .cells import Device
from .mirrors import CORNERS
from .netlist import format_um

KINDS = ("pedestal", "active")
POLARITIES = ("nmos", "pmos")
IREF_UA = 25.6

# Default sizes in um and uA, with the reason for each
SIZES = {
    "unit_w": (6.0, "mirror unit, sized for copy B to match copy A on stages 1 and 2"),
    "unit_l": (10.0, "long unit keeps the threshold term of the matching small"),
    "cascode_w": (6.0, "cascode as wide as its unit, so both share one row"),
    "cascode_l": (1.0, "short cascode adds little capacitance at the drain of the diode"),
    "iref_w": (32.0, "width of the local Iref mirror device that carries 25.6 uA"),
    "iref_l": (4.0, "length of the local Iref mirror, shared by every bias copy of the block"),
    "bias_cascode_l": (1.0, "cascode of each bias copy, as wide as the copy"),
    "pedestal_ua": (6.4, "passive pedestal of Iref/4, several uA as the large-pedestal input needs"),
    "active_pedestal_ua": (4.8, "common-gate current, high enough to keep the input pole above crossover"),
    "common_gate_w": (8.0, "common-gate device near weak inversion, most gm for its capacitance"),
    "common_gate_l": (0.45, "shortest length, least capacitance at the input"),
    "sense_w": (2.0, "sense diode at the common-gate drain, small for a fast node"),
    "sense_l": (0.45, "shortest length, fast node"),
    "sense_copies": (1, "1:1 sense mirror, so the whole gain sits in the drive mirror"),
    "drive_w": (2.0, "drive diode, small for a fast node"),
    "drive_l": (0.45, "shortest length, fast node"),
    "drive_copies": (3, "current gain to the mirror gate, the most that keeps 45 degrees at ff_cold"),
    "level_w": (2.0, "level diode, narrow and long so its VGS holds the input near 1.4 V at ss_hot"),
    "level_l": (10.0, "level diode length"),
    "level_ua": (4.8, "level stack current, equal to the common-gate current"),
}


class FrontendError(Exception):
    pass


def default_sizes():
    return {name: value for name, (value, _) in SIZES.items()}


def sizes_with(overrides=None):
    size = default_sizes()
    for name, value in (overrides or {}).items():
        if name not in size:
            raise FrontendError(f"unknown size '{name}': expected one of {', '.join(size)}")
        size[name] = value
    return size


def complement(polarity):
    return "pmos" if polarity == "nmos" else "nmos"


def nets(polarity):
    """The mirror's rail, and the rail and gates of the local Iref mirror of the other polarity."""
    if polarity == "nmos":
        return {"rail": "VSS", "supply": "VDD", "bias": "PG", "bias_cascode": "PCAS"}
    return {"rail": "VDD", "supply": "VSS", "bias": "NG", "bias_cascode": "NCAS"}


def gate_net(kind):
    """The net that the mirror copies take as gate. The passive diode's gate is its input."""
    check_kind(kind)
    return "IN" if kind == "pedestal" else "G"


def check_kind(kind):
    if kind not in KINDS:
        raise FrontendError(f"unknown input kind '{kind}': expected one of {', '.join(KINDS)}")
    return kind


def bias_width(size, current_ua):
    return size["iref_w"] * current_ua / IREF_UA


def devices(kind, polarity, sizes=None):
    """Devices of the input block, diode unit and its cascode included, mirror copies excluded.

    Stage 1 (nmos) uses IN, G, CAS, PG, PCAS, VDD and VSS. Stage 2 (pmos) mirrors it, with the
    local Iref mirror's gates NG and NCAS in place of PG and PCAS. In the pedestal block the
    mirror gate is IN itself, so G does not appear. Internal nets: ND, X, Y, VB, VL, NS*, NK* and
    the N* nodes between each bias copy and its cascode.
    """
    check_kind(kind)
    if polarity not in POLARITIES:
        raise FrontendError(f"unknown polarity '{polarity}': expected nmos or pmos")
    size = sizes_with(sizes)
    for name in ("sense_copies", "drive_copies"):
        if isinstance(size[name], bool) or not isinstance(size[name], int) or size[name] < 1:
            raise FrontendError(f"{name} must be a positive whole number, not {size[name]!r}")
    net = nets(polarity)
    mirror, other = polarity, complement(polarity)
    rail, supply = net["rail"], net["supply"]
    gate = gate_net(kind)
    result = []

    def add(name, device, drain, gate_, source, w, l):
        bulk = rail if device == mirror else supply
        result.append(Device(name, device, drain, gate_, source, bulk, w, l, 0, len(result)))

    def bias_copy(name, drain, current_ua):
        width = bias_width(size, current_ua)
        inner = f"N{name[1:]}"
        add(name, other, inner, net["bias"], supply, width, size["iref_l"])
        add(f"{name}C", other, drain, net["bias_cascode"], inner, width, size["bias_cascode_l"])

    # diode unit and its cascode
    add("XMD", mirror, "ND", gate, rail, size["unit_w"], size["unit_l"])
    add("XCD", mirror, "IN", "CAS", "ND", size["cascode_w"], size["cascode_l"])

    if kind == "pedestal":
        bias_copy("XPED", "IN", size["pedestal_ua"])
        return result

    # common-gate device at the input, its current is the pedestal
    add("XCG", mirror, "X", "VB", "IN", size["common_gate_w"], size["common_gate_l"])

    # current gain from the common-gate drain to the mirror gate
    add("XSD", other, "X", "X", supply, size["sense_w"], size["sense_l"])
    for index in range(1, size["sense_copies"] + 1):
        add(f"XSC{index}", other, f"NS{index}", "X", supply, size["sense_w"], size["sense_l"])
        add(f"XSK{index}", other, "Y", net["bias_cascode"], f"NS{index}", size["sense_w"],
            size["sense_l"])
    add("XDD", mirror, "Y", "Y", rail, size["drive_w"], size["drive_l"])
    for index in range(1, size["drive_copies"] + 1):
        add(f"XDC{index}", mirror, f"NK{index}", "Y", rail, size["drive_w"], size["drive_l"])
        add(f"XDK{index}", mirror, "G", "CAS", f"NK{index}", size["drive_w"], size["drive_l"])
    gain = size["sense_copies"] * size["drive_copies"]
    bias_copy("XGB", "G", gain * size["active_pedestal_ua"])

    # common-gate bias: a replica of the common-gate device on a level diode
    replica_w = size["common_gate_w"] * size["level_ua"] / size["active_pedestal_ua"]
    # no cascode here, as VB sits too close to VDD for one at 3.0 V
    add("XVB", other, "VB", net["bias"], supply, bias_width(size, size["level_ua"]), size["iref_l"])
    add("XVR", mirror, "VB", "VB", "VL", replica_w, size["common_gate_l"])
    add("XVL", mirror, "VL", "VL", rail, size["level_w"], size["level_l"])
    return result


def pedestal_ua(kind, sizes=None):
    size = sizes_with(sizes)
    return size["pedestal_ua"] if check_kind(kind) == "pedestal" else size["active_pedestal_ua"]


def device_lines(items, rename=None):
    """SPICE lines of kit devices. rename maps a net, or a (device name, terminal) pair, to a net."""
    rename = rename or {}
    lines = []
    for device in items:
        terminals = []
        for terminal in ("drain", "gate", "source", "bulk"):
            node = getattr(device, terminal)
            node = rename.get((device.name, terminal), rename.get(node, node))
            terminals.append(node.lower())
        lines.append(f"{device.name} {' '.join(terminals)} {device.model} "
                     f"w={format_um(device.w)} l={format_um(device.l)} ng={getattr(device, 'fingers', 1)}")
    return "\n".join(lines)


# Benches

STUDY_CORNER = "ss_hot"

# The copies' outputs sit where the comparison node and the next stage's diode hold them
BENCH = {"cascode": 1.7, "pcas_below_vdd": 1.6, "output_a": 1.5, "output_b_below_vdd": 1.4,
         "cin_ff": 100.0}

# Step levels in uA: full scale plus the half-LSB offset, and the offset alone
HIGH_UA = 25.65
LOW_UA = 0.05
TOP_UA = 30.0
BAND_NA = 50.0
STAGE2_LSB_NA = 200.0
EDGE_NS = 1.0
DOWN_NS = 20.0
DOWN_WINDOW_NS = 2000.0
UP_WINDOW_NS = 1000.0
STEP_NS = 0.2

LOOP_CURRENTS_UA = (0.05, 1.0, 12.8, 30.0)
SMALL_STEP_UA = 0.5
SMALL_STOP_NS = 600.0
SEEDS = 20

# Limits: stage 1's settling line, the loop's phase margin, a few percent of ringing, and the
# copy B pedestal offset that the sizing study allows
SETTLE_LINE_NS = 90.0
PHASE_MARGIN_DEG = 45.0
OVERSHOOT_PCT = 5.0
OFFSET_LINE_LSB = 0.2


def bench_devices(kind, sizes=None):
    """The bench's kit devices: the Iref diode, copies A and B, and the 2P removal at each output."""
    size = sizes_with(sizes)
    gate = gate_net(kind)
    removal = 2 * pedestal_ua(kind, sizes)
    items = [Device("XREF", "pmos", "PG", "PG", "VDD", "VDD", size["iref_w"], size["iref_l"], 0, 0)]
    for copy, output in (("A", "OUTA"), ("B", "OUTB")):
        for index in (1, 2):
            inner = f"N{copy}{index}"
            items.append(Device(f"XM{copy}{index}", "nmos", inner, gate, "VSS", "VSS",
                                size["unit_w"], size["unit_l"], 0, len(items)))
            items.append(Device(f"XC{copy}{index}", "nmos", output, "CAS", inner, "VSS",
                                size["cascode_w"], size["cascode_l"], 0, len(items)))
        width = bias_width(size, removal)
        inner = f"NR{copy}"
        items.append(Device(f"XR{copy}", "pmos", inner, "PG", "VDD_REMOVE", "VDD",
                            width, size["iref_l"], 0, len(items)))
        items.append(Device(f"XR{copy}C", "pmos", output, "PCAS", inner, "VDD",
                            width, size["bias_cascode_l"], 0, len(items)))
    return items


def bench_values(kind, corner, sizes=None, mismatch=False, seed=None, rename=None):
    if corner not in CORNERS:
        raise FrontendError(f"unknown corner '{corner}': expected one of {', '.join(CORNERS)}")
    process, vdd, temp = CORNERS[corner]
    block = devices(kind, "nmos", sizes)
    return {
        "kind": kind,
        "corner": corner,
        "header": spice.header(process, temp, mismatch=mismatch, seed=seed),
        "vdd": vdd,
        "temp": temp,
        "iref": IREF_UA,
        "cascode": BENCH["cascode"],
        "pcas_below_vdd": BENCH["pcas_below_vdd"],
        "output_a": BENCH["output_a"],
        "output_b_below_vdd": BENCH["output_b_below_vdd"],
        "cin": BENCH["cin_ff"],
        "block": device_lines(block, {"VDD": "VDD_BLOCK", **(rename or {})}),
        "bench": device_lines(bench_devices(kind, sizes)),
        "low": LOW_UA,
        "stage2_lsb": STAGE2_LSB_NA,
    }


def step_deck(kind, corner=STUDY_CORNER, sizes=None):
    up = DOWN_NS + DOWN_WINDOW_NS
    return spice.render("frontend_step.sp.j2", **bench_values(kind, corner, sizes), high=HIGH_UA,
                        top=TOP_UA, down=DOWN_NS, up=up, edge=EDGE_NS, stop=up + UP_WINDOW_NS,
                        step=STEP_NS, band=BAND_NA)


def mismatch_deck(kind, seed, corner=STUDY_CORNER, sizes=None):
    return spice.render("frontend_mismatch.sp.j2",
                        **bench_values(kind, corner, sizes, mismatch=True, seed=seed), seed=seed)


def loop_deck(kind, corner, sizes=None, currents=LOOP_CURRENTS_UA):
    if check_kind(kind) != "active":
        raise FrontendError("only the active input has a loop")
    values = bench_values(kind, corner, sizes, rename={("XCD", "drain"): "IN_LOOP"})
    return spice.render("frontend_loop.sp.j2", **values, currents=currents, gate="g", top=TOP_UA,
                        small=SMALL_STEP_UA, delay=DOWN_NS, edge=EDGE_NS, step=STEP_NS,
                        stop=SMALL_STOP_NS, points=20, start="1k", finish="10g")


# Pedestal offset

def unit_sigma(table, polarity, w, l, current_ua, vds=0.8):
    """Pelgrom sigma of one device, as a fraction of its current."""
    gm_id = table.look_at("gm_id", l, vds, id_w=current_ua * 1e-6 / w)
    terms = kit.PELGROM[polarity]
    threshold = gm_id * terms["delvto_mv_um"] * 1e-3
    factor = terms["factuo_pct_um"] * 1e-2
    return math.hypot(threshold, factor) / math.sqrt(w * l)


def pelgrom_offset_lsb(kind, sizes=None, corner=STUDY_CORNER, folder="build/tables"):
    """Sigma of copy B's pedestal error at the smallest input, in LSB of the stage-2 input.

    The Iref diode feeds both the pedestal and its removal, so it drops out of the ratio.
    """
    size = sizes_with(sizes)
    process, _, temp = CORNERS[corner]
    tables = {polarity: gmid.Table(polarity, process, temp, folder) for polarity in POLARITIES}
    pedestal = pedestal_ua(kind, sizes)
    diode = pedestal + LOW_UA

    def bias_sigma(current_ua):
        return unit_sigma(tables["pmos"], "pmos", bias_width(size, current_ua), size["iref_l"],
                          current_ua)

    # copy B against the diode, then the removal
    unit = unit_sigma(tables["nmos"], "nmos", size["unit_w"], size["unit_l"], diode)
    parts = [unit * math.sqrt(1 + 1 / 2), bias_sigma(2 * pedestal)]
    if kind == "pedestal":
        parts.append(bias_sigma(pedestal))
    else:
        sense, drive = size["sense_copies"], size["drive_copies"]
        parts.append(bias_sigma(sense * drive * pedestal))
        parts.append(unit_sigma(tables["pmos"], "pmos", size["sense_w"], size["sense_l"], pedestal)
                     * math.sqrt(1 + 1 / sense))
        parts.append(unit_sigma(tables["nmos"], "nmos", size["drive_w"], size["drive_l"],
                                sense * pedestal) * math.sqrt(1 + 1 / drive))
    error_na = 2 * pedestal * 1e3 * math.sqrt(sum(part ** 2 for part in parts))
    return error_na / STAGE2_LSB_NA


# Study

def study(rundir, jobs=3, sizes=None, seeds=SEEDS, folder="build/tables"):
    """Settling, supply, pedestal offset and, for the active input, loop stability of both kinds."""
    rundir = Path(rundir)
    work, keys = [], []
    for kind in KINDS:
        keys.append((kind, "step"))
        work.append({"deck": step_deck(kind, sizes=sizes), "rundir": rundir / f"{kind}_step",
                     "figures": STEP_FIGURES})
        for seed in range(1, seeds + 1):
            keys.append((kind, "seed", seed))
            work.append({"deck": mismatch_deck(kind, seed, sizes=sizes),
                         "rundir": rundir / f"{kind}_seed{seed}", "figures": ("pedestal_error_lsb",)})
    for corner in CORNERS:
        keys.append(("active", "loop", corner))
        work.append({"deck": loop_deck("active", corner, sizes=sizes),
                     "rundir": rundir / f"active_loop_{corner}", "figures": loop_figures()})
    results = dict(zip(keys, spice.run_many(work, workers=max(1, min(jobs, 3)))))
    return [summarise(kind, results, sizes, folder) for kind in KINDS]


STEP_FIGURES = ("settle_down_ns", "settle_up_ns", "down_left_na", "up_left_na", "block_top_ua",
                "block_low_ua", "removal_ua", "pedestal_error_lsb", "high_error_lsb", "vin_low")


def loop_figures():
    names = ["overshoot_pct"]
    for index in range(1, len(LOOP_CURRENTS_UA) + 1):
        names += [f"pm_{index}", f"dc_gain_db_{index}", f"dc_phase_{index}", f"crossover_{index}",
                  f"vin_{index}"]
    return names


def summarise(kind, results, sizes=None, folder="build/tables"):
    step = results[(kind, "step")]
    for window in ("down", "up"):
        if step[f"{window}_left_na"] >= BAND_NA:
            raise FrontendError(f"{kind}: the step {window} has not settled by the end of its window")
    errors = [value["pedestal_error_lsb"] for key, value in sorted(results.items(), key=str)
              if key[:2] == (kind, "seed")]
    if len(errors) < 2:
        raise FrontendError(f"{kind}: {len(errors)} mismatch samples, need at least 2")
    row = {
        "kind": kind,
        "settle_down_ns": step["settle_down_ns"],
        "settle_up_ns": step["settle_up_ns"],
        "pedestal_ua": pedestal_ua(kind, sizes),
        "block_supply_ua": max(step["block_low_ua"], step["block_top_ua"]),
        "removal_ua": step["removal_ua"],
        "supply_ua": max(step["block_low_ua"], step["block_top_ua"]) + step["removal_ua"],
        "input_v": step["vin_low"],
        "offset_nominal_lsb": step["pedestal_error_lsb"],
        "full_scale_error_lsb": step["high_error_lsb"],
        "offset_pelgrom_lsb": pelgrom_offset_lsb(kind, sizes, folder=folder),
        "offset_mean_lsb": statistics.mean(errors),
        "offset_sim_lsb": statistics.stdev(errors),
        "samples": len(errors),
        "phase_margin_deg": None,
        "overshoot_pct": None,
    }
    if kind == "active":
        margins, overshoot = {}, {}
        for corner in CORNERS:
            loop = results[("active", "loop", corner)]
            for index, current in enumerate(LOOP_CURRENTS_UA, 1):
                # a loop with positive feedback at DC would show a phase near 180 degrees there
                if abs(loop[f"dc_phase_{index}"]) > 90 or loop[f"dc_gain_db_{index}"] <= 0:
                    raise FrontendError(f"active at {corner}, {current:g} uA: loop gain "
                                        f"{loop[f'dc_gain_db_{index}']:.1f} dB at "
                                        f"{loop[f'dc_phase_{index}']:.0f} degrees at DC")
                margins[(corner, current)] = loop[f"pm_{index}"]
            overshoot[corner] = loop["overshoot_pct"]
        row["phase_margin_deg"] = margins
        row["overshoot_pct"] = overshoot
        size = sizes_with(sizes)
        row["current_gain"] = size["sense_copies"] * size["drive_copies"]
    return row


# Choice

def number(row, name):
    value = row.get(name) if isinstance(row, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FrontendError(f"{row.get('kind', '?') if isinstance(row, dict) else '?'}: "
                            f"figure {name} is missing or garbled: {value!r}")
    return float(value)


def worst_margin(row):
    """The smallest phase margin of an active row over every corner and input."""
    margins = row.get("phase_margin_deg")
    if not isinstance(margins, dict):
        raise FrontendError(f"{row.get('kind')}: phase margins are missing or garbled: {margins!r}")
    missing = [(corner, current) for corner in CORNERS for current in LOOP_CURRENTS_UA
               if (corner, current) not in margins]
    if missing:
        corner, current = missing[0]
        raise FrontendError(f"{row.get('kind')}: phase margin at {corner}, {current:g} uA is missing")
    return min(number(margins, key) for key in margins)


def choose(rows):
    """The faster candidate of those whose loop, if any, keeps 45 degrees everywhere."""
    kinds = [row.get("kind") if isinstance(row, dict) else None for row in rows]
    if sorted(kinds) != sorted(KINDS):
        raise FrontendError(f"expected one row of each kind ({', '.join(KINDS)}), got {kinds}")
    settle = {row["kind"]: number(row, "settle_down_ns") for row in rows}
    supply = {row["kind"]: number(row, "supply_ua") for row in rows}
    margin = {row["kind"]: worst_margin(row) for row in rows if row["kind"] == "active"}

    stable = [kind for kind in KINDS if kind not in margin or margin[kind] >= PHASE_MARGIN_DEG]
    chosen = min(stable, key=lambda kind: (settle[kind], supply[kind]))
    other_kind = next(kind for kind in KINDS if kind != chosen)

    reason = (f"The {chosen} input settles in {settle[chosen]:.0f} ns after the step to 50 nA, "
              f"against {settle[other_kind]:.0f} ns for the {other_kind} input.")
    if other_kind in margin and margin[other_kind] < PHASE_MARGIN_DEG:
        reason = (f"The {chosen} input is taken because the active input keeps only "
                  f"{margin[other_kind]:.1f} degrees of phase margin, short of "
                  f"{PHASE_MARGIN_DEG:g}. It settles in {settle[chosen]:.0f} ns after the step to "
                  f"50 nA, against {settle[other_kind]:.0f} ns for the active input.")
    if chosen in margin:
        reason += (f" Its loop keeps at least {margin[chosen]:.1f} degrees of phase margin at every "
                   f"corner and input.")
    if settle[chosen] <= SETTLE_LINE_NS:
        reason += f" That meets the {SETTLE_LINE_NS:g} ns line of stage 1."
    elif settle[other_kind] <= SETTLE_LINE_NS:
        reason += (f" That misses the {SETTLE_LINE_NS:g} ns line of stage 1, which only the "
                   f"unstable {other_kind} input meets.")
    else:
        reason += (f" That misses the {SETTLE_LINE_NS:g} ns line of stage 1, and so does the "
                   f"{other_kind} input.")
    return chosen, reason


def misses(rows):
    """Every figure of the study past its limit, one sentence each."""
    found = []
    for row in rows:
        kind = row["kind"]
        settle = number(row, "settle_down_ns")
        if settle > SETTLE_LINE_NS:
            found.append(f"The {kind} input settles in {settle:.1f} ns, over the "
                         f"{SETTLE_LINE_NS:g} ns line.")
        for name, label in (("offset_nominal_lsb", "nominal pedestal offset"),
                            ("offset_pelgrom_lsb", "Pelgrom sigma of the pedestal offset"),
                            ("offset_sim_lsb", "simulated sigma of the pedestal offset")):
            value = number(row, name)
            if abs(value) > OFFSET_LINE_LSB:
                found.append(f"The {kind} input has a {label} of {abs(value):.2f} LSB, over "
                             f"{OFFSET_LINE_LSB:g} LSB.")
        if kind != "active":
            continue
        for (corner, current), margin in row["phase_margin_deg"].items():
            if number(row["phase_margin_deg"], (corner, current)) < PHASE_MARGIN_DEG:
                found.append(f"The active input keeps {margin:.1f} degrees of phase margin at "
                             f"{corner} and {current:g} uA, short of {PHASE_MARGIN_DEG:g}.")
        for corner, overshoot in row["overshoot_pct"].items():
            if number(row["overshoot_pct"], corner) > OVERSHOOT_PCT:
                found.append(f"The active input overshoots a small step at {TOP_UA:g} uA by "
                             f"{overshoot:.1f} % at {corner}, over {OVERSHOOT_PCT:g} %.")
    return found


# Report

def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def report_section(rows, command="make frontend"):
    chosen, reason = choose(rows)
    by_kind = {row["kind"]: row for row in rows}
    active = by_kind["active"]
    title = "Input of stages 1 and 2"
    process, vdd, temp = CORNERS[STUDY_CORNER]
    lines = [
        title,
        "-" * len(title),
        "",
        "Stages 1 and 2 have matching-sized mirrors, so their input is one of two kinds. The large "
        "pedestal input is the passive low-voltage-cascode diode with a standing pedestal pushed "
        "into its input. The active input holds the input at a fixed voltage with a common-gate "
        "device, whose current is the pedestal, and drives the mirror gate through a current gain "
        f"of {active['current_gain']:g} from its own bias. "
        f"We simulated both on stage 1 at {STUDY_CORNER} ({process}, {vdd:g} V, {temp} C) with "
        f"{BENCH['cin_ff']:g} fF at the input and the copies held at their working voltages. "
        f"The figures come from ``{command}``.",
        "",
        f"Settling is the time after a {EDGE_NS:g} ns step until copy A, halved, stays within {BAND_NA:g} nA "
        f"of its final current, down from {HIGH_UA:g} to {LOW_UA:g} uA and back up. The supply "
        "counts the block and the 2P removal at both outputs. The pedestal offset is the sigma of "
        f"copy B's pedestal error at {LOW_UA:g} uA in LSB of the stage-2 input "
        f"({STAGE2_LSB_NA:g} nA), from the kit's Pelgrom terms and from "
        f"{rows[0]['samples']} fixed-seed mismatch runs.",
        "",
    ]
    body = []
    for kind in KINDS:
        row = by_kind[kind]
        margin = f"{worst_margin(row):.1f}" if kind == "active" else "no loop"
        body.append([kind, f"{row['pedestal_ua']:g}", f"{row['settle_down_ns']:.1f}",
                     f"{row['settle_up_ns']:.1f}", f"{row['supply_ua']:.1f}",
                     f"{row['offset_nominal_lsb']:+.2f}", f"{row['offset_pelgrom_lsb']:.2f}",
                     f"{row['offset_sim_lsb']:.2f}", margin])
    lines += table(["input", "pedestal (uA)", "settle down (ns)", "settle up (ns)", "supply (uA)",
                    "nominal offset (LSB)", "Pelgrom sigma (LSB)", "simulated sigma (LSB)",
                    "worst phase margin (deg)"], body)
    lines += ["", f"The loop of the active input, broken at its input by Middlebrook's injection, "
              f"keeps these phase margins (degrees). The last column is the overshoot of a "
              f"{SMALL_STEP_UA:g} uA step at {TOP_UA:g} uA.", ""]
    body = []
    for corner in CORNERS:
        body.append([corner] + [f"{active['phase_margin_deg'][(corner, current)]:.1f}"
                                for current in LOOP_CURRENTS_UA]
                    + [f"{active['overshoot_pct'][corner]:.1f}"])
    lines += table(["corner"] + [f"{current:g} uA" for current in LOOP_CURRENTS_UA]
                   + ["overshoot (%)"], body)
    lines += ["", f"We take the {chosen} input. {reason}", ""]
    found = misses(rows)
    if found:
        lines += ["These figures miss their limits:", ""]
        lines += [f"- {sentence}" for sentence in found]
        lines.append("")
    return "\n".join(lines)


def figure_lines(rows):
    lines = []
    for row in rows:
        for name, value in row.items():
            if name == "phase_margin_deg" and value:
                for (corner, current), margin in value.items():
                    lines.append(f"{row['kind']}_pm_{corner}_{current:g}ua_deg = {margin:.2f}")
            elif name == "overshoot_pct" and value:
                for corner, overshoot in value.items():
                    lines.append(f"{row['kind']}_overshoot_{corner}_pct = {overshoot:.2f}")
            elif isinstance(value, (int, float)) and not isinstance(value, bool):
                lines.append(f"{row['kind']}_{name} = {value:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen frontend")
    parser.add_argument("--rundir", default="build/frontend")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    rows = study(args.rundir, jobs=min(args.jobs, 3), folder=args.tables)
    chosen, _ = choose(rows)
    print("\n".join(figure_lines(rows)))
    print(f"chosen = {chosen}")
    print()
    print(report_section(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
