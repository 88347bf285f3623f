"""Layout check of the mirror arrays: end dummies in every row and a closed tap ring."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .kit import LAYERS

METALS = ("Metal1", "Metal2", "Metal3")
VIAS = ("Via1", "Via2")

ROW_TOLERANCE_UM = 0.25
ROW_MINIMUM = 3
ARRAY_SUFFIX = "_array"


class CheckError(Exception):
    pass


@dataclass
class Device:
    x: float
    y: float
    polarity: str
    gate: int
    source: int
    drain: int

    def tied_to(self, net):
        return net is not None and self.gate == self.source == self.drain == net


@dataclass
class Row:
    y: float
    devices: list


@dataclass
class Result:
    cell: str
    rows: list = field(default_factory=list)
    rail: str = ""
    dummies_at_ends: bool = False
    ring_closed: bool = False
    reasons: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.reasons

    def summary(self):
        if not self.rows:
            return ""
        counts = [len(row.devices) for row in self.rows]
        plural = "row" if len(counts) == 1 else "rows"
        if len(set(counts)) == 1:
            sizes = str(counts[0])
        else:
            sizes = ", ".join(str(count) for count in counts[:-1]) + f" and {counts[-1]}"
        return f"{len(counts)} {plural} of {sizes} devices"

    def line(self):
        facts = [self.summary()] if self.rows else []
        if self.dummies_at_ends:
            facts.append("dummies at both ends")
        if self.ring_closed:
            facts.append("ring closed")
        if self.passed:
            return f"layout check {self.cell}: pass, " + ", ".join(facts)
        line = f"layout check {self.cell}: FAIL: " + "; ".join(self.reasons)
        return line + (f" ({', '.join(facts)})" if facts else "")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    return layout


def scope(layout, path, cell=None):
    """The named cell, or every top cell."""
    if cell is not None:
        named = layout.cell(cell)
        if named is None:
            raise CheckError(f"{path} has no cell named {cell}")
        return [named]
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} holds no cell")
    return tops


def single(path, tops):
    """The one cell of the scope, flattened."""
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError(f"{path} has {len(tops)} top cells ({names}); name the cell to check")
    top = tops[0]
    top.flatten(True)
    return top


def read(path, cell=None):
    """The named cell, or the only top cell, of a layout file, flattened."""
    layout = load(path)
    return layout, single(path, scope(layout, path, cell))


def array_cells(layout, cells):
    """Cells named as mirror arrays among the given ones and below them, by name."""
    indices = set()
    for cell in cells:
        indices.add(cell.cell_index())
        indices.update(cell.called_cells())
    arrays = [layout.cell(index) for index in indices if layout.cell(index).name.endswith(ARRAY_SUFFIX)]
    return sorted(arrays, key=lambda cell: cell.name)


def loose_gates(layout, top, arrays):
    """Gates under the top cell outside every array cell, and how many lie in each cell below the top."""
    activ, poly, holders = db.Region(), db.Region(), {}
    for name, region in (("Activ", activ), ("GatPoly", poly)):
        walk = db.RecursiveShapeIterator(layout, top, layout.layer(*LAYERS[name]))
        walk.unselect_cells([array.cell_index() for array in arrays])
        while not walk.at_end():
            polygon = walk.shape().polygon
            if polygon is not None:
                polygon = polygon.transformed(walk.trans())
                region.insert(polygon)
                if name == "Activ":
                    path = walk.path()
                    holder = layout.cell(path[0].inst().cell_index).name if path else top.name
                    holders.setdefault(holder, db.Region()).insert(polygon)
            walk.next()
    gates = (activ & poly).merged()
    counts = {holder: gates.interacting(shapes).count() for holder, shapes in holders.items()}
    return gates.count(), {holder: count for holder, count in counts.items() if count}


class Extraction:
    """Devices and nets of one flat cell, from klayout's netlist extractor."""

    def __init__(self, layout, top):
        self.layout = layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n.threads = 1
        make = self.make

        activ, poly, contact = make("Activ"), make("GatPoly"), make("Cont")
        self.psd, self.nwell = make("pSD"), make("NWell")
        metals = [make(name) for name in METALS]
        vias = [make(name) for name in VIAS]
        texts = [self.l2n.make_text_layer(self.index(f"{name}.text"), f"{name}.text") for name in METALS]

        # devices, one polarity per well
        self.activ = activ
        self.gates = (activ & poly).merged()
        self.diffusion = activ - poly
        self.l2n.register(self.gates, "gate")
        self.l2n.register(self.diffusion, "diffusion")
        for polarity, gates in (("nmos", self.gates - self.nwell), ("pmos", self.gates & self.nwell)):
            extractor = db.DeviceExtractorMOS3Transistor(polarity.upper())
            self.l2n.extract_devices(extractor, {"SD": self.diffusion, "G": gates, "P": poly})

        # connectivity
        for conductor in [self.diffusion, poly] + metals:
            self.l2n.connect(conductor)
        self.l2n.connect(self.diffusion, contact)
        self.l2n.connect(poly, contact)
        self.l2n.connect(contact, metals[0])
        for lower, via, upper in zip(metals, vias, metals[1:]):
            self.l2n.connect(lower, via)
            self.l2n.connect(via, upper)
        for metal, text in zip(metals, texts):
            self.l2n.connect(metal, text)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)

    def index(self, name):
        return self.layout.layer(*LAYERS[name])

    def make(self, name):
        return self.l2n.make_layer(self.index(name), name)

    def devices(self):
        found = []
        if self.circuit is None:
            return found
        for device in self.circuit.each_device():
            nets = [device.net_for_terminal(name) for name in ("G", "S", "D")]
            position = device.trans.disp
            found.append(Device(position.x, position.y, device.device_class().name.lower(),
                                *(net.cluster_id if net is not None else None for net in nets)))
        return found

    def net_at(self, polygon):
        """The net under a point inside the polygon, as (cluster id, name)."""
        piece = polygon.decompose_trapezoids()[0]
        points = list(piece.each_point())
        scale = self.layout.dbu / len(points)
        inside = db.DPoint(sum(point.x for point in points) * scale, sum(point.y for point in points) * scale)
        net = self.l2n.probe_net(self.diffusion, inside)
        return (net.cluster_id, net.expanded_name()) if net is not None else None


def group_rows(devices, tolerance=ROW_TOLERANCE_UM):
    """Rows from bottom to top, each from its lowest gate centre up to the tolerance, sorted left to right."""
    rows = []
    for device in sorted(devices, key=lambda device: device.y):
        if rows and device.y - rows[-1].y <= tolerance:
            rows[-1].devices.append(device)
        else:
            rows.append(Row(device.y, [device]))
    for row in rows:
        row.devices.sort(key=lambda device: device.x)
    return rows


def tap_region(extraction, polarity):
    if polarity == "nmos":
        return (extraction.activ & extraction.psd) - extraction.nwell
    return (extraction.activ - extraction.psd) & extraction.nwell


def check_ring(extraction, tap, result):
    """True when one merged tap polygon has a hole holding every gate."""
    gates = extraction.gates
    for polygon in tap.each_merged():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if gates.not_inside(inside).is_empty():
                return True
    if not any(polygon.holes() for polygon in tap.each_merged()):
        result.reasons.append("ring not closed")
    else:
        result.reasons.append(f"ring does not enclose all {gates.count()} gates")
    return False


def check_rows(rows, rail, result):
    ends_ok = True
    for number, row in enumerate(rows, 1):
        where = f"row {number} (y={row.y:.2f} um)"
        if len(row.devices) < ROW_MINIMUM:
            result.reasons.append(f"{where} has only {len(row.devices)} "
                                  f"device{'s' if len(row.devices) != 1 else ''}")
            ends_ok = False
            continue
        left = row.devices[0].tied_to(rail)
        right = row.devices[-1].tied_to(rail)
        if not left and not right:
            result.reasons.append(f"{where} has no dummy at either end")
        elif not left:
            result.reasons.append(f"{where} has no dummy at its left end")
        elif not right:
            result.reasons.append(f"{where} has no dummy at its right end")
        ends_ok = ends_ok and left and right
    return ends_ok


def check_cell(layout, top):
    result = Result(top.name)
    extraction = Extraction(layout, top)
    devices = extraction.devices()
    if not devices:
        result.reasons.append("no MOS devices found")
        return result
    unformed = extraction.gates.count() - len(devices)
    if unformed:
        result.reasons.append(f"{unformed} of {extraction.gates.count()} gates form no device")
    polarities = sorted({device.polarity for device in devices})
    if len(polarities) > 1:
        result.reasons.append("both nmos and pmos devices, a mirror array has one polarity")
        return result
    polarity = polarities[0]
    result.rows = group_rows(devices)

    # tap ring and its net, the rail
    tap = tap_region(extraction, polarity)
    if tap.is_empty():
        kind = "p+ outside NWell" if polarity == "nmos" else "n+ inside NWell"
        result.reasons.append(f"no {kind} tap ring shapes, so no rail for the dummies")
        return result
    nets = {extraction.net_at(polygon) for polygon in (tap & extraction.diffusion).each_merged()}
    if None in nets or len(nets) != 1:
        result.reasons.append(f"the tap shapes are on {len(nets - {None})} nets, so no single rail")
        return result
    rail, result.rail = nets.pop()

    result.dummies_at_ends = check_rows(result.rows, rail, result)
    result.ring_closed = check_ring(extraction, tap, result)
    return result


def guarded(name, check):
    """The check's result, or a failed one when the check cannot run."""
    try:
        return check()
    except CheckError as error:
        return Result(name, reasons=[str(error)])
    except RuntimeError as error:
        return Result(name, reasons=[f"extraction failed: {str(error).splitlines()[0]}"])


def check_file(path, cell=None):
    """Check the named cell, or the only top cell, of a GDS file."""
    return guarded(cell or str(path), lambda: check_cell(*read(path, cell)))


def check_array(layout, array):
    # No pruning: a subcell that another array also places must survive this flattening.
    array.flatten(False)
    return check_cell(layout, array)


def check_gds(path, cell=None):
    """One result per array cell of a GDS file, or one for the whole cell when it holds no arrays."""
    try:
        layout = load(path)
        cells = scope(layout, path, cell)
    except CheckError as error:
        return [Result(cell or str(path), reasons=[str(error)])]
    arrays = array_cells(layout, cells)
    if not arrays:
        return [guarded(cell or str(path), lambda: check_cell(layout, single(path, cells)))]

    # Devices outside the array cells would go unchecked, so they fail the cell that holds them.
    results = []
    for top in cells:
        total, loose = loose_gates(layout, top, arrays)
        if total:
            holders = ", ".join(f"{holder} ({count})" for holder, count in sorted(loose.items()))
            results.append(Result(top.name, reasons=[f"{total} gate{'s' if total != 1 else ''} outside every "
                                                     f"{ARRAY_SUFFIX} cell, in {holders}"]))

    results += [guarded(array.name, lambda array=array: check_array(layout, array)) for array in arrays]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen layoutcheck",
                                     description="Check the end dummies and the tap ring of mirror arrays.")
    parser.add_argument("gds", nargs="+",
                        help=f"GDS files: every cell named *{ARRAY_SUFFIX} is checked, or else the one top cell")
    parser.add_argument("--cell", help=f"cell to check, or whose {ARRAY_SUFFIX} cells to check (default: every "
                                       "top cell)")
    args = parser.parse_args(argv)
    results = [result for path in args.gds for result in check_gds(path, args.cell)]
    for result in results:
        print(result.line())
    failed = sum(not result.passed for result in results)
    print(f"layout check: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
