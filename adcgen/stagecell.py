"""Device lists of the bit cells and trim slices, from the sizing plan of each stage."""

from . import frontend
from .cells import Cell, Device

OTHER = {"nmos": "pmos", "pmos": "nmos"}
RAIL = {"nmos": "VSS", "pmos": "VDD"}


def trim_ports(plan):
    return tuple(f"TRIM{bit}" for bit in range(plan.trim_bits))


def stage_ports(plan):
    ports = ["IN", "OUT", "IREF", "B"]
    if plan.trimmed:
        ports.append("TA")
    return tuple(ports + ["VDD", "VSS"])


def slice_ports(plan):
    return ("IREF", "TA") + trim_ports(plan) + ("VDD", "VSS")


class Builder:
    """Collects the devices of one cell; p is the stage's input polarity and q the other one."""

    def __init__(self, polarity):
        self.p = polarity
        self.q = OTHER[polarity]
        self.devices = []

    def add(self, name, kind, drain, gate, source, size, fingers=1):
        polarity = {"p": self.p, "q": self.q}.get(kind, kind)
        w, l = size
        self.devices.append(Device(name, polarity, drain, gate, source, RAIL[polarity],
                                   round(w * fingers, 3), l, 0, len(self.devices), fingers))

    def diode(self, name, kind, node, source, size, fingers=1):
        self.add(name, kind, node, node, source, size, fingers)


def passive_input(b, plan):
    """Low-voltage cascode diode: IN is both the cascode's drain and the gate node."""
    b.add("XMD", "p", "nd", "IN", RAIL[b.p], plan.unit)
    b.add("XCD", "p", "IN", "CAS", "nd", plan.cascode)
    if plan.index == 1:
        b.add("XPI", "q", "IN", "IREF", RAIL[b.q], plan.reference_finger, plan.pedestal_fingers)
    return "IN"


# the input block's bias nets are the stage's Iref gate and cascode gate
SHARED = {"IN": "IN", "G": "G", "CAS": "CAS", "PG": "IREF", "NG": "IREF", "PCAS": "QCAS", "NCAS": "QCAS",
          "VDD": "VDD", "VSS": "VSS"}


def input_block(b, plan):
    """The input block of stages 1 and 2, its inner nets renamed apart from the stage's."""

    def net(name):
        return SHARED.get(name, f"i{name.lower()}")

    for device in frontend.devices(plan.input_kind, plan.polarity, plan.input_sizes):
        b.devices.append(Device(device.name, device.polarity, net(device.drain), net(device.gate),
                                net(device.source), net(device.bulk), device.w, device.l, 0, len(b.devices),
                                device.fingers))
    return "G"


def stage(plan):
    """One bit cell: x2 input mirror, Iref copy, pedestal copies, comparator, steering and limiter."""
    b = Builder(plan.polarity)
    rail_p, rail_q = RAIL[b.p], RAIL[b.q]
    finger, cascode_finger = plan.reference_finger, plan.reference_cascode_finger

    # input and x2 mirror
    if plan.input_kind == "passive":
        gate = passive_input(b, plan)
    else:
        gate = input_block(b, plan)
    for copy, drain, cascode_gate in (("A", "A", "CAS"), ("B", "BD", "CASX")):
        for index in (1, 2):
            inner = f"n{copy.lower()}{index}"
            b.add(f"XM{copy}{index}", "p", inner, gate, rail_p, plan.unit)
            b.add(f"XC{copy}{index}", "p", drain, cascode_gate, inner, plan.cascode)

    # local Iref mirror and its copy at the comparison node, all of one finger
    b.add("XMR0", "q", "nr0", "IREF", rail_q, finger, plan.diode_fingers)
    b.add("XCR0", "q", "IREF", "QCAS", "nr0", cascode_finger, plan.diode_fingers)
    b.add("XMR1", "q", "nr1", "IREF", rail_q, finger, plan.copy_fingers)
    b.add("XCR1", "q", "A", "QCAS", "nr1", cascode_finger, plan.copy_fingers)

    # Pedestal copies: 2P at the comparison node, P into each unit of copy B below its cascode.
    # They are cascoded like the Iref copy: uncascoded, their drains sat 2 V from the diode's, and
    # stage 2's copy B came out 0.6 LSB low.
    for name, node, count in (("XPA", "A", 2 * plan.pedestal_fingers), ("XPB1", "nb1", plan.pedestal_fingers),
                              ("XPB2", "nb2", plan.pedestal_fingers)):
        inner = f"n{name[1:].lower()}"
        b.add(name, "q", inner, "IREF", rail_q, finger, count)
        b.add(f"{name}C", "q", node, "QCAS", inner, cascode_finger, count)

    # cascode gates: an Iref copy into a long p diode, and its p copy into a long q diode
    b.add("XBQ", "q", "CAS", "IREF", rail_q, finger, plan.bias_fingers)
    b.diode("XBP", "p", "CAS", rail_p, plan.bias_unit)
    b.add("XBM", "p", "QCAS", "CAS", rail_p, plan.bias_unit)
    b.diode("XBD", "q", "QCAS", rail_q, plan.bias_q_unit)

    # Copy B's cascodes have a gate node of their own, so that the steps of their drains when the
    # bit changes do not reach copy A through CAS
    b.add("XBQB", "q", "CASX", "IREF", rail_q, finger, plan.bias_fingers)
    b.diode("XBPB", "p", "CASX", rail_p, plan.bias_unit)

    # comparator: the first inverter holds the comparison node through the follower and the dump
    b.add("XIN1", "nmos", "T", "A", "VSS", plan.inverter_n)
    b.add("XIP1", "pmos", "T", "A", "VDD", plan.inverter_p)
    b.add("XF", "p", "X", "T", "A", plan.follower)
    b.add("XU", "q", rail_p, "T", "A", plan.dump)
    first, second = ("BN", "B") if b.p == "nmos" else ("B", "BN")
    # The second inverter copies the first, so it trips where the first holds the comparison node
    # and both follower devices are off. A logic-sized one tripped 0.2 V higher, where the follower
    # already passed 20 to 30 nA, which offset the comparator by as much.
    b.add("XIN2", "nmos", first, "T", "VSS", plan.inverter_n)
    b.add("XIP2", "pmos", first, "T", "VDD", plan.inverter_p)
    b.add("XIN3", "nmos", second, first, "VSS", plan.logic_n)
    b.add("XIP3", "pmos", second, first, "VDD", plan.logic_p)

    # Copy B is steered, never switched off: to OUT while the bit is 0, else into a dump diode at
    # about OUT's level. Switching its cascode off swung the units' drains over a volt, and the
    # kick through their gate capacitance made the comparator toggle near its threshold. Copy B
    # passes by the limiter, as it carries at most Iref while the bit is 0. Through the limiter it
    # pulled X a volt below OUT near Iref, under the comparison node, and the follower then
    # conducted backwards and flipped the bit. The dump passes at most DUMP_CAP Iref, which saves
    # supply at large inputs, far from the threshold. Both switches are transmission gates, as
    # OUT spans more than a pmos or an nmos alone passes at 3.0 V and ss.
    for name, node, on_low, on_high in (("XQX", "OUT", "B", "BN"), ("XQD", "DMP", "BN", "B")):
        b.add(f"{name}N", "nmos", node, on_high, "BD", plan.steer_n)
        b.add(f"{name}P", "pmos", node, on_low, "BD", plan.steer_p)
    b.diode("XDM", "q", "DMP", "ndc", plan.steer_dump)
    b.add("XDC", "q", "ndc", "IREF", rail_q, plan.dump_cap)

    # Residue limit. A one-finger replica of the limiter hangs from OUT on a pedestal copy, so the
    # limiter passes at most its finger count times P. That copy is also the next stage's input
    # pedestal, which therefore comes from this tile. Its sink is a self-cascode: LG follows OUT
    # and falls to 0.5 V at 3.0 V and ss, too low for a cascode on CAS, and a plain sink let the
    # next stage's pedestal move by 50 nA over the residue range.
    b.add("XPQ", "q", "np", "IREF", rail_q, finger, plan.replica_fingers)
    b.add("XPD", "p", "npd", "np", rail_p, plan.pedestal_finger)
    b.add("XPC", "p", "np", "np", "npd", plan.pedestal_cascode)
    b.add("XLS", "p", "nls", "np", rail_p, plan.pedestal_finger)
    b.add("XLC", "p", "LG", "np", "nls", plan.pedestal_cascode)
    b.diode("XLR", "q", "LG", "OUT", plan.limit_finger)
    b.add("XL", "q", "X", "LG", "OUT", plan.limit_finger, plan.limit_fingers)

    # a trimmed stage brings its comparison node out for the slice
    devices = b.devices
    if plan.trimmed:
        devices = [rename(device, "A", "TA") for device in devices]
    return Cell(plan.cell, stage_ports(plan), tuple(devices), plan.polarity, rail_p)


def rename(device, old, new):
    terminals = {name: (new if getattr(device, name) == old else getattr(device, name))
                 for name in ("drain", "gate", "source")}
    return Device(device.name, device.polarity, terminals["drain"], terminals["gate"], terminals["source"],
                  device.bulk, device.w, device.l, device.row, device.column, device.fingers)


def trim_slice(plan):
    """Trim fingers on the comparison node, with a fixed sink of half the range.

    The fingers source code x step. The sink takes 32 steps of stage 1 (16 of stage 2, and so on)
    from the same copy that feeds the fingers' diode, so the middle code leaves R(k) at one unit.
    """
    b = Builder(plan.polarity)
    rail_p, rail_q = RAIL[b.p], RAIL[b.q]
    half = 2 ** (plan.trim_bits - 1)

    # scaled Iref copy into a p diode, whose copies feed the q diode of the fingers and the sink
    b.add("XTQ", "q", "nt1", "IREF", rail_q, plan.reference_finger, plan.slice_fingers)
    b.diode("XTP", "p", "nt1", rail_p, plan.slice_p_finger, plan.slice_p_diode)
    b.add("XTM", "p", "nt2", "nt1", rail_p, plan.slice_p_finger, plan.slice_p_copy)
    b.diode("XTD", "q", "nt2", rail_q, plan.slice_q_finger, half)
    b.add("XTS", "p", "TA", "nt1", rail_p, plan.slice_p_finger, plan.slice_p_copy)

    # Binary-weighted fingers, steered by their trim bit: an nmos switch onto the comparison node
    # while the bit is 1, a pmos switch to the far rail while it is 0. A finger left floating when
    # off stalled the solver, and would take time to recharge.
    for bit in range(plan.trim_bits):
        node = f"nf{bit}"
        b.add(f"XTF{bit}", "q", node, "nt2", rail_q, plan.slice_q_finger, 2 ** bit)
        if b.q == "pmos":
            b.add(f"XTW{bit}", "nmos", node, f"TRIM{bit}", "TA", plan.trim_switch, 2 ** bit)
            b.add(f"XTO{bit}", "pmos", "VSS", f"TRIM{bit}", node, plan.trim_switch, 2 ** bit)
        else:
            b.add(f"XTW{bit}", "nmos", "TA", f"TRIM{bit}", node, plan.trim_switch, 2 ** bit)
            b.add(f"XTO{bit}", "pmos", node, f"TRIM{bit}", "VDD", plan.trim_switch, 2 ** bit)
    return Cell(plan.slice_cell, slice_ports(plan), tuple(b.devices), plan.polarity, rail_p)


def stage_cells(plan):
    """The bit cell of a stage, and its trim slice when it has one."""
    return [stage(plan)] + ([trim_slice(plan)] if plan.trimmed else [])


def distinct_cells(plans):
    """Each bit cell and trim slice of a chain once, in chain order."""
    cells = {}
    for plan in plans:
        for cell in stage_cells(plan):
            cells.setdefault(cell.name, cell)
    return list(cells.values())
