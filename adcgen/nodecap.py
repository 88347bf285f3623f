"""Input-node capacitance of the bit cells, on their schematic or extracted netlists."""

import argparse
import math
from pathlib import Path

from . import frontend, netlist, sizing, spice, stagebench, stagecell

# A test current source, idle at DC, drives the node in an AC run while every other node of the
# cell has 1 F to ground, open at DC and a short in AC. The imaginary part of the node's
# admittance over omega is then everything that loads the node, devices and wiring alike, which is
# what C / gm and the sizing's five gate capacitances stand for. The running cell does not give
# that figure: below its crossover the follower loop of stages 1 and 2 turns the reactive part at
# IN negative (about -500 pF on stage 1 below 100 kHz), and on a passive input the diode's cascode
# node takes about a tenth off. With the other nodes grounded the figure is flat in frequency,
# which we check between two points a decade apart.
LOW = 1e5
HIGH = 10 * LOW
GROUND = 1.0
FLATNESS = 0.02

# The input sits 1 % either side of Iref / 2, outside the band where the comparator toggles, since
# at the carry itself the cell has no steady operating point. The larger figure counts.
SIDES = (0.495, 0.505)

# Newton steps alone miss the operating point of most cells, and ngspice then falls back to a
# transient from zero, which under the AC grounds leaves every node near 0 V. A start-up transient
# without the grounds, ramped as in the stage bench, therefore comes first, and its final state
# seeds the AC run. That run must reach its operating point without the fallback, and must leave
# the measured nodes where the start-up did.
STEP = stagebench.TIME_STEP
START_STOP = stagebench.POWER_UP + stagebench.SETTLE
STATE = "state.txt"
TRANSIENT_START = "transient op"
DRIFT = 0.02


class NodecapError(Exception):
    pass


def measured_nodes(plan):
    """IN of every stage, and the mirror gate G of a stage whose input block drives it."""
    gate = "IN" if plan.input_kind == "passive" else frontend.gate_net(plan.input_kind)
    return ["in", "g"] if gate == "G" else ["in"]


def element_nodes(tokens):
    """The nets of one element line, by the element's letter."""
    kind = tokens[0][0].lower()
    if kind == "x":
        values = [token for token in tokens[1:] if "=" not in token]
        return values[:-1]
    if kind == "m":
        return tokens[1:5]
    return tokens[1:3]


def prepared(text, cell, probes, grounds=True):
    """The cell's subcircuit with the probed inner nets brought out as ports after the schematic
    ones, and with grounds, an AC ground on every other inner net."""
    lines = stagebench.joined_lines(text)
    starts = [number for number, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise NodecapError(f"the netlist of {cell} defines it {len(starts)} times")
    start = starts[0]
    end = next((number for number in range(start + 1, len(lines))
                if lines[number].split()[0].lower() == ".ends"), None)
    if end is None:
        raise NodecapError(f"subcircuit {cell} has no .ends line")
    header = lines[start].split()
    ports = netlist.header_ports(header)
    body = [line.split() for line in lines[start + 1:end] if not line.startswith(".")]

    # a resistor splits a net into pieces that the grounds would hold apart
    resistors = [tokens[0] for tokens in body if tokens[0][0].lower() == "r"]
    if resistors:
        raise NodecapError(f"subcircuit {cell} holds resistors ({', '.join(resistors[:3])}), "
                           f"which the node capacitance bench does not take")

    nets = []
    known = {port.lower() for port in ports} | {"0"}
    for tokens in body:
        for net in element_nodes(tokens):
            if net.lower() not in known:
                known.add(net.lower())
                nets.append(net)
    inner = {net.lower() for net in nets}
    missing = [probe for probe in probes if probe.lower() not in inner]
    if missing:
        raise NodecapError(f"subcircuit {cell} has no inner net {', '.join(missing)} to measure")

    probed = {probe.lower() for probe in probes}
    added = []
    if grounds:
        added = [f"cground{index} {net} 0 {GROUND:g}"
                 for index, net in enumerate(net for net in nets if net.lower() not in probed)]
    header = header[:2 + len(ports)] + list(probes) + header[2 + len(ports):]
    lines = lines[:start] + [" ".join(header)] + lines[start + 1:end] + added + lines[end:]
    return "\n".join(lines) + "\n"


def deck(plan, load, netlist_path, fraction, corner="tt", state=None):
    """The start-up deck without a state, else the AC deck seeded with the state's node voltages."""
    process, vdd, temp = sizing.CORNERS[corner]
    middle = 2 ** (plan.trim_bits - 1) if plan.trimmed else 0
    nodes = measured_nodes(plan)
    probes = [node for node in nodes if node != "in"]
    outer = ["in", "out", "iref", "b"] + (["ta"] if plan.trimmed else [])
    return spice.render(
        "nodecap.sp.j2", cell=plan.cell, corner=corner, header=spice.header(process, temp),
        netlist=Path(netlist_path).resolve(), polarity=plan.polarity, temp=temp, start=state is None,
        vdd=f"{vdd:g}", input=f"{plan.iref * fraction + stagebench.bench_pedestal(plan):.6g}",
        feed=f"{plan.feed * plan.iref:.6g}", load_feed=f"{load.feed * load.iref:.6g}",
        ports=outer + ["vdd", "0"] + probes, trimmed=plan.trimmed, slice=plan.slice_cell,
        trim=["vdd" if (middle >> bit) & 1 else "0" for bit in range(plan.trim_bits)],
        load=load.cell, dump=stagebench.DUMP[load.polarity], load_slice=load.slice_cell,
        load_trim=["vdl" if (2 ** (load.trim_bits - 1) >> bit) & 1 else "0" for bit in range(load.trim_bits)],
        power_up=f"{stagebench.POWER_UP:g}", step=f"{STEP:g}", stop=f"{START_STOP:g}",
        record=f"{START_STOP - 5 * STEP:g}", state_file=STATE,
        grounded=outer + probes, nodes=nodes, nodeset=sorted((state or {}).items()),
        ground=f"{GROUND:g}", low=f"{LOW:g}", high=f"{HIGH:g}")


def read_state(path):
    """Node voltages at the last time point of the start-up run's wrdata file. Names with a # are
    branch currents and device-internal nodes, which no nodeset takes, and the time comes twice."""
    path = Path(path)
    if not path.is_file():
        raise NodecapError(f"start-up state {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise NodecapError(f"start-up state {path} holds no time point")
    names = lines[0].split()
    values = lines[-1].split()
    if len(values) != len(names) or not names or names[0] != "time":
        raise NodecapError(f"start-up state {path} is garbled: {len(names)} names, {len(values)} values")
    state = {}
    for name, text in zip(names[1:], values[1:]):
        if "#" in name or name == "time":
            continue
        try:
            value = float(text)
        except ValueError:
            raise NodecapError(f"start-up state {path} is garbled: {name} = {text}") from None
        if not math.isfinite(value):
            raise NodecapError(f"start-up state {path} is garbled: {name} = {text}")
        state[name] = value
    if "in" not in state:
        raise NodecapError(f"start-up state {path} has no node in")
    return state


def check_log(path):
    """A run whose operating point came from a transient start measured devices at zero bias."""
    path = Path(path)
    if not path.is_file():
        raise NodecapError(f"log {path} is missing")
    if TRANSIENT_START in path.read_text(errors="replace").lower():
        raise NodecapError(f"{path}: the operating point needed a transient start, under the AC grounds")


def check_drift(values, state, nodes):
    """The operating point of the AC run against the start-up state, node by node."""
    for node in nodes:
        volts = values.get(f"{node}_volts")
        if volts is None or node not in state:
            raise NodecapError(f"node {node} has no operating point to compare")
        if abs(volts - state[node]) > DRIFT:
            raise NodecapError(f"node {node} sits at {volts:.4f} V in the AC run and at {state[node]:.4f} V "
                               f"after the start-up, more than {1e3 * DRIFT:g} mV apart")


def figure_names(plan):
    names = [f"{node}_volts" for node in measured_nodes(plan)]
    return names + [f"{node}_{frequency}" for node in measured_nodes(plan) for frequency in ("low", "high")]


def capacitance(sides, node):
    """The node's capacitance in F from the runs on both sides of the carry: each flat between the
    two frequencies and positive, and the larger of the two."""
    values = []
    for side in sides:
        low, high = side.get(f"{node}_low"), side.get(f"{node}_high")
        if low is None or high is None:
            raise NodecapError(f"figure {node}_low or {node}_high is missing")
        if not (math.isfinite(low) and math.isfinite(high)):
            raise NodecapError(f"figure {node}_low or {node}_high is garbled")
        if high <= 0:
            raise NodecapError(f"node {node} reads {high:g} F, not a capacitance")
        if abs(low - high) > FLATNESS * high:
            raise NodecapError(f"node {node} reads {low:g} F at {LOW:g} Hz and {high:g} F at {HIGH:g} Hz, "
                               f"more than {100 * FLATNESS:g} % apart")
        values.append(high)
    if not values:
        raise NodecapError(f"no run measured node {node}")
    return max(values)


def cell_texts(plan, netlists):
    """The bench's own cells as text, from the schematic or from the given netlists."""
    if netlists is not None:
        return stagebench.given_netlists(plan, netlists)
    return {cell.name: netlist.subcircuit(cell) for cell in stagecell.stage_cells(plan)}


def run(plans, rundir, cells=None, netlists=None, corner="tt", jobs=2, strict=True):
    """Capacitance in fF of IN, and of G where the stage has one, for every stage cell or the named
    ones. netlists, a folder such as build/extracted or a mapping of cell names to files, gives the
    cell and its trim slice in place of the schematic. The 100 fF source at IIN is not included.
    Unless strict, a cell that cannot be measured gets the reason in place of its figures."""
    rundir = Path(rundir)
    chosen = [plan for plan in stagebench.distinct_plans(plans) if cells is None or plan.cell in cells]
    if not chosen:
        raise NodecapError(f"no stage cell named {', '.join(cells or ())}")

    # netlists with the probes, without and with the AC grounds
    runs = []
    for plan in chosen:
        texts = cell_texts(plan, netlists)
        probes = [node.upper() for node in measured_nodes(plan) if node != "in"]
        paths = {}
        for kind, grounds in (("start", False), ("cells", True)):
            try:
                own = dict(texts, **{plan.cell: prepared(texts[plan.cell], plan.cell, probes, grounds)})
            except NodecapError as error:
                raise NodecapError(f"{plan.cell}: {error}") from None
            paths[kind] = stagebench.write_netlist(plans, rundir / f"{plan.cell}_{kind}.spice", own)
        load = stagebench.load_for(plan, plans)
        runs += [(plan, load, paths, fraction, rundir / f"{plan.cell}_{fraction:g}") for fraction in SIDES]

    # start-up, then the AC runs from its states
    spice.run_many([{"deck": deck(plan, load, paths["start"], fraction, corner), "rundir": folder / "start",
                     "figures": ["done"], "name": "start"}
                    for plan, load, paths, fraction, folder in runs], workers=jobs)
    states = [read_state(folder / "start" / STATE) for *_, folder in runs]
    outcomes = spice.run_many([{"deck": deck(plan, load, paths["cells"], fraction, corner, state),
                                "rundir": folder / "ac", "figures": figure_names(plan), "name": "nodecap"}
                               for (plan, load, paths, fraction, folder), state in zip(runs, states)],
                              workers=jobs)

    figures = {}
    for plan in chosen:
        sides = []
        try:
            for (owner, *_, folder), state, values in zip(runs, states, outcomes):
                if owner is plan:
                    check_log(folder / "ac" / "nodecap.log")
                    check_drift(values, state, measured_nodes(plan))
                    sides.append(values)
            figures[plan.cell] = {f"{node}_ff": 1e15 * capacitance(sides, node) for node in measured_nodes(plan)}
        except NodecapError as error:
            if strict:
                raise NodecapError(f"{plan.cell}: {error}") from None
            figures[plan.cell] = str(error)
    return figures


# budgets of the input nodes, in fF; stage 1 counts the source capacitance at IIN
BUDGET_FF = {1: 1000.0, 2: 1000.0}
LATER_BUDGET_FF = 400.0
SOURCE_FF = 100.0


def held(plans, figures):
    """Each measured node of each cell against its budget: (cell, node, total fF, budget fF, met).
    A cell whose figures are a reason instead is left out."""
    rows = []
    for plan in stagebench.distinct_plans(plans):
        if not isinstance(figures.get(plan.cell), dict):
            continue
        budget = BUDGET_FF.get(plan.index, LATER_BUDGET_FF)
        for node in measured_nodes(plan):
            value = figures[plan.cell].get(f"{node}_ff")
            if value is None or not math.isfinite(value) or value <= 0:
                raise NodecapError(f"{plan.cell}: no capacitance of node {node}")
            total = value + (SOURCE_FF if plan.index == 1 and node == "in" else 0.0)
            rows.append((plan.cell, node.upper(), total, budget, total <= budget))
    if not rows:
        raise NodecapError("no cell of the chain was measured")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen nodecap")
    parser.add_argument("--rundir", default="build/nodecap")
    parser.add_argument("--cell", action="append", help="stage cell to measure (default: every cell)")
    parser.add_argument("--netlists", help="folder of CELL.spice files, such as build/extracted, that "
                        "replace the schematic of each cell and its trim slice")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    plans = sizing.plan_chain()
    figures = run(plans, args.rundir, cells=args.cell, netlists=args.netlists, jobs=args.jobs)
    for cell, values in figures.items():
        for name, value in values.items():
            print(f"{cell}.{name} = {value:.6g}")
    for cell, node, total, budget, met in held(plans, figures):
        print(f"{cell}.{node.lower()}_total_ff = {total:.6g}")
        print(f"{cell}.{node.lower()}_budget_ff = {budget:.6g}")


if __name__ == "__main__":
    main()

