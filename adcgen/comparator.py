"""Decision time of a stage's current comparator, from its devices and the gm/ID tables."""

import math
from dataclasses import dataclass

from . import stagecell

TABLE_VSB = 1.0             # the tables' largest source-bulk voltage
SHIFTER_GAIN = 0.85         # the shifted gate follows T by about this much
STEP = 50e-12
LONGEST = 2e-6
SLOPE_FACTOR = 1.3          # subthreshold slope factor of the pair's devices
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class ComparatorError(Exception):
    pass


def trip(n_table, p_table, n_size, p_size, vdd):
    """Input voltage at which an inverter's two devices carry equal current."""
    (wn, ln), (wp, lp) = n_size, p_size

    def difference(v):
        return n_table.look("id_w", ln, v, v) * wn - p_table.look("id_w", lp, vdd - v, vdd - v) * wp

    low, high = 0.4, vdd - 0.4
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if difference(middle) < 0 else (low, middle)
    return (low + high) / 2


def gate_voltage(table, size, current, vds, vsb):
    """VGS of a device carrying the current. Past the tables' VSB the threshold's slope there is
    carried on, since the pair's pmos sits up to 2 V from its well."""
    w, l = size
    vgs = table.look_at("vgs", l, vds, min(vsb, TABLE_VSB), id_w=current / w)
    if vsb > TABLE_VSB:
        slope = (table.look("vth", l, vgs, vds, TABLE_VSB) - table.look("vth", l, vgs, vds, TABLE_VSB / 2)) * 2
        vgs += slope * (vsb - TABLE_VSB)
    return vgs


def capacitance(table, device, name, vgs, vds):
    return table.look(f"{name}_w", device.l, vgs, vds) * device.w


@dataclass
class Node:
    """The comparator's small-signal model at one corner."""
    a: float                # comparison node to ground
    miller: float           # between the comparison node and T
    t: float                # T to ground
    gm: float
    go: float
    low_edge: float         # T where the pair's pmos conducts the net current
    high_edge: float        # T where the pair's nmos conducts it
    trip: float             # T where the bit's inverter trips
    logic: float            # delay of the bit's inverters, s


def shifted_devices(plan):
    if plan.comparator != "shifted":
        raise ComparatorError(f"{plan.cell}: the decision model covers the shifted comparator, not {plan.comparator}")
    devices = {}
    for cell in stagecell.stage_cells(plan):
        for device in cell.devices:
            devices[(cell.name, device.name)] = device
    return devices


def model(plan, tables, process, temp, vdd, current):
    """Capacitances, gain and band of the comparator while the pair conducts the given current."""
    devices = shifted_devices(plan)
    own = {device.name: device for (cell, _), device in devices.items() if cell == plan.cell}
    n, p = tables.get("nmos", process, temp), tables.get("pmos", process, temp)
    table = {"nmos": n, "pmos": p}
    node = "TA" if plan.trimmed else "A"
    level = trip(n, p, plan.inverter_n, plan.inverter_p, vdd)

    # band: the pair's nmos follows T, its pmos follows T less the shifter's VGS
    pair_n, pair_p = (own["XF"], own["XU"]) if plan.polarity == "nmos" else (own["XU"], own["XF"])
    on_n = gate_voltage(n, (pair_n.w, pair_n.l), current, 1.0, level)
    on_p = gate_voltage(p, (pair_p.w, pair_p.l), current, 1.0, vdd - level)
    sink = plan.shifter_current
    shifter = own["XSH"]
    shift = gate_voltage(n, (shifter.w, shifter.l), sink, 1.0, max(level - on_p, 0.0))
    weak, strong = own["XIN2"], own["XIP2"]
    bit_trip = trip(n, p, (weak.w, weak.l), (strong.w, strong.l), vdd)

    # comparison node: every terminal on it, the pair at its edge and the rest at a middle point
    edge = {pair_n.name: on_n, pair_p.name: on_p}
    a = miller = 0.0
    for (cell, name), device in devices.items():
        look = table[device.polarity]
        vgs = edge.get(name, 1.0)
        if device.gate == node:
            a += capacitance(look, device, "cgg", level if name == "XIN1" else vgs, 1.0)
        for terminal in ("drain", "source"):
            if getattr(device, terminal) == node:
                # a source's junction is the drain's mirror image, so the off device's cdd stands for it
                a += capacitance(look, device, "cdd", vgs if terminal == "drain" else 0.0, 1.0)
                if terminal == "source" and device.gate in ("T", "TP"):
                    coupling = capacitance(look, device, "cgs", vgs, 1.0)
                    miller += coupling * (1.0 if device.gate == "T" else SHIFTER_GAIN)
    first_n, first_p = own["XIN1"], own["XIP1"]
    t_out = (bit_trip, vdd - bit_trip)
    for device, vgs, vds in ((first_n, level, t_out[0]), (first_p, vdd - level, t_out[1])):
        miller += capacitance(table[device.polarity], device, "cgd", vgs, vds)

    # T: the first inverter's drains and every gate on T, less what couples to the comparison node
    t = 0.0
    for device, vgs, vds in ((first_n, level, t_out[0]), (first_p, vdd - level, t_out[1])):
        look = table[device.polarity]
        t += capacitance(look, device, "cdd", vgs, vds) - capacitance(look, device, "cgd", vgs, vds)
    for device in own.values():
        if device.gate != "T":
            continue
        look = table[device.polarity]
        vgs = edge.get(device.name, 1.0)
        load = capacitance(look, device, "cgg", vgs, 1.0)
        if device.source == node:
            load -= capacitance(look, device, "cgs", vgs, 1.0)
        if device.name == "XSH":
            load -= SHIFTER_GAIN * capacitance(look, device, "cgs", vgs, 1.0)
        t += load

    gm = go = 0.0
    for device, vgs, vds in ((first_n, level, t_out[0]), (first_p, vdd - level, t_out[1])):
        look = table[device.polarity]
        gm += look.look("gm_w", device.l, vgs, vds) * device.w
        go += look.look("gds_w", device.l, vgs, vds) * device.w

    logic = logic_delay(plan, own, table, vdd, bit_trip)
    return Node(a=a, miller=miller, t=t, gm=gm, go=go, low_edge=level - on_p + shift, high_edge=level + on_n,
                trip=bit_trip, logic=logic)


def logic_delay(plan, own, table, vdd, bit_trip):
    """Half-swing delays of the bit's inverters up to B, each its load over its saturated current."""
    first, second = ("BN", "B") if plan.polarity == "nmos" else ("B", "BN")
    delay = 0.0
    for n_name, p_name, out in (("XIN2", "XIP2", "D"), ("XIN3", "XIP3", second), ("XIN4", "XIP4", first)):
        load = 0.0
        for device in own.values():
            look = table[device.polarity]
            if device.gate == out:
                load += capacitance(look, device, "cgg", vdd / 2, vdd / 2)
            if device.drain == out and device.name in (n_name, p_name):
                load += capacitance(look, device, "cdd", vdd / 2, vdd / 2)
        if n_name == "XIN2":
            # the bit's inverter switches with its input near its trip point
            drive = table["nmos"].look("id_w", own[n_name].l, bit_trip, vdd / 2) * own[n_name].w
        else:
            drive = min(table[own[name].polarity].look("id_w", own[name].l, vdd, vdd / 2) * own[name].w
                        for name in (n_name, p_name))
        delay += load * vdd / 2 / drive
        if out == "B":
            return delay
    return delay


def travel(node, current, swing, lag=0.0, slope=0.045):
    """Time for T to move by swing after the net current at the comparison node steps from
    -current to +current.

    The copies follow the input with the time constant lag. The device of the pair that carried
    the old current keeps drawing it from the comparison node until T leaves its edge, and lets
    go of it by a factor e each slope of T.
    The two nodes are integrated as a linear pair: the comparison node with the Miller coupling
    to T, and T driven by the first inverter's gm and loaded by its output conductance.
    """
    if swing <= 0:
        return 0.0

    # Backward Euler on the linear pair, so that a fast inverter does not make the steps unstable:
    # (C + STEP K) x' = C x + STEP b, with the release term taken at the last step's T
    m = node.miller
    c = ((node.a + m, -m), (-m, node.t + m))
    system = ((c[0][0], c[0][1]), (c[1][0] + STEP * node.gm, c[1][1] + STEP * node.go))
    determinant = system[0][0] * system[1][1] - system[0][1] * system[1][0]
    a = t = 0.0
    elapsed = 0.0
    while t < swing:
        elapsed += STEP
        if elapsed > LONGEST:
            raise ComparatorError(f"T does not move {swing:.2f} V within {LONGEST * 1e9:.0f} ns")
        copies = 2 * current * (1 - math.exp(-elapsed / lag)) if lag > 0 else 2 * current
        net = copies - current + current * math.exp(-max(t, 0.0) / slope)
        right = (c[0][0] * a + c[0][1] * t - STEP * net, c[1][0] * a + c[1][1] * t)
        a, t = ((right[0] * system[1][1] - system[0][1] * right[1]) / determinant,
                (system[0][0] * right[1] - system[1][0] * right[0]) / determinant)
    return elapsed


def decision(plan, tables, process, temp, vdd, current, lag=0.0):
    """Decision times in s for a net current, as (rising, falling) net current at the comparison node."""
    node = model(plan, tables, process, temp, vdd, current)
    slope = SLOPE_FACTOR * BOLTZMANN * (temp + 273.15) / CHARGE
    up = travel(node, current, node.trip - node.low_edge, lag, slope) + node.logic
    down = travel(node, current, node.high_edge - node.trip, lag, slope) + node.logic
    return (up, down) if plan.polarity == "nmos" else (down, up)


def hand_check(gm, c_a, c_t, miller, current, swing):
    """The two limits of travel(): the parabola of an inverter integrating a ramp, and the
    Miller-limited slope, for a check by hand."""
    parabola = math.sqrt(2 * swing * c_t * (c_a + miller) / (gm * current))
    slope = swing * miller / current
    return parabola, slope


def supply(plan, tables, process, temp, vdd, current):
    """Standing current of the comparator in A while its bit is 1 at the given net current: the
    first inverter at its trip point, the bit's inverter at the band's upper edge, the shifter's
    sink and the dump gate's diode."""
    own = {device.name: device for (cell, _), device in shifted_devices(plan).items() if cell == plan.cell}
    n, p = tables.get("nmos", process, temp), tables.get("pmos", process, temp)
    node = model(plan, tables, process, temp, vdd, current)
    level = trip(n, p, plan.inverter_n, plan.inverter_p, vdd)
    first = n.look("id_w", plan.inverter_n[1], level, level) * plan.inverter_n[0]
    bit = p.look("id_w", own["XIP2"].l, vdd - node.high_edge, vdd / 2) * own["XIP2"].w
    return first + bit + plan.shifter_current * (2 if plan.dump_gate else 1)

