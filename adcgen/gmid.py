"""gm/ID tables of the hv devices, swept with ngspice, and their lookup."""

import argparse
import math
import os
import resource
import sys
import time
import zipfile
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import kit, spice

# Sweep grid
LENGTHS_UM = (0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0)
VGS_STEP = 0.025
VGS_STOP = 3.3
VDS = (0.0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 1.9, 2.6, 3.3)
VSB_STEP = 0.25
VSB_STOP = 1.0
WIDTH_UM = 5.0

AXES = ("L", "VGS", "VDS", "VSB")
STORED = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd")
EXTENSIVE = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")
POSITIVE = ("gds", "cgg", "cgs", "cgd", "cdd")
PER_WIDTH = {f"{name}_w": name for name in EXTENSIVE}
DERIVED = {
    "gm_id": lambda value: value("gm") / value("id"),
    "gds_id": lambda value: value("gds") / value("id"),
    "gm_gds": lambda value: value("gm") / value("gds"),
    "va": lambda value: value("id") / value("gds"),
    "vstar": lambda value: 2 * value("id") / value("gm"),
    "ft": lambda value: value("gm") / (2 * math.pi * value("cgg")),
    "gmb_gm": lambda value: value("gmb") / value("gm"),
}
FIGURES = STORED + tuple(PER_WIDTH) + tuple(DERIVED)
TARGETS = ("gm_id", "id_w")

# Cubic interpolation, since one VSB step moves the threshold by 60 to 95 mV and gds bends
# sharply at the edge of saturation
NODES = 4

# Operating-point values of the PSP instance, read from the sweep
PROBES = ("l", "ids", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd",
          "cgsol", "cgdol", "cjd", "lp_cgbov")
DATAFILE = "sweep.txt"
TEMPLATE = "gmid.sp.j2"
TOLERANCE = 1e-9
FLOOR = 1e-300


class TableError(Exception):
    pass


def vgs_axis():
    return np.round(np.arange(0.0, VGS_STOP + VGS_STEP / 2, VGS_STEP), 6)


def vsb_axis():
    return np.round(np.arange(0.0, VSB_STOP + VSB_STEP / 2, VSB_STEP), 6)


def table_path(folder, device, corner, temp):
    return Path(folder) / f"{device}_{corner}_{temp}.npz"


def check_device(device):
    if device not in kit.DEVICES:
        raise TableError(f"unknown device '{device}': expected one of {', '.join(kit.DEVICES)}")
    return device


def check_corner(corner):
    if corner not in kit.CORNERS:
        raise TableError(f"unknown process corner '{corner}': expected one of {', '.join(kit.CORNERS)}")
    return corner


# Sweep

def deck(device, corner, temp):
    sign = 1 if device == "nmos" else -1
    return spice.render(
        TEMPLATE,
        header=spice.header(process=corner, temp=temp),
        device=kit.DEVICES[device],
        corner=corner,
        temp=temp,
        sign=sign,
        width=WIDTH_UM,
        lengths=LENGTHS_UM,
        vds=VDS,
        vgs_stop=VGS_STOP,
        vgs_step=VGS_STEP,
        vsb_stop=VSB_STOP,
        vsb_step=VSB_STEP,
        probes=PROBES,
        datafile=DATAFILE,
    )


def read_sweep(path, device):
    """Arrays on the (L, VGS, VDS, VSB) grid from the sweep's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"sweep data {path} is missing")
    header = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.split()[0] == "v-sweep":
            if header is None:
                header = line.split()
            elif line.split() != header:
                raise TableError(f"{path}:{number}: the column names changed")
            continue
        rows.append(line)
    if header is None:
        raise TableError(f"{path} has no column names")

    lengths, vgs, vds, vsb = np.array(LENGTHS_UM), vgs_axis(), np.array(VDS), vsb_axis()
    shape = (len(lengths), len(vds), len(vsb), len(vgs), len(header))
    try:
        data = np.array(" ".join(rows).split(), dtype=float)
    except ValueError as error:
        raise TableError(f"{path}: unparsed value ({error})") from None
    if data.size != math.prod(shape):
        raise TableError(f"{path} holds {data.size} values, expected {math.prod(shape)}")
    data = data.reshape(shape).transpose(0, 3, 1, 2, 4)
    column = {}
    for name in header:
        probe = name.split("[")[-1].rstrip("]") if "[" in name else name
        column[probe] = data[..., header.index(name)]
    missing = [name for name in ("v-sweep", "v(d)", "v(b)") + PROBES if name not in column]
    if missing:
        raise TableError(f"{path} lacks the columns {', '.join(missing)}")

    # grid order check, in the sign of the device's terminal voltages
    sign = 1 if device == "nmos" else -1
    grid = np.meshgrid(lengths * 1e-6, vgs, vds, vsb, indexing="ij")
    for name, expected in (("l", grid[0]), ("v-sweep", sign * grid[1]),
                           ("v(d)", sign * grid[2]), ("v(b)", -sign * grid[3])):
        if not np.allclose(column[name], expected, rtol=1e-6, atol=1e-9):
            raise TableError(f"{path}: column {name} does not follow the sweep grid")

    # totals of each node, with the overlap and junction parts that PSP reports apart
    return {
        "id": column["ids"],
        "gm": column["gm"],
        "gds": column["gds"],
        "gmb": column["gmb"],
        "vth": column["vth"],
        "cgg": column["cgg"] + column["cgsol"] + column["cgdol"] + column["lp_cgbov"],
        "cgs": column["cgs"] + column["cgsol"],
        "cgd": column["cgd"] + column["cgdol"],
        "cdd": column["cdd"] + column["cgdol"] + column["cjd"],
    }


def write_table(path, device, corner, temp, figures):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {
        "generator": np.array("adcgen.gmid build"),
        "kit": np.array(kit.KIT),
        "device": np.array(device),
        "corner": np.array(corner),
        "temp": np.array(float(temp)),
        "width_um": np.array(WIDTH_UM),
        "L": np.array(LENGTHS_UM),
        "VGS": vgs_axis(),
        "VDS": np.array(VDS),
        "VSB": vsb_axis(),
    }
    # single precision is far finer than the interpolation, and halves the 30 tables to 110 MB
    arrays.update({name: values.astype(np.float32) for name, values in figures.items()})
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        np.savez(stream, **arrays)
    os.replace(partial, path)
    return path


def build(folder="build/tables", jobs=None, devices=tuple(kit.DEVICES), corners=kit.CORNERS,
          temperatures=kit.TEMPERATURES, runs=None):
    """Sweeps every (device, corner, temperature) in one ngspice run each and writes the tables."""
    folder = Path(folder)
    runs = Path(runs) if runs else folder.parent / "runs" / "gmid"
    expected = len(LENGTHS_UM) * len(vgs_axis()) * len(VDS) * len(vsb_axis())
    cases = [(check_device(device), check_corner(corner), temp)
             for device in devices for corner in corners for temp in temperatures]

    # wrdata appends, so a stale file of an earlier run is removed first (each is about 30 MB,
    # and goes once its table is written)
    batch = []
    for device, corner, temp in cases:
        rundir = runs / f"{device}_{corner}_{temp}"
        rundir.mkdir(parents=True, exist_ok=True)
        (rundir / DATAFILE).unlink(missing_ok=True)
        batch.append({"deck": deck(device, corner, temp), "rundir": rundir,
                      "figures": ("points",), "name": "gmid"})
    results = spice.run_many(batch, workers=jobs)

    paths = []
    for (device, corner, temp), job, figures in zip(cases, batch, results):
        if figures["points"] != expected:
            raise TableError(f"{job['rundir']}: {figures['points']:g} points, expected {expected}")
        data = read_sweep(job["rundir"] / DATAFILE, device)
        paths.append(write_table(table_path(folder, device, corner, temp), device, corner, temp, data))
        Table(device, corner, temp, folder)
        (job["rundir"] / DATAFILE).unlink()
    return paths


# Lookup

class Table:
    """One device at one corner and temperature, with figures interpolated on (L, VGS, VDS, VSB).

    L is in um and the voltages in V, all as magnitudes, so a PMOS is looked up like an NMOS.
    Figures are in SI units, and the per-width ones (name_w) per um of width.
    """

    def __init__(self, device, corner="tt", temp=27, folder="build/tables"):
        self.device = check_device(device)
        self.corner = check_corner(corner)
        self.temp = temp
        self.path = table_path(folder, device, corner, temp)
        if not self.path.is_file():
            raise TableError(f"gm/ID table {self.path} is missing: run `make tables`")
        try:
            with np.load(self.path, allow_pickle=False) as stored:
                content = {name: stored[name] for name in stored.files}
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
            raise TableError(f"gm/ID table {self.path} is unreadable ({error}): "
                             "run `make tables`") from None
        self._check(content)

        self.width = float(content["width_um"])
        self.axes = {name: content[name].astype(float) for name in AXES}
        self._coordinates = dict(self.axes)
        self._coordinates["L"] = np.log(self.axes["L"])
        self._values = {name: content[name].astype(float) for name in STORED}
        with np.errstate(divide="ignore", invalid="ignore"):
            self._logs = {name: np.log(np.where(values > 0, values, FLOOR))
                          for name, values in self._values.items() if name in EXTENSIVE}

    def _check(self, content):
        required = ("device", "corner", "temp", "width_um") + AXES + STORED
        missing = [name for name in required if name not in content]
        if missing:
            raise TableError(f"gm/ID table {self.path} lacks {', '.join(missing)}: run `make tables`")
        found = (str(content["device"]), str(content["corner"]), float(content["temp"]))
        if found != (self.device, self.corner, float(self.temp)):
            raise TableError(f"gm/ID table {self.path} holds {found[0]} {found[1]} {found[2]:g} C")
        shape = []
        for name in AXES:
            axis = content[name]
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"gm/ID table {self.path}: axis {name} is not increasing")
            shape.append(len(axis))
        for name in STORED:
            values = content[name]
            if values.shape != tuple(shape) or not np.all(np.isfinite(values)):
                raise TableError(f"gm/ID table {self.path}: {name} is garbled")
        # only the VDS = 0 plane may carry zero current
        live = content["VDS"] > 0
        if np.any(content["id"] < 0) or np.any(content["id"][:, :, live, :] <= 0):
            raise TableError(f"gm/ID table {self.path}: id is not positive")
        for name in POSITIVE:
            if np.any(content[name] <= 0):
                raise TableError(f"gm/ID table {self.path}: {name} is not positive")

    def __repr__(self):
        return f"Table({self.device!r}, {self.corner!r}, {self.temp!r})"

    def _weights(self, name, value, count):
        """First node and Lagrange weights over count nodes of each value along one axis."""
        axis = self.axes[name]
        value = np.asarray(value, dtype=float)
        outside = ~((value >= axis[0] - TOLERANCE) & (value <= axis[-1] + TOLERANCE))
        if np.any(outside):
            bad = np.atleast_1d(value)[np.atleast_1d(outside)][0]
            raise TableError(f"{name} = {bad:g} is outside the {self.device} table "
                             f"({axis[0]:g} to {axis[-1]:g})")
        value = np.clip(value, axis[0], axis[-1])
        coordinate = self._coordinates[name]
        position = np.log(value) if name == "L" else value
        count = min(count, len(axis))
        below = np.searchsorted(coordinate, position, side="right") - 1
        start = np.clip(below - (count // 2 - 1), 0, len(axis) - count)
        nodes = [coordinate[start + i] for i in range(count)]
        weights = []
        for i in range(count):
            weight = np.ones_like(position)
            for j in range(count):
                if j != i:
                    weight = weight * (position - nodes[j]) / (nodes[i] - nodes[j])
            weights.append(weight)
        return start, weights

    @staticmethod
    def _sum(values, point):
        """Weighted sum over the nodes of every axis, and whether every node is positive."""
        axes = len(point)
        index, weight = [], 1.0
        for axis, (start, weights) in enumerate(point):
            start = np.asarray(start)
            shape = [1] * axes
            shape[axis] = len(weights)
            offsets = np.arange(len(weights)).reshape(shape + [1] * start.ndim)
            index.append(start + offsets)
            weight = weight * np.stack(weights).reshape(shape + list(start.shape))
        nodes = values[tuple(index)]
        cells = (-1,) + nodes.shape[axes:]
        total = (weight * nodes).reshape(cells).sum(axis=0)
        positive = (nodes > 0).reshape(cells).all(axis=0)
        return total, positive

    def _stored(self, name, point):
        cubic, linear = point
        if name not in EXTENSIVE:
            return self._sum(self._values[name], cubic)[0]

        # cubic on the logarithm (exponential in weak inversion), falling back to linear on the
        # logarithm, and to linear on the values where a node of the cell is zero or negative
        # (VDS = 0, and gm in deep cut-off)
        values, logs = self._values[name], self._logs[name]
        _, positive = self._sum(values, cubic)
        result = np.exp(self._sum(logs, cubic)[0])
        if not np.all(positive):
            plain, near = self._sum(values, linear)
            fallback = np.where(near, np.exp(self._sum(logs, linear)[0]), plain)
            result = np.where(positive, result, fallback)
        return result

    def _figure(self, figure, point):
        def value(name):
            return self._stored(name, point)

        if figure in STORED:
            return value(figure)
        if figure in PER_WIDTH:
            return value(PER_WIDTH[figure]) / self.width
        with np.errstate(divide="ignore", invalid="ignore"):
            return DERIVED[figure](value)

    def look(self, figure, L, VGS, VDS, VSB=0.0):
        """A figure at (L, VGS, VDS, VSB); arrays broadcast."""
        if figure not in FIGURES:
            raise TableError(f"unknown figure '{figure}': expected one of {', '.join(FIGURES)}")
        arrays = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (L, VGS, VDS, VSB)))
        point = ([self._weights(name, x, NODES) for name, x in zip(AXES, arrays)],
                 [self._weights(name, x, 2) for name, x in zip(AXES, arrays)])
        result = np.asarray(self._figure(figure, point), dtype=float)
        if not np.all(np.isfinite(result)):
            first = np.unravel_index(np.argmin(np.isfinite(result)), result.shape)
            where = ", ".join(f"{name} = {x[first]:g}" for name, x in zip(AXES, arrays))
            raise TableError(f"{figure} is not defined at {where} (no drain current)")
        return float(result) if result.ndim == 0 else result

    def look_at(self, figure, L, VDS, VSB=0.0, **target):
        """A figure (or "vgs") at the VGS where gm_id or id_w takes the target value.

        gm_id is matched above its weak-inversion peak, where it falls as VGS rises.
        """
        if figure != "vgs" and figure not in FIGURES:
            raise TableError(f"unknown figure '{figure}': expected vgs or one of {', '.join(FIGURES)}")
        if len(target) != 1 or not set(target) <= set(TARGETS):
            raise TableError(f"look_at takes one target of {' or '.join(TARGETS)}, "
                             f"not {', '.join(target) or 'none'}")
        (name, goal), = target.items()
        for axis, value in (("L", L), ("VDS", VDS), ("VSB", VSB)):
            self._weights(axis, value, 2)

        # the branch where the target rises with VGS, after a change of sign for gm_id
        vgs = self.axes["VGS"]
        curve = self.look(name, L, vgs, VDS, VSB)
        first, sign = (int(np.argmax(curve)), -1) if name == "gm_id" else (0, 1)
        branch = sign * curve[first:]
        if not branch.min() <= sign * goal <= branch.max():
            low, high = sorted(sign * value for value in (branch.min(), branch.max()))
            raise TableError(f"{name} = {goal:g} is outside the {self.device} table at L = {L:g}, "
                             f"VDS = {VDS:g}, VSB = {VSB:g} ({low:.3g} to {high:.3g})")
        k = first + int(np.argmax(branch >= sign * goal))
        if k == first:
            gate = float(vgs[first])
        else:
            gate = brentq(lambda v: self.look(name, L, v, VDS, VSB) - goal, vgs[k - 1], vgs[k], xtol=1e-9)
        if figure == "vgs":
            return gate
        return self.look(figure, L, gate, VDS, VSB)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adcgen.gmid")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="sweep both devices at every corner and temperature")
    command.add_argument("--out", default="build/tables")
    command.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs")
    args = parser.parse_args(argv)

    start_wall = time.monotonic()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    paths = build(args.out, jobs=args.jobs)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)
    for path in paths:
        print(path)
    print(f"tables = {len(paths)}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.monotonic() - start_wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
