"""Input of stages 1 and 2: large pedestal, active input and follower input, simulated at ss_hot."""

import math
import statistics
from pathlib import Path

from . import gmid, kit, spice
from .cells import Device
from .netlist import format_um

CORNERS = kit.SIGNOFF_CORNERS
KINDS = ("pedestal", "active", "follower")
LOOPED = ("active", "follower")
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
    "iref_fingers": (64, "fingers of a whole Iref copy, so that every bias current is a finger count"),
    "follower_pedestal_fingers": (12, "pedestal of the follower input, 4.8 uA in fingers of the Iref copy"),
    "follower_common_gate_w": (8.0, "common-gate device of the follower input, near weak inversion"),
    "follower_w": (200.0, "wide source follower near weak inversion, least gate voltage for its current"),
    "follower_l": (0.5, "short follower, little capacitance at the common-gate drain"),
    "follower_sink_fingers": (12, "Iref fingers into the sink diode of the follower"),
    "follower_sink_copies": (4, "fixed sink of the follower in copies of its diode, 19.2 uA"),
    "sink_w": (2.0, "sink diode and its copies, small since their current needs no accuracy"),
    "sink_l": (2.0, "sink diode and its copies, length"),
    "tracking_w": (2.0, "diode at the mirror gate, so that the follower's current grows with the input"),
    "tracking_l": (1.0, "short tracking diode, little capacitance at the mirror gate"),
    "compensation_w": (9.0, "gate capacitor at the common-gate drain, which sets the dominant pole"),
    "compensation_l": (10.0, "long gate capacitor, most capacitance for its area"),
    "follower_level_w": (1.0, "level diode of the follower input, holds the input near 1.25 V at ss_hot"),
    "level_fingers": (4, "Iref fingers through the common-gate replica and the level diode"),
}

# The pmos follower block of stage 2 differs where pmos carries less current for its size
PMOS_SIZES = {
    "follower_common_gate_w": (16.0, "wider pmos common-gate device, for the input pole"),
    "follower_w": (160.0, "pmos follower in a well of its own, for the pole at the mirror gate"),
    "tracking_w": (6.0, "pmos tracking diode three times as wide as the nmos one"),
    "compensation_w": (14.0, "larger gate capacitor for the loop of the smaller pmos units"),
    "follower_level_w": (4.0, "wider pmos level diode, holds the input 1.23 V below VDD at ss_hot"),
}


class FrontendError(Exception):
    pass


def default_sizes(polarity="nmos"):
    size = {name: value for name, (value, _) in SIZES.items()}
    if polarity == "pmos":
        size.update({name: value for name, (value, _) in PMOS_SIZES.items()})
    return size


def sizes_with(overrides=None, polarity="nmos"):
    size = default_sizes(polarity)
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


def bias_fingers(size, current_ua):
    """Fingers of the local Iref mirror that carry a bias current; only whole fingers match it."""
    count = current_ua * size["iref_fingers"] / IREF_UA
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise FrontendError(f"{current_ua:g} uA is not a whole number of Iref fingers "
                            f"({IREF_UA:g} uA in {size['iref_fingers']})")
    return round(count)


def finger(size):
    """One finger of the local Iref mirror, W and L in um, W rounded as the stage draws it."""
    return round(size["iref_w"] / size["iref_fingers"], 3), size["iref_l"]


def devices(kind, polarity, sizes=None):
    """Devices of the input block, diode unit and its cascode included, mirror copies excluded.

    Stage 1 (nmos) uses IN, G, CAS, PG, PCAS, VDD and VSS. Stage 2 (pmos) mirrors it, with the
    local Iref mirror's gates NG and NCAS in place of PG and PCAS. In the pedestal block the
    mirror gate is IN itself, so G does not appear. Internal nets: ND, X, Y, VB, VL, NF, NS*, NK*
    and the N* nodes between each bias copy and its cascode. Bias copies are whole fingers of the
    local Iref mirror's device.
    """
    check_kind(kind)
    if polarity not in POLARITIES:
        raise FrontendError(f"unknown polarity '{polarity}': expected nmos or pmos")
    size = sizes_with(sizes, polarity)
    for name in ("sense_copies", "drive_copies", "iref_fingers", "follower_pedestal_fingers",
                 "follower_sink_fingers", "follower_sink_copies", "level_fingers"):
        if isinstance(size[name], bool) or not isinstance(size[name], int) or size[name] < 1:
            raise FrontendError(f"{name} must be a positive whole number, not {size[name]!r}")
    net = nets(polarity)
    mirror, other = polarity, complement(polarity)
    rail, supply = net["rail"], net["supply"]
    gate = gate_net(kind)
    result = []

    def add(name, device, drain, gate_, source, w, l, fingers=1, bulk=None):
        bulk = bulk or (rail if device == mirror else supply)
        result.append(Device(name, device, drain, gate_, source, bulk, round(w * fingers, 3), l, 0,
                             len(result), fingers))

    def bias_copy(name, drain, current_ua):
        count = bias_fingers(size, current_ua)
        width, length = finger(size)
        inner = f"N{name[1:]}"
        add(name, other, inner, net["bias"], supply, width, length, count)
        add(f"{name}C", other, drain, net["bias_cascode"], inner, width, size["bias_cascode_l"], count)

    # diode unit and its cascode
    add("XMD", mirror, "ND", gate, rail, size["unit_w"], size["unit_l"])
    add("XCD", mirror, "IN", "CAS", "ND", size["cascode_w"], size["cascode_l"])

    if kind == "pedestal":
        bias_copy("XPED", "IN", size["pedestal_ua"])
        return result

    if kind == "follower":
        follower_input(size, net, mirror, other, add)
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
    add("XVB", other, "VB", net["bias"], supply, *finger(size), bias_fingers(size, size["level_ua"]))
    add("XVR", mirror, "VB", "VB", "VL", replica_w, size["common_gate_l"])
    add("XVL", mirror, "VL", "VL", rail, size["level_w"], size["level_l"])
    return result


def follower_input(size, net, mirror, other, add):
    """Flipped voltage follower: the pedestal flows through the common-gate device into the diode."""
    rail, supply = net["rail"], net["supply"]
    width, length = finger(size)
    cascode_length = size["bias_cascode_l"]
    pedestal = size["follower_pedestal_fingers"]

    # pedestal into the common-gate drain X, which no other branch loads at DC
    add("XCG", mirror, "X", "VB", "IN", size["follower_common_gate_w"], size["common_gate_l"])
    add("XIB", other, "NIB", net["bias"], supply, width, length, pedestal)
    add("XIBC", other, "X", net["bias_cascode"], "NIB", width, cascode_length, pedestal)

    # source follower from X to the mirror gate
    # A pmos follower sits in a well of its own at G. On a bulk at VDD it would need 0.4 V more,
    # and X would leave no room for the pedestal's cascode at the top of the range.
    add("XFL", mirror, supply, "X", "G", size["follower_w"], size["follower_l"],
        bulk="G" if mirror == "pmos" else None)

    # Follower sink: a fixed part from Iref fingers, and a diode at G whose current grows with
    # the input, so that the pole at G stays ahead of the loop's crossover at 30 uA.
    add("XFLB", other, "NF", net["bias"], supply, width, length, size["follower_sink_fingers"])
    add("XFLD", mirror, "NF", "NF", rail, size["sink_w"], size["sink_l"])
    add("XFLS", mirror, "G", "NF", rail, size["sink_w"], size["sink_l"], size["follower_sink_copies"])
    add("XFLT", mirror, "G", "G", rail, size["tracking_w"], size["tracking_l"])

    # X sets the loop's dominant pole
    add("XCX", mirror, rail, "X", rail, size["compensation_w"], size["compensation_l"])

    # common-gate bias: a replica at the pedestal's current density on a level diode
    level = size["level_fingers"]
    replica_w = round(size["follower_common_gate_w"] * level / pedestal, 3)
    add("XVB", other, "VB", net["bias"], supply, width, length, level)
    add("XVR", mirror, "VB", "VB", "VL", replica_w, size["common_gate_l"])
    add("XVL", mirror, "VL", "VL", rail, size["follower_level_w"], size["level_l"])


def pedestal_ua(kind, sizes=None):
    size = sizes_with(sizes)
    if check_kind(kind) == "follower":
        return round(IREF_UA * size["follower_pedestal_fingers"] / size["iref_fingers"], 6)
    return size["pedestal_ua"] if kind == "pedestal" else size["active_pedestal_ua"]


def terminal(device, name, rename):
    node = getattr(device, name)
    return rename.get((device.name, name), rename.get(node, node)).lower()


def device_lines(items, rename=None):
    """SPICE lines of kit devices. rename maps a net, or a (device name, terminal) pair, to a net."""
    rename = rename or {}
    lines = []
    for device in items:
        terminals = []
        for name in ("drain", "gate", "source", "bulk"):
            terminals.append(terminal(device, name, rename))
        lines.append(f"{device.name} {' '.join(terminals)} {device.model} "
                     f"w={format_um(device.w)} l={format_um(device.l)} ng={getattr(device, 'fingers', 1)}")
    return "\n".join(lines)


# Benches

STUDY_CORNER = "ss_hot"

# The copies' outputs sit where the comparison node and the next stage's diode hold them
BENCH = {"cascode": 1.7, "pcas_below_vdd": 1.6, "output_a": 1.5, "output_b_below_vdd": 1.4,
         "cin_ff": 100.0}

# Step levels of stage 1 in uA: full scale plus the half-LSB offset, and the offset alone
FULL_SCALE_UA = 25.6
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

# Limits: the settling lines of stages 1 and 2, every cascoded branch saturated at full scale,
# the loop's phase margin, a few percent of ringing, and the copy B pedestal offset that the
# sizing study allows
SETTLE_LINE_NS = 90.0
SETTLE_LINE_STAGE2_NS = 35.0
HEADROOM_LINE_V = 0.0
PHASE_MARGIN_DEG = 45.0
OVERSHOOT_PCT = 5.0
OFFSET_LINE_LSB = 0.2


def bench_devices(kind, sizes=None, polarity="nmos"):
    """The bench's kit devices: the Iref diode, copies A and B, and the 2P removal at each output."""
    size = sizes_with(sizes, polarity)
    net = nets(polarity)
    other = complement(polarity)
    rail, supply, bias = net["rail"], net["supply"], net["bias"]
    gate = gate_net(kind)
    count = bias_fingers(size, 2 * pedestal_ua(kind, sizes))
    width, length = finger(size)

    def device(name, model, drain, gate_, source, w, l, fingers=1):
        bulk = rail if model == polarity else supply
        return Device(name, model, drain, gate_, source, bulk, round(w * fingers, 3), l, 0, len(items),
                      fingers)

    items = []
    items.append(device("XREF", other, bias, bias, supply, width, length, size["iref_fingers"]))
    for copy, output in (("A", "OUTA"), ("B", "OUTB")):
        for index in (1, 2):
            inner = f"N{copy}{index}"
            items.append(device(f"XM{copy}{index}", polarity, inner, gate, rail,
                                size["unit_w"], size["unit_l"]))
            items.append(device(f"XC{copy}{index}", polarity, output, "CAS", inner,
                                size["cascode_w"], size["cascode_l"]))
        inner = f"NR{copy}"
        items.append(device(f"XR{copy}", other, inner, bias, f"{supply}_REMOVE", width, length, count))
        items.append(device(f"XR{copy}C", other, output, net["bias_cascode"], inner, width,
                            size["bias_cascode_l"], count))
    return items


# The cascoded branches, whose drain voltages must stay above saturation: diode, copies A and B,
# each kind's pedestal copy, and the removal
HEADROOM = ("XMD", "XCD", "XPED", "XPEDC", "XGB", "XGBC", "XIB", "XIBC", "XMA1", "XCA1", "XMB1",
            "XCB1", "XRA", "XRAC", "XRB", "XRBC")


def headroom_devices(kind, sizes=None, polarity="nmos", rename=None):
    """Instance, model, drain and source of every cascoded device of the bench."""
    supply = nets(polarity)["supply"]
    block = {supply: f"{supply}_BLOCK", **(rename or {})}
    found = []
    for items, names in ((devices(kind, polarity, sizes), block),
                         (bench_devices(kind, sizes, polarity), {})):
        for device in items:
            if device.name in HEADROOM:
                found.append({"name": device.name.lower(), "model": device.model,
                              "drain": terminal(device, "drain", names),
                              "source": terminal(device, "source", names)})
    return found


def stage_levels(polarity):
    """Final current and settling band of the step to zero, in uA and nA, and the next stage's LSB.

    Stage 2 (pmos) receives twice stage 1's residue, so its half LSB and its offset are doubled.
    """
    scale = 1 if polarity == "nmos" else 2
    return {"low": LOW_UA * scale, "high": round(FULL_SCALE_UA + LOW_UA * scale, 6),
            "band": BAND_NA * scale, "next_lsb": STAGE2_LSB_NA * scale}


def bench_values(kind, corner, sizes=None, mismatch=False, seed=None, rename=None, polarity="nmos"):
    if corner not in CORNERS:
        raise FrontendError(f"unknown corner '{corner}': expected one of {', '.join(CORNERS)}")
    if polarity not in POLARITIES:
        raise FrontendError(f"unknown polarity '{polarity}': expected nmos or pmos")
    process, vdd, temp = CORNERS[corner]
    net = nets(polarity)
    block = devices(kind, polarity, sizes)

    # the pmos bench is the nmos bench turned upside down
    def level(volts):
        return volts if polarity == "nmos" else round(vdd - volts, 6)

    sunk = polarity == "nmos"
    supply = net["supply"].lower()
    return {
        "kind": kind,
        "polarity": polarity,
        "corner": corner,
        "header": spice.header(process, temp, mismatch=mismatch, seed=seed),
        "vdd": vdd,
        "temp": temp,
        "iref": IREF_UA,
        "supply": supply,
        "bias": net["bias"].lower(),
        "bias_cascode": net["bias_cascode"].lower(),
        "bias_cascode_v": level(vdd - BENCH["pcas_below_vdd"]),
        "cascode_v": level(BENCH["cascode"]),
        "output_a_v": level(BENCH["output_a"]),
        "output_b_v": level(vdd - BENCH["output_b_below_vdd"]),
        # Iref and the input are sunk by an nmos diode and sourced by a pmos one
        "iref_nodes": f"{net['bias'].lower()} 0" if sunk else f"0 {net['bias'].lower()}",
        "input_nodes": "0 in" if sunk else "in 0",
        "sign": -1 if sunk else 1,
        "cin": BENCH["cin_ff"],
        "block": device_lines(block, {net["supply"]: f"{net['supply']}_BLOCK", **(rename or {})}),
        "bench": device_lines(bench_devices(kind, sizes, polarity)),
        "headroom": headroom_devices(kind, sizes, polarity, rename),
        **stage_levels(polarity),
    }


def step_deck(kind, corner=STUDY_CORNER, sizes=None, polarity="nmos"):
    up = DOWN_NS + DOWN_WINDOW_NS
    return spice.render("frontend_step.sp.j2", **bench_values(kind, corner, sizes, polarity=polarity),
                        top=TOP_UA, down=DOWN_NS, up=up, edge=EDGE_NS, stop=up + UP_WINDOW_NS,
                        step=STEP_NS)


def mismatch_deck(kind, seed, corner=STUDY_CORNER, sizes=None):
    return spice.render("frontend_mismatch.sp.j2",
                        **bench_values(kind, corner, sizes, mismatch=True, seed=seed), seed=seed)


def loop_deck(kind, corner, sizes=None, currents=LOOP_CURRENTS_UA, polarity="nmos"):
    if check_kind(kind) not in LOOPED:
        raise FrontendError(f"the {kind} input has no loop")
    values = bench_values(kind, corner, sizes, rename={("XCD", "drain"): "IN_LOOP"}, polarity=polarity)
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
    if kind in ("pedestal", "follower"):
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

def study(rundir, sizes, jobs=3, seeds=SEEDS, folder="build/tables"):
    """Settling, supply, headroom, pedestal offset and loop stability of every kind.

    sizes maps each polarity to its size overrides, those of stages 1 and 2 in the chain.
    """
    rundir = Path(rundir)
    work, keys = [], []

    def add(key, deck, name, figures):
        keys.append(key)
        work.append({"deck": deck, "rundir": rundir / name, "figures": figures})

    for kind in KINDS:
        for polarity, step in (("nmos", "step"), ("pmos", "stage2_step")):
            add((kind, step), step_deck(kind, sizes=sizes[polarity], polarity=polarity),
                f"{kind}_{step}", step_figures(kind, polarity))
        for seed in range(1, seeds + 1):
            add((kind, "seed", seed), mismatch_deck(kind, seed, sizes=sizes["nmos"]),
                f"{kind}_seed{seed}", ("pedestal_error_lsb",))
    for kind in LOOPED:
        for polarity, loop in (("nmos", "loop"), ("pmos", "stage2_loop")):
            for corner in CORNERS:
                add((kind, loop, corner), loop_deck(kind, corner, sizes[polarity], polarity=polarity),
                    f"{kind}_{loop}_{corner}", loop_figures())
    results = dict(zip(keys, spice.run_many(work, workers=max(1, min(jobs, 3)))))
    return [summarise(kind, results, sizes, folder) for kind in KINDS]


STEP_FIGURES = ("settle_down_ns", "settle_up_ns", "down_left_na", "up_left_na", "block_top_ua",
                "block_low_ua", "removal_ua", "pedestal_error_lsb", "high_error_lsb", "vin_low")


def step_figures(kind, polarity="nmos"):
    names = list(STEP_FIGURES)
    for device in headroom_devices(kind, None, polarity):
        names += [f"margin_full_{device['name']}", f"margin_top_{device['name']}"]
    return names


def loop_figures():
    names = ["overshoot_pct"]
    for index in range(1, len(LOOP_CURRENTS_UA) + 1):
        names += [f"pm_{index}", f"dc_gain_db_{index}", f"dc_phase_{index}", f"crossover_{index}",
                  f"vin_{index}"]
    return names


def run_result(kind, results, key):
    if key not in results:
        raise FrontendError(f"{kind}: the {' '.join(str(part) for part in key[1:])} run is missing")
    return results[key]


def settled(kind, step, band, stage):
    for window in ("down", "up"):
        if step[f"{window}_left_na"] >= band:
            raise FrontendError(f"{kind}: the step {window} of stage {stage} has not settled by the "
                                f"end of its window")
    return step["settle_down_ns"]


def headroom(kind, step, where):
    """The least drain voltage above saturation of the cascoded branches, and its device."""
    margins = {name[len(f"margin_{where}_"):]: value for name, value in step.items()
               if name.startswith(f"margin_{where}_")}
    if not margins:
        raise FrontendError(f"{kind}: no headroom figures at {where} input")
    device = min(margins, key=lambda name: (margins[name], name))
    return margins[device], device.upper()


def loop_margins(kind, results, loop):
    margins, overshoot = {}, {}
    for corner in CORNERS:
        figures = run_result(kind, results, (kind, loop, corner))
        for index, current in enumerate(LOOP_CURRENTS_UA, 1):
            # a loop with positive feedback at DC would show a phase near 180 degrees there
            if abs(figures[f"dc_phase_{index}"]) > 90 or figures[f"dc_gain_db_{index}"] <= 0:
                raise FrontendError(f"{kind} at {corner}, {current:g} uA: loop gain "
                                    f"{figures[f'dc_gain_db_{index}']:.1f} dB at "
                                    f"{figures[f'dc_phase_{index}']:.0f} degrees at DC")
            margins[(corner, current)] = figures[f"pm_{index}"]
        overshoot[corner] = figures["overshoot_pct"]
    return margins, overshoot


def summarise(kind, results, sizes=None, folder="build/tables"):
    sizes = sizes or {"nmos": None, "pmos": None}
    step = run_result(kind, results, (kind, "step"))
    stage2 = run_result(kind, results, (kind, "stage2_step"))
    settle = settled(kind, step, BAND_NA, 1)
    settle2 = settled(kind, stage2, stage_levels("pmos")["band"], 2)
    errors = [value["pedestal_error_lsb"] for key, value in sorted(results.items(), key=str)
              if key[:2] == (kind, "seed")]
    if len(errors) < 2:
        raise FrontendError(f"{kind}: {len(errors)} mismatch samples, need at least 2")
    room, room_device = headroom(kind, step, "full")
    room_top, room_top_device = headroom(kind, step, "top")
    block = max(step["block_low_ua"], step["block_top_ua"])
    row = {
        "kind": kind,
        "settle_down_ns": settle,
        "settle_up_ns": step["settle_up_ns"],
        "stage2_settle_down_ns": settle2,
        "pedestal_ua": pedestal_ua(kind, sizes["nmos"]),
        "block_supply_ua": block,
        "removal_ua": step["removal_ua"],
        "supply_ua": block + step["removal_ua"],
        "stage2_supply_ua": max(stage2["block_low_ua"], stage2["block_top_ua"]) + stage2["removal_ua"],
        "input_v": step["vin_low"],
        "offset_nominal_lsb": step["pedestal_error_lsb"],
        "full_scale_error_lsb": step["high_error_lsb"],
        "offset_pelgrom_lsb": pelgrom_offset_lsb(kind, sizes["nmos"], folder=folder),
        "offset_mean_lsb": statistics.mean(errors),
        "offset_sim_lsb": statistics.stdev(errors),
        "samples": len(errors),
        "headroom_v": room,
        "headroom_device": room_device,
        "headroom_top_v": room_top,
        "headroom_top_device": room_top_device,
        "phase_margin_deg": None,
        "overshoot_pct": None,
        "stage2_phase_margin_deg": None,
        "stage2_overshoot_pct": None,
    }
    if kind in LOOPED:
        row["phase_margin_deg"], row["overshoot_pct"] = loop_margins(kind, results, "loop")
        row["stage2_phase_margin_deg"], row["stage2_overshoot_pct"] = loop_margins(
            kind, results, "stage2_loop")
    if kind == "active":
        size = sizes_with(sizes["nmos"])
        row["current_gain"] = size["sense_copies"] * size["drive_copies"]
    return row


# Choice

def number(row, name):
    value = row.get(name) if isinstance(row, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FrontendError(f"{row.get('kind', '?') if isinstance(row, dict) else '?'}: "
                            f"figure {name} is missing or garbled: {value!r}")
    return float(value)


def worst_margin(row, name="phase_margin_deg"):
    """The smallest phase margin of a looped row over every corner and input."""
    margins = row.get(name)
    if not isinstance(margins, dict):
        raise FrontendError(f"{row.get('kind')}: phase margins are missing or garbled: {margins!r}")
    missing = [(corner, current) for corner in CORNERS for current in LOOP_CURRENTS_UA
               if (corner, current) not in margins]
    if missing:
        corner, current = missing[0]
        raise FrontendError(f"{row.get('kind')}: phase margin at {corner}, {current:g} uA is missing")
    return min(number(margins, key) for key in margins)


def choose(rows):
    """Of the candidates whose loop, if any, keeps 45 degrees everywhere, the one with the fewest
    misses, and the fastest of those."""
    kinds = [row.get("kind") if isinstance(row, dict) else None for row in rows]
    if sorted(map(str, kinds)) != sorted(KINDS):
        raise FrontendError(f"expected one row of each kind ({', '.join(KINDS)}), got {kinds}")
    settle = {row["kind"]: number(row, "settle_down_ns") for row in rows}
    supply = {row["kind"]: number(row, "supply_ua") for row in rows}
    margin = {row["kind"]: worst_margin(row) for row in rows if row["kind"] in LOOPED}

    unstable = [kind for kind in KINDS if kind in margin and margin[kind] < PHASE_MARGIN_DEG]
    stable = [kind for kind in KINDS if kind not in unstable]
    missed = {row["kind"]: len(misses([row])) for row in rows}
    chosen = min(stable, key=lambda kind: (missed[kind], settle[kind], supply[kind]))
    others = [kind for kind in KINDS if kind != chosen]

    against = " and ".join(f"{missed[kind]} for the {kind} input" for kind in others)
    reason = (f"The {chosen} input misses {missed[chosen]} of the study's lines, against {against}. "
              f"It settles in {settle[chosen]:.0f} ns after the step to 50 nA.")
    for kind in unstable:
        reason += (f" The {kind} input is left out because its loop keeps only "
                   f"{margin[kind]:.1f} degrees of phase margin, short of {PHASE_MARGIN_DEG:g}.")
    if chosen in margin:
        reason += (f" Its loop keeps at least {margin[chosen]:.1f} degrees of phase margin at every "
                   f"corner and input.")
    if settle[chosen] <= SETTLE_LINE_NS:
        reason += f" That meets the {SETTLE_LINE_NS:g} ns line of stage 1."
    else:
        meeting = [kind for kind in others if settle[kind] <= SETTLE_LINE_NS]
        if meeting:
            reason += (f" That misses the {SETTLE_LINE_NS:g} ns line of stage 1, which only the "
                       f"unstable {' and '.join(meeting)} input meets.")
        else:
            reason += f" That misses the {SETTLE_LINE_NS:g} ns line of stage 1, as every input does."
    return chosen, reason


def misses(rows):
    """Every figure of the study past its limit, one sentence each."""
    found = []
    for row in rows:
        kind = row["kind"]
        for name, line, stage in (("settle_down_ns", SETTLE_LINE_NS, 1),
                                  ("stage2_settle_down_ns", SETTLE_LINE_STAGE2_NS, 2)):
            settle = number(row, name)
            if settle > line:
                found.append(f"The {kind} input of stage {stage} settles in {settle:.1f} ns, over "
                             f"the {line:g} ns line.")
        for name, label in (("offset_nominal_lsb", "nominal pedestal offset"),
                            ("offset_pelgrom_lsb", "Pelgrom sigma of the pedestal offset"),
                            ("offset_sim_lsb", "simulated sigma of the pedestal offset")):
            value = number(row, name)
            if abs(value) > OFFSET_LINE_LSB:
                found.append(f"The {kind} input has a {label} of {abs(value):.2f} LSB, over "
                             f"{OFFSET_LINE_LSB:g} LSB.")
        room = number(row, "headroom_v")
        if room < HEADROOM_LINE_V:
            found.append(f"The {kind} input holds {row.get('headroom_device')} {-room:.2f} V below "
                         f"the edge of saturation at full scale.")
        if kind not in LOOPED:
            continue
        for stage, prefix in ((1, ""), (2, "stage2_")):
            margins = row[f"{prefix}phase_margin_deg"]
            for (corner, current), margin in margins.items():
                if number(margins, (corner, current)) < PHASE_MARGIN_DEG:
                    found.append(f"The {kind} input of stage {stage} keeps {margin:.1f} degrees of "
                                 f"phase margin at {corner} and {current:g} uA, short of "
                                 f"{PHASE_MARGIN_DEG:g}.")
            for corner, overshoot in row[f"{prefix}overshoot_pct"].items():
                if number(row[f"{prefix}overshoot_pct"], corner) > OVERSHOOT_PCT:
                    found.append(f"The {kind} input of stage {stage} overshoots a small step at "
                                 f"{TOP_UA:g} uA by {overshoot:.1f} % at {corner}, over "
                                 f"{OVERSHOOT_PCT:g} %.")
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
    stage2 = stage_levels("pmos")
    lines = [
        title,
        "-" * len(title),
        "",
        "Stages 1 and 2 have matching-sized mirrors, so their input is one of three kinds. The large "
        "pedestal input is the passive low-voltage-cascode diode with a standing pedestal pushed "
        "into its input. The active input holds the input at a fixed voltage with a common-gate "
        "device, whose current is the pedestal, and drives the mirror gate through a current gain "
        f"of {active['current_gain']:g} from its own bias. The follower input is a flipped voltage "
        "follower. A copy of Iref fingers feeds the common-gate drain, which no other branch loads "
        "at DC, so the whole copy flows through the common-gate device into the diode, and a source "
        "follower carries the drain voltage to the mirror gate. Its pedestal is a copy of the same "
        "fingers as the pedestal removal, so the two match by construction.",
        "",
        f"We simulated every kind with the unit, cascode and Iref sizes of stages 1 and 2 at "
        f"{STUDY_CORNER} ({process}, {vdd:g} V, {temp} C), with {BENCH['cin_ff']:g} fF at the "
        f"input and the copies held at their working voltages. The figures come from ``{command}``.",
        "",
        f"Settling is the time after a {EDGE_NS:g} ns step until copy A, halved, stays within "
        f"{BAND_NA:g} nA of its final current, down from {FULL_SCALE_UA + LOW_UA:g} to "
        f"{LOW_UA:g} uA and back up. Stage 2 steps from {stage2['high']:g} to {stage2['low']:g} uA "
        f"and settles to {stage2['band']:g} nA. The supply counts the block and the 2P removal at "
        "both outputs. Headroom is the least drain voltage above saturation of the cascoded "
        "branches (diode, copies, pedestal and its removal) at full scale. The pedestal offset is "
        f"the sigma of copy B's pedestal error at {LOW_UA:g} uA in LSB of the stage-2 input "
        f"({STAGE2_LSB_NA:g} nA), from the kit's Pelgrom terms and from "
        f"{rows[0]['samples']} fixed-seed mismatch runs.",
        "",
    ]
    body = []
    for kind in KINDS:
        row = by_kind[kind]
        margin = f"{worst_margin(row):.1f}" if kind in LOOPED else "no loop"
        body.append([kind, f"{row['pedestal_ua']:g}", f"{row['settle_down_ns']:.1f}",
                     f"{row['settle_up_ns']:.1f}", f"{row['stage2_settle_down_ns']:.1f}",
                     f"{row['supply_ua']:.1f}", f"{row['headroom_v']:.2f}",
                     f"{row['offset_nominal_lsb']:+.2f}", f"{row['offset_pelgrom_lsb']:.2f}",
                     f"{row['offset_sim_lsb']:.2f}", margin])
    lines += table(["input", "pedestal (uA)", "settle down (ns)", "settle up (ns)",
                    "stage 2 settle down (ns)", "supply (uA)", "headroom (V)",
                    "nominal offset (LSB)", "Pelgrom sigma (LSB)", "simulated sigma (LSB)",
                    "worst phase margin (deg)"], body)
    for kind in LOOPED:
        row = by_kind[kind]
        for stage, prefix in ((1, ""), (2, "stage2_")):
            lines += ["", f"The loop of the {kind} input of stage {stage}, broken at its input by "
                      f"Middlebrook's injection, keeps these phase margins (degrees). The last column "
                      f"is the overshoot of a {SMALL_STEP_UA:g} uA step at {TOP_UA:g} uA.", ""]
            body = []
            for corner in CORNERS:
                body.append([corner] + [f"{row[f'{prefix}phase_margin_deg'][(corner, current)]:.1f}"
                                        for current in LOOP_CURRENTS_UA]
                            + [f"{row[f'{prefix}overshoot_pct'][corner]:.1f}"])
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
        kind = row["kind"]
        for name, value in row.items():
            if name.endswith("phase_margin_deg") and value:
                stage = name[:-len("phase_margin_deg")]
                for (corner, current), margin in value.items():
                    lines.append(f"{kind}_{stage}pm_{corner}_{current:g}ua_deg = {margin:.2f}")
            elif name.endswith("overshoot_pct") and value:
                stage = name[:-len("overshoot_pct")]
                for corner, overshoot in value.items():
                    lines.append(f"{kind}_{stage}overshoot_{corner}_pct = {overshoot:.2f}")
            elif isinstance(value, (int, float)) and not isinstance(value, bool):
                lines.append(f"{kind}_{name} = {value:.4g}")
    return lines
