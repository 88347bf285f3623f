"""Timing of one mismatch sample's transitions on adc8, all in one ngspice session."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import behaviour, chainbench, kit, netlist, sizing, spice

CELL = "adc8"
INSTANCE = "x1"
STAGES = 8
LSB = chainbench.LSB
IREF = behaviour.IREF
CORNER = "tt"
NETLIST = "build/spice/adc8.spice"
RUNDIR = "build/sampletime"
DECK = "session.sp"
LOG = "session.log"

# the transitions into these codes: both sides of one carry of stages 1 to 7, and the top codes
TRANSITIONS = (127, 128, 63, 64, 31, 32, 15, 16, 7, 8, 3, 4, 1, 2, 251, 252, 253, 254, 255)

# Sweep of one code at its centre: the cold start with every steering gate (B and BN) pulled to
# the code's level, then the pull weakened in steps and removed. Without the pull, dynamic gmin
# stepping never found an operating point of adc8.
RELEASE_SIEMENS = (1e-2, 1e-4, 1e-6, 0.0)
ROWS = len(RELEASE_SIEMENS)

# Fallback bisection on "code at least c"
BRACKET_LSB = 1.0
RESOLUTION_LSB = 1 / 64
PROBE_LIMIT = 12

# Whole-sample estimate
BUDGET_S = 12.0
SEARCH_STEPS = 18
# IREF scaling: three steps to bring the span to 25.4 uA and one check after the trims
SCALING_STEPS = 4

MARKER = "@@done"


class SampleError(Exception):
    pass


# Netlist facts

def subcircuits(text):
    """Body lines of every subcircuit, split into tokens, by lower-case name."""
    cells, current = {}, None
    for line in netlist.joined_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise SampleError(f"a .subckt line names no cell: '{line}'")
            current = tokens[1].lower()
            cells[current] = {"ports": [port.lower() for port in tokens[2:]], "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current]["lines"].append(tokens)
    return cells


def instance_cell(tokens):
    """The cell or device an X line instantiates: its last token that is not a parameter."""
    names = [token for token in tokens[1:] if "=" not in token]
    if len(names) < 2:
        raise SampleError(f"instance line '{' '.join(tokens)}' names no cell")
    return names[-1].lower()


def count_devices(text, top=CELL):
    """MOS transistors of a cell with every subcircuit flattened: each instance of a kit device,
    or an M line, counts once, and an instance of a subcircuit counts as all of its devices."""
    cells = subcircuits(text)
    devices = {name.lower() for name in kit.DEVICES.values()}
    counted = {}

    def count(name, path):
        if name in path:
            raise SampleError(f"subcircuit {name} instantiates itself through {' > '.join(path)}")
        if name in counted:
            return counted[name]
        if name not in cells:
            raise SampleError(f"subcircuit {name} is not defined in the netlist")
        total = 0
        for tokens in cells[name]["lines"]:
            kind = tokens[0][0].lower()
            if kind == "m":
                total += 1
            elif kind == "x":
                inner = instance_cell(tokens)
                total += 1 if inner in devices else count(inner, path + [name])
        counted[name] = total
        return total

    return count(top.lower(), [])


@dataclass(frozen=True)
class Stage:
    """Names of one stage in the flattened session circuit."""

    index: int
    steering: str
    inverted: str
    follower: str
    dump: str


def stage_nodes(text, top=CELL, instance=INSTANCE):
    """Each stage's steering gates and the follower and dump devices of its comparator, read from
    the netlist so that a renamed cell or port fails here and not in the session."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise SampleError(f"cell {top} is not defined in the netlist")
    ports = cells[top.lower()]["ports"]
    stages = []
    for index in range(1, STAGES + 1):
        lines = [tokens for tokens in cells[top.lower()]["lines"] if tokens[0].lower() == f"xs{index}"]
        if len(lines) != 1:
            raise SampleError(f"{top} has {len(lines)} instances XS{index}, not one")
        tokens = lines[0]
        cell = instance_cell(tokens)
        if cell not in cells:
            raise SampleError(f"stage cell {cell} is not defined in the netlist")
        cell_ports = cells[cell]["ports"]
        nets = [token.lower() for token in tokens[1:1 + len(cell_ports)]]
        mapping = dict(zip(cell_ports, nets))
        body = {line[0].lower(): line for line in cells[cell]["lines"]}
        for device in ("xf", "xu"):
            if device not in body:
                raise SampleError(f"stage cell {cell} has no comparator device {device.upper()}")
        if "b" not in mapping or mapping["b"] != f"b[{STAGES - index}]":
            raise SampleError(f"{top} XS{index} does not drive B[{STAGES - index}]")
        if f"b[{STAGES - index}]" not in ports:
            raise SampleError(f"{top} has no port B[{STAGES - index}]")
        if "bn" not in {net.lower() for line in cells[cell]["lines"] for net in line[1:3]}:
            raise SampleError(f"stage cell {cell} has no inverted bit BN")
        stages.append(Stage(
            index=index, steering=f"b{STAGES - index}", inverted=f"{instance}.xs{index}.bn",
            follower=f"@n.{instance}.xs{index}.xf.n{instance_cell(body['xf'])}[ids]",
            dump=f"@n.{instance}.xs{index}.xu.n{instance_cell(body['xu'])}[ids]"))
    return stages


# Plan

def deciding_stage(code, stages=STAGES):
    """The stage whose bit rises at the transition into a code: the lowest set bit."""
    if not 1 <= code < 2 ** stages:
        raise ValueError(f"code {code} has no transition in a chain of {stages} stages")
    return stages - ((code & -code).bit_length() - 1)


def bits_of(code, stages=STAGES):
    return [(code >> (stages - index)) & 1 for index in range(1, stages + 1)]


def predicted(chain_model=None):
    """Transitions of the error model, index c for the step into code c, with an edge one LSB
    beyond each end, so that codes 0 and 255 have a centre half an LSB outside their transition."""
    chain_model = chain_model or behaviour.ideal_chain()
    values = behaviour.transitions(chain_model)
    return np.concatenate([[values[0] - LSB], values, [values[-1] + LSB]])


@dataclass
class Side:
    """One code's sweep at its centre: what it read once released, and what it cost."""

    code: int
    centre: float
    failed: str = ""
    read: int = -1
    currents: np.ndarray = field(default=None, repr=False)
    iterations: int = 0
    points: int = ROWS


def plan_sides(transitions, edges):
    """The codes on either side of every transition, each once, at the centre the model gives."""
    codes = sorted({code - 1 for code in transitions} | set(transitions))
    return {code: Side(code, (edges[code] + edges[code + 1]) / 2) for code in codes}


# Crossings

def crossing(first, second):
    """Where the line through two (input, current) points crosses zero, or None when both
    currents have one sign or either is zero. The order of the points does not matter."""
    (x_first, y_first), (x_second, y_second) = first, second
    values = [x_first, y_first, x_second, y_second]
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in values):
        raise SampleError(f"crossing of non-finite points {first} and {second}")
    if x_first == x_second:
        raise SampleError(f"crossing of two points at one input {x_first:g} A")
    if y_first * y_second >= 0:
        return None
    return x_first - y_first * (x_second - x_first) / (y_second - y_first)


def bisect(probe, code, low, high, resolution, limit=PROBE_LIMIT, known=None):
    """The input where the code first reaches `code`, between low and high, by bisection.

    probe(x) returns the code at x, or None when the session could not decide it. known maps
    inputs to codes already read. Returns (input, probes); raises SampleError when the ends do not
    bracket the transition, a probe is undecided, or the probes run out.
    """
    known = dict(known or {})
    probes = 0

    def read(x):
        nonlocal probes
        if x in known:
            return known[x]
        if probes >= limit:
            raise SampleError(f"transition into {code}: {limit} probes did not reach {resolution:g} A")
        probes += 1
        value = probe(x)
        if value is None:
            raise SampleError(f"transition into {code}: the code at {x:g} A is undecided")
        known[x] = value
        return value

    if not read(low) < code <= read(high):
        raise SampleError(f"transition into {code}: codes {known[low]} at {low:g} A and {known[high]} "
                          f"at {high:g} A do not bracket it")
    # halvings counted up front, so that rounding cannot add one
    halvings = max(0, math.ceil(math.log2((high - low) / resolution) - 1e-9))
    for _ in range(halvings):
        middle = (low + high) / 2
        if read(middle) >= code:
            high = middle
        else:
            low = middle
    return (low + high) / 2, probes


# ngspice output

def parse_figures(text, names):
    """The last value of each "name = value" line among names; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(.+?)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise SampleError(f"ngspice printed no '{name}' line")
        if not re.fullmatch(spice.FLOAT, found[name]):
            raise SampleError(f"ngspice printed a garbled '{name}': '{found[name]}'")
        values[name] = float(found[name])
    return values


USAGE = {
    "elapsed_s": "Total elapsed time (seconds)",
    "analysis_s": "Total analysis time (seconds)",
    "loading_s": "Netlist loading time",
    "expansion_s": "Subckt and Param expansion time",
    "parsing_s": "Netlist parsing time",
    "iterations": "Total iterations",
    "equations": "Circuit Equations",
}


def parse_usage(text):
    """The session totals of `rusage all`."""
    values = parse_figures(text, list(USAGE.values()))
    return {key: values[name] for key, name in USAGE.items()}


def check_cpu(process_s, elapsed_s, tolerance=0.02):
    """The session's CPU time from the operating system against ngspice's own clock.

    This ngspice build prints wall-clock time in `rusage`, so a busy machine only makes its figure
    larger. One thread can never use more CPU than wall time, so a CPU time above ngspice's
    elapsed time means a second thread or a figure read from the wrong line.
    """
    for name, value in (("process CPU time", process_s), ("ngspice elapsed time", elapsed_s)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SampleError(f"{name} is {value!r}, not a positive time")
    if process_s > elapsed_s * (1 + tolerance) + 0.05:
        raise SampleError(f"ngspice used {process_s:.2f} s of CPU in {elapsed_s:.2f} s of its own time")
    return process_s / elapsed_s


def read_sweep(path, columns):
    """The rows of a wrdata file with its header checked against the vectors asked for."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"sweep file {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise SampleError(f"sweep file {path} holds no row")
    header = lines[0].split()
    if [name.lower() for name in header] != ["v-sweep"] + [name.lower() for name in columns]:
        raise SampleError(f"sweep file {path} has columns {' '.join(header)}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SampleError(f"sweep file {path} is garbled ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.isfinite(data).all():
        raise SampleError(f"sweep file {path} is garbled")
    return data


def read_codes(levels, vdd):
    high = np.asarray(levels) > vdd / 2
    return high.astype(int) @ (2 ** np.arange(high.shape[1] - 1, -1, -1))


# Deck and session

def deck(netlist, stages, corner=CORNER):
    """The session's circuit at the middle trim codes; the sweeps come as commands."""
    process, vdd, temp = sizing.CORNERS[corner]
    trims = chainbench.trim_nets(chainbench.MIDDLE_TRIMS)
    trim_sources = [f"v{net} {net} 0 dc {vdd * level:g}" for net, level in trims]
    bits = " ".join(stage.steering for stage in stages)
    trim_ports = " ".join(net for net, _ in trims)
    lines = [
        f"* one mismatch sample's transitions on {CELL} at {corner}, generated by adcgen.sampletime",
        spice.header(process, temp).rstrip(),
        f".include {Path(netlist).resolve()}",
        "",
        f"vdd vdd 0 dc {vdd:g}",
        f"iref 0 iref dc {IREF:g}",
        *trim_sources,
        f"{INSTANCE} vdd 0 iin iref {bits} {trim_ports} {CELL}",
        "",
        "iin 0 iin dc 0",
        "",
        "* steering gates pulled to the code's bits, in siemens by sweep row",
        "vu u 0 dc 0",
        "bforce force 0 v = pwl(v(u), " + ", ".join(f"{row},{value:g}" for row, value in enumerate(RELEASE_SIEMENS)) + ")",
    ]
    for stage in stages:
        lines += [
            f"vbit{stage.index} bit{stage.index} 0 dc 0",
            f"bsteer{stage.index} {stage.steering} 0 i = v(force) * (v({stage.steering}) - v(vdd) * v(bit{stage.index}))",
            f"binvert{stage.index} {stage.inverted} 0 i = v(force) * (v({stage.inverted}) - v(vdd) * (1 - v(bit{stage.index})))",
        ]
    lines += [
        "",
        "* 100 GOhm from every node, as in the stage bench",
        ".options rshunt=1e11",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def columns(stages):
    return [f"v({stage.steering})" for stage in stages] + [
        probe for stage in stages for probe in (stage.follower, stage.dump)]


class Session:
    """ngspice in pipe mode: one process, one thread, commands sent and answered in turn."""

    def __init__(self, deck_text, rundir):
        self.rundir = Path(rundir)
        self.rundir.mkdir(parents=True, exist_ok=True)
        (self.rundir / DECK).write_text(deck_text)
        (self.rundir / ".spiceinit").write_text(
            "\n".join(kit.spiceinit_lines() + ["set num_threads=1"]) + "\n")
        self.log = open(self.rundir / LOG, "w")
        self.count = 0
        self.start = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            self.process = subprocess.Popen(
                [spice.NGSPICE, "-p", DECK], cwd=self.rundir, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
        except OSError as error:
            self.log.close()
            raise SampleError(f"cannot run {spice.NGSPICE}: {error}") from error

    def send(self, commands):
        """The output of a list of commands, up to the marker echoed after them."""
        self.count += 1
        marker = f"{MARKER}{self.count}"
        try:
            self.process.stdin.write("\n".join(list(commands) + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SampleError(f"ngspice stopped, see {self.rundir / LOG}") from None
        # The prompt echoes the command as well, and a progress line may lack its line end, so
        # the marker counts at the end of any line but the echoed command's.
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            stripped = line.rstrip()
            if stripped.endswith(marker) and not stripped.endswith(f"echo {marker}"):
                lines.append(stripped[:-len(marker)])
                return "".join(lines)
            lines.append(line)
        raise SampleError(f"ngspice stopped before answering, see {self.rundir / LOG}")

    def close(self):
        """`rusage all`, then quit; the totals and the process's own CPU time."""
        text = self.send(["rusage all"])
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        status = self.process.wait()
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        if status != 0:
            raise SampleError(f"ngspice exited with status {status}, see {self.rundir / LOG}")
        cpu = (end.ru_utime - self.start.ru_utime) + (end.ru_stime - self.start.ru_stime)
        return parse_usage(text), cpu

    def abort(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()


def first_error(text):
    for line in text.splitlines():
        if spice.ERRORS.search(line):
            return line.strip()
    return ""


def iterations(text):
    return int(parse_figures(text, ["Total iterations"])["Total iterations"])


class Sweeper:
    """The sweeps and probes of one session, with the Newton iterations each took."""

    def __init__(self, session, stages, vdd):
        self.session = session
        self.stages = stages
        self.vdd = vdd
        self.columns = columns(stages)
        self.total = 0
        self.runs = 0

    def run(self, code, x):
        """One sweep at input x from the cold start pulled to a code's bits to the released circuit.
        Returns the code and comparison currents read released, the iterations, and the first error
        line, which makes the sweep a failure and no crash."""
        self.runs += 1
        path = self.session.rundir / f"sweep{self.runs}.txt"
        path.unlink(missing_ok=True)
        commands = ["destroy all", f"alter iin dc = {x:.9g}"]
        commands += [f"alter vbit{stage.index} dc = {bit}" for stage, bit in zip(self.stages, bits_of(code))]
        commands += [f"save {' '.join(self.columns)}", f"dc vu 0 {ROWS - 1} 1", "rusage totiter"]
        text = self.session.send(commands)
        count = iterations(text)
        spent, self.total = count - self.total, count
        error = first_error(text) or first_error(self.session.send([f"wrdata {path.name} {' '.join(self.columns)}"]))
        if error:
            return -1, None, spent, error
        data = read_sweep(path, self.columns)
        if len(data) != ROWS:
            return -1, None, spent, f"the sweep stopped after {len(data)} of {ROWS} rows"
        released = data[-1]
        levels = released[1:1 + STAGES][None, :]
        # The kit's PSP cards report ids of both polarities as a positive magnitude, so the
        # current the node passes on is the follower's less the dump's.
        currents = released[1 + STAGES::2] - released[2 + STAGES::2]
        return int(read_codes(levels, self.vdd)[0]), currents, spent, ""

    def side(self, side):
        side.read, side.currents, side.iterations, side.failed = self.run(side.code, side.centre)
        return side

    def probe(self, x, guesses):
        """The code at x, trying a cold start pulled to each guessed code in turn, or None when
        every guess failed; with the operating points and iterations the tries took."""
        points = spent = 0
        for guess in guesses:
            read, _, used, error = self.run(guess, x)
            points, spent = points + ROWS, spent + used
            if not error:
                return read, points, spent
        return None, points, spent


# Transitions

@dataclass
class Transition:
    code: int
    stage: int
    predicted: float
    found: float = float("nan")
    fell_back: bool = False
    points: int = 0
    iterations: int = 0
    below: tuple = ()
    above: tuple = ()
    failure: str = ""

    @property
    def error_lsb(self):
        return (self.found - self.predicted) / LSB


def from_sides(transition, lower, upper):
    """The crossing of the deciding stage's comparison current between the centres of the codes
    below and above, once both sweeps ran and read the codes they were meant to."""
    transition.points = lower.points + upper.points
    transition.iterations = lower.iterations + upper.iterations
    for side in (lower, upper):
        if side.failed:
            return f"the sweep of code {side.code} failed: {side.failed}"
    transition.below, transition.above = (lower.centre, lower.read), (upper.centre, upper.read)
    if (lower.read, upper.read) != (transition.code - 1, transition.code):
        return f"codes {lower.read} and {upper.read} read either side, not {transition.code - 1} and {transition.code}"
    low = (lower.centre, float(lower.currents[transition.stage - 1]))
    high = (upper.centre, float(upper.currents[transition.stage - 1]))
    found = crossing(low, high)
    if found is None:
        return f"stage {transition.stage}'s comparison current keeps its sign ({low[1]:.3g} A, {high[1]:.3g} A)"
    transition.found = found
    return ""


def fall_back(transition, sweeper, chain_model):
    """Bisection on the code, each probe a forced cold start guessed from the error model."""
    code = transition.code

    def probe(x):
        guess = int(behaviour.code(chain_model, x))
        guesses = [guess] + [other for other in (code - 1, code) if other != guess]
        value, points, spent = sweeper.probe(x, guesses)
        transition.points += points
        transition.iterations += spent
        return value

    # the two centres bracket the transition whenever their sweeps read codes either side of it
    known = dict(point for point in (transition.below, transition.above) if point and point[1] >= 0)
    low, high = transition.predicted - BRACKET_LSB * LSB, transition.predicted + BRACKET_LSB * LSB
    if len(known) == 2 and known[transition.below[0]] < code <= known[transition.above[0]]:
        low, high = transition.below[0], transition.above[0]
    transition.fell_back = True
    try:
        transition.found, _ = bisect(probe, code, low, high, RESOLUTION_LSB * LSB, known=known)
    except SampleError as error:
        transition.failure = str(error)


# Sample

@dataclass
class Result:
    transitions: list
    sides: dict
    devices: int
    usage: dict
    cpu_s: float
    ratio: float

    @property
    def fallbacks(self):
        return sum(1 for transition in self.transitions if transition.fell_back)

    @property
    def failures(self):
        return [transition for transition in self.transitions if transition.failure]

    def estimate(self):
        """CPU seconds of a whole sample: the IREF scaling and the trim search with two fresh
        codes per transition, then this list of transitions."""
        load = self.usage["loading_s"] + self.usage["expansion_s"] + self.usage["parsing_s"]
        per_iteration = (self.cpu_s - load) / self.usage["iterations"]
        per_side = per_iteration * np.mean([side.iterations for side in self.sides.values()])
        calibration = 2 * 2 * (SEARCH_STEPS + SCALING_STEPS)
        return load + (calibration + len(self.sides)) * per_side, per_side, load


def run(netlist=NETLIST, rundir=RUNDIR, transitions=TRANSITIONS, corner=CORNER, chain_model=None):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SampleError(f"netlist {netlist} is missing: make stagecells, then python3 -m adcgen.chain --stages 8")
    if not transitions:
        raise SampleError("no transition to find")
    for code in transitions:
        try:
            deciding_stage(code)
        except ValueError as error:
            raise SampleError(str(error)) from None
    text = netlist.read_text(errors="replace")
    devices = count_devices(text)
    stages = stage_nodes(text)
    chain_model = chain_model or behaviour.ideal_chain()
    edges = predicted(chain_model)
    sides = plan_sides(transitions, edges)
    _, vdd, _ = sizing.CORNERS[corner]

    session = Session(deck(netlist, stages, corner), rundir)
    try:
        # no direct Newton step, dynamic gmin stepping only, no source stepping, no transient start
        error = first_error(session.send(["set wr_vecnames", "set wr_singlescale", "set numdgt=12",
                                          "optran 0 1 0 0 1u 0"]))
        if error:
            raise SampleError(f"the session did not start: {error}")
        sweeper = Sweeper(session, stages, vdd)
        for side in sides.values():
            sweeper.side(side)
        results = []
        for code in transitions:
            transition = Transition(code, deciding_stage(code), float(edges[code]))
            reason = from_sides(transition, sides[code - 1], sides[code])
            if reason:
                transition.failure = reason
                fall_back(transition, sweeper, chain_model)
                if not math.isnan(transition.found):
                    transition.failure = ""
            results.append(transition)
        usage, cpu = session.close()
    except BaseException:
        session.abort()
        raise
    return Result(results, sides, devices, usage, cpu, check_cpu(cpu, usage["elapsed_s"]))


def figure_lines(result):
    lines = [f"sampletime.devices = {result.devices}",
             f"sampletime.equations = {result.usage['equations']:.0f}",
             f"sampletime.transitions = {len(result.transitions)}",
             f"sampletime.codes_swept = {len(result.sides)}",
             f"sampletime.points = {sum(side.points for side in result.sides.values())}"]
    for side in result.sides.values():
        state = f"failed: {side.failed}" if side.failed else f"read {side.read}"
        lines.append(f"sampletime.code{side.code} = {side.centre * 1e6:.4f} uA, {side.points} points, "
                     f"{side.iterations} iterations, {state}")
    for transition in result.transitions:
        name = f"sampletime.t{transition.code}"
        lines += [f"{name}.stage = {transition.stage}",
                  f"{name}.predicted_ua = {transition.predicted * 1e6:.5f}",
                  f"{name}.found_ua = {transition.found * 1e6:.5f}",
                  f"{name}.error_lsb = {transition.error_lsb:.4f}",
                  f"{name}.points = {transition.points}",
                  f"{name}.iterations = {transition.iterations}",
                  f"{name}.fallback = {int(transition.fell_back)}"]
        if transition.below and transition.above:
            lines.append(f"{name}.codes = {transition.below[1]} at {transition.below[0] * 1e6:.4f} uA, "
                         f"{transition.above[1]} at {transition.above[0] * 1e6:.4f} uA")
        if transition.failure:
            lines.append(f"{name}.failure = {transition.failure}")
    estimate, per_side, load = result.estimate()
    lines += [f"sampletime.fallbacks = {result.fallbacks}",
              f"sampletime.failed = {len(result.failures)}",
              f"sampletime.iterations = {result.usage['iterations']:.0f}",
              f"sampletime.load_s = {load:.2f}",
              f"sampletime.analysis_s = {result.usage['analysis_s']:.2f}",
              f"sampletime.ngspice_elapsed_s = {result.usage['elapsed_s']:.2f}",
              f"sampletime.cpu_s = {result.cpu_s:.2f}",
              f"sampletime.cpu_over_elapsed = {result.ratio:.3f}",
              f"sampletime.ms_per_iteration = {1e3 * (result.cpu_s - load) / result.usage['iterations']:.2f}",
              f"sampletime.code_cpu_s = {per_side:.2f}",
              f"sampletime.sample_estimate_s = {estimate:.1f}",
              f"sampletime.budget_s = {BUDGET_S:g}",
              f"sampletime.over_budget = {estimate / BUDGET_S:.1f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adcgen.sampletime")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--rundir", default=RUNDIR)
    parser.add_argument("--transitions", help="codes whose transitions to find, comma separated")
    args = parser.parse_args(argv)
    transitions = TRANSITIONS
    if args.transitions:
        try:
            transitions = tuple(int(code) for code in args.transitions.split(","))
        except ValueError:
            parser.error(f"--transitions {args.transitions!r} is not a list of codes")
    try:
        result = run(args.netlist, args.rundir, transitions)
    except SampleError as error:
        print(f"adcgen sampletime: {error}", file=sys.stderr)
        return 2
    print("\n".join(figure_lines(result)))
    return 1 if result.failures else 0


if __name__ == "__main__":
    sys.exit(main())
