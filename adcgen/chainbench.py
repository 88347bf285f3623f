"""Chain bench: adc8 on the schematic, stepped between the step bench's levels."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bias, sizing, spice, stagebench

CELL = "adc8"
STAGES = 8
LSB = 100e-9
SINGLETONS = (10, 35, 70, 105, 175, 210)
FULL = 255
# carry: the code above it and the stage whose bit decides it
CARRIES = {64: 2, 128: 1, 192: 2}
MIDDLE_TRIMS = {1: 32, 2: 16, 3: 8, 4: 4}
TRIM_BITS = {1: 6, 2: 5, 3: 4, 4: 3}
TAIL_STEPS = (("255", "0"), ("127c", "128c"))
# The tail study's steps: full scale and zero, both sides of the 63/64 and 127/128 carries, and
# zero to the levels beside them, one closed walk from full scale
STUDY_WINDOWS = ("0", "64c", "128c", "255")
STUDY_STEPS = (("255", "0"), ("0", "255"), ("127c", "128c"), ("128c", "127c"), ("63c", "64c"), ("64c", "63c"),
               ("0", "128c"), ("128c", "0"), ("0", "63c"), ("63c", "0"))
CARRY_DISTANCE = 50e-9
CLOSE_LSB = 0.4
SOURCE_CAP = "100f"
IREF = sizing.IREF

# Schedule
POWER_UP = 1e-6
FIRST_SETTLE = 3e-6
EDGE = 1e-9
WINDOW = 250e-9             # half-width of the ramp window about a nominal transition
WINDOW_SETTLE = 1e-6
RAMP = 5e-6                 # one way across a window, 0.08 to 0.1 nA/ns
# The code must hold still over the last third of the hold after each ramp
RAMP_HOLD = 600e-9
RAMP_STEADY = 200e-9
HOLD = 1e-6
TIME_STEP = "2n"
# A longer largest step stalled the solver on IREF twice at tt; 10 ns keeps 3 to 10 samples per
# ns where the bits switch.
MAX_STEP = "10n"
# A run that stalls anyway is run again at each of these largest steps in turn, each time in a
# folder of its own. On the shifted-pair cells three runs stalled at the same instant at 10 and
# 5 ns, and a probe of one of them passed that instant at 1 ns.
RETRY_STEPS = ("5n", "1n")
SUPPLY_STEP = 250e-9
SUPPLY_TOP = 30e-6
SUPPLY_HOLD = 400e-9
SUPPLY_AVERAGE = 50e-9
WINDOW_RUNS = 4
STEP_RUNS = 4
WAVEFORM = "chain.txt"


class ChainError(Exception):
    pass


# Levels and steps

def nominal_transition(code):
    """Input at the transition from code - 1 to code, with the half-LSB offset in place."""
    return (code - 0.5) * LSB


def level_names():
    names = ["0"] + [str(code) for code in SINGLETONS] + [str(FULL)]
    for carry in CARRIES:
        names += [f"{carry - 1}c", f"{carry}c"]
    return names


def windows():
    """The input windows that the slow ramps cross, each as (name, start, stop). Every window
    starts and ends at a nominal code centre, never on a transition, so the code holds still at
    both ends."""
    result = [("0", 0.0, 5 * LSB)]
    for code in SINGLETONS:
        result.append((str(code), (code - 2) * LSB, (code + 2) * LSB))
    for carry in CARRIES:
        result.append((f"{carry}c", nominal_transition(carry) - WINDOW, nominal_transition(carry) + WINDOW))
    result.append((str(FULL), nominal_transition(FULL) - WINDOW, nominal_transition(FULL) + WINDOW))
    return result


def step_list():
    """Every pair of singletons, 0 and full scale to every other level, and the two levels of each
    carry to each other, each in both directions."""
    names = level_names()
    singles = [str(code) for code in SINGLETONS]
    steps = [(a, b) for a in singles for b in singles if a != b]
    for end in ("0", str(FULL)):
        for other in names:
            if other != end:
                for step in ((end, other), (other, end)):
                    if step not in steps:
                        steps.append(step)
    for carry in CARRIES:
        low, high = f"{carry - 1}c", f"{carry}c"
        steps += [(low, high), (high, low)]
    return steps


def walk(steps, start="0"):
    """An Eulerian circuit through the steps (Hierholzer), as the list of levels it visits."""
    remaining = {}
    for a, b in steps:
        remaining.setdefault(a, []).append(b)
    for targets in remaining.values():
        targets.reverse()
    outgoing = {name: len(targets) for name, targets in remaining.items()}
    incoming = {}
    for _, b in steps:
        incoming[b] = incoming.get(b, 0) + 1
    if any(outgoing.get(name, 0) != incoming.get(name, 0) for name in set(outgoing) | set(incoming)):
        raise ChainError("the step list enters and leaves some level a different number of times")
    stack, path = [start], []
    while stack:
        node = stack[-1]
        if remaining.get(node):
            stack.append(remaining[node].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    if len(path) != len(steps) + 1:
        raise ChainError("the step list does not form one connected walk")
    return path


def segments(path, count):
    """The walk cut into count pieces that share their end levels."""
    steps = len(path) - 1
    bounds = [round(index * steps / count) for index in range(count + 1)]
    return [path[bounds[index]:bounds[index + 1] + 1] for index in range(count) if bounds[index + 1] > bounds[index]]


# Waveforms

def read_waveform(path, bits=STAGES):
    """Time, the bit voltages (MSB first) and the supply current from the bench's wrdata file."""
    try:
        data = spice.read_columns(path, 2 * (bits + 1))
    except spice.SpiceError as error:
        raise ChainError(str(error)) from None
    return data[:, 0], data[:, 1:2 * bits:2], data[:, 2 * bits + 1]


def codes(levels, vdd):
    """The code of each sample from bit voltages, MSB first."""
    high = np.asarray(levels) > vdd / 2
    weights = 2 ** np.arange(high.shape[1] - 1, -1, -1)
    return high.astype(int) @ weights


def code_at(time, code, at):
    """The code of the last sample at or before a time."""
    index = np.searchsorted(time, at, side="right") - 1
    if index < 0:
        raise ChainError(f"no sample at or before {at:g} s")
    return int(code[index])


def ramp_transitions(time, code, current, up, down, steady=RAMP_STEADY):
    """Transitions read on one window's ramps, as {code above: input}.

    up and down are (start, end) times of each ramp with its following hold, over whose last
    steady seconds the code must not move. On the way up the
    transition to code c lies where the code was below c for the last time, on the way down where
    it was c or more for the last time, so glitches and chatter after a carry do not count. The two
    readings are averaged, which takes out the comparators' lag.
    """
    found = {}
    for (start, end), rising in ((up, True), (down, False)):
        inside = (time >= start) & (time <= end)
        window_time, window_code, window_current = time[inside], code[inside], current[inside]
        if len(window_time) < 2:
            raise ChainError(f"the ramp from {start:g} s holds no samples")
        first, last = int(window_code[0]), int(window_code[-1])
        if np.any(window_code[window_time >= end - steady] != last):
            raise ChainError(f"the code never settled at the end of the ramp from {start:g} s")
        low, high = (first, last) if rising else (last, first)
        for target in range(low + 1, high + 1):
            below = np.nonzero(window_code < target if rising else window_code >= target)[0]
            found.setdefault(target, []).append(float(window_current[below[-1] + 1]))
    single = sorted(target for target, values in found.items() if len(values) != 2)
    if single:
        raise ChainError(f"the transitions to codes {', '.join(map(str, single))} were read on one ramp only")
    return {target: sum(values) / 2 for target, values in found.items()}


@dataclass
class Window:
    name: str
    start_code: int
    transitions: dict

    def code_of(self, level):
        """The code the ramp measured at an input inside the window."""
        return self.start_code + sum(1 for value in self.transitions.values() if value <= level)

    def distance_lsb(self, level):
        if not self.transitions:
            return float("inf")
        return min(abs(level - value) for value in self.transitions.values()) / LSB


@dataclass
class Level:
    name: str
    value: float
    code: int
    distance_lsb: float

    @property
    def close(self):
        return self.distance_lsb < CLOSE_LSB


def place_levels(found):
    """Each level at the centre of its code as the ramps measured it, the carry levels 50 nA either
    side of their transition, and 0 at zero. Only the levels of the windows given are placed, and
    a level whose edges the ramp did not find is named in the misses."""
    levels, misses = {}, []

    def add(name, window, value):
        levels[name] = Level(name, value, window.code_of(value), window.distance_lsb(value))

    if "0" in found:
        add("0", found["0"], 0.0)
    for code in SINGLETONS:
        window = found.get(str(code))
        if window is None:
            continue
        if code in window.transitions and code + 1 in window.transitions:
            add(str(code), window, (window.transitions[code] + window.transitions[code + 1]) / 2)
        else:
            misses.append(f"level {code}: the ramp did not find both edges of code {code}")
    window = found.get(str(FULL))
    if window is not None:
        if FULL in window.transitions:
            add(str(FULL), window, window.transitions[FULL] + LSB / 2)
        else:
            misses.append(f"level {FULL}: the ramp did not find the transition to code {FULL}")
    for carry in CARRIES:
        window = found.get(f"{carry}c")
        if window is None:
            continue
        if carry in window.transitions:
            add(f"{carry - 1}c", window, window.transitions[carry] - CARRY_DISTANCE)
            add(f"{carry}c", window, window.transitions[carry] + CARRY_DISTANCE)
        else:
            misses.append(f"levels {carry - 1}c and {carry}c: the ramp did not find the transition to code {carry}")
    return levels, misses


# Step measurement

@dataclass
class Step:
    start: str
    end: str
    expected: int
    final: int
    bits: list                  # settling of each bit in ns, MSB first, 0 for a bit that did not move
    crossings: list
    settled: bool = field(init=False)

    def __post_init__(self):
        self.settled = self.final == self.expected

    @property
    def settle_ns(self):
        return max(self.bits) if self.settled else float("nan")


def stage_tails(step):
    """Each later stage's tail in a step, in ns: the time from the previous stage's bit settling to
    its own, so that the tails and stage 1's bit add up to the step's settling."""
    return {index: step.bits[index - 1] - step.bits[index - 2] for index in range(2, len(step.bits) + 1)}


def measure_step(time, levels, vdd, at, hold):
    """Per-bit settling (last crossing of VDD/2 after the step) and crossings of one step, and the
    code at the end of its hold."""
    inside = (time > at) & (time <= at + hold)
    if inside.sum() < 2:
        raise ChainError(f"the step at {at:g} s holds no samples")
    high = np.asarray(levels)[inside] > vdd / 2
    before = np.asarray(levels)[np.searchsorted(time, at, side="right") - 1] > vdd / 2
    window_time = time[inside]
    settle, crossings = [], []
    for bit in range(high.shape[1]):
        trace = np.concatenate([[before[bit]], high[:, bit]])
        edges = np.nonzero(trace[1:] != trace[:-1])[0]
        crossings.append(len(edges))
        settle.append(float((window_time[edges[-1]] - at) * 1e9) if len(edges) else 0.0)
    final = int(high[-1].astype(int) @ (2 ** np.arange(high.shape[1] - 1, -1, -1)))
    return final, settle, crossings


def decision_times(steps):
    """Settling of the deciding stage's bit on each carry step, in ns, by (from, to)."""
    times = {}
    for step in steps:
        for carry, stage in CARRIES.items():
            pair = {f"{carry - 1}c", f"{carry}c"}
            if {step.start, step.end} == pair:
                times[(step.start, step.end)] = step.bits[stage - 1] if step.settled else float("nan")
    return times


def supply_levels():
    count = round(SUPPLY_TOP / SUPPLY_STEP)
    return [index * SUPPLY_STEP for index in range(count + 1)]


def supply_figures(time, current, starts, values, hold=SUPPLY_HOLD):
    """The supply current averaged over the end of each held input."""
    readings = []
    for start, value in zip(starts, values):
        inside = (time > start + hold - SUPPLY_AVERAGE) & (time <= start + hold)
        if not inside.any():
            raise ChainError(f"no supply sample at input {value:g} A")
        readings.append(float(current[inside].mean()))
    return readings


# Decks

def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


class Schedule:
    """The input of one transient, with the times the bench reads."""

    def __init__(self, first, settle=FIRST_SETTLE):
        self.points = [(0.0, 0.0), (POWER_UP, first), (POWER_UP + settle, first)]
        self.time = POWER_UP + settle

    def move(self, value, hold):
        self.points += [(self.time + EDGE, value), (self.time + hold, value)]
        start = self.time
        self.time += hold
        return start

    def ramp(self, value, duration):
        self.points.append((self.time + duration, value))
        start = self.time
        self.time += duration
        return start


def trim_nets(trims=None):
    trims = trims or MIDDLE_TRIMS
    nets = []
    for stage in sorted(TRIM_BITS):
        for bit in reversed(range(TRIM_BITS[stage])):
            nets.append((f"t{stage}_{bit}", (trims[stage] >> bit) & 1))
    return nets


def deck(schedule, corner, netlist, trims=None, cell=CELL, stages=STAGES):
    process, vdd, temp = sizing.CORNERS[corner]
    stop = schedule.time
    ramp = [(0.0, 0.0), (POWER_UP, 1.0), (stop, 1.0)]

    def scaled(value):
        return pwl([(time, level * value) for time, level in ramp])

    return spice.render(
        "chain.sp.j2", cell=cell, corner=corner, header=spice.header(process, temp),
        netlist=Path(netlist).resolve(), temp=temp, supply=scaled(vdd), reference=scaled(IREF),
        input=pwl(schedule.points), source_cap=SOURCE_CAP,
        trims=[(net, scaled(vdd * level)) for net, level in trim_nets(trims)],
        bits=[f"b{bit}" for bit in reversed(range(stages))],
        step=TIME_STEP, stop=f"{stop:.9g}", max_step=MAX_STEP, waveform=WAVEFORM)


def chain_job(deck_text, folder):
    """One transient of the chain, as spice.run and run_jobs take it."""
    return {"deck": deck_text, "rundir": Path(folder), "figures": ["done"], "name": "chain"}


def window_schedule(chosen, ramp=RAMP):
    schedule = Schedule(chosen[0][1])
    marks = []
    for name, start, stop in chosen:
        settled = schedule.move(start, WINDOW_SETTLE) + WINDOW_SETTLE
        up = schedule.ramp(stop, ramp)
        schedule.move(stop, RAMP_HOLD)
        down = schedule.ramp(start, ramp)
        schedule.move(start, RAMP_HOLD)
        marks.append((name, settled, (up, down), (down, schedule.time)))
    return schedule, marks


def walk_schedule(piece, levels):
    schedule = Schedule(levels[piece[0]].value)
    times = []
    for start, end in zip(piece, piece[1:]):
        times.append((start, end, schedule.move(levels[end].value, HOLD)))
    return schedule, times


def supply_schedule():
    values = supply_levels()
    schedule = Schedule(values[0])
    starts = [schedule.move(value, SUPPLY_HOLD) for value in values]
    return schedule, starts, values


# Runs

@dataclass
class CornerResult:
    corner: str
    windows: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    retried: list = field(default_factory=list)

    @property
    def worst(self):
        settled = [step for step in self.steps if step.settled]
        return max(settled, key=lambda step: step.settle_ns) if settled else None


def ramp_jobs(corner, netlist, rundir, chosen_windows, trims=None, runs=WINDOW_RUNS, ramp=RAMP):
    """The slow ramps of one corner, cut into runs, each as (job, marks, input points)."""
    pieces = [chosen_windows[index::runs] for index in range(runs) if chosen_windows[index::runs]]
    jobs = []
    for index, piece in enumerate(pieces):
        schedule, marks = window_schedule(piece, ramp)
        jobs.append((chain_job(deck(schedule, corner, netlist, trims), Path(rundir) / f"{corner}_ramp{index}"),
                     marks, schedule.points))
    return jobs


def finished(job, outcome, result):
    """The waveform of a finished run, or None for a failed one, which the result names."""
    if isinstance(outcome, spice.SpiceError):
        result.failures.append(str(outcome))
        return None
    if "_retry_" in Path(job["rundir"]).name:
        result.retried.append(Path(job["rundir"]).name)
    return read_waveform(Path(job["rundir"]) / WAVEFORM)


def read_ramps(corner, jobs, outcomes, result):
    _, vdd, _ = sizing.CORNERS[corner]
    for (job, marks, points), outcome in zip(jobs, outcomes):
        waveform = finished(job, outcome, result)
        if waveform is None:
            continue
        time, bits, _ = waveform
        code = codes(bits, vdd)
        current = np.interp(time, *zip(*points))
        for name, settled, up, down in marks:
            try:
                result.windows[name] = Window(name, code_at(time, code, settled),
                                              ramp_transitions(time, code, current, up, down))
            except ChainError as error:
                result.misses.append(f"window {name}: {error}")


def step_jobs(corner, netlist, levels, rundir, steps=None, trims=None, runs=STEP_RUNS):
    """The walk through the steps of one corner, cut into runs, each as (job, step times)."""
    chosen = [step for step in (steps or step_list()) if step[0] in levels and step[1] in levels]
    if not chosen:
        return []
    jobs = []
    for index, piece in enumerate(segments(walk(chosen, chosen[0][0]), runs)):
        schedule, times = walk_schedule(piece, levels)
        jobs.append((chain_job(deck(schedule, corner, netlist, trims), Path(rundir) / f"{corner}_step{index}"),
                     times))
    return jobs


def read_steps(corner, jobs, outcomes, result):
    _, vdd, _ = sizing.CORNERS[corner]
    for (job, times), outcome in zip(jobs, outcomes):
        waveform = finished(job, outcome, result)
        if waveform is None:
            continue
        time, bits, _ = waveform
        for start, end, at in times:
            final, settle, crossings = measure_step(time, bits, vdd, at, HOLD)
            result.steps.append(Step(start, end, result.levels[end].code, final, settle, crossings))


def supply_job(netlist, rundir, corner="tt"):
    schedule, starts, values = supply_schedule()
    return chain_job(deck(schedule, corner, netlist), Path(rundir) / f"{corner}_supply"), starts, values


def read_supply(job, starts, values):
    time, _, current = read_waveform(Path(job["rundir"]) / WAVEFORM)
    return list(zip(values, supply_figures(time, current, starts, values)))


def retry_folder(rundir, step):
    return Path(f"{rundir}_retry_{step}")


def retried_run(folder):
    """The first run's folder name and the largest step of a retry folder, from its name."""
    name = Path(folder).name
    if "_retry_" not in name:
        raise ChainError(f"{name} is not a retry folder")
    first, step = name.rsplit("_retry_", 1)
    if step not in RETRY_STEPS:
        raise ChainError(f"{name} names no largest step of the retries")
    return first, step


def run_jobs(work, jobs):
    """Outcomes of the runs, each failed one run again at each shorter largest step in turn until
    it passes. A run that passes on a retry is read from that retry's folder."""
    outcomes = spice.run_many(work, workers=jobs, keep_failures=True)
    first = {index: Path(job["rundir"]) for index, job in enumerate(work)}
    for step in RETRY_STEPS:
        again = [index for index, outcome in enumerate(outcomes) if isinstance(outcome, spice.SpiceError)]
        retries = []
        for index in again:
            job = dict(work[index])
            job["deck"] = job["deck"].replace(f" 0 {MAX_STEP} uic", f" 0 {step} uic")
            job["rundir"] = retry_folder(first[index], step)
            retries.append(job)
        for index, job, outcome in zip(again, retries, spice.run_many(retries, workers=jobs, keep_failures=True)):
            if not isinstance(outcome, spice.SpiceError):
                work[index]["rundir"] = job["rundir"]
                outcomes[index] = outcome
    return outcomes


def run(netlist, rundir, corners=tuple(sizing.CORNERS), jobs=2, supply=True, chosen_windows=None, steps=None,
        trims=None, ramp=RAMP, step_runs=STEP_RUNS):
    """Results per corner and the supply ramp at tt. The ramps of every corner run together, and
    then the walks with the supply ramp. A short list of windows and steps may take a shorter ramp
    of the same slope and fewer runs of the walk."""
    chosen_windows = chosen_windows or windows()
    results = {corner: CornerResult(corner) for corner in corners}
    ramps = {corner: ramp_jobs(corner, netlist, rundir, chosen_windows, trims, ramp=ramp) for corner in corners}
    outcomes = run_jobs([job for corner in corners for job, _, _ in ramps[corner]], jobs)
    for corner in corners:
        count = len(ramps[corner])
        read_ramps(corner, ramps[corner], outcomes[:count], results[corner])
        outcomes = outcomes[count:]
        if not results[corner].failures:
            results[corner].levels, misses = place_levels(results[corner].windows)
            results[corner].misses += misses

    walks = {corner: step_jobs(corner, netlist, results[corner].levels, rundir, steps, trims, step_runs)
             for corner in corners if not results[corner].failures}
    work = [job for corner in walks for job, _ in walks[corner]]
    extra = supply_job(netlist, rundir) if supply else None
    if extra:
        work.append(extra[0])
    outcomes = run_jobs(work, jobs)
    for corner in walks:
        count = len(walks[corner])
        read_steps(corner, walks[corner], outcomes[:count], results[corner])
        outcomes = outcomes[count:]
    ramp = None
    if extra:
        if isinstance(outcomes[0], spice.SpiceError):
            raise outcomes[0]
        ramp = read_supply(*extra)
    return results, ramp


# Held levels

def held_schedule(values, hold, settle=FIRST_SETTLE):
    """The first value from power-up for settle, then each other for hold, or for its own hold where
    hold is a tuple, with the end of each."""
    holds = hold if isinstance(hold, tuple) else (hold,) * (len(values) - 1)
    if len(holds) != len(values) - 1:
        raise ChainError(f"{len(values) - 1} held values but {len(holds)} holds")
    schedule = Schedule(values[0], settle)
    ends = [schedule.time] + [schedule.move(value, time) + time for value, time in zip(values[1:], holds)]
    return schedule, ends


def held_codes(corner, netlist, rundir, values, hold, settle=FIRST_SETTLE, name="held"):
    """The code at the end of each held input, after a power-up from all nodes at zero, and the
    whole code trace as (time, code). A run that stalls is run again at shorter largest steps."""
    _, vdd, _ = sizing.CORNERS[corner]
    schedule, ends = held_schedule(values, hold, settle)
    work = [chain_job(deck(schedule, corner, netlist), Path(rundir) / f"{corner}_{name}")]
    outcome = run_jobs(work, 1)[0]
    if isinstance(outcome, spice.SpiceError):
        raise outcome
    time, bits, _ = read_waveform(Path(work[0]["rundir"]) / WAVEFORM)
    code = codes(bits, vdd)
    return [code_at(time, code, end) for end in ends], (time, code)


def changes(time, code, start, end):
    """How often the code changes after start, up to end. The trace must reach end and hold
    samples on both sides of start."""
    time, code = np.asarray(time), np.asarray(code)
    if len(time) < 2 or time[-1] < end or time[0] > start:
        raise ChainError(f"the trace does not cover {start:g} to {end:g} s")
    inside = (time > start) & (time <= end)
    if not inside.any():
        raise ChainError(f"no sample between {start:g} and {end:g} s")
    indices = np.nonzero(inside)[0]
    trace = code[indices[0] - 1:indices[-1] + 1]
    return int(np.count_nonzero(trace[1:] != trace[:-1]))


# Held codes

# The step from 0 onto the 128c level, two inputs near zero from power-up, the step onto 12.87 uA
# just above the 128/129 transition, 1.540 uA on stage 4's 15/16 transition, and the steps down
# from 12.86 to 12.74 uA just below 127/128 and from 19.26 to 19.14 uA just below 191/192, each as
# its levels, the settling of the first and the hold of the others. The code must not change over
# the last HELD_STILL of each.
CARRY_LEVEL = nominal_transition(128) + CARRY_DISTANCE
HELD_CASES = {"0->128c": ((0.0, CARRY_LEVEL), 2e-6, 4e-6), "0 nA": ((0.0,), 8e-6, 0.0),
              "12 nA": ((12e-9,), 8e-6, 0.0), "0->12.87 uA": ((0.0, 12.87e-6), 2e-6, 6e-6),
              "1.540 uA": ((1.540e-6,), 8e-6, 0.0),
              "12.86->12.74 uA": ((0.0, 12.86e-6, 12.74e-6), 2e-6, (1.5e-6, 3e-6)),
              "19.26->19.14 uA": ((0.0, 19.26e-6, 19.14e-6), 2e-6, (1.5e-6, 3e-6))}
HELD_STILL = 2e-6

# Slow ramps across a transition, each as its start, end and duration (5 nA/us). Along the ramp and
# its hold the code must never go longer than RAMP_STEADY without holding still for RAMP_STEADY.
HELD_RAMPS = {"ramp 15/16": (1.48e-6, 1.62e-6, 28e-6)}

# An input held inside the band where stage 4's 15/16 transition turns back, at each corner. A ramp
# at BAND_RATE over BAND_SPAN, centred on the held ramp's first code change, finds the band from its
# first to its last change. A second run ramps from the same start at the same rate to the band's
# middle and holds it BAND_HOLD, and the code must not change over the last HELD_STILL.
BAND_CASE = "band 15/16"
BAND_OF = "ramp 15/16"
BAND_RATE = 1e-3            # A/s, 1 nA/us
BAND_SPAN = 20e-9
BAND_HOLD = 4e-6


def held_folder(rundir, corner, case):
    name = case.replace("->", "_to_").replace("/", "_").replace(" ", "")
    return Path(rundir) / f"{corner}_held_{name}"


def ramp_window(case):
    """Start and end of a held ramp together with its hold, in s."""
    _, _, duration = HELD_RAMPS[case]
    start = POWER_UP + FIRST_SETTLE
    return start, start + duration + RAMP_HOLD


def ramp_schedule(low, high, duration, hold=RAMP_HOLD):
    schedule = Schedule(low, FIRST_SETTLE)
    schedule.ramp(high, duration)
    schedule.move(high, hold)
    return schedule


def held_job(corner, netlist, rundir, case):
    if case in HELD_RAMPS:
        schedule = ramp_schedule(*HELD_RAMPS[case])
    else:
        values, settle, hold = HELD_CASES[case]
        schedule, _ = held_schedule(values, hold, settle)
    return chain_job(deck(schedule, corner, netlist), held_folder(rundir, corner, case))


def held_trace(job, corner):
    _, vdd, _ = sizing.CORNERS[corner]
    time, bits, _ = read_waveform(Path(job["rundir"]) / WAVEFORM)
    return time, codes(bits, vdd)


def still_moving(job, corner):
    """Changes of the code over the last HELD_STILL of a held run, and its last code."""
    time, code = held_trace(job, corner)
    return changes(time, code, time[-1] - HELD_STILL, time[-1]), int(code[-1])


def longest_unsettled(time, code, start, end, steady=RAMP_STEADY):
    """The longest stretch between start and end over which the code never holds still for
    steady. A stretch still open at end counts up to end."""
    changes(time, code, start, end)
    time, code = np.asarray(time), np.asarray(code)
    inside = np.nonzero((time > start) & (time <= end))[0]
    moves = [float(time[index]) for index in inside if code[index] != code[index - 1]]
    edges = [start] + moves + [end]
    longest, since = 0.0, None
    for left, right in zip(edges, edges[1:]):
        if right - left >= steady:
            if since is not None:
                longest, since = max(longest, left - since), None
        elif since is None:
            since = left
    if since is not None:
        longest = max(longest, end - since)
    return longest


def ramp_unsettled(job, corner, case):
    """The longest unsettled stretch along a held ramp and its hold, and the last code."""
    time, code = held_trace(job, corner)
    return longest_unsettled(time, code, *ramp_window(case)), int(code[-1])


# Band of a transition

def input_at(schedule, times):
    """The input of a schedule at the given times."""
    moments, values = zip(*schedule.points)
    return np.interp(times, moments, values)


def change_inputs(time, code, current, start, end):
    """The input at each code change between start and end, in time order."""
    changes(time, code, start, end)
    time, code = np.asarray(time), np.asarray(code)
    inside = np.nonzero((time > start) & (time <= end))[0]
    moves = [index for index in inside if code[index] != code[index - 1]]
    if not moves:
        raise ChainError(f"the code does not change between {start:g} and {end:g} s")
    return [float(current[index]) for index in moves]


def raise_failed(outcome):
    """A failed run's reason as a ChainError."""
    if isinstance(outcome, spice.SpiceError):
        raise ChainError(str(outcome))


def band_ramp(centre):
    low = centre - BAND_SPAN / 2
    return ramp_schedule(low, low + BAND_SPAN, BAND_SPAN / BAND_RATE)


def band_hold(centre, middle):
    low = centre - BAND_SPAN / 2
    if not low <= middle <= low + BAND_SPAN:
        raise ChainError(f"the band's middle {middle:g} A lies off its ramp")
    return ramp_schedule(low, middle, (middle - low) / BAND_RATE, BAND_HOLD)


def inputs_of_run(job, corner, schedule):
    """The input at each code change along a ramp schedule and its hold."""
    time, code = held_trace(job, corner)
    return change_inputs(time, code, input_at(schedule, time), POWER_UP + FIRST_SETTLE, schedule.time)


def band_study(netlist, rundir, corners, ramps, jobs=2):
    """For each corner whose held ramp ran, (changes, last code, band low, band high, middle) of
    the hold in the middle of its band, or the reason it could not be found."""
    found, centres = {}, {}
    for corner in corners:
        # The held ramp may cross the 16/17 transition too at its top, so the first change marks 15/16
        try:
            centres[corner] = inputs_of_run(ramps[corner], corner, ramp_schedule(*HELD_RAMPS[BAND_OF]))[0]
        except ChainError as error:
            found[corner] = f"no band on the held ramp: {error}"
    work = {corner: chain_job(deck(band_ramp(centre), corner, netlist), Path(rundir) / f"{corner}_band_ramp")
            for corner, centre in centres.items()}
    bands = {}
    for (corner, job), outcome in zip(work.items(), run_jobs(list(work.values()), jobs)):
        try:
            raise_failed(outcome)
            values = inputs_of_run(job, corner, band_ramp(centres[corner]))
            bands[corner] = (min(values), max(values))
        except ChainError as error:
            found[corner] = f"no band on the slow ramp: {error}"
    work = {corner: chain_job(deck(band_hold(centres[corner], sum(band) / 2), corner, netlist),
                              Path(rundir) / f"{corner}_band_hold")
            for corner, band in bands.items()}
    for (corner, job), outcome in zip(work.items(), run_jobs(list(work.values()), jobs)):
        try:
            raise_failed(outcome)
            moved, last = still_moving(job, corner)
            found[corner] = (moved, last, *bands[corner], sum(bands[corner]) / 2)
        except ChainError as error:
            found[corner] = f"the hold in the band: {error}"
    return found


def held_study(netlist, rundir, corners, jobs=2):
    """(changes or longest unsettled stretch, last code) of every held case at every corner, and
    the hold inside each corner's band, or the reason a run failed."""
    keys = [(corner, case) for corner in corners for case in (*HELD_CASES, *HELD_RAMPS)]
    work = [held_job(corner, netlist, rundir, case) for corner, case in keys]
    outcomes = run_jobs(work, jobs)
    found, ramps = {}, {}
    for (corner, case), job, outcome in zip(keys, work, outcomes):
        try:
            raise_failed(outcome)
            if case in HELD_RAMPS:
                found[corner, case] = ramp_unsettled(job, corner, case)
            else:
                found[corner, case] = still_moving(job, corner)
            if case == BAND_OF:
                ramps[corner] = job
        except ChainError as error:
            found[corner, case] = str(error)
    ran = [corner for corner in corners if corner in ramps]
    bands = band_study(netlist, rundir, ran, ramps, jobs)
    for corner in corners:
        found[corner, BAND_CASE] = bands.get(corner, f"the held ramp {BAND_OF} did not run")
    return found


def held_lines(found):
    lines = []
    for (corner, case), value in found.items():
        if isinstance(value, str):
            state = f"fails: {value}"
        elif case in HELD_RAMPS:
            state = (f"{value[0] * 1e9:.0f} ns at most without holding {RAMP_STEADY * 1e9:g} ns, "
                     f"code {value[1]}")
        elif case == BAND_CASE:
            moved, last, low, high, middle = value
            state = (f"{moved} changes in the last {HELD_STILL * 1e6:g} us held at {middle * 1e6:.4f} uA, "
                     f"band {low * 1e6:.4f} to {high * 1e6:.4f} uA, code {last}")
        else:
            state = f"{value[0]} changes in the last {HELD_STILL * 1e6:g} us, code {value[1]}"
        lines.append(f"chain.{corner}.held.{case} = {state}")
    return lines


# adc_bias alone

ODD_FEED_BELOW_VDD = 1.2    # local PMOS diode of an odd stage
EVEN_FEED = 1.2             # local NMOS diode of an even stage
IIN_LEVEL = 1.0


def feed_currents(corner, netlist, rundir, stages=STAGES, cell="adc_bias"):
    """Each feed and the offset of adc_bias at a corner, in A, positive into the stage."""
    process, vdd, temp = sizing.CORNERS[corner]
    outputs = [("ofs", IIN_LEVEL)] + [(f"f{index}", vdd - ODD_FEED_BELOW_VDD if index % 2 else EVEN_FEED)
                                     for index in range(1, stages + 1)]
    text = spice.render("bias.sp.j2", corner=corner, header=spice.header(process, temp),
                        netlist=Path(netlist).resolve(), vdd=vdd, iref=IREF, temp=temp, outputs=outputs,
                        cell=cell)
    names = [f"{net}_a" for net, _ in outputs] + ["supply_a", "iref_v"]
    values = spice.run(text, Path(rundir) / f"bias_{corner}", names, name="bias")
    # an odd stage's feed is pulled out of its diode, an even stage's and the offset pushed in
    currents = {"ofs": values["ofs_a"]}
    for index in range(1, stages + 1):
        currents[f"f{index}"] = -values[f"f{index}_a"] if index % 2 else values[f"f{index}_a"]
    return currents, values["supply_a"], values["iref_v"]


# Supply from the stage bench's cells

def residues(current, stages=STAGES, iref=IREF):
    """r(k) of an ideal chain and the full scale of each stage's input, as (residue, full scale)
    pairs, with the half-LSB offset and each residue limited to 1.15 of its full scale. The x1
    stage compares with half its full scale and halves the full scale behind it."""
    values = []
    residue, scale = current + bias.OFFSET, iref
    for index in range(1, stages + 1):
        values.append((residue, scale))
        gain = sizing.stage_gain(index)
        reference = scale * gain / 2
        bit = gain * residue > reference
        residue = min(gain * residue - (reference if bit else 0.0), sizing.LIMIT * reference)
        scale = reference
    return values


def cell_supply(points, fraction):
    """A stage's supply at an input, interpolated between the stage bench's points (a mapping of
    fractions of Iref to supply) on the side of the carry where the input lies."""
    side = [(key, value) for key, value in sorted(points.items()) if (key > 0.5) == (fraction > 0.5)]
    if not side:
        raise ChainError(f"no stage bench point on the side of {fraction:g} Iref")
    keys, values = zip(*side)
    return float(np.interp(fraction, keys, values))


def supply_estimate(stage_points, bias_supply, current, iref=IREF):
    """The chain's supply at an input from each stage's supply at its residue, plus adc_bias's own."""
    total = bias_supply
    for index, (residue, scale) in enumerate(residues(current, len(stage_points), iref), start=1):
        total += cell_supply(stage_points[index], residue / scale)
    return total


def stage_supply_points(plans, rundir, jobs, corner="tt"):
    """Each distinct cell's supply at the stage bench's input points, read from its bench, as
    {stage: {fraction of Iref: supply}}."""
    chosen = stagebench.distinct_plans(plans)
    path = stagebench.write_netlist(plans, Path(rundir) / "cells.spice")
    work, timings = [], []
    for plan in chosen:
        text, timing = stagebench.deck(plan, stagebench.load_for(plan, plans), path, corner)
        work.append({"deck": text, "rundir": Path(rundir) / f"{plan.cell}_{corner}", "figures": ["done"],
                     "name": "stage"})
        timings.append(timing)
    spice.run_many(work, workers=jobs)
    by_cell = {}
    for plan, job, timing in zip(chosen, work, timings):
        time, residue, bit, supply = stagebench.read_waveform(Path(job["rundir"]) / stagebench.WAVEFORM)
        values = stagebench.sampled(timing, time, residue, bit, supply)
        by_cell[plan.cell] = {fraction: values[f"idd_{name}"] for name, fraction in stagebench.POINTS.items()}
    return {plan.index: by_cell[plan.cell] for plan in plans}


# Figures

def figure_lines(results, supply=None):
    lines = []
    for corner, result in results.items():
        for name, level in result.levels.items():
            lines.append(f"chain.{corner}.level.{name} = {level.value * 1e6:.4f} uA, code {level.code}, "
                         f"{level.distance_lsb:.2f} LSB from a transition{' (close)' if level.close else ''}")
        for step in result.steps:
            state = f"{step.settle_ns:.1f} ns" if step.settled else f"fails (code {step.final}, expected {step.expected})"
            lines.append(f"chain.{corner}.step.{step.start}->{step.end} = {state}; bits "
                         + " ".join(f"{value:.0f}" for value in step.bits) + "; crossings "
                         + " ".join(str(count) for count in step.crossings))
        for step in result.steps:
            if (step.start, step.end) in TAIL_STEPS and step.settled:
                lines.append(f"chain.{corner}.tails.{step.start}->{step.end} = "
                             + " ".join(f"{value:.1f}" for value in stage_tails(step).values()))
        for (start, end), value in decision_times(result.steps).items():
            lines.append(f"chain.{corner}.decision.{start}->{end}_ns = {value:.1f}")
        worst = result.worst
        if worst:
            lines.append(f"chain.{corner}.settle_ns = {worst.settle_ns:.1f}")
            lines.append(f"chain.{corner}.worst_step = {worst.start}->{worst.end}")
        lines.append(f"chain.{corner}.failed_steps = {sum(1 for step in result.steps if not step.settled)}")
        lines.append(f"chain.{corner}.chattering = {sum(1 for step in result.steps for count in step.crossings if count > 1)}")
        for miss in result.misses + result.failures:
            lines.append(f"chain.{corner}.miss = {miss}")
        for folder in result.retried:
            lines.append(f"chain.{corner}.retried = {folder}, at a largest step of {retried_run(folder)[1]}")
    for value, current in supply or []:
        lines.append(f"chain.tt.supply.{value * 1e6:.2f}uA_ua = {current * 1e6:.1f}")
    if supply:
        lines.append(f"chain.tt.idd_ua = {max(current for _, current in supply) * 1e6:.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen chainbench")
    parser.add_argument("--netlist", default="build/spice/adc8.spice")
    parser.add_argument("--rundir", default="build/chain")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--study", action="store_true", help="only the tail study's windows and steps, no supply")
    parser.add_argument("--held", action="store_true",
                        help="only the held cases, the ramp across stage 4's 15/16 transition and the hold in its band")
    args = parser.parse_args(argv)
    if args.held:
        found = held_study(args.netlist, args.rundir, tuple(args.corner or sizing.CORNERS), args.jobs)
        print("\n".join(held_lines(found)))
        return 1 if any(isinstance(value, str) for value in found.values()) else 0
    if args.study:
        chosen = [window for window in windows() if window[0] in STUDY_WINDOWS]
        results, supply = run(args.netlist, args.rundir, tuple(args.corner or sizing.CORNERS), args.jobs,
                              supply=False, chosen_windows=chosen, steps=list(STUDY_STEPS))
    else:
        results, supply = run(args.netlist, args.rundir, tuple(args.corner or sizing.CORNERS), args.jobs)
    print("\n".join(figure_lines(results, supply)))
    return 1 if any(result.failures for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
