"""Stage bench: one bit cell with bench sources, measured against the sizing predictions."""

import argparse
import math
from pathlib import Path

import numpy as np

from . import netlist, sizing, spice, stagecell

SOURCE_CAP = "100f"
POINTS = {"zero": 0.0, "low1": sizing.SLOPE_POINTS["c"][0], "low2": sizing.SLOPE_POINTS["c"][1],
          "high1": sizing.SLOPE_POINTS["a"][0], "high2": sizing.SLOPE_POINTS["a"][1],
          "limit1": 1.0, "limit2": 1.15, "limit3": 1.3}
POWER_UP = 1e-6
SETTLE = 2e-6
HOLD = 2e-6
RAMP = 10e-6
# Threshold ramps span 2 % either side of Iref / 2 in 10 us. Ramps five times as fast read the
# comparator's lag as offset: stage 1 read 41 nA at tt with them and 23 nA with these.
RAMP_SPAN = 0.02
TRIM_INPUT = 0.75
TRIM_HOLD = 0.5e-6
EDGE = 1e-9
BIT_EDGE = 10e-9            # trim bits switch slower than the input; 1 ns edges stalled the solver
STEP_HOLD = 1e-6
STEP_WINDOW = 400e-9
# Largest step of 1 ns: at 2 ns stage 2 with the shifted comparator stalled on its input node
# during the trim codes, however many Newton iterations it was given
TIME_STEP = 1e-9
LIMIT_RANGE = (1.05, 1.3)
LIMIT_POINTS = ("limit1", "limit2", "limit3")
DUMP = {"nmos": (2.44, 1.0), "pmos": (4.21, 0.5)}
WAVEFORM = "bench.txt"


class BenchError(Exception):
    pass


def distinct_plans(plans):
    """One plan per cell: the trimmed stages, then the first untrimmed stage of each polarity."""
    chosen = {}
    for plan in plans:
        chosen.setdefault(plan.cell, plan)
    return list(chosen.values())


def chosen_plans(plans, cells=None):
    """The distinct plans of the named cells, or of every cell."""
    chosen = [plan for plan in distinct_plans(plans) if cells is None or plan.cell in cells]
    if not chosen:
        raise BenchError(f"no stage cell named {', '.join(cells or ())}")
    return chosen


def load_for(plan, plans):
    """The next stage of the chain, or for the last one the untrimmed cell of the other polarity."""
    if plan.index < len(plans):
        return plans[plan.index]
    for other in plans:
        if not other.trimmed and other.polarity != plan.polarity:
            return other
    raise BenchError(f"no untrimmed {'pmos' if plan.polarity == 'nmos' else 'nmos'} stage to load {plan.cell}")


def bench_pedestal(plan):
    return plan.fed_pedestal


def write_netlist(plans, path, given=None):
    """Every cell of the plans from the schematic, except those that given maps to their text."""
    given = given or {}
    cells = stagecell.distinct_cells(plans)
    text = [given[cell.name] if cell.name in given else netlist.subcircuit(cell) for cell in cells]
    written = {cell.name for cell in cells}

    # a second definition of a schematic cell would leave ngspice to pick one
    schematic = {name.lower() for name in written - set(given)}
    for name, lines in given.items():
        for other in netlist.defined(lines.splitlines()):
            if other.lower() in schematic:
                raise BenchError(f"the netlist given for {name} also defines {other}, a schematic cell of the bench")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return path


# Netlists given in place of the schematic

def joined_lines(text):
    try:
        return netlist.joined_lines(text)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None


def given_subcircuit(path, cell):
    """The text of a cell's file, joined line by line, once its subcircuit's name and ports match
    the schematic cell's."""
    try:
        lines = netlist.checked_lines(path, cell)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    return "\n".join([f"* {cell.name} from {path}"] + lines) + "\n"


def given_netlists(plan, netlists):
    """The checked text of the stage's cells from a folder of CELL.spice files, or from a mapping
    of cell names to files."""
    if isinstance(netlists, (str, Path)):
        folder = Path(netlists)
        paths = {cell.name: folder / f"{cell.name}.spice" for cell in stagecell.stage_cells(plan)}
    else:
        paths = {cell.name: netlists.get(cell.name) for cell in stagecell.stage_cells(plan)}
    for name, path in paths.items():
        if path is None:
            raise BenchError(f"no netlist given for {name}")
    return {cell.name: given_subcircuit(paths[cell.name], cell) for cell in stagecell.stage_cells(plan)}


class Schedule:
    """Piecewise-linear stimuli of one bench transient, with the times to sample them."""

    def __init__(self, plan, vdd):
        self.plan = plan
        self.vdd = vdd
        self.time = 0.0
        self.input = [(0.0, 0.0)]
        self.bits = [[(0.0, 0.0)] for _ in range(plan.trim_bits)]
        self.samples = {}
        self.ramps = []
        self.step_at = None

    def hold_input(self, value, duration, name=None):
        self.input += [(self.time + EDGE, value), (self.time + duration, value)]
        self.time += duration
        if name:
            self.samples[name] = self.time - EDGE

    def set_bits(self, code):
        # hold each level up to the change, or the PWL source would ramp across the whole hold
        for bit, points in enumerate(self.bits):
            level = self.vdd if (code >> bit) & 1 else 0.0
            if self.time > points[-1][0]:
                points.append((self.time, points[-1][1]))
            points.append((self.time + BIT_EDGE, level))

    def end_bits(self):
        for points in self.bits:
            points.append((self.time, points[-1][1]))

    @staticmethod
    def pwl(points):
        return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def powered_up(plan, vdd):
    """A schedule at the middle trim code, powered up and settled at the pedestal."""
    pedestal = bench_pedestal(plan)
    plan_schedule = Schedule(plan, vdd)
    plan_schedule.set_bits(2 ** (plan.trim_bits - 1) if plan.trimmed else 0)
    plan_schedule.input = [(0.0, 0.0), (POWER_UP, pedestal)]
    plan_schedule.time = POWER_UP
    plan_schedule.hold_input(pedestal, SETTLE)
    return plan_schedule


def schedule(plan, vdd, span=RAMP_SPAN):
    iref = plan.iref
    pedestal = bench_pedestal(plan)
    middle = 2 ** (plan.trim_bits - 1) if plan.trimmed else 0

    # power up, then every point
    plan_schedule = powered_up(plan, vdd)
    for name, fraction in POINTS.items():
        plan_schedule.hold_input(fraction * iref + pedestal, HOLD, name)

    # threshold, up and down through Iref / 2 so the comparator's lag cancels
    centre = iref / 2 + pedestal
    low, high = centre * (1 - span), centre * (1 + span)
    plan_schedule.hold_input(low, HOLD)
    start = plan_schedule.time
    plan_schedule.input.append((start + RAMP, high))
    plan_schedule.input.append((start + RAMP + HOLD, high))
    plan_schedule.input.append((start + 2 * RAMP + HOLD, low))
    plan_schedule.ramps = [(start, start + RAMP, low, high),
                           (start + RAMP + HOLD, start + 2 * RAMP + HOLD, high, low)]
    plan_schedule.time = start + 2 * RAMP + HOLD

    # every trim code above the carry
    if plan.trimmed:
        trim_input = TRIM_INPUT * iref + pedestal
        plan_schedule.hold_input(trim_input, HOLD)
        # Gray-code order, one bit changing at a time: four bits switching together between codes
        # 39 and 40 stalled the solver on stage 1
        for index in range(2 ** plan.trim_bits):
            code = index ^ (index >> 1)
            plan_schedule.set_bits(code)
            plan_schedule.hold_input(trim_input, TRIM_HOLD, f"trim_{code}")
        plan_schedule.set_bits(middle)

    # full scale, then the step to zero
    plan_schedule.hold_input(iref + pedestal, STEP_HOLD)
    plan_schedule.step_at = plan_schedule.time
    low_end = pedestal + (50e-9 if plan.index == 1 else 0.0)
    plan_schedule.hold_input(low_end, STEP_WINDOW)
    plan_schedule.end_bits()
    return plan_schedule


def limit_schedule(plan, vdd):
    """The power-up and the points above full scale alone, held as in the bench schedule."""
    plan_schedule = powered_up(plan, vdd)
    for name in LIMIT_POINTS:
        plan_schedule.hold_input(POINTS[name] * plan.iref + bench_pedestal(plan), HOLD, name)
    plan_schedule.end_bits()
    return plan_schedule


def deck(plan, load, netlist_path, corner, seed=None, temp=None, span=RAMP_SPAN):
    """The bench deck at a sign-off corner, or at its process and supply with another temperature,
    with mismatch when a seed is given, and threshold ramps of the given span about Iref / 2."""
    _, vdd, _ = sizing.CORNERS[corner]
    timing = schedule(plan, vdd, span)
    return render(plan, load, netlist_path, corner, timing, seed, temp), timing


def render(plan, load, netlist_path, corner, timing, seed=None, temp=None, probes=()):
    """The bench deck for a schedule, with the extra vectors in probes written after the supply."""
    process, vdd, corner_temp = sizing.CORNERS[corner]
    temp = corner_temp if temp is None else temp
    ramp = [(0.0, 0.0), (POWER_UP, 1.0), (timing.time, 1.0)]

    def scaled(value):
        return Schedule.pwl([(time, level * value) for time, level in ramp])

    return spice.render(
        "stage.sp.j2", cell=plan.cell, corner=corner,
        header=spice.header(process, temp, mismatch=seed is not None, seed=seed),
        netlist=Path(netlist_path).resolve(), polarity=plan.polarity, temp=temp,
        supply=scaled(vdd), input=Schedule.pwl(timing.input),
        feed=scaled(plan.feed * plan.iref), load_feed=scaled(load.feed * load.iref),
        source_cap=SOURCE_CAP if plan.index == 1 else "",
        trimmed=plan.trimmed, slice=plan.slice_cell, trim_bits=plan.trim_bits,
        trim_sources=[Schedule.pwl(points) for points in timing.bits],
        load=load.cell, dump=DUMP[load.polarity], load_slice=load.slice_cell,
        load_trim=[("vdl" if (2 ** (load.trim_bits - 1) >> bit) & 1 else "0") for bit in range(load.trim_bits)],
        step=f"{TIME_STEP:g}", stop=f"{timing.time:.6g}", waveform=WAVEFORM, probes=" ".join(probes),
    )


def figure_names():
    return ["done"]


def sampled(timing, time, residue, bit, supply):
    """Residue, bit and supply at each sample time, and the threshold from both ramps."""
    values = {}
    for name, at in timing.samples.items():
        if name.startswith("trim_"):
            values[name] = float(np.interp(at, time, residue))
            continue
        for key, trace in (("res", residue), ("bit", bit), ("idd", supply)):
            values[f"{key}_{name}"] = float(np.interp(at, time, trace))
    # Near its threshold the comparator may toggle for a while (a limit cycle). The threshold is
    # the mean of the first crossing on each ramp, and the band where it toggles is a figure.
    vdd = timing.vdd
    firsts, bands = [], []
    for start, stop, low, high in timing.ramps:
        window = (time >= start) & (time <= stop)
        high_bit = bit[window] > vdd / 2
        edges = np.nonzero(high_bit[:-1] != high_bit[1:])[0]
        if len(edges) == 0:
            raise BenchError("the bit did not cross VDD/2 on a threshold ramp")
        inputs = low + (high - low) * (time[window][edges + 1] - start) / (stop - start)
        firsts.append(inputs[0])
        bands.append(abs(inputs[-1] - inputs[0]))
    values["threshold"] = sum(firsts) / 2
    values["toggle_band"] = max(bands)
    values["idd_max"] = max(values[f"idd_{name}"] for name in POINTS)
    return values


def read_waveform(path):
    """Time, residue, bit and supply from the bench's wrdata file."""
    try:
        data = spice.read_columns(path, 6)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def last_outside(time, values, final, tolerance):
    """The last time the values lie farther than tolerance from final, or the first time.

    The final value is the last sample, so a waveform that still moves in its last tenth counts
    as unsettled rather than as settled at the end.
    """
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0:
        return time[0]
    index = outside[-1]
    if index + 1 >= 0.9 * len(time):
        raise BenchError("the step has not settled by the end of the run")
    return time[index + 1]


def settling(time, residue, bit, plan, vdd, step_at):
    """Input settling to half an LSB of the stage, read on copy B (twice the input), and the bit's latency."""
    after = time >= step_at
    if after.sum() < 10:
        raise BenchError("the transient holds no samples after the step")
    time, residue, bit = time[after], residue[after], bit[after]
    tolerance = 50e-9 * plan.input_scale
    settle = last_outside(time, residue, residue[-1], 2 * tolerance) - step_at
    high = bit > vdd / 2
    if high[-1]:
        raise BenchError("the bit still reads 1 at the end of the step to zero")
    crossings = np.nonzero(high[:-1] != high[1:])[0]
    latency = (time[crossings[-1] + 1] - step_at) if len(crossings) else 0.0
    return settle, latency


def residue_limits(plan, values):
    """The residue at each point above full scale, less the limiter's replica, in units of the
    stage's reference current."""
    replica = plan.replica_fingers * plan.iref / sizing.FINGERS
    return [(values[f"res_{name}"] - replica) / plan.reference_current for name in LIMIT_POINTS]


def evaluate(plan, values, corner, step=None):
    """Figures of one stage at one corner, in the units of the sizing report."""
    for name in ("res_high1", "res_high2", "res_low1", "res_low2", "threshold", "toggle_band", "idd_max"):
        if name not in values or not math.isfinite(values[name]):
            raise BenchError(f"{plan.cell} at {corner}: figure {name} is missing or garbled")
    iref = plan.iref
    replica = plan.replica_fingers * iref / sizing.FINGERS
    pedestal = bench_pedestal(plan)

    def residue(name):
        return values[f"res_{name}"] - replica

    r = {name: value * iref for name, value in POINTS.items()}
    a = (residue("high2") - residue("high1")) / (r["high2"] - r["high1"])
    c = (residue("low2") - residue("low1")) / (r["low2"] - r["low1"])
    scale = plan.reference_current
    reference = (a * r["high1"] - residue("high1")) / scale
    offset_b = residue("low1") - c * r["low1"]
    threshold = values["threshold"] - pedestal
    comparator = a * threshold - reference * scale
    out_lsb = 200e-9 * plan.carry_scale
    figures = {
        "a_err_pct": 100 * (a / plan.gain - 1),
        "c_err_pct": 100 * (c / plan.gain - 1),
        "r_err_pct": 100 * (reference - 1),
        "ca_err_pct": 100 * (c / a - 1),
        "threshold_na": threshold * 1e9,
        "offset_na": comparator * 1e9,
        "copy_b_offset_lsb": offset_b / out_lsb,
        "idd_ua": values["idd_max"] * 1e6,
        "toggle_na": values["toggle_band"] * 1e9,
        "limit": residue_limits(plan, values),
    }
    if plan.trimmed:
        codes = range(2 ** plan.trim_bits)
        trim_input = TRIM_INPUT * iref
        figures["trim"] = [(a * trim_input - (values[f"trim_{code}"] - replica)) / scale for code in codes]
    if step is not None:
        _, vdd, _ = sizing.CORNERS[corner]
        time, residue, bit, step_at = step
        figures["settle_ns"], figures["latency_ns"] = (value * 1e9 for value in
                                                       settling(time, residue, bit, plan, vdd, step_at))
    return figures


def slice_levels(plan, rundir, corner="tt"):
    """R(k) at every trim code from the slice alone, its comparison node held at the stage's trip
    point, as R at the middle code (one unit) plus the slice's current in units of Iref."""
    process, vdd, temp = sizing.CORNERS[corner]
    finger = plan.reference_finger
    codes = [[vdd if (code >> bit) & 1 else 0 for bit in range(plan.trim_bits)]
             for code in range(2 ** plan.trim_bits)]
    path = write_netlist([plan], Path(rundir) / "slice.spice")
    text = spice.render(
        "slice.sp.j2", cell=plan.slice_cell, corner=corner, header=spice.header(process, temp),
        netlist=path.resolve(), nmos=plan.polarity == "nmos", vdd=vdd, temp=temp,
        feed=f"{plan.feed * plan.iref:.6g}",
        diode=(round(finger[0] * plan.diode_fingers, 3), finger[1], plan.diode_fingers),
        node=plan.notes["trip_v"] * vdd / 3.3, bits=plan.trim_bits, codes=codes)
    names = [f"code_{code}" for code in range(len(codes))]
    values = spice.run(text, Path(rundir) / plan.slice_cell, names, name="slice")
    # the slice adds to R(k) what it sources into the node of an nmos stage, or sinks from a pmos one
    sign = 1 if plan.polarity == "nmos" else -1
    return [1 + sign * values[name] / plan.reference_current for name in names]


def trim_figures(plan, levels):
    """Monotonicity, the middle code against one unit, and the span, from R(k) at every code."""
    steps = np.diff(levels)
    middle = levels[2 ** (plan.trim_bits - 1)]
    return {
        "monotonic": bool(np.all(steps > 0)),
        "middle_steps": (middle - 1) / plan.trim_step,
        "span_pct": 100 * (levels[-1] - levels[0]) * len(levels) / (len(levels) - 1),
        "step_pct": 100 * float(np.mean(steps)),
    }


def run(plans, rundir, corners=sizing.BENCH_CORNERS, cells=None, jobs=2, strict=True, netlists=None):
    """Figures per (cell, corner). With strict off, a cell the bench cannot read gets the reason.

    netlists, a folder such as build/extracted or a mapping of cell names to files, gives the
    bench's own cell and its trim slice in place of the schematic. The load stays the schematic.
    """
    rundir = Path(rundir)
    chosen = chosen_plans(plans, cells)
    if netlists is None:
        path = write_netlist(plans, rundir / "cells.spice")
    work, keys = [], []
    for plan in chosen:
        load = load_for(plan, plans)
        if netlists is not None:
            path = write_netlist(plans, rundir / f"{plan.cell}_cells.spice", given_netlists(plan, netlists))
        for corner in corners:
            text, timing = deck(plan, load, path, corner)
            keys.append((plan, corner, timing))
            work.append({"deck": text, "rundir": rundir / f"{plan.cell}_{corner}",
                         "figures": figure_names(), "name": "stage"})
    outcomes = spice.run_many(work, workers=jobs, keep_failures=not strict)
    figures = {}
    for (plan, corner, timing), job, outcome in zip(keys, work, outcomes):
        if isinstance(outcome, spice.SpiceError):
            figures[(plan.cell, corner)] = failure(outcome)
            continue
        figures[(plan.cell, corner)] = read(plan, corner, timing, job["rundir"], strict)
    return figures


def limits(plans, rundir, corners, cells=None, jobs=2):
    """The residue limits per (cell, corner) from a run of the limit points alone, a fifth of the
    whole bench's length, for corners where the bench's other figures are not needed."""
    rundir = Path(rundir)
    chosen = chosen_plans(plans, cells)
    path = write_netlist(plans, rundir / "cells.spice")
    work, keys = [], []
    for plan in chosen:
        for corner in corners:
            _, vdd, _ = sizing.CORNERS[corner]
            timing = limit_schedule(plan, vdd)
            keys.append((plan, corner, timing))
            work.append({"deck": render(plan, load_for(plan, plans), path, corner, timing),
                         "rundir": rundir / f"{plan.cell}_{corner}_limit", "figures": figure_names(),
                         "name": "stage"})
    spice.run_many(work, workers=jobs)
    figures = {}
    for (plan, corner, timing), job in zip(keys, work):
        time, residue, _, _ = read_waveform(Path(job["rundir"]) / WAVEFORM)
        values = {f"res_{name}": float(np.interp(at, time, residue)) for name, at in timing.samples.items()}
        figures[(plan.cell, corner)] = residue_limits(plan, values)
    return figures


def failure(error):
    """The reason a report gives for a run that ngspice could not finish."""
    return "simulation failed: " + str(error).split(": ", 1)[-1][:100]


def read(plan, corner, timing, rundir, strict=True, step=True):
    """Figures of one finished bench run, or the reason they cannot be read."""
    try:
        time, residue, bit, supply = read_waveform(Path(rundir) / WAVEFORM)
        values = sampled(timing, time, residue, bit, supply)
        return evaluate(plan, values, corner, (time, residue, bit, timing.step_at) if step else None)
    except BenchError as error:
        if strict:
            raise BenchError(f"{plan.cell} at {corner}: {error}") from None
        return str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen stagebench")
    parser.add_argument("--rundir", default="build/stagebench")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cell", action="append", help="stage cell to run (default: every cell)")
    parser.add_argument("--netlists", help="folder of CELL.spice files, such as build/extracted, that "
                        "replace the schematic of the bench's cell and its trim slice")
    args = parser.parse_args(argv)
    plans = sizing.plan_chain()
    figures = run(plans, args.rundir, corners=tuple(args.corner or sizing.BENCH_CORNERS), cells=args.cell,
                  jobs=args.jobs, netlists=args.netlists)
    for (cell, corner), values in figures.items():
        for name, value in values.items():
            if isinstance(value, list):
                continue
            print(f"{cell}.{corner}.{name} = {value:.6g}")


if __name__ == "__main__":
    main()
