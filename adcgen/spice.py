"""ngspice runs for adcgen."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from adcgen.kit import KIT, check_kit, corner_library, spiceinit_lines

NGSPICE = "ngspice"
TEMPLATES = Path(__file__).parent / "templates"

# Figures
FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*?)\s*$")
VALUE = re.compile(rf"({FLOAT})(?:\s+\w+=\s*{FLOAT})*")

# ngspice exits with status zero after most of these, so we read the log for them.
# "Unknown model type ... ignored" does not count: ngspice prints it for the kit's
# PSP NQS models whenever their OSDI file is not loaded, and no deck of ours uses them.
ERRORS = re.compile(
    "|".join(
        [
            r"^\s*error\b",
            r"error:",
            r"fatal",
            r"^\s*\.?meas\b.*\bfailed",
            r"=\s*failed\b",
            r"could not find a valid modelname",
            r"unable to find definition of model",
            r"undefined parameter",
            r"no such command",
            r"is not available or has zero length",
            r"is not a valid .* line",
            r"could not set",
            r"simulation\(s\) aborted",
            r"timestep too small",
            r"no such file or directory",
        ]
    ),
    re.IGNORECASE,
)

JINJA = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


class SpiceError(Exception):
    pass


def header(process="tt", temp=27, mismatch=False, seed=None, kit=KIT):
    check_kit(kit)
    lines = []
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise ValueError(f"seed {seed!r} is not a positive integer")
        lines.append(f".options seed={seed}")
    lines += [
        corner_library(process, mismatch),
        f".temp {float(temp):g}",
        # The stage 1 trim step is 0.2 % of Iref, so the default 0.1 % tolerance is too coarse
        ".options reltol=1e-4",
    ]
    return "\n".join(lines) + "\n"


def render(template, **values):
    return JINJA.get_template(template).render(**values)


def parse(text):
    """Raw values of every "name = value" line (the last one of each name) and the first error line."""
    lines = text.splitlines()
    values = {}
    error = None
    for number, line in enumerate(lines):
        match = FIGURE.match(line)
        if match:
            values[match[1]] = match[2]
            if VALUE.fullmatch(match[2]):
                continue
        if error is None and ERRORS.search(line):
            error = line.strip()

            # "Error on line 4 or its substitute:" and the like name the fault below
            if error.endswith(":"):
                following = [rest.strip() for rest in lines[number + 1 :] if rest.strip()]
                error = " ".join([error, *following[:2]])
    return values, error


def run(deck, rundir, figures=(), name="deck"):
    if isinstance(figures, str):
        figures = [figures]
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    path = rundir / f"{name}.sp"
    log = rundir / f"{name}.log"
    path.write_text(deck)
    (rundir / ".spiceinit").write_text("\n".join(spiceinit_lines() + ["set num_threads=1"]) + "\n")

    # One thread, no time limit
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as output:
            status = subprocess.run(
                [NGSPICE, "-b", path.name],
                cwd=rundir,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=output,
                stderr=subprocess.STDOUT,
            ).returncode
    except OSError as error:
        raise SpiceError(f"{path}: cannot run {NGSPICE}: {error}") from error

    values, error = parse(log.read_text(errors="replace"))
    if error:
        raise SpiceError(f"{path}: {error}")
    if status != 0:
        raise SpiceError(f"{path}: {NGSPICE} exited with status {status}, see {log}")

    results = {}
    for key, raw in values.items():
        match = VALUE.fullmatch(raw)
        if match:
            results[key] = float(match[1])
    for figure in figures:
        if figure not in values:
            raise SpiceError(f"{path}: figure {figure} is missing")
        if figure not in results:
            raise SpiceError(f"{path}: figure {figure} is garbled: '{values[figure]}'")
    return results


def read_columns(path, columns):
    """The rows of a wrdata file, which must have the given number of columns and ten rows or more."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"waveform {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"waveform {path} is garbled ({error})") from None
    if data.shape[1] != columns or len(data) < 10:
        raise SpiceError(f"waveform {path} has {data.shape[1]} columns and {len(data)} rows, "
                         f"expected {columns} columns")
    return data


def run_many(jobs, workers=None, keep_failures=False):
    """Results of every job in order. A failed run raises, or with keep_failures stands in the
    results as its SpiceError, for runs such as mismatch samples where one failure is a result."""
    folders = [Path(job["rundir"]).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise ValueError("every job needs a run folder of its own")

    with ThreadPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        futures = [pool.submit(run, **job) for job in jobs]
    failures = [future.exception() for future in futures if future.exception()]
    if failures and not (keep_failures and all(isinstance(error, SpiceError) for error in failures)):
        raise failures[0]
    return [future.exception() or future.result() for future in futures]
