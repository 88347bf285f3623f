"""Stage 1 over mismatch: a trim found at 3.3 V and 27 C, held at -40 and 125 C."""

import argparse
import json
import math
from pathlib import Path

from . import drift, sizing, spice, stagebench

SAMPLES = 20
TRIM_TEMP = 27
TEMPERATURES = (27, -40, 125)
CARRY_WEIGHT = 128          # LSB per unit of relative carry error on stage 1
INL_WEIGHT = 64             # LSB per unit of c(1)/a(1) - 1
DRIFT_SHARE = 0.15          # LSB at 2 sigma, the plan's drift line
INL_SHARE = 0.5             # LSB at 2 sigma, the plan's INL target
RAMP_SPAN = 0.1             # mismatch moves the threshold by more than the nominal bench's 2 %


def carry_lsb(figures, code, iref=sizing.IREF):
    """Stage-1 carry error with the later stages ideal: 128 ((c/a)(R + o) - 1)."""
    a = 2 * (1 + figures["a_err_pct"] / 100)
    c = 2 * (1 + figures["c_err_pct"] / 100)
    offset = figures["offset_na"] * 1e-9 / iref
    return CARRY_WEIGHT * ((c / a) * (figures["trim"][code] + offset) - 1)


def inl_lsb(figures):
    return INL_WEIGHT * abs(figures["ca_err_pct"] / 100)


def choose_code(figures):
    """The trim code whose carry error is least, the lower code on a tie."""
    errors = [abs(carry_lsb(figures, code)) for code in range(len(figures["trim"]))]
    return min(range(len(errors)), key=lambda code: (errors[code], code))


def summarise(results):
    """Per sample: the 27 C code, and the carry error and INL at each temperature."""
    rows = []
    for seed in sorted({seed for seed, _ in results}):
        row = {"seed": seed}
        trimmed = results.get((seed, TRIM_TEMP))
        if not isinstance(trimmed, dict):
            row["miss"] = f"27 C run not read: {trimmed}"
            rows.append(row)
            continue
        code = choose_code(trimmed)
        row["code"] = code
        for temp in TEMPERATURES:
            figures = results.get((seed, temp))
            if not isinstance(figures, dict):
                row["miss"] = f"{temp} C run not read: {figures}"
                continue
            row[f"carry_{temp}"] = carry_lsb(figures, code)
            row[f"inl_{temp}"] = inl_lsb(figures)
        rows.append(row)
    return rows


def held(predicted, measured):
    """Whether a Monte Carlo figure lies within the tolerance of its prediction; a figure that is
    not a number never holds."""
    if not (math.isfinite(predicted) and math.isfinite(measured)):
        return False
    return abs(measured - predicted) <= sizing.HELD * abs(predicted)


def two_rms(rows, name):
    """Twice the root mean square: 2 sigma for a spread about zero, and with a common shift counted."""
    values = [row[name] for row in rows if name in row]
    if len(values) < 2:
        return math.nan
    return 2 * math.sqrt(sum(value * value for value in values) / len(values))


def run(rundir, samples=SAMPLES, jobs=None):
    rundir = Path(rundir)
    plans = sizing.plan_chain()
    # stage 2 at its middle trim code is the load
    plan, load = plans[0], plans[1]
    netlist = stagebench.write_netlist(plans, rundir / "cells.spice")
    work, keys = [], []
    for seed in range(1, samples + 1):
        for temp in TEMPERATURES:
            text, timing = stagebench.deck(plan, load, netlist, "tt", seed=seed, temp=temp, span=RAMP_SPAN)
            keys.append((seed, temp, timing))
            work.append({"deck": text, "rundir": rundir / f"seed{seed}_{temp}", "figures": ["done"],
                         "name": "stage"})
    outcomes = spice.run_many(work, workers=jobs, keep_failures=True)

    # the step to zero is not needed here, so a sample whose step does not settle still counts
    results = {}
    for (seed, temp, timing), job, outcome in zip(keys, work, outcomes):
        if isinstance(outcome, spice.SpiceError):
            results[(seed, temp)] = stagebench.failure(outcome)
        else:
            results[(seed, temp)] = stagebench.read(plan, "tt", timing, job["rundir"], strict=False, step=False)
    return results


def section(rows, prediction, command):
    lines = [
        "Stage 1 over mismatch",
        "---------------------",
        "",
        f"``{command}`` runs the stage bench on stage 1 at tt and 3.3 V for {len(rows)} fixed-seed mismatch",
        "samples, at 27 C and again at -40 and 125 C with the same seeds. Each sample's trim code is the",
        "one whose stage-1 carry error is least at 27 C, from the R(1) that the bench measures at every",
        "code, and that code is held at the other temperatures. The carry error is",
        "128 ((c/a)(R + o) - 1) with the later stages taken as ideal, as the bench reads only stage 1's",
        "residue. The load is stage 2 at its middle trim code, under the same mismatch. The INL is",
        "64 |c(1)/a(1) - 1|.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - seed",
        "     - code",
    ] + [f"     - carry at {temp} C (LSB)" for temp in TEMPERATURES] + [
        "     - INL at 27 C (LSB)",
        "     - miss",
    ]
    for row in rows:
        lines.append(f"   * - {row['seed']}")
        lines.append(f"     - {row.get('code', '-')}")
        for temp in TEMPERATURES:
            value = row.get(f"carry_{temp}")
            lines.append(f"     - {value:+.2f}" if value is not None else "     - -")
        value = row.get(f"inl_{TRIM_TEMP}")
        lines.append(f"     - {value:.2f}" if value is not None else "     - -")
        lines.append(f"     - {row.get('miss', '')}")
    drift_rows = [dict(row, **{f"drift_{temp}": row[f"carry_{temp}"] - row[f"carry_{TRIM_TEMP}"]
                               for temp in TEMPERATURES[1:] if f"carry_{temp}" in row})
                  for row in rows if f"carry_{TRIM_TEMP}" in row]
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - figure at 2 sigma (LSB)",
        "     - these samples",
        "     - sizing prediction",
        f"     - held within {sizing.HELD:.0%}",
        "     - the plan's share",
    ]
    figures = [(f"carry drift from 27 to {temp} C, as 2 x RMS", two_rms(drift_rows, f"drift_{temp}"),
                prediction[f"drift_{temp}_lsb"], DRIFT_SHARE) for temp in TEMPERATURES[1:]]
    figures.append(("INL from c(1)/a(1) at 27 C, as 2 x RMS", two_rms(rows, f"inl_{TRIM_TEMP}"),
                    prediction["inl_lsb"], INL_SHARE))
    for name, measured, predicted, share in figures:
        lines += [f"   * - {name}", f"     - {measured:.2f}", f"     - {predicted:.2f}",
                  f"     - {'yes' if held(predicted, measured) else 'no'}", f"     - {share:g}"]
    misses = [row for row in rows if "miss" in row]
    lines += ["", f"{len(misses)} of {len(rows)} samples could not be read in full; they stay in the table."
              if misses else "Every sample was read in full.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen drift-cell")
    parser.add_argument("--rundir", default="build/driftcell")
    parser.add_argument("--report", default="doc/drift.rst")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--rows", help="write the report from the rows of an earlier run instead of simulating")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples needs at least 2 samples for a sigma")
    if args.rows:
        rows = json.loads(Path(args.rows).read_text())
    else:
        rows = summarise(run(args.rundir, args.samples, args.jobs))
    tables = sizing.Tables(args.tables)
    plans = sizing.plan_chain(tables=tables)
    prediction = sizing.predict(plans[0], plans, tables)
    if not args.rows:
        Path(args.rundir, "rows.json").write_text(json.dumps(rows, indent=1))
    text = drift.report(drift.study(args.tables), "make drift-cell").rstrip() + "\n\n" + section(
        rows, prediction, "make drift-cell")
    Path(args.report).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
