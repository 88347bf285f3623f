"""adc_bias: the master mirrors that feed every stage its Iref, and the half-LSB offset at IIN."""

import math
from dataclasses import dataclass, field

from . import kit, sizing
from .cells import Cell
from .stagecell import RAIL, Builder

OFFSET = 50e-9              # half an LSB, added to IIN
OFFSET_DIODE = 8            # fingers of the offset diode, so one finger copies 1/8 of its feed
OFFSET_LENGTH = 4.0
CASCODE_LENGTH = 1.0
BIAS_LENGTH = 10.0
# The PMOS master takes all of Iref. Fed with Iref/4 it needed 260 um2 of gate per finger group
# to hold stage 2's feed within its threshold target, against 86 um2 at full Iref.
PMOS_MASTER_FEED = 1.0
PCAS_FINGERS = 4            # NMOS fingers feeding the PMOS cascode gate's diode


@dataclass
class BiasPlan:
    name: str
    stages: int
    feeds: dict                 # stage index: NMOS fingers (odd stages) or PMOS fingers (even stages)
    n_finger: tuple
    n_cascode: tuple
    p_finger: tuple
    p_cascode: tuple
    pcas_diode: tuple
    offset_finger: tuple
    master_fingers: int = sizing.FINGERS
    pmos_master_fingers: int = round(sizing.FINGERS * PMOS_MASTER_FEED)
    sigmas: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)


def bias_name(stages):
    return "adc_bias" if stages == sizing.STAGES else f"adc_bias{stages}"


def ports(stages):
    return ("IREF", "OFS") + tuple(f"F{index}" for index in range(1, stages + 1)) + ("VDD", "VSS")


def feed_sigma(plan, index):
    """Threshold part of the feed ratio of one stage against IREF, relative, one sigma."""
    n_vt, _ = sizing.unit_sigma("nmos", sizing.GM_ID_MIRROR, *plan.n_finger)
    p_vt, _ = sizing.unit_sigma("pmos", sizing.GM_ID_MIRROR, *plan.p_finger)
    count = plan.feeds[index]
    if index % 2:
        return n_vt * math.sqrt(1 / count + 1 / plan.master_fingers)
    return math.hypot(n_vt * math.sqrt(1 / plan.pmos_master_fingers + 1 / plan.master_fingers),
                      p_vt * math.sqrt(1 / count + 1 / plan.pmos_master_fingers))


def plan_bias(plans, tables):
    """Finger sizes of adc_bias for the given stage plans.

    Every finger carries Iref/64 at gm/ID = 4, as the stages' local Iref fingers do. The NMOS
    finger is the smallest whose feeds to the odd stages hold the threshold target of R(k), and
    the PMOS finger then the smallest that does the same for the even stages.
    """
    stages = len(plans)
    iref = plans[0].iref
    finger_current = iref / sizing.FINGERS
    nmos, pmos = tables.get("nmos"), tables.get("pmos")
    # a stage behind the x1 stage runs on half of Iref, so its feed takes half the fingers
    feeds = {plan.index: round(sizing.FINGERS * plan.feed * plan.iref / iref) for plan in plans}
    targets = {plan.index: plan.targets["r_vt"] / 100 for plan in plans}
    trial = BiasPlan(bias_name(stages), stages, feeds, (1.0, 1.0), (1.0, 1.0), (1.0, 1.0), (1.0, 1.0),
                     (1.0, 1.0), (1.0, 1.0))

    def n_ok(w, l):
        trial.n_finger = (w, l)
        return all(feed_sigma(trial, index) <= targets[index] for index in feeds if index % 2)

    def p_ok(w, l):
        trial.p_finger = (w, l)
        return all(feed_sigma(trial, index) <= targets[index] for index in feeds if not index % 2)

    # At gm/ID = 4 a finger's threshold sigma depends on its length alone, and no length of the
    # grid meets stage 1's target, so the longest one stands and the miss is printed.
    longest = sizing.LENGTHS_UM[-1:]
    n_finger = (sizing.smallest(nmos, finger_current, n_ok)
                or sizing.smallest(nmos, finger_current, lambda w, l: True, lengths=longest))
    trial.n_finger = n_finger
    p_finger = (sizing.smallest(pmos, finger_current, p_ok)
                or sizing.smallest(pmos, finger_current, lambda w, l: True, lengths=longest))
    if n_finger is None or p_finger is None:
        raise sizing.SizingError(f"adc_bias: no finger of {sizing.LENGTHS_UM[-1]:g} um carries {finger_current:g} A "
                                 f"at gm/ID = {sizing.GM_ID_MIRROR:g}")
    trial.p_finger = p_finger

    # cascodes at the finger current and gm/ID = 8, as the stages' Iref cascodes
    def cascode(table):
        width = finger_current / table.look_at("id_w", CASCODE_LENGTH, 0.5, gm_id=sizing.GM_ID_CASCODE)
        return (round(max(kit.WIDTH_MIN_UM, width), 3), CASCODE_LENGTH)

    trial.n_cascode, trial.p_cascode = cascode(nmos), cascode(pmos)

    # PMOS cascode gate: a long diode that holds the master unit at V* on its own fingers' current
    pcas_current = PCAS_FINGERS * finger_current
    gate, drain = sizing.cascode_gate(pmos, p_finger, trial.p_cascode, finger_current)
    trial.pcas_diode, _ = sizing.bias_diode(pmos, gate, pcas_current, length=BIAS_LENGTH)

    # offset: one NMOS finger into OFFSET_DIODE PMOS fingers, one of which feeds IIN
    offset_w = OFFSET / pmos.look_at("id_w", OFFSET_LENGTH, 1.0, gm_id=10.0)
    trial.offset_finger = (round(max(kit.WIDTH_MIN_UM, offset_w), 2), OFFSET_LENGTH)
    trial.sigmas = {index: feed_sigma(trial, index) for index in feeds}
    trial.notes = {"pcas_v": gate, "pmos_unit_vds": drain, "offset_a": finger_current / OFFSET_DIODE}
    return trial


def cell(bias):
    """The adc_bias netlist: NMOS master on IREF, PMOS master on one NMOS output."""
    b = Builder("nmos")
    master = bias.master_fingers

    # NMOS master: two stacked diodes, so that IREF is also the cascode gate and every output
    # unit sits at the master unit's drain voltage without a bias branch that would need starting
    b.add("XNM0", "nmos", "NG", "NG", "VSS", bias.n_finger, master)
    b.add("XNC0", "nmos", "IREF", "IREF", "NG", bias.n_cascode, master)

    # odd stages' feeds, the PMOS master's feed and the offset's feed, cascoded
    outputs = [(f"F{index}", count) for index, count in bias.feeds.items() if index % 2]
    outputs += [("PIN", bias.pmos_master_fingers), ("OFD", 1)]
    for net, count in outputs:
        inner = f"n{net.lower()}"
        b.add(f"XNM_{net}", "nmos", inner, "NG", "VSS", bias.n_finger, count)
        b.add(f"XNC_{net}", "nmos", net, "IREF", inner, bias.n_cascode, count)

    # PMOS cascode gate: an uncascoded NMOS copy into a long diode
    b.add("XNM_PCAS", "nmos", "PCAS", "NG", "VSS", bias.n_finger, PCAS_FINGERS)
    b.diode("XPB", "pmos", "PCAS", "VDD", bias.pcas_diode)

    # PMOS master: a low-voltage cascode diode on PIN
    b.add("XPM0", "pmos", "npm", "PIN", "VDD", bias.p_finger, bias.pmos_master_fingers)
    b.add("XPC0", "pmos", "PIN", "PCAS", "npm", bias.p_cascode, bias.pmos_master_fingers)
    for index, count in bias.feeds.items():
        if index % 2:
            continue
        net = f"F{index}"
        inner = f"n{net.lower()}"
        b.add(f"XPM_{net}", "pmos", inner, "PIN", "VDD", bias.p_finger, count)
        b.add(f"XPC_{net}", "pmos", net, "PCAS", inner, bias.p_cascode, count)

    # half-LSB offset into IIN
    b.diode("XPOD", "pmos", "OFD", "VDD", bias.offset_finger, OFFSET_DIODE)
    b.add("XPO", "pmos", "OFS", "OFD", "VDD", bias.offset_finger)
    return Cell(bias.name, ports(bias.stages), tuple(b.devices), "nmos", RAIL["nmos"])


def supply(bias, iref=sizing.IREF):
    """Current that adc_bias draws from VDD itself: the PMOS master, its outputs, the cascode gate
    and the offset path. The odd stages' feeds flow from VDD through the stages' own diodes."""
    finger = iref / sizing.FINGERS
    even = sum(count for index, count in bias.feeds.items() if not index % 2)
    return finger * (bias.pmos_master_fingers + even + PCAS_FINGERS + 1) + OFFSET
