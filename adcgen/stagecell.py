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


def input_clamp(b, plan):
    """A follower that holds IN about a volt from the rail while the loop takes up a step of the
    previous stage's copy B. Without it IN fell to 0.2 V, copy B left saturation and its kick on
    the previous stage's gate made that stage's bit chatter. In steady state it is 0.6 V off."""
    sizes = plan.clamp
    b.add("XKS", "p", "VCL", "CAS", RAIL[b.p], plan.bias_unit)
    b.diode("XKU", "q", "VCL", "nku", sizes["upper"])
    b.diode("XKL", "q", "nku", RAIL[b.q], sizes["lower"])
    b.add("XKC", "q", RAIL[b.p], "VCL", "IN", sizes["follower"])


def stage(plan):
    """One bit cell: x2 or x1 input mirror, Iref copy, pedestal copies, comparator, steering and limiter."""
    b = Builder(plan.polarity)
    rail_p, rail_q = RAIL[b.p], RAIL[b.q]
    finger, cascode_finger = plan.reference_finger, plan.reference_cascode_finger

    # input and copies A and B
    if plan.input_kind == "passive":
        gate = passive_input(b, plan)
    else:
        gate = input_block(b, plan)
    if plan.clamp:
        input_clamp(b, plan)
    for copy, drain, cascode_gate in (("A", "A", "CAS"), ("B", "BD", "CASX")):
        for index in range(1, plan.gain + 1):
            inner = f"n{copy.lower()}{index}"
            b.add(f"XM{copy}{index}", "p", inner, gate, rail_p, plan.unit)
            b.add(f"XC{copy}{index}", "p", drain, cascode_gate, inner, plan.cascode)

    # local Iref mirror and its copy at the comparison node, all of one finger
    b.add("XMR0", "q", "nr0", "IREF", rail_q, finger, plan.diode_fingers)
    b.add("XCR0", "q", "IREF", "QCAS", "nr0", cascode_finger, plan.diode_fingers)
    b.add("XMR1", "q", "nr1", "IREF", rail_q, finger, plan.copy_fingers)
    b.add("XCR1", "q", "A", "QCAS", "nr1", cascode_finger, plan.copy_fingers)

    # Pedestal copies: P for each unit of copy A at the comparison node, P into each unit of copy B
    # below its cascode.
    # They are cascoded like the Iref copy: uncascoded, their drains sat 2 V from the diode's, and
    # stage 2's copy B came out 0.6 LSB low.
    copies = [("XPA", "A", plan.gain * plan.pedestal_fingers)]
    copies += [(f"XPB{index}", f"nb{index}", plan.pedestal_fingers) for index in range(1, plan.gain + 1)]
    for name, node, count in copies:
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

    comparator(b, plan)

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
    if plan.dump_gate:
        # The cap of the dump has a gate of its own. On IREF its channel charge, which moves
        # whenever copy B enters or leaves the dump, shifted every Iref copy of the stage.
        b.add("XDC", "q", "ndc", "DG", rail_q, plan.dump_cap)
        b.diode("XDG", "q", "DG", rail_q, plan.dump_gate)
        b.add("XDS", "p", "DG", "np", rail_p, plan.sink_finger, plan.sink_fingers)
        if plan.dump_gate_capacitor:
            b.add("XDGC", "q", rail_q, "DG", rail_q, plan.dump_gate_capacitor, plan.dump_gate_capacitor_fingers)
    else:
        b.add("XDC", "q", "ndc", "IREF", rail_q, plan.dump_cap)

    # Residue limit. A replica of the limiter hangs from OUT on a pedestal copy, so the limiter
    # passes at most its finger count over the replica's times P. That copy is also the next
    # stage's input pedestal, which therefore comes from this tile, and it is cascoded like the
    # Iref copy: uncascoded at 3.2 uA, it gave stage 2 77 nA of comparator offset. Its sink is a
    # self-cascode: LG follows OUT and falls to 0.5 V at 3.0 V and ss, too low for a cascode on
    # CAS, and a plain sink let the next stage's pedestal move by 50 nA over the residue range.
    b.add("XPQ", "q", "npq", "IREF", rail_q, finger, plan.replica_fingers)
    b.add("XPQC", "q", "np", "QCAS", "npq", cascode_finger, plan.replica_fingers)
    b.add("XPD", "p", "npd", "np", rail_p, plan.pedestal_finger)
    b.add("XPC", "p", "np", "np", "npd", plan.pedestal_cascode)
    b.add("XLS", "p", "nls", "np", rail_p, plan.pedestal_finger)
    b.add("XLC", "p", "LG", "np", "nls", plan.pedestal_cascode)
    b.diode("XLR", "q", "LG", "OUT", plan.limit_finger, plan.limit_diode_fingers)
    b.add("XL", "q", "X", "LG", "OUT", plan.limit_finger, plan.limit_fingers)

    # a trimmed stage brings its comparison node out for the slice
    devices = b.devices
    if plan.trimmed:
        devices = [rename(device, "A", "TA") for device in devices]
    return Cell(plan.cell, stage_ports(plan), tuple(devices), plan.polarity, rail_p)


def comparator(b, plan):
    """The current comparator at the comparison node A, its bit on B and BN, and its steering pair.

    The first inverter holds the comparison node through the follower, which passes the
    difference to the next stage, and the dump, which takes it to the rail. plan.comparator picks
    one of the candidates of the comparator study.
    """
    kind = plan.comparator
    sense = common_gate_input(b, plan) if kind == "common_gate" else "A"
    if kind == "gain":
        cascoded_inverter(b, plan, "1", sense, "T")
    else:
        b.add("XIN1", "nmos", "T", sense, "VSS", plan.inverter_n)
        b.add("XIP1", "pmos", "T", sense, "VDD", plan.inverter_p)
    if kind == "shifted":
        gate_f, gate_u = shifted_pair(b, plan)
    elif kind in ("class_ab", "class_ab_copy"):
        gate_f, gate_u = class_ab_pair(b, plan)
    else:
        bit_inverters(b, plan)
        gate_f = gate_u = "T"
    b.add("XF", "p", "X", gate_f, "A", plan.follower)
    b.add("XU", "q", RAIL[b.p], gate_u, "A", plan.dump)
    if plan.hysteresis_finger:
        # Hysteresis: an Iref copy draws on the comparison node while the bit is 0 and on the rail
        # otherwise. While the bit is 1 the follower passes A's difference to OUT, so a current
        # drawn from A then would have reached the residue.
        first, second = bit_outputs(b)
        b.add("XHY", "q", "nhy", "IREF", RAIL[b.q], plan.hysteresis_finger, plan.hysteresis_fingers)
        b.add("XHYA", "q", "A", second, "nhy", plan.hysteresis_switch)
        b.add("XHYD", "q", RAIL[b.p], first, "nhy", plan.hysteresis_switch)


def bit_outputs(b):
    return ("BN", "B") if b.p == "nmos" else ("B", "BN")


def bit_inverters(b, plan):
    """The first cell's bit: a copy of the first inverter, so that both trip at the same point,
    and a logic inverter."""
    first, second = bit_outputs(b)
    if plan.comparator == "gain":
        cascoded_inverter(b, plan, "2", "T", first)
    else:
        b.add("XIN2", "nmos", first, "T", "VSS", plan.inverter_n)
        b.add("XIP2", "pmos", first, "T", "VDD", plan.inverter_p)
    b.add("XIN3", "nmos", second, first, "VSS", plan.logic_n)
    b.add("XIP3", "pmos", second, first, "VDD", plan.logic_p)


def cascoded_inverter(b, plan, name, gate, drain):
    sizes = plan.comparator_sizes
    b.add(f"XIN{name}", "nmos", f"nn{name}", gate, "VSS", plan.inverter_n)
    b.add(f"XINC{name}", "nmos", drain, sizes["cascode_n"], f"nn{name}", sizes["inverter_cascode_n"])
    b.add(f"XIP{name}", "pmos", f"np{name}", gate, "VDD", plan.inverter_p)
    b.add(f"XIPC{name}", "pmos", drain, sizes["cascode_p"], f"np{name}", sizes["inverter_cascode_p"])


def common_gate_input(b, plan):
    """A common-gate device holds A at its bias less its VGS and passes the difference into S.
    Its standing current is taken back at A by a copy of the limiter's replica current."""
    sizes = plan.comparator_sizes
    rail_p, rail_q = RAIL[b.p], RAIL[b.q]
    b.add("XHG", "p", "S", "VBC", "A", sizes["gate"])
    b.add("XHS", "q", "S", "IREF", rail_q, plan.reference_finger, sizes["fingers"])
    b.add("XHK", "p", "nhk", "np", rail_p, plan.pedestal_finger)
    b.add("XHKC", "p", "A", "np", "nhk", plan.pedestal_cascode)
    b.add("XHB", "q", "VBC", "IREF", rail_q, plan.reference_finger)
    b.diode("XHC", "p", "VBC", "nhc", sizes["bias_gate"])
    b.diode("XHL", "p", "nhc", rail_p, sizes["level"])
    return "S"


def class_ab_pair(b, plan):
    """Replica diodes of the follower and the dump carry a bias current either side of T, so that
    both conduct a standing current when the difference is zero."""
    sizes = plan.comparator_sizes
    bit_inverters(b, plan)
    b.add("XSF", "q", "TF", "IREF", RAIL[b.q], sizes["source_f"], sizes["source_f_fingers"])
    b.diode("XRF", "p", "TF", "T", sizes["replica_f"])
    b.diode("XRU", "q", "TU", "T", sizes["replica_u"])
    b.add("XSU", "p", "TU", "np", RAIL[b.p], sizes["source_u"], sizes["source_u_fingers"])
    if plan.comparator == "class_ab_copy":
        b.add("XSC", "q", "X", "IREF", RAIL[b.q], sizes["copy"], sizes["copy_fingers"])
    return "TF", "TU"


def shifted_pair(b, plan):
    """The pmos of the steering pair takes its gate TP from an nmos follower of T, which narrows
    the pair's dead band and moves it into the first inverter's high-gain range.

    The bit's inverter copies the first with a weaker nmos, so it trips inside that band, where
    neither device of the pair conducts, and two drivers give B and BN.
    """
    sizes = plan.comparator_sizes
    first, second = bit_outputs(b)
    weak_n = (plan.inverter_n[0], plan.inverter_n[1] * sizes["weak"])
    strong_p = (round(plan.inverter_p[0] * sizes["strong"], 3), plan.inverter_p[1])
    b.add("XIN2", "nmos", "D", "T", "VSS", weak_n)
    b.add("XIP2", "pmos", "D", "T", "VDD", strong_p)
    b.add("XIN3", "nmos", second, "D", "VSS", sizes["driver_n"])
    b.add("XIP3", "pmos", second, "D", "VDD", sizes["driver_p"])
    b.add("XIN4", "nmos", first, second, "VSS", sizes["driver_n"])
    b.add("XIP4", "pmos", first, second, "VDD", sizes["driver_p"])

    # the shifter's sink, from np on an nmos stage and IREF otherwise
    b.add("XSH", "nmos", "VDD", "T", "TP", sizes["shifter"])
    if b.p == "nmos":
        b.add("XSL", "p", "TP", "np", "VSS", plan.sink_finger, plan.sink_fingers)
        return "T", "TP"
    b.add("XSL", "q", "TP", "IREF", "VSS", plan.reference_finger, plan.shifter_fingers)
    return "TP", "T"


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
        switches = 2 ** bit if plan.switch_per_finger else 1
        b.add(f"XTF{bit}", "q", node, "nt2", rail_q, plan.slice_q_finger, 2 ** bit)
        if b.q == "pmos":
            b.add(f"XTW{bit}", "nmos", node, f"TRIM{bit}", "TA", plan.trim_switch, switches)
            b.add(f"XTO{bit}", "pmos", "VSS", f"TRIM{bit}", node, plan.trim_switch, switches)
        else:
            b.add(f"XTW{bit}", "nmos", "TA", f"TRIM{bit}", node, plan.trim_switch, switches)
            b.add(f"XTO{bit}", "pmos", node, f"TRIM{bit}", "VDD", plan.trim_switch, switches)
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
