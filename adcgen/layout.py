"""The tiler: leaf cells from the kit's PCells, placed and wired with klayout.db."""

import argparse
from pathlib import Path

import klayout.db as db

from . import cells, kit

# wiring rules in nm, from the kit's design rules with a little margin
VIA = 190
VIA_M1_SIDE = 10
VIA_M1_END = 50
TRACK = 300
TRACK_PITCH = 800
STUB = 210
ROW_GAP = 1000
DEVICE_GAP = 1400
GATE_CONTACT = 160
GATE_PAD = 300
GATE_CONTACT_OFFSET = 600
CONTACT_COVER = GATE_CONTACT // 2 + 50
RING = 600
RING_MARGIN = 1200
CONTACT = 160
CONTACT_PITCH = 360
TGO_RING_SPACE = 300
NWELL_OVER_RING = 700
PSD_OVER_RING = 180


def um(value):
    return int(round(value * 1000))


class Tiler:
    def __init__(self, name, parent=None):
        if parent is None:
            self.layout = db.Layout()
            self.layout.dbu = 0.001
            self.layout.technology_name = "sg13g2"
            self.library = kit.pcell_library()
            self.layers = {key: self.layout.layer(*value) for key, value in kit.LAYERS.items()}
            self.variants = {}
        else:
            self.layout, self.library = parent.layout, parent.library
            self.layers, self.variants = parent.layers, parent.variants
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layers[layer]).insert(db.Box(int(left), int(bottom), int(right), int(top)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layers[f"{layer}.text"]).insert(db.Text(text, db.Trans(int(x), int(y))))

    def pin(self, layer, text, left, bottom, right, top):
        self.box(f"{layer}.pin", left, bottom, right, top)
        self.label(layer, text, (left + right) // 2, (bottom + top) // 2)

    def device(self, polarity, w, l, fingers=1):
        key = (polarity, w, l, fingers)
        if key not in self.variants:
            cell = self.layout.create_cell(kit.PCELLS[polarity], "SG13_dev",
                                           {"w": f"{w}u", "l": f"{l}u", "ng": str(fingers)})
            active = db.Region(cell.begin_shapes_rec(self.layers["Activ"])).bbox()
            self.variants[key] = (cell, active)
        return self.variants[key]

    def place(self, polarity, w, l, x, y, mirrored=False):
        """Place a device with its active's lower left at (x, y), or lower right when mirrored."""
        cell, active = self.device(polarity, w, l)
        if mirrored:
            trans = db.Trans(db.Trans.M90, int(x + active.left), int(y - active.bottom))
        else:
            trans = db.Trans(int(x - active.left), int(y - active.bottom))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return active.width()

    def via1(self, x, y):
        half = VIA // 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - half - VIA_M1_SIDE, y - half - VIA_M1_END,
                 x + half + VIA_M1_SIDE, y + half + VIA_M1_END)

    def gate_contact(self, x, gate_length, edge, direction):
        """A poly pad with one contact beyond the gate's end; returns the pad's far edge."""
        centre = edge + direction * GATE_CONTACT_OFFSET
        half_poly = max(gate_length // 2, GATE_PAD // 2)
        self.box("GatPoly", x - gate_length // 2, min(edge, centre), x + gate_length // 2, max(edge, centre))
        self.box("GatPoly", x - half_poly, centre - GATE_PAD // 2, x + half_poly, centre + GATE_PAD // 2)
        half = GATE_CONTACT // 2
        self.box("Cont", x - half, centre - half, x + half, centre + half)
        return centre

    def ring(self, left, bottom, right, top, polarity):
        """A closed tap ring whose inner edge is the given box."""
        outer = db.Box(left - RING, bottom - RING, right + RING, top + RING)
        ring = db.Region(outer) - db.Region(db.Box(left, bottom, right, top))
        self.top.shapes(self.layers["Activ"]).insert(ring)
        self.top.shapes(self.layers["Metal1"]).insert(ring)
        if polarity == "nmos":
            implant = db.Region(outer.enlarged(PSD_OVER_RING)) - db.Region(
                db.Box(left, bottom, right, top).enlarged(-PSD_OVER_RING))
            self.top.shapes(self.layers["pSD"]).insert(implant)
        half = CONTACT // 2
        centre = RING // 2
        for y in (bottom - centre, top + centre):
            for x in range(left - centre, right + centre + 1, CONTACT_PITCH):
                self.box("Cont", x - half, y - half, x + half, y + half)
        for x in (left - centre, right + centre):
            for y in range(bottom - centre + CONTACT_PITCH, top + centre - CONTACT_PITCH + 1, CONTACT_PITCH):
                self.box("Cont", x - half, y - half, x + half, y + half)
        return outer

    def guard(self, inner, polarity):
        """The tap ring around the inner box, thick oxide inside it and, for PMOS, the implant and
        the well; returns the ring's outer box."""
        outer = self.ring(inner.left, inner.bottom, inner.right, inner.top, polarity)
        core = inner.enlarged(-TGO_RING_SPACE)
        self.box("ThickGateOx", core.left, core.bottom, core.right, core.top)
        if polarity == "pmos":
            self.box("pSD", core.left, core.bottom, core.right, core.top)
            well = outer.enlarged(NWELL_OVER_RING)
            self.box("NWell", well.left, well.bottom, well.right, well.top)
        return outer

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def mirror_layout(cell):
    """Two rows, mirror devices below and their cascodes above, tracks on Metal2 outside the rows."""
    tiler = Tiler(cell.name)
    polarity = cell.polarity
    rows = {row: sorted((d for d in cell.devices if d.row == row), key=lambda d: d.column) for row in (0, 1)}
    width0 = um(rows[0][0].w)
    width1 = um(rows[1][0].w)
    pitch = max(tiler.device(polarity, d.w, d.l)[1].width() for d in cell.devices) + DEVICE_GAP
    y1 = width0 + ROW_GAP
    top1 = y1 + width1

    # track heights, nearest to the rows first
    below = {"IN": -2 * TRACK_PITCH + TRACK_PITCH // 2, cell.rail: -3 * TRACK_PITCH + TRACK_PITCH // 2}
    above_names = ("CAS", "CASB", "IN", "OUTA", "OUTB", cell.rail)
    above = {name: top1 + (index + 2) * TRACK_PITCH - TRACK_PITCH // 2 for index, name in enumerate(above_names)}
    reach = {}

    def connect(track, tracks, x, from_y):
        y = tracks[track]
        left, right = reach.get((track, id(tracks)), (x, x))
        reach[(track, id(tracks))] = (min(left, x), max(right, x))
        tiler.box("Metal1", x - STUB // 2, min(from_y, y), x + STUB // 2, max(from_y, y))
        tiler.via1(x, y)

    # mirror row
    for device in rows[0]:
        x = device.column * pitch
        active_width = tiler.place(polarity, device.w, device.l, x, 0)
        length = um(device.l)
        source_x, drain_x, gate_x = x + 150, x + active_width - 150, x + 340 + length // 2
        pad = tiler.gate_contact(gate_x, length, -180, -1)
        if device.gate == cell.rail:
            connect(cell.rail, below, source_x, 0)
            connect(cell.rail, below, drain_x, 0)
            connect(cell.rail, below, gate_x, pad + CONTACT_COVER)
        else:
            connect(cell.rail, below, source_x, 0)
            connect(device.gate, below, gate_x, pad + CONTACT_COVER)
            tiler.box("Metal1", drain_x - 80, width0, drain_x + 80, y1)

    # cascode row, mirrored so that each source sits over its mirror drain
    for device in rows[1]:
        x = device.column * pitch + tiler.device(polarity, rows[0][0].w, rows[0][0].l)[1].width()
        active_width = tiler.place(polarity, device.w, device.l, x, y1, mirrored=True)
        length = um(device.l)
        drain_x, gate_x = x - active_width + 150, x - 340 - length // 2
        pad = tiler.gate_contact(gate_x, length, top1 + 180, 1)
        if device.gate == cell.rail:
            for terminal_x in (x - 150, drain_x):
                connect(cell.rail, above, terminal_x, top1)
            connect(cell.rail, above, gate_x, pad - CONTACT_COVER)
        else:
            connect(device.gate, above, gate_x, pad - CONTACT_COVER)
            connect(device.drain, above, drain_x, top1)

    # input link from the cascode drain track down to the gate track
    right_edge = (len(rows[0]) - 1) * pitch + max(tiler.device(polarity, d.w, d.l)[1].width() for d in cell.devices)
    link_x = right_edge + DEVICE_GAP
    connect("IN", above, link_x, above["IN"])
    connect("IN", below, link_x, above["IN"])

    # guard ring around everything
    inner = db.Box(-RING_MARGIN - DEVICE_GAP, below[cell.rail] - TRACK // 2 - RING_MARGIN,
                   link_x + RING_MARGIN, above[cell.rail] + TRACK // 2 + RING_MARGIN)
    tiler.guard(inner, polarity)

    # Metal2 tracks, rails run onto the ring
    for tracks in (below, above):
        for name, y in tracks.items():
            if name == cell.rail:
                for x in (inner.left - RING // 2, inner.right + RING // 2):
                    tiler.via1(x, y)
                left, right = inner.left - RING, inner.right + RING
            else:
                left, right = reach[(name, id(tracks))]
                left, right = left - TRACK, right + TRACK
            tiler.box("Metal2", left, y - TRACK // 2, right, y + TRACK // 2)
            if name != cell.rail and tracks is above:
                tiler.pin("Metal2", name, left, y - TRACK // 2, left + TRACK, y + TRACK // 2)

    tiler.pin("Metal1", cell.rail, inner.left - RING, inner.bottom, inner.left, inner.bottom + RING)
    return tiler


def build(name, folder):
    known = cells.leaf_cells()
    if name not in known:
        raise SystemExit(f"unknown cell '{name}': expected one of {', '.join(sorted(known))}")
    return mirror_layout(known[name]).write(Path(folder) / f"{name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen layout")
    parser.add_argument("cells", nargs="*", help="cell names (default: every leaf cell)")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    for name in args.cells or sorted(cells.leaf_cells()):
        print(build(name, args.out))


if __name__ == "__main__":
    main()
