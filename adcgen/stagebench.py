"""Stage bench: one bit cell with bench sources, measured against the sizing predictions."""

import argparse
import math
from pathlib import Path

import numpy as np

from . import netlist, sizing, spice, stagecell

SOURCE_CAP = "100f"
POINTS = {"zero": 0.0, "low1": 0.1, "low2": 0.4, "high1": 0.6, "high2": 0.9,
          "limit1": 1.0, "limit2": 1.15, "limit3": 1.3}
SWEEP_STEPS = 260           # over 0 to 1.3 Iref, so every point of POINTS lies on the grid
SPAN = 1.3
FINE_SPAN = 0.02
FINE_STEPS = 100
TRIM_INPUT = 0.75
TRIM_HOLD = 100e-9
TRIM_EDGE = 1e-9
LIMIT_RANGE = (1.05, 1.3)
STEP_AT = 20e-9
STEP_EDGE = 1e-9
TRAN_STOP = 400e-9
TRAN_STEP = 0.2e-9
DUMP = {"nmos": (2.44, 1.0), "pmos": (4.21, 0.5)}
WAVEFORM = "step.txt"
SWEEP_FILE = "sweep.txt"
TRIM_FILE = "trim.txt"


class BenchError(Exception):
    pass


def distinct_plans(plans):
    """One plan per cell: the trimmed stages, then the first untrimmed stage of each polarity."""
    chosen = {}
    for plan in plans:
        chosen.setdefault(plan.cell, plan)
    return list(chosen.values())


def load_for(plan, plans):
    """The untrimmed cell of the other polarity stands for the next stage."""
    for other in plans:
        if not other.trimmed and other.polarity != plan.polarity:
            return other
    raise BenchError(f"no untrimmed {'pmos' if plan.polarity == 'nmos' else 'nmos'} stage to load {plan.cell}")


def bench_pedestal(plan):
    return sizing.PEDESTAL * plan.iref / sizing.IREF if plan.index > 1 else 0.0


def write_netlist(plans, path):
    text = []
    written = set()
    for plan in plans:
        for cell in [stagecell.stage(plan)] + ([stagecell.trim_slice(plan)] if plan.trimmed else []):
            if cell.name not in written:
                written.add(cell.name)
                text.append(netlist.subcircuit(cell))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return path


def staircase(plan, vdd):
    """PWL sources of the trim bits that walk every code, one hold each."""
    sources = []
    codes = 2 ** plan.trim_bits
    for bit in range(plan.trim_bits):
        points = []
        for code in range(codes):
            level = vdd if (code >> bit) & 1 else 0
            start = code * TRIM_HOLD + (TRIM_EDGE if code else 0)
            points.append(f"{start:g} {level:g} {(code + 1) * TRIM_HOLD:g} {level:g}")
        sources.append(" ".join(points))
    return sources


def deck(plan, load, netlist_path, corner, transient=True):
    process, vdd, temp = sizing.CORNERS[corner]
    iref = plan.iref
    pedestal = bench_pedestal(plan)
    centre = iref / 2 + pedestal
    middle = 2 ** (plan.trim_bits - 1) if plan.trimmed else 0
    full = iref + pedestal
    low = pedestal + (50e-9 if plan.index == 1 else 0.0)
    step_pwl = f"0 {full:.6g} {STEP_AT:g} {full:.6g} {STEP_AT + STEP_EDGE:g} {low:.6g}"

    def levels(code):
        return [vdd if (code >> bit) & 1 else 0 for bit in range(plan.trim_bits)]

    return spice.render(
        "stage.sp.j2", cell=plan.cell, corner=corner, header=spice.header(process, temp),
        netlist=Path(netlist_path).resolve(), polarity=plan.polarity, vdd=vdd, temp=temp,
        full=f"{full:.6g}", low=f"{low:.6g}", step_pwl=step_pwl,
        step_at=f"{STEP_AT:g}", step_end=f"{STEP_AT + STEP_EDGE:g}",
        source_cap=SOURCE_CAP if plan.index == 1 else "",
        feed=f"{plan.feed * iref:.6g}", load_feed=f"{load.feed * load.iref:.6g}",
        trimmed=plan.trimmed, slice=plan.slice_cell, trim_bits=plan.trim_bits, middle=levels(middle),
        trim_sources=staircase(plan, vdd) if plan.trimmed else [],
        trim_tstep=f"{TRIM_HOLD / 50:g}", trim_stop=f"{2 ** plan.trim_bits * TRIM_HOLD:g}", trim_file=TRIM_FILE,
        trim_input=f"{TRIM_INPUT * iref + pedestal:.6g}",
        load=load.cell, dump=DUMP[load.polarity],
        span=f"{SPAN * iref:.6g}", sweep_step=f"{SPAN * iref / SWEEP_STEPS:.6g}", sweep_file=SWEEP_FILE,
        fine=(f"{centre * (1 - FINE_SPAN):.6g}", f"{centre * (1 + FINE_SPAN):.6g}",
              f"{2 * FINE_SPAN * centre / FINE_STEPS:.6g}"),
        transient=transient, tran_step=f"{TRAN_STEP:g}", tran_stop=f"{TRAN_STOP:g}", waveform=WAVEFORM,
    )


def figure_names(plan, transient=True):
    return ["threshold", "idd_max", "done"]


def read_columns(path, columns):
    """Columns of a wrdata file: the sweep variable, then one value column per vector."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled ({error})") from None
    if data.shape[1] != 2 * columns or len(data) < 3:
        raise BenchError(f"{path} holds {data.shape[1]} columns and {len(data)} rows, expected {2 * columns}")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)]


def sweep_points(plan, path):
    """Residue at each input of POINTS, read off the continued sweep, as res_NAME figures."""
    inputs, residue, _, _ = read_columns(path, 3)
    if len(inputs) != SWEEP_STEPS + 1:
        raise BenchError(f"{path}: the sweep stopped after {len(inputs)} of {SWEEP_STEPS + 1} points")
    pedestal = bench_pedestal(plan)
    values = {}
    for name, fraction in POINTS.items():
        index = int(np.argmin(np.abs(inputs - pedestal - fraction * plan.iref)))
        values[f"res_{name}"] = float(residue[index])
    return values


def trim_points(plan, path):
    time, residue = read_columns(path, 1)
    values = {}
    for code in range(2 ** plan.trim_bits):
        sample = (code + 1) * TRIM_HOLD - TRIM_HOLD / 20
        values[f"trim_{code}"] = float(np.interp(sample, time, residue))
    return values


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"waveform {path} is missing")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise BenchError(f"waveform {path} is garbled ({error})") from None
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 10:
        raise BenchError(f"waveform {path} has no usable columns")
    return data[:, 0], data[:, 1], data[:, 3]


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


def settling(time, residue, bit, plan, vdd):
    """Input settling to half an LSB of the stage, read on copy B (twice the input), and the bit's latency."""
    after = time >= STEP_AT
    if after.sum() < 10:
        raise BenchError("the transient holds no samples after the step")
    time, residue, bit = time[after], residue[after], bit[after]
    tolerance = 2 ** (plan.index - 1) * 50e-9 * plan.iref / sizing.IREF
    settle = last_outside(time, residue, residue[-1], 2 * tolerance) - STEP_AT
    high = bit > vdd / 2
    if high[-1]:
        raise BenchError("the bit still reads 1 at the end of the step to zero")
    crossings = np.nonzero(high[:-1] != high[1:])[0]
    latency = (time[crossings[-1] + 1] - STEP_AT) if len(crossings) else 0.0
    return settle, latency


def evaluate(plan, values, corner, waveform=None):
    """Figures of one stage at one corner, in the units of the sizing report."""
    for name in ("res_high1", "res_high2", "res_low1", "res_low2", "threshold"):
        if name not in values or not math.isfinite(values[name]):
            raise BenchError(f"{plan.cell} at {corner}: figure {name} is missing or garbled")
    iref = plan.iref
    replica = sizing.PEDESTAL * iref / sizing.IREF
    pedestal = bench_pedestal(plan)

    def residue(name):
        return values[f"res_{name}"] - replica

    r = {name: value * iref for name, value in POINTS.items()}
    a = (residue("high2") - residue("high1")) / (r["high2"] - r["high1"])
    c = (residue("low2") - residue("low1")) / (r["low2"] - r["low1"])
    reference = (a * r["high1"] - residue("high1")) / iref
    offset_b = residue("low1") - c * r["low1"]
    threshold = values["threshold"] - pedestal
    comparator = a * threshold - reference * iref
    out_lsb = 2 ** plan.index * 100e-9 * iref / sizing.IREF
    figures = {
        "a_err_pct": 100 * (a / 2 - 1),
        "c_err_pct": 100 * (c / 2 - 1),
        "r_err_pct": 100 * (reference - 1),
        "ca_err_pct": 100 * (c / a - 1),
        "threshold_na": threshold * 1e9,
        "offset_na": comparator * 1e9,
        "copy_b_offset_lsb": offset_b / out_lsb,
        "idd_ua": values["idd_max"] * 1e6,
        "limit": [residue(f"limit{index}") / iref for index in (1, 2, 3)],
    }
    if plan.trimmed:
        codes = range(2 ** plan.trim_bits)
        trim_input = TRIM_INPUT * iref
        figures["trim"] = [(a * trim_input - (values[f"trim_{code}"] - replica)) / iref for code in codes]
    if waveform is not None:
        _, vdd, _ = sizing.CORNERS[corner]
        figures["settle_ns"], figures["latency_ns"] = (value * 1e9 for value in settling(*waveform, plan, vdd))
    return figures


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


def run(plans, rundir, corners=("tt", "ss_hot"), cells=None, transient=True, jobs=2):
    rundir = Path(rundir)
    chosen = [plan for plan in distinct_plans(plans) if cells is None or plan.cell in cells]
    path = write_netlist(plans, rundir / "cells.spice")
    jobs_list, keys = [], []
    for plan in chosen:
        load = load_for(plan, plans)
        for corner in corners:
            keys.append((plan, corner))
            jobs_list.append({"deck": deck(plan, load, path, corner, transient),
                              "rundir": rundir / f"{plan.cell}_{corner}",
                              "figures": figure_names(plan, transient), "name": "stage"})
    results = spice.run_many(jobs_list, workers=jobs)
    figures = {}
    for (plan, corner), job, values in zip(keys, jobs_list, results):
        values = dict(values, **sweep_points(plan, job["rundir"] / SWEEP_FILE))
        if plan.trimmed:
            values.update(trim_points(plan, job["rundir"] / TRIM_FILE))
        waveform = read_waveform(job["rundir"] / WAVEFORM) if transient else None
        figures[(plan.cell, corner)] = evaluate(plan, values, corner, waveform)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen stagebench")
    parser.add_argument("--rundir", default="build/stagebench")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    plans = sizing.plan_chain()
    figures = run(plans, args.rundir, corners=tuple(args.corner or ("tt", "ss_hot")), jobs=args.jobs)
    for (cell, corner), values in figures.items():
        for name, value in values.items():
            if isinstance(value, list):
                continue
            print(f"{cell}.{corner}.{name} = {value:.6g}")


if __name__ == "__main__":
    main()
