"""Sizing of the bit cells, their trim slices and bias copies from the gm/ID tables."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import comparator, drift, frontend, gmid, kit, netlist, stagecell

IREF = 25.6e-6
FULL_SCALE = 25.6e-6
STAGE_RANGE = (4, 8)
TRIMMED = 4
STAGES = 8
TRIM_STEP = 0.002
FINGERS = 64                # fingers of a whole Iref copy, so that every copy ratio is a finger count
SLICE_FINGERS = 17          # with SLICE_P_DIODE, a trim step 3.75 % above 0.2 % x 2^(k-1)
SLICE_P_DIODE = 4
SLICE_LENGTH = 8.0
TABLE_CORNERS = kit.CORNERS
TABLE_TEMPERATURES = kit.TEMPERATURES

CORNERS = kit.SIGNOFF_CORNERS

# Lengths the search tries, in um
LENGTHS_UM = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
WIDTH_MAX_UM = 80.0

# Design values
GM_ID_MIRROR = 4.0          # Iref units at Iref
REFERENCE_GM_IDS = (GM_ID_MIRROR, 5.0, 6.0, 8.0)
GM_ID_MATCHED = 4.0         # input units of stages 1 and 2 at the carry
GM_ID_LATER = 6.0           # input units of the later stages at the carry, for headroom and speed
GM_ID_CASCODE = 8.0         # cascodes at the largest residue, for a low gate voltage
GM_ID_LIMITER = 5.0         # limiter at its limit: low enough that 25 mV of replica error is 12 %
LIMIT = 1.15                # residue limit, in Iref
LIMIT_DIODE_MOST = 4        # fingers of the limiter's replica diode, at most
LIMIT_SPREAD = 0.03         # the limit's nominal error that needs no more diode fingers, in Iref
STEER_DUMP_LENGTH = 1.0
SLOPE_POINTS = {"c": (0.1, 0.4), "a": (0.6, 0.9)}   # inputs in Iref where the bench reads c(k) and a(k)
DUMP_CAP = 1.5              # copy B current that the dump passes at most, in Iref
# A MOS capacitor on stage 1's dump gate, W and L of a finger and the count. Stage 1's OUT makes the
# largest swings, and on its tile 25 fF of wiring from OUT kicked the dump gate hard enough to turn
# the bit back 120 nA above the threshold, after which adc8 never settled.
DUMP_GATE_CAPACITOR = {1: ((8.0, 7.0), 2)}
PEDESTAL = IREF / 32        # pedestal of a stage that PEDESTALS does not list
# Stage 2 is an x1 cell: it compares r(2) with Iref / 2 and passes r(2) - b(2) Iref / 2, so stages
# 3 to 8 run at half current
X1_STAGE = 2
# Input pedestal of each stage, in its own Iref, from the previous stage's replica; a stage that
# is not listed takes PEDESTAL
PEDESTALS = {3: 1 / 4, 4: 1 / 4, 5: 1 / 8, 6: 1 / 16}
FEED = 0.25                 # share of Iref that reaches the local diode of stages 3 and later
BIAS_CURRENT = IREF / 16    # each cascode bias branch and the least limiter replica current
# Units sit at V* at the largest residue and no higher: with 0.1 V more, the diode's cascode fell
# into triode below a fifth of Iref and c(k) read 0.3 % low at ss_hot
VDS_MARGIN = 0.0
INVERTER_CURRENT = 4e-6     # class-A current of the first comparator inverter at tt, 3.3 V
COMPARATORS = ("traff", "gain", "small", "common_gate", "class_ab", "class_ab_copy", "shifted")
SHIFTER = (0.3, 4.0)        # nmos follower that shifts the gate of the pair's pmos
SHIFTER_CURRENT = IREF / 32 # shifter's sink and the dump cap's diode
# Input clamp of a looped stage fed by the previous stage's copy B: a source follower whose gate
# sits two diodes above the rail, so that it holds IN near 1 V while the loop catches a step of Iref
CLAMP = {"lower": (1.0, 4.0), "upper": (2.0, 1.0), "follower": (30.0, 1.0)}
TRIM_SWITCH = (0.3, 0.45)   # one switch per trim bit, the smallest that carries its fingers
DRIVER_N, DRIVER_P = (0.5, 0.5), (1.5, 0.5)     # bit drivers of the steering gates
# On their laid-out tiles the untrimmed PMOS-input cell and stage 4 toggled about their thresholds,
# as each bit edge reaches their mirror nodes through the wiring. Each therefore sinks a share of
# its Iref from its comparison node while its bit is 0: HYSTERESIS for the untrimmed cell, and
# for stage 4 a third as much, so that its rising threshold moves by less than its offset budget.
HYSTERESIS = 0.015
TRIMMED_HYSTERESIS = {4: 0.005}
HYSTERESIS_SWITCH = (0.3, 0.5)
WEAK_NMOS = 4               # the bit's inverter copies the first with its nmos this many times longer
LONGEST_UM = 10.0           # longest device the tables hold
COMPARATOR = "shifted"
STANDING = 25e-9            # standing current of stage 1's class-AB steering pair
STANDING_MAX = 100e-9
REPLICA_RATIO = 4           # class-AB replica diodes against the follower and the dump, in W
HELD_LEVEL = 1.35           # comparison node of the common-gate input, from the input's rail
SENSE_MARGIN = 0.45         # common-gate drain above its source at the inverter's trip
DRAIN_VOLTAGE = 1.0         # drain voltage at which the tables are read for a mirror unit

# Design targets, one sigma in % (reasons in the sizing report)
TARGETS = {
    # stage: copy B against copy A, threshold part of a(k), reference R(k), its threshold part
    1: {"ca": 0.30, "a_vt": 0.70, "r": 0.60, "r_vt": 0.20},
    2: {"ca": 0.30, "a_vt": 0.70, "r": 0.60, "r_vt": 0.34},
    3: {"ca": 0.50, "a_vt": 1.40, "r": 1.00, "r_vt": 0.68},
    4: {"ca": 0.80, "a_vt": 2.80, "r": 1.60, "r_vt": 1.36},
    5: {"ca": 0.84, "a_vt": 2.80, "r": 0.84, "r_vt": 2.80},
    # a(6) weighs fully in stage 5's carry, so its threshold part holds that carry at 0.35 LSB
    6: {"ca": 1.68, "a_vt": 1.20, "r": 1.68, "r_vt": 5.60},
}
# stages 7 and 8 reuse the cells of stages 5 and 6
TARGETS[7], TARGETS[8] = TARGETS[5], TARGETS[6]


class SizingError(Exception):
    pass


@dataclass
class StagePlan:
    index: int
    polarity: str
    cell: str
    iref: float                 # full scale of the stage's input
    pedestal: float
    input_kind: str
    unit: tuple
    cascode: tuple
    reference: tuple
    reference_cascode: tuple
    feed: float = FEED
    reference_finger: tuple = (0.3, 1.0)
    reference_cascode_finger: tuple = (0.3, 1.0)
    diode_fingers: int = FINGERS
    copy_fingers: int = FINGERS
    pedestal_fingers: int = 2
    replica_fingers: int = 2
    bias_fingers: int = 4
    limit_sink_fingers: int = 1
    trim_bits: int = 0
    trim_step: float = 0.0
    slice_cell: str = ""
    slice_fingers: int = SLICE_FINGERS
    slice_p_finger: tuple = (1.0, 2.0)
    slice_p_diode: int = SLICE_P_DIODE
    slice_p_copy: int = 1
    slice_q_finger: tuple = (0.3, 2.0)
    trim_switch: tuple = (0.5, 0.5)
    switch_per_finger: bool = True
    input_sizes: dict = field(default_factory=dict)
    bias_current: float = BIAS_CURRENT
    bias_unit: tuple = (0.5, 10.0)
    bias_q_unit: tuple = (0.5, 10.0)
    inverter_n: tuple = (0.5, 2.0)
    inverter_p: tuple = (1.0, 2.0)
    logic_n: tuple = (0.3, 4.0)
    logic_p: tuple = (0.3, 4.0)
    follower: tuple = (4.0, 0.5)
    dump: tuple = (4.0, 0.5)
    comparator: str = "traff"
    comparator_sizes: dict = field(default_factory=dict)
    steer_n: tuple = (5.0, 0.5)
    steer_p: tuple = (10.0, 0.5)
    steer_dump: tuple = (4.0, 1.0)
    dump_cap: tuple = (4.0, 1.0)
    dump_gate: tuple = ()
    dump_gate_capacitor: tuple = ()
    dump_gate_capacitor_fingers: int = 0
    shifter_current: float = SHIFTER_CURRENT
    sink_finger: tuple = (0.3, 1.0)
    sink_fingers: int = 1
    shifter_fingers: int = 2    # Iref fingers of the shifter's sink on a pmos stage
    hysteresis_current: float = 0.0
    hysteresis_finger: tuple = ()
    hysteresis_fingers: int = 0
    hysteresis_switch: tuple = HYSTERESIS_SWITCH
    clamp: dict = field(default_factory=dict)
    pedestal_finger: tuple = (1.0, 2.0)
    pedestal_cascode: tuple = (0.3, 1.0)
    limit_finger: tuple = (0.5, 1.0)
    limit_fingers: int = 37
    limit_diode_fingers: int = 1
    limit_current: float = LIMIT * IREF
    gain: int = 2               # copy A and copy B, in units of the diode
    carry_scale: float = 1.0    # net current at the comparison node for half an LSB at IIN, in 100 nA
    fed_pedestal: float = 0.0   # the part of the pedestal that the previous stage's replica supplies
    targets: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    @property
    def trimmed(self):
        return self.trim_bits > 0

    @property
    def reference_current(self):
        """R(k): the current that copy A is compared with, also the full scale of the residue."""
        return self.iref * self.gain / 2

    @property
    def input_scale(self):
        """Half an LSB at IIN, carried to this stage's input, in 50 nA."""
        return self.carry_scale * 2 / self.gain


# Tables

class Tables:
    """The gm/ID tables that the sizing reads, loaded once each."""

    def __init__(self, folder="build/tables"):
        self.folder = Path(folder)
        self._cache = {}

    def get(self, device, corner="tt", temp=27):
        key = (device, corner, temp)
        if key not in self._cache:
            try:
                self._cache[key] = gmid.Table(device, corner, temp, self.folder)
            except gmid.TableError as error:
                raise SizingError(f"corner {corner} at {temp} C: {error}") from None
        return self._cache[key]

    def check(self, corners=TABLE_CORNERS, temperatures=TABLE_TEMPERATURES):
        for device in kit.DEVICES:
            for corner in corners:
                for temp in temperatures:
                    self.get(device, corner, temp)


# Matching

def unit_sigma(polarity, gm_id, w, l):
    """Threshold and current-factor parts of one device's current error, relative, one sigma."""
    terms = kit.PELGROM[polarity]
    area = math.sqrt(w * l)
    return gm_id * terms["delvto_mv_um"] * 1e-3 / area, terms["factuo_pct_um"] * 1e-2 / area


def mirror_sigmas(polarity, gm_id, unit, units=2):
    """Sigma of a(k) against the diode and of copy B against copy A, as (threshold, factor) pairs,
    with each copy made of the given number of units."""
    vt, beta = unit_sigma(polarity, gm_id, *unit)
    a = math.sqrt(1 + 1 / units)
    ca = math.sqrt(2 / units)
    return {"a": (vt * a, beta * a), "ca": (vt * ca, beta * ca)}


def total(pair):
    return math.hypot(*pair)


def smallest(table, current, accept, gm_id=GM_ID_MIRROR, lengths=LENGTHS_UM, least=kit.WIDTH_MIN_UM):
    """The first length of the grid whose device at gm_id meets accept(w, l), as (w, l) in um."""
    for length in lengths:
        width = round(current / table.look_at("id_w", length, DRAIN_VOLTAGE, gm_id=gm_id), 2)
        if least <= width <= WIDTH_MAX_UM and accept(width, length):
            return (width, length)
    return None


def vstar(table, current, size, vds=DRAIN_VOLTAGE, vsb=0.0):
    w, l = size
    vgs = table.look_at("vgs", l, vds, vsb, id_w=current / w)
    return table.look("vstar", l, vgs, vds, vsb), vgs


def bias_diode(table, voltage, current, length=10.0):
    """A long diode whose gate-source voltage is the given one at the given current."""
    density = table.look("id_w", length, voltage, voltage)
    width = current / density
    if width < kit.WIDTH_MIN_UM:
        current = kit.WIDTH_MIN_UM * density
        width = kit.WIDTH_MIN_UM
    return (round(width, 2), length), current


def cascode_gate(table, unit, cascode, current):
    """Gate voltage (from the rail) that holds a unit at V* plus the margin while carrying current."""
    star, _ = vstar(table, current, unit)
    drain = star + VDS_MARGIN
    # the tables stop at 1 V of source-bulk voltage, which reads the cascode's threshold a little low
    _, cascode_vgs = vstar(table, current, cascode, vds=0.5, vsb=min(drain, 1.0))
    return drain + cascode_vgs, drain


def inverter(tables, trip, vdd=3.3, current=INVERTER_CURRENT, length=4.0):
    n, p = tables.get("nmos"), tables.get("pmos")
    width_n = current / n.look("id_w", length, trip, trip)
    width_p = current / p.look("id_w", length, vdd - trip, vdd - trip)
    return (round(max(width_n, kit.WIDTH_MIN_UM), 2), length), (round(max(width_p, kit.WIDTH_MIN_UM), 2), length)


def inverter_length(carry_scale):
    """First inverter's length: a stage that decides carry_scale times stage 1's current may be slower."""
    return min(4.0, 0.5 * carry_scale)


def scaled_finger(finger, finger_current, current):
    """A device copying a finger at another current: whole fingers above it, else narrower and longer."""
    if current >= finger_current:
        return finger, max(1, round(current / finger_current))
    ratio = current / finger_current
    width = max(kit.WIDTH_MIN_UM, finger[0] * ratio)
    return (round(width, 3), round(finger[1] * width / (finger[0] * ratio), 2)), 1


def comparator_sizes(plan, tables, standing=STANDING):
    """Devices of the comparator kinds beyond the first inverter, follower and dump."""
    kind = plan.comparator
    finger_current = plan.iref / FINGERS
    replica_current = plan.replica_fingers * finger_current
    own = tables.get(plan.polarity)
    if kind == "gain":
        n_gate, p_gate = ("CAS", "QCAS") if plan.polarity == "nmos" else ("QCAS", "CAS")
        return {"cascode_n": n_gate, "cascode_p": p_gate,
                "inverter_cascode_n": (1.0, 1.0), "inverter_cascode_p": (2.0, 1.0)}
    if kind == "common_gate":
        gate = (2.0, 0.5)
        level, _ = bias_diode(own, HELD_LEVEL, finger_current)
        trip = HELD_LEVEL + SENSE_MARGIN
        return {"gate": gate, "fingers": 2, "bias_gate": (1.0, 0.5), "level": level,
                "trip": trip if plan.polarity == "nmos" else 3.3 - trip}
    if kind == "shifted":
        # the tables end at 10 um, so a long first inverter's bit inverter gets a wider pmos instead
        weak = min(WEAK_NMOS, LONGEST_UM / inverter_length(plan.carry_scale))
        return {"shifter": SHIFTER, "weak": weak, "strong": WEAK_NMOS / weak, "driver_n": DRIVER_N,
                "driver_p": DRIVER_P}
    if kind in ("class_ab", "class_ab_copy"):
        current = min(standing * plan.carry_scale, STANDING_MAX) * plan.iref / IREF
        bias = REPLICA_RATIO * current
        source_f, source_f_fingers = scaled_finger(plan.reference_finger, finger_current, bias)
        source_u, source_u_fingers = scaled_finger(plan.pedestal_finger, replica_current, bias)
        copy, copy_fingers = scaled_finger(plan.reference_finger, finger_current, current)
        return {"standing": current, "bias": bias,
                "replica_f": (REPLICA_RATIO * plan.follower[0], plan.follower[1]),
                "replica_u": (REPLICA_RATIO * plan.dump[0], plan.dump[1]),
                "source_f": source_f, "source_f_fingers": source_f_fingers,
                "source_u": source_u, "source_u_fingers": source_u_fingers,
                "copy": copy, "copy_fingers": copy_fingers}
    return {}


def take_comparator(plan, tables, comparator, standing=STANDING):
    """Gives a sized stage the comparator of the given kind, with the sizes that kind changes."""
    plan.comparator = comparator
    plan.comparator_sizes = comparator_sizes(plan, tables, standing)
    trip = plan.notes["trip_v"]
    follower, dump = plan.follower, plan.dump
    if comparator == "shifted":
        # The shifter's sink and the cap's diode carry a fixed current, not the next stage's pedestal,
        # which grew to several uA on some stages and moved the dead band above the bit's trip point.
        replica = plan.replica_fingers * plan.iref / FINGERS
        plan.sink_finger, plan.sink_fingers = scaled_finger(plan.pedestal_finger, replica, plan.shifter_current)
        plan.shifter_current = replica * plan.sink_fingers * plan.sink_finger[0] / plan.sink_finger[1] / (
            plan.pedestal_finger[0] / plan.pedestal_finger[1])
        plan.shifter_fingers = max(1, round(plan.shifter_current * FINGERS / plan.iref))
        ratio = DUMP_CAP * plan.iref / plan.shifter_current
        plan.dump_gate = (kit.WIDTH_MIN_UM, round(kit.WIDTH_MIN_UM * ratio * plan.dump_cap[1] / plan.dump_cap[0], 2))
        plan.follower = (follower[0] / 4, follower[1])
        plan.dump = (dump[0] / 4, dump[1])
        plan.inverter_n, plan.inverter_p = inverter(tables, trip, length=inverter_length(plan.carry_scale))
    if comparator in ("small", "shifted"):
        plan.trim_switch, plan.switch_per_finger = TRIM_SWITCH, False
    if comparator == "small":
        plan.follower = (follower[0] / 2, follower[1])
        plan.dump = (dump[0] / 2, dump[1])
        plan.inverter_n, plan.inverter_p = inverter(tables, trip, length=1.0)
    if comparator == "common_gate":
        plan.inverter_n, plan.inverter_p = inverter(tables, plan.comparator_sizes["trip"])


def check_request(stages, full_scale):
    if isinstance(stages, bool) or not isinstance(stages, int):
        raise SizingError(f"stages = {stages!r}: give a whole number from {STAGE_RANGE[0]} to {STAGE_RANGE[1]}")
    if not STAGE_RANGE[0] <= stages <= STAGE_RANGE[1]:
        raise SizingError(f"stages = {stages}: a chain has {STAGE_RANGE[0]} to {STAGE_RANGE[1]} stages")
    if not isinstance(full_scale, (int, float)) or not math.isfinite(full_scale) or full_scale <= 0:
        raise SizingError(f"full scale = {full_scale!r} A: it must be a positive current")
    if not 1e-6 <= full_scale <= 100e-6:
        raise SizingError(f"full scale = {full_scale:g} A: the tables and budgets hold from 1 to 100 uA")


def stage_targets(index, targets):
    if index not in targets:
        raise SizingError(f"stage {index} has no design targets")
    return targets[index]


def limiter_fingers(residue_scale, replica, most=LIMIT_DIODE_MOST, spread=LIMIT_SPREAD):
    """Fingers of the limiter's replica diode and of the limiter itself: the fewest diode fingers
    whose limit lies within LIMIT_SPREAD of LIMIT times the residue's full scale, else the nearest."""
    best = None
    for diode in range(1, most + 1):
        fingers = max(1, round(LIMIT * residue_scale * diode / replica))
        error = abs(fingers * replica / diode / residue_scale - LIMIT)
        if error <= spread:
            return diode, fingers
        if best is None or error < best[0]:
            best = (error, diode, fingers)
    return best[1], best[2]


def stage_gain(index, x1_stage=X1_STAGE):
    return 1 if index == x1_stage else 2


def chain_scales(stages, full_scale=FULL_SCALE):
    """Full scale of each stage's input, and the net current at each comparison node for half an
    LSB at IIN in 100 nA: an x1 stage halves the full scale of the stages behind it."""
    irefs, scales = [], []
    iref, product = full_scale, 1
    for index in range(1, stages + 1):
        irefs.append(iref)
        product *= stage_gain(index)
        scales.append(product / 2 * full_scale / IREF)
        iref = iref * stage_gain(index) / 2
    return irefs, scales


def nominal_feed(index, stages=STAGES, full_scale=FULL_SCALE):
    """The current adc_bias feeds stage index: all of its Iref on stages 1 and 2, FEED of it after."""
    irefs, _ = chain_scales(stages, full_scale)
    return irefs[index - 1] * (1.0 if index <= 2 else FEED)


def fed_pedestal(index, previous_iref, iref):
    """Pedestal of stage index from the previous stage's replica: a share of its own full scale in
    whole fingers of the previous stage. Stages past the last listed pair repeat stages 5 and 6."""
    key = index if index <= 6 else 5 + (index + 1) % 2
    share = PEDESTALS.get(key, PEDESTAL / IREF)
    finger = previous_iref / FINGERS
    return max(1, round(share * iref / finger)) * finger


def reference_spread(copy_fingers, diode_fingers):
    """Sigma of the Iref copy at the comparison node over that of a whole Iref device of the same
    finger: the copy's own fingers and the diode's."""
    return math.sqrt(FINGERS / copy_fingers) * math.sqrt(1 + copy_fingers / diode_fingers)


def plan_chain(stages=8, full_scale=FULL_SCALE, tables=None, targets=TARGETS, input_kind="follower",
               corners=TABLE_CORNERS, comparator=COMPARATOR, standing=STANDING):
    """Sizes every stage of a chain of the given length."""
    check_request(stages, full_scale)
    if comparator not in COMPARATORS:
        raise SizingError(f"comparator {comparator!r}: choose one of {', '.join(COMPARATORS)}")
    tables = tables if isinstance(tables, Tables) else Tables(tables or "build/tables")
    tables.check(corners)
    irefs, scales = chain_scales(stages, full_scale)
    plans = []

    for index in range(1, stages + 1):
        iref = irefs[index - 1]
        scale = iref / IREF
        gain = stage_gain(index)
        polarity = "nmos" if index % 2 else "pmos"
        other = "pmos" if polarity == "nmos" else "nmos"
        own, opposite = tables.get(polarity), tables.get(other)
        goal = stage_targets(index, targets)
        # The diode's standing current: the active input's own on stages 1 and 2, plus the pedestal
        # that the previous stage's limiter replica pulls through this stage's input.
        fed = fed_pedestal(index, irefs[index - 2], iref) if index > 1 else 0.0
        following_iref = iref * gain / 2
        replica = fed_pedestal(index + 1, iref, following_iref)
        pedestal = fed
        if index <= 2 and input_kind in frontend.LOOPED:
            pedestal += frontend.pedestal_ua(input_kind) * 1e-6 * scale
        elif index == 1:
            pedestal = replica

        # input units, sized for matching at the carry
        gm_id = GM_ID_MATCHED if index <= 2 else GM_ID_LATER

        # Stages 3 and 4 hold their units to the error of the slopes, which sets their INL once the
        # trim has taken out the carry. The others hold them to the error of a current at the carry,
        # up to twice as large: the carry error of the untrimmed stages is one, and on stages 1 and 2
        # the carry drift at 125 C is the line that binds.
        def unit_ok(w, l, goal=goal, polarity=polarity, gm_id=gm_id, gain=gain, iref=iref, pedestal=pedestal):
            if 2 < index <= TRIMMED:
                sigmas = unit_slope_sigmas(own, polarity, (w, l), iref, pedestal, gain)
            else:
                sigmas = mirror_sigmas(polarity, gm_id, (w, l), gain)
            return total(sigmas["ca"]) <= goal["ca"] / 100 and sigmas["a"][0] <= goal["a_vt"] / 100

        unit = smallest(own, iref / 2 + pedestal, unit_ok, gm_id=gm_id)
        if unit is None:
            raise SizingError(f"stage {index}: no {polarity} unit up to {WIDTH_MAX_UM:g} um meets copy B "
                              f"within {goal['ca']:g} % and a threshold part of a({index}) under "
                              f"{goal['a_vt']:g} %")
        largest = 1.05 * iref + pedestal
        cascode = (round(largest / own.look_at("id_w", 1.0, 0.5, gm_id=GM_ID_CASCODE), 2), 1.0)

        # Local Iref mirror. The copy at the comparison node holds gain / 2 of Iref's fingers, and its
        # error holds the diode's, which is smaller by the feed. Stages 1 and 2 take all of Iref: the
        # x1 stage's copy of 32 fingers missed R(2) at every length with a diode of 32.
        feed = 1.0 if index <= 2 else FEED
        copy_fingers = round(FINGERS * gain / 2)
        spread = reference_spread(copy_fingers, round(FINGERS * feed))

        # A stage at half current may need weaker inversion for fingers of the least width
        for reference_gm_id in REFERENCE_GM_IDS:
            def reference_ok(w, l, goal=goal, other=other, spread=spread, gm_id=reference_gm_id):
                vt, beta = unit_sigma(other, gm_id, w, l)
                return spread * math.hypot(vt, beta) <= goal["r"] / 100 and spread * vt <= goal["r_vt"] / 100

            reference = smallest(opposite, iref, reference_ok, gm_id=reference_gm_id,
                                 least=FINGERS * kit.WIDTH_MIN_UM)
            if reference is not None:
                break
        if reference is None:
            raise SizingError(f"stage {index}: no {other} Iref unit up to {WIDTH_MAX_UM:g} um meets R({index}) "
                              f"within {goal['r']:g} %")
        reference_cascode = (round(iref / opposite.look_at("id_w", 1.0, 0.5, gm_id=GM_ID_CASCODE), 2), 1.0)

        # cascode gates for the largest residue and for Iref
        cas, _ = cascode_gate(own, unit, cascode, largest)
        qcas, _ = cascode_gate(opposite, reference, reference_cascode, iref)
        finger_current = iref / FINGERS
        _, least_p = bias_diode(own, cas, BIAS_CURRENT * scale)
        _, least_q = bias_diode(opposite, qcas, BIAS_CURRENT * scale)
        # in fours, so that the bias copies share the merged finger width of the Iref group
        bias_fingers = 4 * math.ceil(max(least_p, least_q) / finger_current / 4 - 1e-9)
        bias_current = bias_fingers * finger_current
        bias_unit, _ = bias_diode(own, cas, bias_current)
        bias_q_unit, _ = bias_diode(opposite, qcas, bias_current)

        # comparator: trip points sit low on an nmos stage and high on a pmos stage
        trip = 1.35 if polarity == "nmos" else 3.3 - 1.35
        inverter_n, inverter_p = inverter(tables, trip)
        follower = (4.0, 0.5) if polarity == "nmos" else (12.0, 0.5)
        dump = (12.0, 0.5) if polarity == "nmos" else (4.0, 0.5)

        # residue limiter: fingers of one replica carrying the next stage's pedestal each
        limit_diode, limit_fingers = limiter_fingers(following_iref, replica)
        limit_finger = smallest(opposite, replica, lambda w, l: True, gm_id=GM_ID_LIMITER,
                                lengths=(1.0, 2.0, 3.0, 4.0, 6.0))
        pedestal_finger = smallest(own, replica, lambda w, l: True, gm_id=8.0, lengths=(2.0, 4.0, 6.0, 10.0))
        # upper half of the self-cascode, eight times the lower one's W/L
        pedestal_cascode = (round(4 * pedestal_finger[0], 2), pedestal_finger[1] / 2)
        if limit_finger is None or pedestal_finger is None:
            raise SizingError(f"stage {index}: no limiter finger carries the pedestal of {pedestal:g} A")

        plan = StagePlan(
            index=index, polarity=polarity, cell="", iref=iref, pedestal=pedestal,
            input_kind=input_kind if index <= 2 else "passive",
            feed=feed, diode_fingers=round(FINGERS * feed), copy_fingers=copy_fingers,
            gain=gain, carry_scale=scales[index - 1], fed_pedestal=fed,
            shifter_current=SHIFTER_CURRENT * full_scale / IREF,
            pedestal_fingers=round(pedestal / finger_current), bias_fingers=bias_fingers,
            reference_finger=(round(reference[0] / FINGERS, 3), reference[1]),
            reference_cascode_finger=(max(kit.WIDTH_MIN_UM, round(reference_cascode[0] / FINGERS, 3)), 1.0),
            unit=unit, cascode=cascode, reference=reference, reference_cascode=reference_cascode,
            bias_current=bias_current, bias_unit=bias_unit, bias_q_unit=bias_q_unit,
            inverter_n=inverter_n, inverter_p=inverter_p, follower=follower, dump=dump,
            limit_finger=limit_finger, limit_fingers=limit_fingers, limit_diode_fingers=limit_diode,
            limit_current=limit_fingers * replica / limit_diode,
            replica_fingers=round(replica / finger_current),
            pedestal_finger=pedestal_finger, pedestal_cascode=pedestal_cascode,
            # one short device at the Iref finger's W/L: its current need not be exact
            dump_cap=(round(DUMP_CAP * reference[0] / reference[1], 2), 1.0),
            targets=dict(goal),
            notes={"cas_v": cas, "qcas_v": qcas, "trip_v": trip, "reference_gm_id": reference_gm_id},
        )
        take_comparator(plan, tables, comparator, standing)
        if plan.input_kind in frontend.LOOPED and index > 1:
            plan.clamp = dict(CLAMP)
        if plan.input_kind in frontend.LOOPED:
            plan.input_sizes = {"unit_w": unit[0], "unit_l": unit[1], "cascode_w": cascode[0],
                                "cascode_l": cascode[1], "iref_w": reference[0] * IREF / iref,
                                "iref_l": reference[1]}
        if index <= TRIMMED:
            # the x1 stage's diode takes twice the fingers, so that its step is the same part of R(k)
            plan.trim_bits = 7 - index
            plan.slice_p_diode = SLICE_P_DIODE * 2 // gain
            half = 2 ** (plan.trim_bits - 1)
            plan.trim_step = SLICE_FINGERS / (FINGERS * plan.slice_p_diode * half) * iref / plan.reference_current
            feed_current = SLICE_FINGERS * finger_current / plan.slice_p_diode
            # long fingers, so that the drain voltages of the sink and the fingers, which differ from
            # those of the diodes they copy, move the middle code by little
            plan.slice_p_finger = (round(feed_current / own.look_at("id_w", SLICE_LENGTH, DRAIN_VOLTAGE, gm_id=8.0), 2),
                                   SLICE_LENGTH)
            step = plan.trim_step * plan.reference_current
            width = step / opposite.look_at("id_w", SLICE_LENGTH, DRAIN_VOLTAGE, gm_id=12.0)
            plan.slice_q_finger = (round(max(kit.WIDTH_MIN_UM, width), 2), SLICE_LENGTH)
        plans.append(plan)

    # Copy B's dump diode takes Iref at the next stage's input voltage for Iref, where X sits
    # when the bit turns to 1
    for plan in plans:
        following = plans[plan.index] if plan.index < len(plans) else plans[plan.index - 2]
        table = tables.get(following.polarity)
        _, level = vstar(table, plan.reference_current + following.pedestal, following.unit)
        plan.steer_dump, _ = bias_diode(table, level, plan.reference_current, length=STEER_DUMP_LENGTH)

    # hysteresis, an Iref copy, and the dump gate's capacitor
    for plan in plans:
        if plan.trimmed:
            share = TRIMMED_HYSTERESIS.get(plan.index, 0.0)
        else:
            share = HYSTERESIS if plan.polarity == "pmos" else 0.0
        if share and plan.comparator == "shifted":
            plan.hysteresis_current = share * plan.iref
            plan.hysteresis_finger, plan.hysteresis_fingers = scaled_finger(
                plan.reference_finger, plan.iref / FINGERS, plan.hysteresis_current)
        if plan.index in DUMP_GATE_CAPACITOR and plan.dump_gate:
            plan.dump_gate_capacitor, plan.dump_gate_capacitor_fingers = DUMP_GATE_CAPACITOR[plan.index]

    # names
    for plan in plans:
        if plan.trimmed:
            plan.cell = f"stage{plan.index}"
            plan.slice_cell = f"trim{plan.index}"
        else:
            plan.cell = "stage_n" if plan.polarity == "nmos" else "stage_p"
    return plans


# Predictions

# the corners where the stage bench reads every cell and the systematic errors are predicted
BENCH_CORNERS = ("tt", "ss_hot")
BENCH_LARGEST = 1.3         # the stage bench's largest input, in the stage's Iref
HELD = 0.25                 # a prediction holds when a bench or Monte Carlo run reads within this share of it
INPUT_OFFSET = 50e-9        # half an LSB, added to IIN
SUPPLY_INPUT = 30e-6        # the chain's worst input for the supply
SETTLE_BUDGET_NS = {1: 90.0, 2: 35.0}
LATER_SETTLE_BUDGET_NS = 30.0
COMPARATOR_BUDGET_NS = 15.0
# settling of the follower input at ss_hot from make frontend, stage 1 with 100 fF at IIN
STUDY_SETTLE_NS = {1: 73.5, 2: 69.2}
# Each stage's tail after a carry at ss_hot, 90 ns together: the matched stages 2 and 3 take the
# most, as their large units load their inputs
TAIL_LINES_NS = {2: 25.0, 3: 20.0, 4: 12.0, 5: 10.0, 6: 8.0, 7: 8.0, 8: 7.0}
SUPPLY_TARGET = 0.95e-3     # the chain with adc_bias at 30 uA and tt


def offset_budget_na(carry_scale):
    """Comparator offset that moves the stage's carry by an eighth of an LSB, in nA."""
    return 25.0 * carry_scale


def diode_vgs(table, size, current):
    """Gate-source voltage of a diode-connected device."""
    vgs = 1.0
    for _ in range(4):
        vgs = table.look_at("vgs", size[1], vgs, id_w=current / size[0])
    return vgs


def inner_node(table, cascode, gate, current):
    """Source voltage of a saturated cascode whose gate sits at the given voltage from the rail."""
    node = 0.3
    for _ in range(4):
        node = gate - table.look_at("vgs", cascode[1], 0.5, min(node, 1.0), id_w=current / cascode[0])
    return node


def copy_error(table, plan, gate, current):
    """Relative error of one unit of a copy against the diode, from their drain voltages.

    Both inner nodes sit at CAS minus the cascode's VGS while the diode's cascode saturates. At
    low currents the input voltage falls below that, the diode's cascode drops into triode and
    the diode's drain follows its gate, while the copies stay at the higher node.
    """
    copy = inner_node(table, plan.cascode, gate, current)
    vgs = diode_vgs(table, plan.unit, current)
    diode = min(copy, vgs)
    return table.look("id_w", plan.unit[1], vgs, copy) / table.look("id_w", plan.unit[1], vgs, diode) - 1


def systematic(plan, tables, corner):
    """a(k), c(k) and R(k) errors in % at a sign-off corner, as the stage bench reads them."""
    process, _, temp = CORNERS[corner]
    own = tables.get(plan.polarity, process, temp)
    cas = diode_vgs(own, plan.bias_unit, plan.bias_current)

    def slope(points):
        currents = [fraction * plan.iref + plan.pedestal for fraction in points]
        outputs = [2 * current * (1 + copy_error(own, plan, cas, current)) for current in currents]
        return (outputs[1] - outputs[0]) / (currents[1] - currents[0]) / 2 - 1

    # R(k) has no term of this kind: the Iref copy and the pedestal copies are cascoded like
    # their diodes and carry a fixed current
    return {"a": 100 * slope(SLOPE_POINTS["a"]), "c": 100 * slope(SLOPE_POINTS["c"]), "r": 0.0}


def early_voltage(table, size, current):
    vgs = table.look_at("vgs", size[1], DRAIN_VOLTAGE, id_w=current / size[0])
    return table.look("va", size[1], vgs, DRAIN_VOLTAGE)


def gate_capacitance(table, size, current):
    vgs = table.look_at("vgs", size[1], DRAIN_VOLTAGE, id_w=current / size[0])
    return table.look("cgg_w", size[1], vgs, DRAIN_VOLTAGE) * size[0]


def gm_at(table, size, current):
    vgs = table.look_at("vgs", size[1], DRAIN_VOLTAGE, id_w=current / size[0])
    return table.look("gm_w", size[1], vgs, DRAIN_VOLTAGE) * size[0]


def trip_point(tables, plan, vdd, corner, temp):
    """Input voltage at which the first inverter's two devices carry equal current."""
    return comparator.trip(tables.get("nmos", corner, temp), tables.get("pmos", corner, temp),
                           plan.inverter_n, plan.inverter_p, vdd)


def comparator_supply(plan, tables, corner="tt"):
    """Standing current of the comparator at a corner, or the first inverter's design current for
    a comparator the model does not cover."""
    if plan.comparator != "shifted":
        return INVERTER_CURRENT
    process, vdd, temp = CORNERS[corner]
    return comparator.supply(plan, tables, process, temp, vdd, 100e-9 * plan.carry_scale)


def common_gate_headroom(plan, tables, corner="ss_hot"):
    """Where the common-gate input holds the comparison node, and the room its drain S has about
    the inverter's trip point, at a corner: (held level, lowest S, highest S, trip), in V."""
    process, vdd, temp = CORNERS[corner]
    own, other = tables.get(plan.polarity, process, temp), tables.get(
        "pmos" if plan.polarity == "nmos" else "nmos", process, temp)
    sizes = plan.comparator_sizes
    finger = plan.iref / FINGERS
    level = diode_vgs(own, sizes["level"], finger)
    held = level + diode_vgs(own, sizes["bias_gate"], finger) - diode_vgs(
        own, sizes["gate"], sizes["fingers"] * finger)
    saturation, _ = vstar(own, sizes["fingers"] * finger, sizes["gate"], vds=0.5)
    source, _ = vstar(other, sizes["fingers"] * finger, (plan.reference_finger[0] * sizes["fingers"],
                                                         plan.reference_finger[1]))
    trip = trip_point(tables, plan, vdd, process, temp)
    if plan.polarity == "pmos":
        trip = vdd - trip
    return held, held + saturation, vdd - source, trip


def input_lag(plan, tables, process, temp):
    """Time constant with which copy A follows a small step of the input at the carry.

    A passive input charges its five unit gates from the diode's gm. The follower input's loop
    integrates the error on the common-gate drain X, whose compensation device and the
    follower's gate-drain capacitance the diode's gm discharges.
    """
    table = tables.get(plan.polarity, process, temp)
    carry = plan.iref / 2 + plan.pedestal
    gm = gm_at(table, plan.unit, carry)
    if plan.input_kind == "passive":
        return 5 * gate_capacitance(table, plan.unit, carry) / gm
    load = 0.0
    for device in frontend.devices(plan.input_kind, plan.polarity, plan.input_sizes):
        if device.gate != "X":
            continue
        look = tables.get(device.polarity, process, temp)
        name = "cgd_w" if device.source == "G" else "cgg_w"
        load += look.look(name, device.l, 1.0, 1.0) * device.w
    return load / gm


def decision_ns(plan, tables, corner, fraction=1.0):
    """Predicted decision times (rising, falling) in ns at the stage's carry current times fraction."""
    process, vdd, temp = CORNERS[corner]
    current = fraction * 100e-9 * plan.carry_scale
    lag = input_lag(plan, tables, process, temp)
    return tuple(1e9 * value for value in comparator.decision(plan, tables, process, temp, vdd, current, lag))


def predict(plan, plans, tables):
    """The sizing report's figures of one stage."""
    iref = plan.iref
    other = "pmos" if plan.polarity == "nmos" else "nmos"
    own = tables.get(plan.polarity)
    gm_id = GM_ID_MATCHED if plan.index <= 2 else GM_ID_LATER
    carry = iref / 2 + plan.pedestal
    largest = 1.05 * iref + plan.pedestal
    sigmas = slope_sigmas(plan, tables)
    reference_vt, reference_beta = unit_sigma(other, plan.notes.get("reference_gm_id", GM_ID_MIRROR),
                                              *plan.reference)
    spread = reference_spread(plan.copy_fingers, plan.diode_fingers)
    figures = {
        "systematic": {corner: systematic(plan, tables, corner) for corner in BENCH_CORNERS},
        "a_vt_pct": 100 * sigmas["a"][0], "a_beta_pct": 100 * sigmas["a"][1],
        "ca_vt_pct": 100 * sigmas["ca"][0], "ca_beta_pct": 100 * sigmas["ca"][1],
        "r_vt_pct": 100 * spread * reference_vt, "r_beta_pct": 100 * spread * reference_beta,
        "early_v": early_voltage(own, plan.unit, carry),
        "offset_na": 0.0,
        "toggle_na": 0.0,
        "offset_budget_na": offset_budget_na(plan.carry_scale),
    }
    typical = figures["systematic"]["tt"]
    figures["threshold_na"] = 1e9 * iref / 2 * (1 + (typical["r"] - typical["a"]) / 100)

    # settling at ss_hot to half an LSB of the stage, which is also its tail after a carry
    slow = tables.get(plan.polarity, "ss", 125)
    figures["settle_ns"], capacitance = tail_ns(plan, tables)
    figures["input_cap_ff"] = 1e15 * capacitance

    # comparator: decision after a small opposite current, at the carry current and at half of it
    figures["decision"] = {}
    if plan.comparator == "shifted":
        for corner in BENCH_CORNERS:
            figures["decision"][corner] = decision_ns(plan, tables, corner) + decision_ns(plan, tables, corner, 0.5)
    figures["comparator_ua"] = 1e6 * comparator_supply(plan, tables)

    # supply from VDD at the bench's largest input, 1.3 Iref
    figures["supply_ua"] = 1e6 * stage_supply(plan, tables, BENCH_LARGEST * iref)

    # headroom of the comparison node at 3.0 V and ss
    vdd = 3.0
    slow_q = tables.get(other, "ss", 125)
    star_unit, _ = vstar(slow, largest, plan.unit)
    star_cascode, _ = vstar(slow, largest, plan.cascode, vds=0.5)
    star_reference, _ = vstar(slow_q, iref, plan.reference)
    star_reference_cascode, _ = vstar(slow_q, iref, plan.reference_cascode, vds=0.5)
    lowest = star_unit + VDS_MARGIN + star_cascode
    highest = vdd - (star_reference + VDS_MARGIN + star_reference_cascode)
    trip = trip_point(tables, plan, vdd, "ss", 125)
    if plan.polarity == "pmos":
        trip = vdd - trip
    figures["headroom_v"] = min(trip - lowest, highest - trip)
    figures["trip_v"] = trip if plan.polarity == "nmos" else vdd - trip

    # What a 27 C trim leaves at -40 and 125 C on a die at 2 sigma, and the INL of c(k)/a(k). The
    # carry is a current at the threshold, so its drift takes the errors of currents there, while
    # the INL takes those of the slopes.
    weight = 2 ** (STAGES - plan.index)
    currents = mirror_sigmas(plan.polarity, gm_id, plan.unit, plan.gain)
    threshold_part = math.hypot(currents["ca"][0], spread * reference_vt)
    if plan.index < len(plans):
        following = plans[plan.index]
        following_gm_id = GM_ID_MATCHED if following.index <= 2 else GM_ID_LATER
        threshold_part = math.hypot(threshold_part, mirror_sigmas(following.polarity, following_gm_id,
                                                                  following.unit, following.gain)["a"][0])
    for temp in (-40, 125):
        drift = abs(gm_id_ratio(tables, plan, temp) - 1)
        figures[f"drift_{temp}_lsb"] = 2 * threshold_part * drift * weight if plan.trimmed else float("nan")
    figures["inl_lsb"] = inl_lsb(total(sigmas["ca"]), plan.index) if plan.trimmed else float("nan")
    figures["carry_3sigma_lsb"] = float("nan") if plan.trimmed else untrimmed_carry_lsb(plan, plans, tables)
    figures["gate_area_um2"] = sum(device.w * device.l for device in stage_devices(plan))
    return figures


def untrimmed_carry_lsb(plan, plans, tables):
    """Carry error of an untrimmed stage at 3 sigma in LSB, from the errors of currents at the carry:
    c(k)/a(k), R(k) and a(k+1), which sets the full scale of the stages behind."""
    other = "pmos" if plan.polarity == "nmos" else "nmos"
    ca = total(mirror_sigmas(plan.polarity, GM_ID_LATER, plan.unit, plan.gain)["ca"])
    vt, beta = unit_sigma(other, plan.notes.get("reference_gm_id", GM_ID_MIRROR), *plan.reference)
    reference = reference_spread(plan.copy_fingers, plan.diode_fingers) * math.hypot(vt, beta)
    following = 0.0
    if plan.index < len(plans):
        after = plans[plan.index]
        following = total(mirror_sigmas(after.polarity, GM_ID_LATER, after.unit, after.gain)["a"])
    return 3 * math.sqrt(ca ** 2 + reference ** 2 + following ** 2) * 2 ** (STAGES - plan.index)


def inl_lsb(ca_sigma, index):
    """INL at 2 sigma that c(k)/a(k) leaves, in LSB. The codes below stage k's carry follow c(k)
    and those above it a(k), so the carry lies 2^(7-k) |c/a - 1| off the endpoint line."""
    return 2 * ca_sigma * 2 ** (STAGES - 1 - index)


def chord(table, size, low, high):
    """Change of gm over the change of current between two currents, in 1/V."""
    return (gm_at(table, size, high) - gm_at(table, size, low)) / (high - low)


def slope_threshold_sigmas(sigma_vt, chord_c, chord_a, units):
    """Threshold parts of a(k) and of c(k)/a(k) as the bench reads them, from slopes.

    A unit whose threshold is off by dV adds gm(I) dV to its current, so a slope between two
    inputs moves by dV times the chord of gm over current. That is gm/ID in weak inversion but
    half of it in strong inversion. The diode's own dV reaches copy B at c's chord and copy A at
    a's, so it cancels in c/a only where the two chords are equal.
    """
    a = sigma_vt * chord_a * math.sqrt(1 + 1 / units)
    ca = sigma_vt * math.sqrt((chord_c - chord_a) ** 2 + (chord_c ** 2 + chord_a ** 2) / units)
    return a, ca


def slope_sigmas(plan, tables):
    """Sigma of a(k) against the diode and of c(k)/a(k), as (threshold, factor) pairs, read on the
    slopes between the bench's points at tt."""
    return unit_slope_sigmas(tables.get(plan.polarity), plan.polarity, plan.unit, plan.iref, plan.pedestal,
                             plan.gain)


def unit_slope_sigmas(table, polarity, unit, iref, pedestal, gain):
    sigma_vt = kit.PELGROM[polarity]["delvto_mv_um"] * 1e-3 / math.sqrt(unit[0] * unit[1])
    chords = {name: chord(table, unit, *(fraction * iref + pedestal for fraction in points))
              for name, points in SLOPE_POINTS.items()}
    a_vt, ca_vt = slope_threshold_sigmas(sigma_vt, chords["c"], chords["a"], gain)
    _, beta = unit_sigma(polarity, 1.0, *unit)
    return {"a": (a_vt, beta * math.sqrt(1 + 1 / gain)), "ca": (ca_vt, beta * math.sqrt(2 / gain))}


def tail_ns(plan, tables, corner="ss_hot"):
    """Time for the stage's input to come within half an LSB of its pedestal after a step from
    full scale, (C / gm)(1 + ln(I / tolerance)) at the final current, and the node's capacitance.
    The follower input of stages 1 and 2 takes its figure from the input study."""
    process, _, temp = CORNERS[corner]
    table = tables.get(plan.polarity, process, temp)
    tolerance = 50e-9 * plan.input_scale
    final = plan.pedestal if plan.index > 1 else plan.pedestal + 50e-9
    units = 1 + 2 * plan.gain
    capacitance = units * gate_capacitance(table, plan.unit, final) + (100e-15 if plan.index == 1 else 0.0)
    if plan.input_kind in frontend.LOOPED:
        return STUDY_SETTLE_NS[plan.index], capacitance
    tau = capacitance / gm_at(table, plan.unit, final)
    return 1e9 * tau * (1 + max(0.0, math.log(final / tolerance))), capacitance


def stage_supply(plan, tables, current):
    """Current from VDD of one stage whose input carries the given current above its carry, with
    copy B in its capped dump, at tt."""
    iref = plan.iref
    finger = iref / FINGERS
    diode = current + plan.pedestal
    dumped = min(plan.gain * current, DUMP_CAP * iref)
    bias = 3 * plan.bias_fingers * finger + comparator_supply(plan, tables)
    if plan.polarity == "nmos":
        standing = ((plan.diode_fingers + plan.copy_fingers + 2 * plan.gain * plan.pedestal_fingers
                     + plan.replica_fingers) * finger + bias + dumped)
    else:
        standing = (1 + plan.gain) * diode + dumped + 2 * plan.replica_fingers * finger + bias
    if plan.input_kind in frontend.LOOPED:
        standing += input_block_supply(plan, diode)
    if plan.trimmed:
        standing += (plan.slice_fingers * finger
                     + 2 * plan.slice_fingers * finger / plan.slice_p_diode)
    return standing


def chain_inputs(plans, current):
    """Each stage's input at a chain input above full scale, where every residue sits at its limit."""
    inputs = [current + INPUT_OFFSET]
    for plan in plans[:-1]:
        inputs.append(min(plan.gain * inputs[-1] - plan.reference_current, plan.limit_current))
    return inputs


def chain_supply(plans, tables, current=SUPPLY_INPUT):
    """Each stage's share of the chain's supply at an input of full scale or more, in A."""
    return [stage_supply(plan, tables, value) for plan, value in zip(plans, chain_inputs(plans, current))]


def input_block_supply(plan, diode_current):
    """Current of the input block of stages 1 and 2 while the diode carries the given current.

    The follower's sink is a count of copies of an Iref-fingers diode, and its tracking diode at
    the mirror gate carries the diode's current scaled by their W/L.
    """
    finger = plan.iref / FINGERS
    size = frontend.sizes_with(plan.input_sizes, plan.polarity)
    biased = [device for device in frontend.devices(plan.input_kind, plan.polarity, plan.input_sizes)
              if device.gate in ("PG", "NG")]
    current = sum(device.fingers for device in biased) * finger
    if plan.input_kind == "follower":
        current += size["follower_sink_copies"] * size["follower_sink_fingers"] * finger
        ratio = (size["tracking_w"] / size["tracking_l"]) / (plan.unit[0] / plan.unit[1])
        current += ratio * diode_current
    else:
        current += 2 * frontend.pedestal_ua("active") * 1e-6
    return current


def gm_id_ratio(tables, plan, temp):
    """gm/ID at another temperature over its 27 C value, at the unit's density at the carry."""
    cold = tables.get(plan.polarity, "tt", drift.TRIM_TEMP)
    density = (plan.iref / 2 + plan.pedestal) / plan.unit[0]
    vgs = cold.look_at("vgs", plan.unit[1], DRAIN_VOLTAGE, id_w=density)
    base = cold.look("gm_id", plan.unit[1], vgs, DRAIN_VOLTAGE)
    return drift.gm_id_ratio(cold, tables.get(plan.polarity, "tt", temp), plan.unit[1], base, DRAIN_VOLTAGE)


def stage_devices(plan):
    return [device for cell in stagecell.stage_cells(plan) for device in cell.devices]


def stage_sizes(plans):
    """Unit, cascode and Iref sizes of stages 1 and 2 by polarity, as the input study takes them."""
    return {plan.polarity: dict(plan.input_sizes) for plan in plans[:2]}


# Predictions table

ROWS = (
    ("unit W/L (um)", lambda plan, figures: f"{plan.unit[0]:g}/{plan.unit[1]:g}"),
    ("cascode W/L (um)", lambda plan, figures: f"{plan.cascode[0]:g}/{plan.cascode[1]:g}"),
    ("Iref copy W/L (um), fingers", lambda plan, figures:
        f"{plan.reference[0]:g}/{plan.reference[1]:g}, {plan.copy_fingers} (diode {plan.diode_fingers})"),
    ("input", lambda plan, figures: plan.input_kind),
    ("pedestal through the diode (uA)", lambda plan, figures: f"{plan.pedestal * 1e6:.2f}"),
    ("a(k) systematic, tt / ss_hot (%)", lambda plan, figures: systematic_pair(figures, "a")),
    ("c(k) systematic, tt / ss_hot (%)", lambda plan, figures: systematic_pair(figures, "c")),
    ("R(k) systematic, tt / ss_hot (%)", lambda plan, figures: systematic_pair(figures, "r")),
    ("a(k) sigma, threshold / factor (%)", lambda plan, figures:
        f"{figures['a_vt_pct']:.3f} / {figures['a_beta_pct']:.3f}"),
    ("copy B against A sigma, threshold / factor (%)", lambda plan, figures:
        f"{figures['ca_vt_pct']:.3f} / {figures['ca_beta_pct']:.3f}"),
    ("R(k) sigma, threshold / factor (%)", lambda plan, figures:
        f"{figures['r_vt_pct']:.3f} / {figures['r_beta_pct']:.3f}"),
    ("threshold (nA)", lambda plan, figures: f"{figures['threshold_na']:.0f}"),
    ("comparator offset, predicted / budget (nA)", lambda plan, figures:
        f"{figures['offset_na']:.0f} / {figures['offset_budget_na']:.0f}"),
    ("settling at ss_hot (ns)", lambda plan, figures: f"{figures['settle_ns']:.1f}"),
    ("input node (fF)", lambda plan, figures: f"{figures['input_cap_ff']:.0f}"),
    ("decision at the carry current, ss_hot, rising / falling (ns)", lambda plan, figures:
        decision_pair(figures, "ss_hot", 0)),
    ("decision at half the carry current, ss_hot, rising / falling (ns)", lambda plan, figures:
        decision_pair(figures, "ss_hot", 2)),
    ("comparator standing current (uA)", lambda plan, figures: f"{figures['comparator_ua']:.1f}"),
    ("supply (uA)", lambda plan, figures: f"{figures['supply_ua']:.1f}"),
    ("gate area (um2)", lambda plan, figures: f"{figures['gate_area_um2']:.0f}"),
    ("Early voltage of the unit (V)", lambda plan, figures: f"{figures['early_v']:.0f}"),
    ("comparison node at 3.0 V, ss: trip / headroom (V)", lambda plan, figures:
        f"{figures['trip_v']:.2f} / {figures['headroom_v']:.2f}"),
    ("carry drift of a 27 C trim at -40 / 125 C, 2 sigma (LSB)", lambda plan, figures:
        "untrimmed" if not plan.trimmed else
        f"{figures['drift_-40_lsb']:.2f} / {figures['drift_125_lsb']:.2f}"),
    ("INL from c(k)/a(k), 2 sigma (LSB)", lambda plan, figures:
        "untrimmed" if not plan.trimmed else f"{figures['inl_lsb']:.2f}"),
    ("carry error untrimmed, 3 sigma (LSB)", lambda plan, figures:
        "trimmed" if plan.trimmed else f"{figures['carry_3sigma_lsb']:.2f}"),
)


def decision_pair(figures, corner, first):
    times = figures["decision"].get(corner)
    return "-" if times is None else f"{times[first]:.0f} / {times[first + 1]:.0f}"


DECISIONS = ("decide_rising_ns", "decide_falling_ns", "decide_rising_half_ns", "decide_falling_half_ns")


def systematic_pair(figures, name):
    return " / ".join(f"{figures['systematic'][corner][name]:+.3f}" for corner in BENCH_CORNERS)


def prediction_of(name, figures, corner):
    """The sizing's prediction of one stage bench figure at a corner, or None where it makes none."""
    systematic = figures["systematic"][corner]
    known = {"a_err_pct": systematic["a"], "c_err_pct": systematic["c"], "r_err_pct": systematic["r"],
             "ca_err_pct": systematic["c"] - systematic["a"], "offset_na": figures["offset_na"],
             "toggle_na": figures["toggle_na"]}
    for index, decision_name in enumerate(DECISIONS):
        if corner in figures["decision"]:
            known[decision_name] = figures["decision"][corner][index]
    if corner == "ss_hot":
        known["settle_ns"] = figures["settle_ns"]
    if corner == "tt":
        known["idd_ua"] = figures["supply_ua"]
    return known.get(name)


# Stage cells

def write_cells(plans, folder):
    """One netlist for each distinct bit cell and trim slice of the chain."""
    return [netlist.write(cell, folder) for cell in stagecell.distinct_cells(plans)]


def print_predictions(plans, tables):
    distinct = {}
    for plan in plans:
        distinct.setdefault(plan.cell, plan)
    for plan in distinct.values():
        figures = predict(plan, plans, tables)
        print(f"{plan.cell} (stage {plan.index})")
        for label, render in ROWS:
            print(f"  {label} = {render(plan, figures)}")


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--tables", default="build/tables")
    common.add_argument("--stages", type=int, default=8)
    common.add_argument("--full-scale", type=float, default=FULL_SCALE)
    parser = argparse.ArgumentParser(prog="adcgen sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("predictions", parents=[common], help="print the predicted figures of every cell")
    cells = commands.add_parser("cells", parents=[common],
                                help="write the netlists of the bit cells and trim slices")
    cells.add_argument("--out", default="build/spice")
    args = parser.parse_args(argv)
    try:
        tables = Tables(args.tables)
        plans = plan_chain(args.stages, args.full_scale, tables)
        if args.command == "cells":
            for path in write_cells(plans, args.out):
                print(path)
        else:
            print_predictions(plans, tables)
    except (SizingError, gmid.TableError) as error:
        print(f"adcgen sizing: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
