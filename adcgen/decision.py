"""Decision bench: how long a stage's comparator takes to decide a small net current."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sizing, spice, stagebench

# net currents at stage 1's comparison node, in A
NET_CURRENTS = (100e-9, 50e-9)
POWER_UP = stagebench.POWER_UP
SETTLE = 2e-6
HOLD = 1e-6
EDGE = stagebench.EDGE
RAMP = 4e-6
RAMP_SPAN = 0.01
WAVEFORM = stagebench.WAVEFORM
LARGE = 0.5                 # a net current of at least this share of Iref is a far end of the walk


class DecisionError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    """One change of the input: the net current it leaves at the comparison node and the one before."""
    net: float
    before: float
    iref: float = sizing.IREF

    @property
    def name(self):
        sense = "rising" if self.net > 0 else "falling"
        prior = "large" if abs(self.before) >= LARGE * self.iref else "small"
        return f"{abs(self.net) * 1e9:.0f} nA {sense}, after {prior}"

    @property
    def decides(self):
        """Whether the step ends on a small level on the other side of the threshold."""
        return abs(self.net) < LARGE * self.iref and (self.net > 0) != (self.before > 0)


def overdrive(plan):
    """How much larger than stage 1's the net currents at this stage's carries are."""
    return plan.carry_scale


def levels(plan):
    """The walk of net currents at the comparison node, full scale and zero input as the large ones.

    Every small level is reached once from its own opposite and once from the far end.
    """
    large = plan.iref
    walk = [-large]
    for net in NET_CURRENTS:
        net *= overdrive(plan)
        walk += [net, -net, net, large, -net, -large]
    return walk


def steps(walk, iref=sizing.IREF):
    """The steps of a walk that change the bit, as decisions to time."""
    chosen = [Step(after, before, iref) for before, after in zip(walk, walk[1:])]
    return [step for step in chosen if step.decides]


def input_for(net, threshold, iref, gain=2.0):
    """The input current that leaves the given net current at the comparison node."""
    if net >= LARGE * iref:
        return iref
    if net <= -LARGE * iref:
        return 0.0
    return threshold + net / gain


def threshold_schedule(plan, vdd, guess):
    timing = stagebench.Schedule(plan, vdd)
    timing.set_bits(2 ** (plan.trim_bits - 1) if plan.trimmed else 0)
    low, high = guess * (1 - RAMP_SPAN), guess * (1 + RAMP_SPAN)
    timing.input = [(0.0, 0.0), (POWER_UP, low)]
    timing.time = POWER_UP
    timing.hold_input(low, SETTLE)
    start = timing.time
    timing.input += [(start + RAMP, high), (start + RAMP + HOLD, high), (start + 2 * RAMP + HOLD, low)]
    timing.ramps = [(start, start + RAMP, low, high), (start + RAMP + HOLD, start + 2 * RAMP + HOLD, high, low)]
    timing.time = start + 2 * RAMP + HOLD
    timing.end_bits()
    return timing


def step_schedule(plan, vdd, threshold):
    pedestal = stagebench.bench_pedestal(plan)
    timing = stagebench.Schedule(plan, vdd)
    timing.set_bits(2 ** (plan.trim_bits - 1) if plan.trimmed else 0)
    walk = levels(plan)
    first = input_for(walk[0], threshold, plan.iref, plan.gain) + pedestal
    timing.input = [(0.0, 0.0), (POWER_UP, first)]
    timing.time = POWER_UP
    timing.hold_input(first, SETTLE)
    timing.changes = []
    for before, net in zip(walk, walk[1:]):
        timing.changes.append((timing.time, before, net))
        timing.hold_input(input_for(net, threshold, plan.iref, plan.gain) + pedestal, HOLD)
    timing.end_bits()
    return timing


def threshold_of(time, bit, timing, vdd):
    """The mean input of the first crossing on each ramp, which takes out the comparator's lag."""
    firsts = []
    for start, stop, low, high in timing.ramps:
        window = (time >= start) & (time <= stop)
        high_bit = bit[window] > vdd / 2
        edges = np.nonzero(high_bit[:-1] != high_bit[1:])[0]
        if len(edges) == 0:
            raise DecisionError("the bit did not cross VDD/2 on a threshold ramp")
        firsts.append(low + (high - low) * (time[window][edges[0] + 1] - start) / (stop - start))
    return sum(firsts) / 2


def decisions(time, bit, timing, vdd):
    """Decision time and crossings of VDD/2 for every step that changes the bit.

    The decision time runs from the input's step to the bit's last crossing within the hold. A bit
    that ends the hold on the wrong side has no decision time, and the tables print it as undecided.
    """
    figures = {}
    for start, before, net in timing.changes:
        step = Step(net, before, timing.plan.iref)
        if not step.decides:
            continue
        window = (time >= start) & (time <= start + HOLD)
        if window.sum() < 10:
            raise DecisionError(f"{step.name}: the hold has fewer than ten samples")
        high = bit[window] > vdd / 2
        edges = np.nonzero(high[:-1] != high[1:])[0]
        if bool(high[-1]) != (net > 0) or len(edges) == 0:
            figures[step.name] = (None, len(edges))
            continue
        figures[step.name] = (float(time[window][edges[-1] + 1] - start), len(edges))
    if not figures:
        raise DecisionError("the schedule holds no step that changes the bit")
    return figures


def residues(time, residue, timing, replica):
    """The residue at the end of each hold whose bit is 1, less the net current it should pass, in A.

    The stage passes the net current of the comparison node when its bit is 1, so what is left is
    the error of the steering pair, such as a standing current that it does not take back.
    """
    figures = {}
    for start, before, net in timing.changes:
        step = Step(net, before, timing.plan.iref)
        if step.decides and net > 0:
            end = start + HOLD - EDGE
            figures[step.name] = float(np.interp(end, time, residue)) - replica - net
    return figures


def read(path, columns=3):
    """Time, residue and bit from the bench's wrdata file."""
    try:
        data = spice.read_columns(path, 2 * columns)
    except spice.SpiceError as error:
        raise DecisionError(str(error)) from None
    return data[:, 0], data[:, 1], data[:, 3]


def run(plans, rundir, corners=("tt", "ss_hot"), cells=None, jobs=2, strict=True):
    """Threshold, decision times and residue errors of the chosen cells, per (cell, corner).

    With strict off, a cell whose runs fail or cannot be read gets the reason instead.
    """
    rundir = Path(rundir)
    chosen = [plan for plan in stagebench.distinct_plans(plans) if cells is None or plan.cell in cells]
    if not chosen:
        raise DecisionError(f"no stage cell named {', '.join(cells or ())}")
    path = stagebench.write_netlist(plans, rundir / "cells.spice")
    keys = [(plan, stagebench.load_for(plan, plans), corner) for plan in chosen for corner in corners]
    figures = {}

    # thresholds first, then the steps about them
    work = []
    for plan, load, corner in keys:
        _, vdd, _ = sizing.CORNERS[corner]
        # The ramps centre on the mean of the rising and falling thresholds, which the hysteresis
        # moves up by a quarter of its current. Centred on Iref / 2, stage_p's rising threshold
        # fell outside them.
        timing = threshold_schedule(plan, vdd, plan.iref / 2 + stagebench.bench_pedestal(plan)
                                    + plan.hysteresis_current / 4)
        work.append({"deck": stagebench.render(plan, load, path, corner, timing), "name": "threshold",
                     "rundir": rundir / f"{plan.cell}_{corner}_threshold", "timing": timing})
    thresholds = {}
    for (plan, load, corner), job, outcome in zip(keys, work, run_jobs(work, jobs, strict)):
        try:
            if isinstance(outcome, Exception):
                raise DecisionError(stagebench.failure(outcome))
            time, _, bit = read(Path(job["rundir"]) / WAVEFORM)
            thresholds[(plan.cell, corner)] = (threshold_of(time, bit, job["timing"], job["timing"].vdd)
                                               - stagebench.bench_pedestal(plan))
        except DecisionError as error:
            if strict:
                raise DecisionError(f"{plan.cell} at {corner}: {error}") from None
            figures[(plan.cell, corner)] = str(error)

    work, measured = [], []
    for plan, load, corner in keys:
        if (plan.cell, corner) in figures:
            continue
        _, vdd, _ = sizing.CORNERS[corner]
        timing = step_schedule(plan, vdd, thresholds[(plan.cell, corner)])
        measured.append((plan, corner))
        work.append({"deck": stagebench.render(plan, load, path, corner, timing), "name": "steps",
                     "rundir": rundir / f"{plan.cell}_{corner}_steps", "timing": timing})
    for (plan, corner), job, outcome in zip(measured, work, run_jobs(work, jobs, strict)):
        try:
            if isinstance(outcome, Exception):
                raise DecisionError(stagebench.failure(outcome))
            time, residue, bit = read(Path(job["rundir"]) / WAVEFORM)
            timing = job["timing"]
            replica = plan.replica_fingers * plan.iref / sizing.FINGERS
            figures[(plan.cell, corner)] = {"threshold_na": 1e9 * thresholds[(plan.cell, corner)],
                                            "decisions": decisions(time, bit, timing, timing.vdd),
                                            "residues": residues(time, residue, timing, replica)}
        except DecisionError as error:
            if strict:
                raise DecisionError(f"{plan.cell} at {corner}: {error}") from None
            figures[(plan.cell, corner)] = str(error)
    return figures


def run_jobs(work, jobs, strict):
    runs = [{key: job[key] for key in ("deck", "rundir", "name")} for job in work]
    return spice.run_many(runs, workers=jobs, keep_failures=not strict)


def study(rundir, jobs=2, kinds=sizing.COMPARATORS, corners=("tt", "ss_hot")):
    """Every comparator candidate on stage 1, with the trim slice, the follower input and the next
    stage attached: the decision bench and the stage bench at each corner, per kind."""
    rundir = Path(rundir)
    results = {}
    for kind in kinds:
        plans = sizing.plan_chain(comparator=kind)
        results[kind] = {
            "decision": run(plans, rundir / kind / "decision", corners, ["stage1"], jobs, strict=False),
            "stage": stagebench.run(plans, rundir / kind / "stage", corners, ["stage1"], jobs, strict=False),
        }
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen decision")
    parser.add_argument("--rundir", default="build/decision")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    plans = sizing.plan_chain()
    try:
        figures = run(plans, args.rundir, tuple(args.corner or ("tt", "ss_hot")), args.cell, args.jobs)
    except (DecisionError, spice.SpiceError) as error:
        print(f"adcgen decision: {error}", file=sys.stderr)
        return 2
    for (cell, corner), values in figures.items():
        print(f"{cell} {corner} threshold {values['threshold_na']:.1f} nA")
        for name, (seconds, crossings) in values["decisions"].items():
            shown = "undecided" if seconds is None else f"{seconds * 1e9:.1f} ns"
            print(f"  {name:28s} {shown:>12s}  {crossings} crossings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
