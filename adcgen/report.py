"""Pages of the doc folder that make writes."""

import argparse
import sys
from pathlib import Path

from . import bias, chainbench, decision, frontend, gmid, mismatch, nodecap, sizing, stagebench
from .sizing import BENCH_CORNERS


def list_table(header, rows, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"{indent}* - {row[0]}")
        lines += [f"{indent}  - {cell}" for cell in row[1:]]
    return lines


# Stage bench

BENCH_ROWS = (
    ("a(k) error (%)", "a_err_pct", "{:+.3f}"),
    ("c(k) error (%)", "c_err_pct", "{:+.3f}"),
    ("R(k) error (%)", "r_err_pct", "{:+.3f}"),
    ("copy B against A (%)", "ca_err_pct", "{:+.3f}"),
    ("threshold (nA)", "threshold_na", "{:.0f}"),
    ("comparator offset (nA)", "offset_na", "{:+.0f}"),
    ("copy B offset (LSB of the stage's output)", "copy_b_offset_lsb", "{:+.3f}"),
    ("band where the bit toggles (nA)", "toggle_na", "{:.0f}"),
    ("settling to half an LSB (ns)", "settle_ns", "{:.1f}"),
    ("bit latency (ns)", "latency_ns", "{:.1f}"),
    ("supply, largest (uA)", "idd_ua", "{:.1f}"),
)


def bench_section(bench, slices, command):
    """The stage bench's figures, one column per cell and corner, with the slice bench's trim figures."""
    keys = list(bench)
    lines = [f"``{command}`` runs the stage bench (adcgen.stagebench) on every bit cell at tt and ss_hot. One",
             "transient from all nodes at zero walks a schedule of input points, two threshold ramps, every",
             "trim code and a step from full scale to zero, with the next stage of the other polarity as",
             "load. A column that the bench could not read gives the reason in its last row. The trim row",
             "comes from the slice alone, with DC operating points of every code and the comparison node",
             "held at the stage's trip point. The settling figure is read on the residue current into the",
             "load, so it also holds the charge of the output node while the load's input settles, which the",
             "prediction of the stage's own input leaves out.", ""]
    header = ["figure"] + [f"{cell} {corner}" for cell, corner in keys]
    rows = []
    for label, name, form in BENCH_ROWS:
        rows.append([label] + [form.format(bench[key][name]) if isinstance(bench[key], dict) else "-"
                               for key in keys])
    rows.append(["residue at 1.3 Iref (Iref)"] + [f"{bench[key]['limit'][-1]:.3f}" if isinstance(bench[key], dict)
                                                   else "-" for key in keys])
    trims = []
    for key in keys:
        trim = slices.get(key)
        trims.append(f"{'yes' if trim['monotonic'] else 'no'}, {trim['middle_steps']:+.2f}, "
                     f"{trim['span_pct']:.1f}" if trim else "-")
    rows.append(["trim slice alone: monotonic, middle code (steps), span (%)"] + trims)
    rows.append(["bench"] + ["read" if isinstance(bench[key], dict) else bench[key] for key in keys])
    return lines + list_table(header, rows) + [""]


def extracted_section(plans, predictions, bench, extracted, capacitances, command):
    """Stage bench figures of the extracted tiles beside the schematic's and the predictions, and
    the input nodes against their budgets."""
    cells = {}
    for plan in plans:
        cells.setdefault(plan.cell, plan)
    lines = ["Extracted tiles", "---------------", "",
             f"``{command}`` also runs the stage bench on the netlists that ``signoff extract`` writes for",
             "the stage tiles and trim slices (build/extracted), with the load stage left as schematic.",
             "Each entry gives the prediction, the schematic figure and the extracted figure, with a dash",
             "where the sizing makes no prediction. A column that the bench could not read gives the reason.",
             ""]
    for corner in BENCH_CORNERS:
        keys = [(cell, corner) for cell in cells if (cell, corner) in bench or (cell, corner) in extracted]
        header = [f"figure at {corner}"] + [cell for cell, _ in keys]
        rows = []
        for label, name, form in BENCH_ROWS:
            row = [label]
            for cell, _ in keys:
                parts = []
                expected = sizing.prediction_of(name, predictions[cells[cell].index], corner)
                parts.append("-" if expected is None else form.format(expected))
                for source in (bench, extracted):
                    values = source.get((cell, corner))
                    parts.append(form.format(values[name]) if isinstance(values, dict) else "-")
                row.append(" / ".join(parts))
            rows.append(row)
        rows.append(["bench, schematic / extracted"] + [
            " / ".join("read" if isinstance(source.get(key), dict) else str(source.get(key, "not run"))
                       for source in (bench, extracted)) for key in keys])
        lines += list_table(header, rows) + [""]

    lines += ["The input nodes are measured with adcgen.nodecap at tt, with the input 1 % either side of",
              "Iref / 2, as the imaginary part of the node's admittance while every other node of the cell is",
              "held at AC ground. Stage 1 counts the 100 fF source capacitance at IIN. The prediction is the",
              "sizing's five unit gates at ss_hot and the pedestal current, the settling condition, so it",
              "lies below a figure taken at the carry.", ""]
    schematic, layout = capacitances
    rows = []
    for cell, node, total, budget, met in nodecap.held(plans, layout):
        plan = cells[cell]
        source = nodecap.SOURCE_FF if plan.index == 1 and node == "IN" else 0.0
        predicted = predictions[plan.index]["input_cap_ff"] if node == ("IN" if plan.input_kind == "passive"
                                                                       else "G") else None
        measured = schematic[cell].get(f"{node.lower()}_ff") if isinstance(schematic.get(cell), dict) else None
        rows.append([f"{cell} {node}", "-" if predicted is None else f"{predicted:.0f}",
                     "-" if measured is None else f"{measured + source:.0f}", f"{total:.0f}", f"{budget:.0f}",
                     "met" if met else "missed"])
    for cell in sorted(set(unmeasured(schematic)) | set(unmeasured(layout))):
        reasons = [f"not measured: {figures[cell]}" if cell in unmeasured(figures) else "-"
                   for figures in (schematic, layout)]
        rows.append([cell, "-"] + reasons + ["-", "not measured"])
    lines += list_table(["node", "predicted (fF)", "schematic (fF)", "extracted (fF)", "budget (fF)", "budget"],
                        rows) + [""]
    return lines


def unmeasured(figures):
    """Cells whose node capacitances could not be measured, with the reason."""
    return {cell: value for cell, value in figures.items() if isinstance(value, str)}


# Decision bench

TOLERANCE = sizing.HELD


def measured_decisions(plan, values):
    """The bench's decision times after a small opposite current, in the order of sizing.DECISIONS."""
    found = []
    for fraction in (1.0, 0.5):
        current = fraction * 100e-9 * decision.overdrive(plan)
        for sense in (1, -1):
            name = decision.Step(sense * current, -sense * current, plan.iref).name
            seconds, _ = values["decisions"].get(name, (None, 0))
            found.append(None if seconds is None else 1e9 * seconds)
    return found


def held(predicted, measured):
    return measured is not None and abs(measured - predicted) <= TOLERANCE * predicted


def decision_section(plans, predictions, results, command):
    """Every cell's decision times at its carry current, predicted beside the bench, and the
    crossings of VDD/2 in every step."""
    cells = {plan.cell: plan for plan in stagebench.distinct_plans(plans)}
    lines = ["Decision bench", "--------------", "",
             f"``{command}`` also runs the decision bench (adcgen.decision) on every cell at tt and ss_hot,",
             "with the trim slice, the input block and the next stage attached. Two slow ramps find the",
             "threshold, and a walk of input steps then puts net currents of the stage's carry current",
             "(100 nA on stage 1, twice as much on each later stage) and half of it at the comparison node,",
             "each reached from its own opposite and from zero or full scale. A decision time runs from",
             "the input's step to the bit's last crossing of VDD/2 in the 1 us hold. Each entry gives the",
             f"prediction of adcgen.comparator and the bench, marked held when they agree within "
             f"{TOLERANCE:.0%} of the prediction.", ""]
    names = ("rising", "falling", "rising at half", "falling at half")
    rows, misses = [], []
    for (cell, corner), values in results.items():
        plan = cells[cell]
        if not isinstance(values, dict):
            rows.append([cell, corner] + ["-"] * 4 + [values])
            continue
        predicted = predictions[plan.index]["decision"].get(corner)
        measured = measured_decisions(plan, values)
        entries = []
        for index, (value, name) in enumerate(zip(measured, names)):
            shown = "undecided" if value is None else f"{value:.0f}"
            if predicted is None:
                entries.append(shown)
                continue
            mark = "held" if held(predicted[index], value) else "missed"
            entries.append(f"{predicted[index]:.0f} / {shown}, {mark}")
            if mark == "missed":
                misses.append(f"{cell} at {corner}, {name}: predicted {predicted[index]:.0f} ns, bench {shown}")
        large = [f"{seconds * 1e9:.0f}" if seconds is not None else "undecided"
                 for name, (seconds, _) in values["decisions"].items() if name.endswith("large")]
        crossings = max(count for _, count in values["decisions"].values())
        rows.append([cell, corner] + entries + [f"{', '.join(large)}; most crossings {crossings}"])
    lines += list_table(["cell", "corner", "rising (ns)", "falling (ns)", "rising at half (ns)",
                         "falling at half (ns)", "after full scale or zero (ns); crossings"], rows) + [""]
    if misses:
        lines += ["These predictions missed the bench by more than the tolerance:", ""]
        lines += [f"* {miss}" for miss in misses] + [""]
    return lines


# Sizing page

def supply_and_tails(plans, predictions, shares):
    """Each stage's share of the chain's supply at 30 uA and its tail after a carry, predicted."""
    lines = ["Supply and tails", "----------------", "",
             f"At {sizing.SUPPLY_INPUT * 1e6:.0f} uA every residue sits at its limit and every bit is 1, so "
             "copy B of every stage is in its dump.", "Each stage's share at tt, from its input there:", ""]
    rows, total = [], 0.0
    inputs = sizing.chain_inputs(plans, sizing.SUPPLY_INPUT)
    for plan, value in zip(plans, inputs):
        share = shares.get(plan.index)
        total += share or 0.0
        rows.append([str(plan.index), plan.cell, f"{value * 1e6:.2f}", f"{plan.pedestal * 1e6:.2f}",
                     "-" if share is None else f"{share * 1e6:.0f}"])
    if "bias" in shares:
        total += shares["bias"]
        rows.append(["", "adc_bias", "", "", f"{shares['bias'] * 1e6:.0f}"])
    rows.append(["", "chain", "", "", f"{total * 1e6:.0f}"])
    lines += list_table(["stage", "cell", "input (uA)", "pedestal (uA)", "share (uA)"], rows) + [""]
    lines += [f"The target is {sizing.SUPPLY_TARGET * 1e3:.2f} mA, and the chain bench measures the same point "
              "(design notes, section The chain).", ""]

    rows = []
    for plan in plans[1:]:
        figures = predictions[plan.index]
        rows.append([str(plan.index), plan.cell, f"{plan.pedestal * 1e6:.2f}", f"{figures['input_cap_ff']:.0f}",
                     f"{figures['settle_ns']:.0f}", f"{sizing.TAIL_LINES_NS.get(plan.index, float('nan')):.0f}"])
    tails = sum(predictions[plan.index]["settle_ns"] for plan in plans[1:])
    rows.append(["", "stages 2 to 8", "", "", f"{tails:.0f}", f"{sum(sizing.TAIL_LINES_NS.values()):.0f}"])
    lines += ["Each later stage's tail at ss_hot after a carry, (C / gm)(1 + ln(I / half an LSB)) at its",
              "pedestal I, where the follower input of stage 2 takes its figure from the input study:", ""]
    lines += list_table(["stage", "cell", "pedestal (uA)", "input node (fF)", "tail (ns)", "line (ns)"], rows) + [""]
    return lines


def predicted_shares(plans, tables):
    """Each stage's predicted supply at 30 uA, and adc_bias's own, in A."""
    shares = dict(zip((plan.index for plan in plans), sizing.chain_supply(plans, tables)))
    shares["bias"] = bias.supply(bias.plan_bias(plans, tables))
    return shares


def sizing_page(plans, predictions, bench, sections, command="make sizing", slices=None, extracted_lines=None,
                decision_lines=None, shares=None):
    distinct = {}
    for plan in plans:
        distinct.setdefault(plan.cell, plan)
    cells = list(distinct.values())
    lines = [
        f".. Generated by adcgen.report; do not edit. Remake it with: {command}",
        "",
        "Sizing of the bit cells",
        "=======================",
        "",
        "adcgen.sizing sizes every stage of the chain from the gm/ID tables at tt and 27 C. The input",
        "units meet the matching targets at the carry, the Iref copies are whole fingers of one device",
        "so that every ratio is a finger count, and the cascode gates hold each unit at V* at the",
        "largest residue. Stages 7 and 8 use the cells of stages 5 and 6.",
        "",
        "Predictions",
        "-----------",
        "",
    ]
    header = ["figure"] + [f"{plan.cell} (stage {plan.index})" for plan in cells]
    rows = [[name] + [render(plan, predictions[plan.index]) for plan in cells] for name, render in sizing.ROWS]
    lines += list_table(header, rows) + [""]
    lines += supply_and_tails(plans, predictions, shares or {})
    lines += ["Stage bench", "-----------", ""]
    if bench:
        lines += bench_section(bench, slices or {}, command)
    lines += decision_lines or []
    lines += extracted_lines or []
    for section in sections:
        lines += [section, ""]
    return "\n".join(lines).rstrip() + "\n"


def write_sizing(args):
    try:
        tables = sizing.Tables(args.tables)
        plans = sizing.plan_chain(args.stages, args.full_scale, tables)
        predictions = {plan.index: sizing.predict(plan, plans, tables) for plan in plans}
    except (sizing.SizingError, gmid.TableError) as error:
        print(f"adcgen report: {error}", file=sys.stderr)
        return 2

    bench = {}
    if args.bench:
        cells = None if args.bench == ["all"] else tuple(args.bench)
        bench = stagebench.run(plans, Path(args.rundir) / "stage", cells=cells, jobs=args.jobs, strict=False)
    decision_lines = []
    if args.bench:
        cells = None if args.bench == ["all"] else tuple(args.bench)
        results = decision.run(plans, Path(args.rundir) / "decision", BENCH_CORNERS, cells, args.jobs, strict=False)
        decision_lines = decision_section(plans, predictions, results, "make sizing")
    slices = {}
    for plan in plans:
        if plan.trimmed and bench:
            for corner in BENCH_CORNERS:
                levels = stagebench.slice_levels(plan, Path(args.rundir) / "slice" / corner, corner)
                slices[(plan.cell, corner)] = stagebench.trim_figures(plan, levels)
    rows = frontend.study(Path(args.rundir) / "frontend", sizing.stage_sizes(plans), jobs=min(args.jobs, 3),
                          folder=args.tables)
    sections = [frontend.report_section(rows, command="make frontend"), mismatch.report_section()]
    extracted_lines = []
    if args.extracted:
        cells = None if not args.bench or args.bench == ["all"] else tuple(args.bench)
        extracted = stagebench.run(plans, Path(args.rundir) / "extracted", cells=cells, jobs=args.jobs,
                                   strict=False, netlists=args.extracted)
        capacitances = (nodecap.run(plans, Path(args.rundir) / "nodecap" / "schematic", cells=cells,
                                    jobs=min(args.jobs, 3), strict=False),
                        nodecap.run(plans, Path(args.rundir) / "nodecap" / "extracted", cells=cells,
                                    netlists=args.extracted, jobs=min(args.jobs, 3), strict=False))
        extracted_lines = extracted_section(plans, predictions, bench, extracted, capacitances, "make sizing")
    text = sizing_page(plans, predictions, bench, sections, slices=slices, extracted_lines=extracted_lines,
                       decision_lines=decision_lines, shares=predicted_shares(plans, tables))
    Path(args.report).write_text(text)
    print(text)
    return 0


# Input study

def print_frontend(args):
    try:
        plans = sizing.plan_chain(tables=args.tables)
    except (sizing.SizingError, gmid.TableError) as error:
        print(f"adcgen report: {error}", file=sys.stderr)
        return 2
    rows = frontend.study(args.rundir, sizing.stage_sizes(plans), jobs=min(args.jobs, 3), folder=args.tables)
    chosen, _ = frontend.choose(rows)
    print("\n".join(frontend.figure_lines(rows)))
    print(f"chosen = {chosen}")
    print()
    print(frontend.report_section(rows))
    return 0


# The chain

CHAIN_BEGIN = ".. begin of the chain tables, generated by adcgen.report chain"
CHAIN_END = ".. end of the chain tables"
ESTIMATE_INPUTS = (0.0, 25.5e-6)


def simple_table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def level_label(name):
    if name.endswith("c"):
        return f"{name[:-1]} (carry)"
    return {"0": "0", "255": "full scale"}.get(name, f"code {name}")


def tail_rows(results, predicted):
    """Each later stage's tail on the tail steps at every corner beside its prediction and line."""
    rows, misses = [], []
    for corner, result in results.items():
        for start, end in chainbench.TAIL_STEPS:
            found = [step for step in result.steps if (step.start, step.end) == (start, end) and step.settled]
            if not found:
                continue
            for index, value in chainbench.stage_tails(found[0]).items():
                line = sizing.TAIL_LINES_NS[index]
                guess = predicted.get("tails", {}).get(index) if corner == "ss_hot" else None
                entry = "-" if guess is None else f"{guess:.0f}"
                if guess is not None:
                    entry += ", held" if held(guess, value) else ", missed"
                    if not held(guess, value):
                        misses.append(f"stage {index} on {start} to {end}: predicted {guess:.0f} ns, chain {value:.0f} ns")
                rows.append([corner, f"{start} to {end}", str(index), f"{value:.0f}", entry, f"{line:.0f}",
                             "met" if value <= line else "missed"])
    return rows, misses


def chain_section(results, supply, estimate, feeds, command, predicted=None):
    """The tables of the chain bench, with the run that made them."""
    predicted = predicted or {}
    corners = list(results)
    lines = [CHAIN_BEGIN, "", f"These tables come from ``{command}`` on build/spice/adc8.spice.", ""]

    # levels
    names = chainbench.level_names()
    rows = []
    for name in names:
        row = [level_label(name)]
        for corner in corners:
            level = results[corner].levels.get(name)
            row.append("-" if level is None else
                       f"{level.value * 1e6:.3f} / {level.code} / {level.distance_lsb:.2f}{' close' if level.close else ''}")
        rows.append(row)
    lines += ["Levels, as input (uA) / expected code / distance to the nearest measured transition (LSB):", ""]
    lines += simple_table(["level"] + corners, rows) + [""]

    # worst step and bits
    rows = []
    for corner in corners:
        result = results[corner]
        worst = result.worst
        bits = [max((step.bits[bit] for step in result.steps if step.settled), default=float("nan"))
                for bit in range(chainbench.STAGES)]
        rows.append([corner, f"{worst.start} to {worst.end}" if worst else "-",
                     f"{worst.settle_ns:.0f}" if worst else "-"] + ["-" if value != value else f"{value:.0f}"
                                                                     for value in bits]
                    + [str(sum(1 for step in result.steps if max(step.crossings) > 1)),
                       str(sum(1 for step in result.steps if not step.settled))])
    header = ["corner", "worst step", "ns"] + [f"B{bit}" for bit in reversed(range(chainbench.STAGES))] + \
             ["chatter", "failed"]
    lines += ["Worst step, the longest settling of each bit over all steps (ns), the steps in which a bit",
              "crossed VDD/2 more than once, and the steps whose code was wrong at the end of the hold:", ""]
    lines += simple_table(header, rows) + [""]

    # carries
    rows = []
    pairs = [(f"{carry - 1}c", f"{carry}c") for carry in chainbench.CARRIES]
    for low, high in pairs:
        for start, end in ((low, high), (high, low)):
            row = [f"{start} to {end}"]
            for corner in corners:
                value = chainbench.decision_times(results[corner].steps).get((start, end))
                row.append("-" if value is None else f"{value:.0f}")
            rows.append(row)
    lines += ["Decision time of the deciding stage's bit on each carry step (ns):", ""]
    lines += simple_table(["step"] + corners, rows) + [""]

    # tails
    rows, misses = tail_rows(results, predicted)
    if rows:
        lines += ["Each later stage's tail, from the previous stage's bit settling to its own (ns), beside",
                  "the sizing's prediction at ss_hot and its line:", ""]
        lines += simple_table(["corner", "step", "stage", "chain", "predicted", "line", "line met"], rows) + [""]
        if misses:
            lines += ["These tail predictions missed the chain by more than "
                      f"{TOLERANCE:.0%}:", ""] + [f"* {miss}" for miss in misses] + [""]

    # every step
    steps = chainbench.step_list()
    rows = []
    for start, end in steps:
        row = [f"{start} to {end}"]
        for corner in corners:
            found = [step for step in results[corner].steps if (step.start, step.end) == (start, end)]
            if not found:
                row.append("-")
            elif not found[0].settled:
                row.append(f"fails ({found[0].final})")
            else:
                row.append(f"{found[0].settle_ns:.0f} ({max(found[0].crossings)})")
        rows.append(row)
    lines += ["Settling of every step (ns), with the most crossings of any one bit in brackets:", ""]
    lines += simple_table(["step"] + corners, rows) + [""]

    # supply
    if supply:
        peak_value, peak = max(supply, key=lambda item: item[1])
        rows = []
        for value, current in supply:
            if abs(value * 1e6 - round(value * 1e6 / 5) * 5) < 1e-6 or any(abs(value - x) < 1e-12 for x in ESTIMATE_INPUTS):
                guess = estimate.get(round(value * 1e9))
                rows.append([f"{value * 1e6:.1f}", f"{current * 1e6:.0f}", "-" if guess is None else f"{guess * 1e6:.0f}"])
        rows.append([f"largest, at {peak_value * 1e6:.2f}", f"{peak * 1e6:.0f}", "-"])
        lines += ["Supply current at tt, adc_bias and every feed included, read at the end of each",
                  f"{chainbench.SUPPLY_HOLD * 1e9:.0f} ns step of a staircase in {chainbench.SUPPLY_STEP * 1e9:.0f} nA "
                  "steps, beside the sum of the stage bench's",
                  "cells at their residues and adc_bias's own current:", ""]
        lines += simple_table(["input (uA)", "chain (uA)", "from the cells (uA)"], rows) + [""]
        guess = predicted.get("supply")
        at_top = [current for value, current in supply if abs(value - sizing.SUPPLY_INPUT) < 1e-12]
        if guess is not None and at_top:
            lines += [f"At {sizing.SUPPLY_INPUT * 1e6:.0f} uA the sizing predicts {guess * 1e6:.0f} uA and the "
                      f"chain draws {at_top[0] * 1e6:.0f} uA, {'within' if held(guess, at_top[0]) else 'outside'} "
                      f"{TOLERANCE:.0%} of the prediction, against the {sizing.SUPPLY_TARGET * 1e3:.2f} mA target.", ""]

    # adc_bias
    if feeds:
        rows = []
        for corner, (currents, current, reference) in feeds.items():
            errors = []
            for index in range(1, chainbench.STAGES + 1):
                nominal = sizing.nominal_feed(index, chainbench.STAGES)
                errors.append(100 * (currents[f"f{index}"] / nominal - 1))
            rows.append([corner, f"{max(errors, key=abs):+.3f}", f"{currents['ofs'] * 1e9:.1f}",
                         f"{current * 1e6:.1f}", f"{reference:.2f}"])
        lines += ["adc_bias alone, its odd feeds held at VDD - 1.2 V, its even feeds at 1.2 V and its offset at 1.0 V:", ""]
        lines += simple_table(["corner", "worst feed error (%)", "offset (nA)", "own supply (uA)", "IREF (V)"], rows)
        lines += [""]

    notes = []
    for corner in corners:
        result = results[corner]
        notes += [f"{corner}: {text}" for text in result.misses + result.failures]
        for folder in result.retried:
            first, step = chainbench.retried_run(folder)
            notes.append(f"{corner}: {first} stalled and ran again at a largest step of {step} in {folder}")
    if notes:
        lines += ["Misses and runs of note:", ""] + [f"* {note}" for note in notes] + [""]
    return lines + [CHAIN_END]


def replace_section(text, lines, begin=None, end=None):
    """The page with the lines between a pair of markers replaced, the chain's by default."""
    begin, end = begin or CHAIN_BEGIN, end or CHAIN_END
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"the page needs exactly one pair of markers '{begin.strip()}'")
    before, rest = text.split(begin)
    _, after = rest.split(end)
    return before + "\n".join(lines) + after


def write_chain(args):
    corners = tuple(args.corner or sizing.CORNERS)

    # the cells' supply first, as its runs are short and the chain's are long
    estimate = {}
    tables = sizing.Tables(args.tables)
    plans = sizing.plan_chain(tables=tables)
    tails = {plan.index: sizing.tail_ns(plan, tables)[0] for plan in plans[1:]}
    predicted = {"tails": tails, "supply": sum(predicted_shares(plans, tables).values())}
    if "tt" in corners:
        points = chainbench.stage_supply_points(plans, Path(args.rundir) / "cells", args.jobs)
        own = bias.supply(bias.plan_bias(plans, tables))
        estimate = {round(value * 1e9): chainbench.supply_estimate(points, own, value) for value in ESTIMATE_INPUTS}
    results, supply = chainbench.run(args.netlist, args.rundir, corners, args.jobs, supply="tt" in corners)
    feeds = {corner: chainbench.feed_currents(corner, Path(args.netlist).parent / "adc_bias.spice",
                                              Path(args.rundir) / "bias") for corner in corners}
    print("\n".join(chainbench.figure_lines(results, supply)))
    for value, current in estimate.items():
        print(f"chain.tt.supply_from_cells.{value / 1e3:.2f}uA_ua = {current * 1e6:.1f}")
    page = Path(args.report)
    page.write_text(replace_section(page.read_text(), chain_section(results, supply, estimate, feeds, args.command,
                                                                     predicted)))
    return 1 if any(result.failures for result in results.values()) else 0


# Comparator study

STUDY_BEGIN = ".. begin of the comparator study, generated by adcgen.report comparator"
STUDY_END = ".. end of the comparator study"
STUDY_NAMES = {"traff": "first cell", "gain": "cascoded first inverter", "small": "smaller comparison node",
               "common_gate": "common-gate input", "class_ab": "class-AB pair",
               "class_ab_copy": "class-AB pair, standing current taken back", "shifted": "shifted pair (chosen)"}


def decision_pair(values, current, after):
    """Rising / falling decision times at a net current after a small or large opposite one."""
    parts = []
    for sense in ("rising", "falling"):
        seconds, _ = values["decisions"].get(f"{current} nA {sense}, after {after}", (None, 0))
        parts.append("undecided" if seconds is None else f"{seconds * 1e9:.0f}")
    return " / ".join(parts)


def comparator_section(results, headroom, command):
    """The candidates' decision times and their static figures, with the run that made them."""
    lines = [STUDY_BEGIN, "", f"These tables come from ``{command}``. Decision times are rising / falling "
             "net current at the", "comparison node, in ns, with the most crossings of VDD/2 by the bit in "
             "any step.", ""]
    for corner in ("ss_hot", "tt"):
        rows = []
        for kind, result in results.items():
            values = result["decision"].get(("stage1", corner))
            if not isinstance(values, dict):
                rows.append([STUDY_NAMES[kind]] + ["-"] * 4 + [values or "not run"])
                continue
            crossings = max(count for _, count in values["decisions"].values())
            rows.append([STUDY_NAMES[kind], decision_pair(values, 100, "small"), decision_pair(values, 50, "small"),
                         decision_pair(values, 100, "large"), decision_pair(values, 50, "large"), str(crossings)])
        lines += [f"Stage 1 at {corner}:", ""]
        lines += simple_table(["candidate", "100 nA", "50 nA", "100 nA after large", "50 nA after large",
                               "crossings"], rows) + [""]

    rows = []
    for kind, result in results.items():
        entries = []
        for name, form in (("offset_na", "{:+.0f}"), ("toggle_na", "{:.0f}"), ("idd_ua", "{:.0f}")):
            entries.append(" / ".join(form.format(result["stage"][("stage1", corner)][name])
                                      if isinstance(result["stage"].get(("stage1", corner)), dict) else "-"
                                      for corner in ("tt", "ss_hot")))
        residue = []
        for corner in ("tt", "ss_hot"):
            values = result["decision"].get(("stage1", corner))
            error = values["residues"].get("100 nA rising, after small") if isinstance(values, dict) else None
            residue.append("-" if error is None else f"{error * 1e9:+.1f}")
        rows.append([STUDY_NAMES[kind], entries[0], " / ".join(residue), entries[1], entries[2]])
    lines += ["Static figures of stage 1, tt / ss_hot: the comparator offset from the stage bench (budget",
              "25 nA), the residue at the end of the +100 nA hold less that net current, the band where the",
              "bit toggles on the threshold ramps, and the stage's largest supply at 1.3 Iref:", ""]
    lines += simple_table(["candidate", "offset (nA)", "residue less net (nA)", "toggle band (nA)", "supply (uA)"],
                          rows) + [""]
    held, lowest, highest, trip = headroom
    lines += [f"Common-gate input at 3.0 V and ss_hot: the comparison node is held at {held:.2f} V, and S may "
              f"lie from {lowest:.2f} V", f"(common-gate device in saturation) to {highest:.2f} V (its source in "
              f"saturation), about the inverter's trip point at {trip:.2f} V.", "", STUDY_END]
    return lines


def write_comparator(args):
    results = decision.study(args.rundir, args.jobs)
    tables = sizing.Tables(args.tables)
    plans = sizing.plan_chain(tables=tables, comparator="common_gate")
    headroom = sizing.common_gate_headroom(plans[0], tables)
    lines = comparator_section(results, headroom, args.command)
    print("\n".join(lines))
    page = Path(args.report)
    page.write_text(replace_section(page.read_text(), lines, STUDY_BEGIN, STUDY_END))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen report")
    pages = parser.add_subparsers(dest="page", required=True)

    page = pages.add_parser("sizing", help="the sizing page, doc/sizing.rst")
    page.add_argument("--tables", default="build/tables")
    page.add_argument("--report", default="doc/sizing.rst")
    page.add_argument("--rundir", default="build/sizing")
    page.add_argument("--stages", type=int, default=8)
    page.add_argument("--full-scale", type=float, default=sizing.FULL_SCALE)
    page.add_argument("--bench", action="append", help="cells the stage bench measures, or all")
    page.add_argument("--jobs", type=int, default=2)
    page.add_argument("--extracted", help="folder of extracted tiles, such as build/extracted, to bench as well")
    page.set_defaults(write=write_sizing)

    study = pages.add_parser("frontend", help="the input study of stages 1 and 2, printed")
    study.add_argument("--rundir", default="build/frontend")
    study.add_argument("--tables", default="build/tables")
    study.add_argument("--jobs", type=int, default=3)
    study.set_defaults(write=print_frontend)

    bench = pages.add_parser("chain", help="the chain bench's tables in doc/design.rst, section The chain")
    bench.add_argument("--netlist", default="build/spice/adc8.spice")
    bench.add_argument("--rundir", default="build/chain")
    bench.add_argument("--tables", default="build/tables")
    bench.add_argument("--report", default="doc/design.rst")
    bench.add_argument("--corner", action="append")
    bench.add_argument("--jobs", type=int, default=2)
    bench.add_argument("--command", default="make chain")
    bench.set_defaults(write=write_chain)

    candidates = pages.add_parser("comparator", help="the comparator study in doc/design.rst")
    candidates.add_argument("--rundir", default="build/comparator")
    candidates.add_argument("--tables", default="build/tables")
    candidates.add_argument("--report", default="doc/design.rst")
    candidates.add_argument("--jobs", type=int, default=2)
    candidates.add_argument("--command", default="make comparator")
    candidates.set_defaults(write=write_comparator)

    args = parser.parse_args(argv)
    return args.write(args)


if __name__ == "__main__":
    sys.exit(main())
