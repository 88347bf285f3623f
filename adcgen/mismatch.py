"""The paper's 1/64 mirror mismatch claim, recomputed on the untrimmed error model."""

import argparse
import math
import numbers

import numpy as np

from .behaviour import STAGES, batch_transitions, carry_errors, ideal_chain, perturbed, transitions, worst_dnl

DNL_LIMIT = 0.5
PAPER_RATIO = 1 / 64
KINDS = ("reference", "gain")
METHODS = ("formula", "model")

# Searches, all by step count
ERROR_BRACKET = 0.9
ERROR_STEPS = 60
SIGMA_STEPS = 24

# Yield draws
SEED = 1
COUNT = 2000
YIELD_TARGET = 0.95
RATIOS = ("copy_a", "copy_b", "reference")

COMMAND = "make mismatch"


# One stage alone

def stage_error(stage, kind, error, bits=STAGES):
    """An ideal chain with one error on stage `stage`.

    kind "reference" sets R(k) = 1 + error, and kind "gain" sets the x2 ratio of both copies,
    a(k) = c(k) = 2 (1 + error).
    """
    chain = ideal_chain(bits)
    if kind == "reference":
        return perturbed(chain, stage, reference=1 + error)
    if kind == "gain":
        return perturbed(chain, stage, copy_a=2 * (1 + error), copy_b=2 * (1 + error))
    raise ValueError(f"unknown error kind '{kind}': expected one of {', '.join(KINDS)}")


def worst_error(chain, method):
    """Worst width error of the chain in LSB, by the carry formula or by the behavioural model."""
    if method == "formula":
        below, above = carry_errors(chain)
        return float(max(np.abs(below).max(initial=0.0), np.abs(above).max(initial=0.0)))
    if method == "model":
        return float(worst_dnl(transitions(chain)))
    raise ValueError(f"unknown method '{method}': expected one of {', '.join(METHODS)}")


def largest_error(stage, kind, method, sign, bits=STAGES):
    """Largest error of one sign on one stage that keeps the worst error within DNL_LIMIT.

    Bisection assumes the worst error grows with the size of the ratio error. Returns infinity when even ERROR_BRACKET passes, as for the x2 ratio of stage 1,
    which only scales the full scale.
    """
    if sign not in (1, -1):
        raise ValueError(f"sign must be 1 or -1, got {sign!r}")

    def passes(error):
        return worst_error(stage_error(stage, kind, sign * error, bits), method) <= DNL_LIMIT

    if not passes(0.0):
        raise ValueError("the ideal chain already fails the DNL limit")
    if passes(ERROR_BRACKET):
        return math.inf

    low, high = 0.0, ERROR_BRACKET
    for _ in range(ERROR_STEPS):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def allowed_error(stage, kind, method, bits=STAGES):
    """Largest error of either sign, the smaller of the two one-sided limits."""
    return min(largest_error(stage, kind, method, sign, bits) for sign in (1, -1))


# Yield

def draws(count=COUNT, seed=SEED, bits=STAGES):
    """Standard normal draws of shape (count, ratio, stage) in the order of RATIOS."""
    if not (isinstance(count, numbers.Integral) and not isinstance(count, bool) and count > 0):
        raise ValueError(f"the sample count must be a positive whole number, got {count!r}")
    return np.random.default_rng(seed).standard_normal((count, len(RATIOS), bits))


def every_ratio(bits=STAGES):
    return np.ones((len(RATIOS), bits), dtype=bool)


def passing(sigma, normals, varied=None):
    """Per drawn chain, whether its worst |DNL| stays within DNL_LIMIT without trim.

    Every ratio marked in `varied` (ratio, stage) gets the relative error sigma x its draw.
    """
    if not (math.isfinite(sigma) and sigma > 0):
        raise ValueError(f"sigma must be a positive number, got {sigma!r}")
    normals = np.asarray(normals, dtype=float)
    if normals.ndim != 3 or normals.shape[0] == 0 or normals.shape[1] != len(RATIOS):
        raise ValueError(f"expected draws of shape (count, {len(RATIOS)}, stages), got {normals.shape}")
    varied = every_ratio(normals.shape[2]) if varied is None else np.asarray(varied, dtype=bool)
    if varied.shape != normals.shape[1:]:
        raise ValueError(f"the varied mask has shape {varied.shape}, expected {normals.shape[1:]}")

    errors = sigma * normals * varied
    copy_a = 2 * (1 + errors[:, 0])
    copy_b = 2 * (1 + errors[:, 1])
    reference = 1 + errors[:, 2]
    values = batch_transitions(copy_a, copy_b, reference, np.zeros_like(reference))
    return worst_dnl(values) <= DNL_LIMIT


def dnl_yield(sigma, normals, varied=None):
    return float(passing(sigma, normals, varied).mean())


def sigma_for_yield(normals, target=YIELD_TARGET, top=PAPER_RATIO, varied=None):
    """Largest sigma whose yield reaches `target`, by bisection below `top`.

    Every step scales the same draws, so the yield falls with sigma as long as the worst DNL of
    each chain grows with the size of its errors.
    """
    if not 0 < target < 1:
        raise ValueError(f"the yield target must lie between 0 and 1, got {target!r}")
    if dnl_yield(top, normals, varied) >= target:
        raise ValueError(f"the yield at sigma {top:g} already reaches {target:g}, so the search has no bracket")

    low, high = 0.0, top
    for _ in range(SIGMA_STEPS):
        middle = (low + high) / 2
        if dnl_yield(middle, normals, varied) >= target:
            low = middle
        else:
            high = middle
    if low == 0.0:
        raise ValueError(f"no sigma down to {high:g} reaches a yield of {target:g}")
    return low


# Study

def study(count=COUNT, seed=SEED):
    rows = []
    for stage in range(1, STAGES + 1):
        row = {"stage": stage}
        for kind in KINDS:
            for method in METHODS:
                row[f"{kind}_{method}"] = allowed_error(stage, kind, method)
        rows.append(row)

    normals = draws(count, seed)
    return {
        "rows": rows,
        "count": count,
        "seed": seed,
        "yield_paper": dnl_yield(PAPER_RATIO, normals),
        "yield_three_sigma": dnl_yield(PAPER_RATIO / 3, normals),
        "sigma_target": sigma_for_yield(normals),
    }


def percent(value):
    return f"no limit up to {100 * ERROR_BRACKET:g} %" if math.isinf(value) else f"{100 * value:#.3g} %"


def first_stage_within(result, kind, ratio=PAPER_RATIO):
    """First stage from which every later stage allows `ratio` by both methods, or None."""
    first = None
    for row in reversed(result["rows"]):
        if min(row[f"{kind}_{method}"] for method in METHODS) < ratio:
            break
        first = row["stage"]
    return first


def figures(result):
    lines = []
    for row in result["rows"]:
        for kind in KINDS:
            for method in METHODS:
                lines.append(f"stage{row['stage']}_{kind}_{method}_pct = {100 * row[f'{kind}_{method}']:.5g}")
    lines += [
        f"paper_ratio_pct = {100 * PAPER_RATIO:.5g}",
        f"samples = {result['count']}",
        f"seed = {result['seed']}",
        f"yield_sigma_paper = {result['yield_paper']:.4f}",
        f"yield_sigma_paper_third = {result['yield_three_sigma']:.4f}",
        f"sigma_for_yield_{round(100 * YIELD_TARGET)}_pct = {100 * result['sigma_target']:.4g}",
    ]
    return lines


def table(result):
    header = ("stage", "R(k) formula", "R(k) model", "x2 formula", "x2 model", "paper")
    rows = [header]
    for row in result["rows"]:
        rows.append((str(row["stage"]), percent(row["reference_formula"]), percent(row["reference_model"]),
                     percent(row["gain_formula"]), percent(row["gain_model"]), percent(PAPER_RATIO)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def report_section(result=None, underline="-"):
    """The section of the sizing report on the paper's claim, in reStructuredText."""
    result = study() if result is None else result
    title = "The 1/64 mismatch claim"
    target = round(100 * YIELD_TARGET)
    reference_from = first_stage_within(result, "reference")
    gain_from = first_stage_within(result, "gain")
    stage_3 = result["rows"][2]
    lines = [
        title,
        underline * len(title),
        "",
        "The paper says that 8 bits need a mirror mismatch of less than 1/64 (Mixed-signal fuzzy",
        "logic controller with a current-mode A/D converter, section Proposed fuzzy controller). We",
        "recomputed it on the error model without trim. An error e of R(k) moves the carries of",
        "stage k by 2^(8-k) e LSB and those of the stages before it by about the same amount the",
        "other way, so one stage alone may be off by about 0.5 / 2^(8-k) for 0.5 LSB of DNL. The x2",
        "ratio of both copies, a(k) = c(k) = 2 (1 + e), leaves the carries of stage k alone but scales",
        "its full scale, which the carries of every earlier stage see with a weight of 2^(9-k). It",
        "therefore needs half the margin of R(k), and on stage 1 it only scales the full scale of",
        "the converter.",
        "",
        "The table gives the largest error of either sign on one stage, with every other stage",
        "ideal, that keeps the worst DNL within 0.5 LSB. The formula columns use the carry formula",
        "of the error model, whose LSB is that of the stages behind the carry. The model columns",
        "take the worst DNL over all 255 transitions of the behavioural model, in units of the mean",
        "code width. The two agree on the first stages and part on the last ones, where the error",
        "also changes the LSB the carry formula counts in.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Stage",
        "     - R(k), carry formula",
        "     - R(k), behavioural model",
        "     - a(k) = c(k), carry formula",
        "     - a(k) = c(k), behavioural model",
        "     - Paper",
    ]
    for row in result["rows"]:
        lines += [
            f"   * - {row['stage']}",
            f"     - {percent(row['reference_formula'])}",
            f"     - {percent(row['reference_model'])}",
            f"     - {percent(row['gain_formula'])}",
            f"     - {percent(row['gain_model'])}",
            f"     - {percent(PAPER_RATIO)}",
        ]
    lines.append("")
    if reference_from is None or gain_from is None:
        lines.append("No stage allows an error of 1/64 by both methods.")
    else:
        lines.append(f"A single R(k) may be 1/64 off only from stage {reference_from} on, and the x2 ratio "
                     f"only from stage {gain_from} on.")
    allowed = min(stage_3["reference_formula"], stage_3["reference_model"])
    side = "under" if allowed < PAPER_RATIO else "over"
    lines.append(f"Stage 3 allows R(k) {percent(allowed)}, just {side} 1/64.")
    tightest = min(result["rows"][0]["reference_model"], result["rows"][1]["gain_model"])
    lines += [
        f"R(1) and the x2 ratio of stage 2 both set the stage-1 carry and need {percent(tightest)}, which",
        "is why stages 1 to 4 carry a trim of R(k).",
        "",
        "For the yield we drew every ratio of every stage, a(k), c(k) and R(k) of stages 1 to 8,",
        f"independently with a relative sigma s, for {result['count']} chains from seed {result['seed']}.",
        "A chain passes when its worst DNL stays within 0.5 LSB without trim.",
        "",
        f"- s = 1/64: {100 * result['yield_paper']:.1f} % yield.",
        f"- s = 1/192, the claim read as a 3-sigma bound: {100 * result['yield_three_sigma']:.1f} % yield.",
        f"- {target} % yield needs s of at most {percent(result['sigma_target'])}, about "
        f"1/{1 / result['sigma_target']:.0f}.",
        "",
    ]
    if max(result["yield_paper"], result["yield_three_sigma"]) < YIELD_TARGET:
        lines += ["Read either way, the claim does not give 8 bits without trim.", ""]
    lines += [
        f"The figures of this section come from ``{COMMAND}``.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen mismatch")
    parser.parse_args(argv)
    result = study()
    for line in figures(result):
        print(line)
    print()
    for line in table(result):
        print(line)


if __name__ == "__main__":
    main()
