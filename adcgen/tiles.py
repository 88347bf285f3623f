"""Stage tiles and trim slices: device rows in guarded arrays, routed on channel tracks."""

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .layout import NWELL_OVER_RING, PSD_OVER_RING, RING, Tiler, um

# wiring rules in nm, from the kit's design rules with a little margin
GRID = 5
M1_WIDTH = 160
M1_SPACE = 180
VIA1_SPACE = 220
M3_SPACE = 210
WIRE = 200                  # Metal2 tracks and Metal3 stubs and spines
WIRE_PITCH = 460
TRACK_LAYERS = ("Metal2", "Metal4")
MIN_BAR = 740               # Metal2 bars and pads, long enough for M2.d
MIN_TRACK = 800
VIA = 190
VIA1_PAD = (210, 290)       # Metal1 around a via1, across and along the stub
DRAIN_PAD = 330             # Metal1 across a drain via, wide enough for M1.d on a 0.3 um finger
VIA_END = 145               # half a via plus its endcap enclosure
STRIP_OFFSET = 70           # S/D strip's left edge from the finger's diffusion start
GATE_OFFSET = 340           # gate's left edge from the finger's diffusion start
STRIP_PITCH_EXTRA = 380     # finger pitch is L plus this
ACTIVE_EXTRA = 300          # active width is fingers times pitch plus this
GATE_BAR = (480, 160)       # poly bar below the active: its bottom and top distance from the active
GATE_CONTACT_Y = 320        # contact centre below the active
GATE_METAL = (450, 190)     # Metal1 over the gate contacts: bottom and top distance from the active
GATE_METAL_SIDE = 180       # Metal1 beyond a gate contact's centre, enough for M1.d on one finger
CONTACT = 160
SOURCE_BAR = (200, 450)     # Metal1 bar over the sources: bottom and top distance above the active
BLOCK_GAP = 400
CHANNEL_MARGIN = 200
TIE_SIDE = 160              # dummy tie's Metal1 outside the dummy's outer strip
RING_MARGIN = 1000
REGION_GAP = 1000
PIN = 500
STRAP_MARGIN = 1500         # first strap to the slice below the arrays
STRAP_PITCH = 600
EDGE_MARGIN = 1000
SLICE_NETS = ("IREF", "TA", "VDD", "VSS")
# Nets that move when the bit changes: the comparator's first inverter T with the follower gate TP
# and the logic D, B and BN swing rail to rail, and the residue nets by a volt or more. The
# comparison node is a group of its own, as every charge it picks up goes straight into the
# decision. A spine keeps SWITCHING_SPACE from the spines of the other groups and STUB_SPACE from
# their Metal3 stubs. A track of any group but the quiet one has LOGIC_GAP empty tracks between it
# and a neighbour of another group. The rails are no group.
LOGIC = ("D", "B", "BN")
COMPARATOR = ("T", "TP")
COMPARISON = ("A", "TA")
SIGNAL = ("OUT", "X", "BD", "DMP", "LG", "ndc")
RAILS = ("VDD", "VSS")
SWITCHING_SPACE = 2000
STUB_SPACE = 1000
LOGIC_GAP = 1

# Stage 2 keeps its residue nets in the quiet set and lets its spines pass other sets' stubs at
# the least spacing. Routed with the residue set, its switching nets came closer to its input block
# and the bit turned back after each decision.
PLAIN_ROUTED = ("stage2",)

# Stage 4 draws the devices of its hysteresis, named from this prefix, in an array of their own
# above its other arrays. Packed among the others they moved the wiring of the whole tile, and the
# bit toggled on the stage bench where the tile without them did not.
SET_ASIDE = {"stage4": "XHY"}

# drawn finger widths, dummy length and the row widths tried, in um
FINGER_TARGET = 8.0
FINGER_MAX = 8.0
DUMMY_LENGTH = 0.5
WIDTHS_UM = tuple(range(20, 95, 5))
# an array's rows and channels stay under this height, so that every diffusion lies within 20 um
# of its ring (LU.a and LU.b)
REGION_HEIGHT_UM = 38.0


class TileError(Exception):
    pass


@dataclass
class Block:
    """One PCell instance: a run of fingers of one device."""
    device: object
    fingers: int
    finger_w: float
    dummy: bool = False
    matched: bool = False
    x: int = 0
    y: int = 0           # active's lower edge
    drawn_height: int = 0

    @property
    def length(self):
        return um(self.device.l)

    @property
    def pitch(self):
        return self.length + STRIP_PITCH_EXTRA

    @property
    def width(self):
        return self.fingers * self.pitch + ACTIVE_EXTRA

    @property
    def height(self):
        return self.drawn_height or um(self.finger_w)

    def strips(self):
        """Centres of the S/D strips, sources at even indices."""
        return [self.x + STRIP_OFFSET + M1_WIDTH // 2 + index * self.pitch for index in range(self.fingers + 1)]

    def gates(self):
        return [self.x + GATE_OFFSET + index * self.pitch + self.length // 2 for index in range(self.fingers)]


@dataclass
class Row:
    blocks: list
    centre: int = 0

    @property
    def below(self):
        return max(block.height // 2 + GATE_BAR[0] for block in self.blocks)

    @property
    def above(self):
        return max(block.height - block.height // 2 + SOURCE_BAR[1] for block in self.blocks)


@dataclass
class Region:
    name: str
    polarity: str
    rail: str
    rows: list = field(default_factory=list)


# floorplan

def drawn_fingers(device, merge=None):
    """Fingers of one width per device, the total width kept: wide ones split, narrow ones merged
    by the group's count where it divides theirs, or else by the largest divisor of their count
    under the target width."""
    finger = device.w / device.fingers
    if finger > FINGER_MAX:
        split = math.ceil(finger / FINGER_MAX)
        return [(device.fingers * split, finger / split)]
    if merge is None or device.fingers % merge:
        merge = largest_merge(device.fingers, finger, merge)
    return [(device.fingers // merge, finger * merge)]


def largest_merge(count, finger, most=None):
    target = max(FINGER_TARGET, finger) if most is None else most * finger
    return max(m for m in range(1, count + 1) if count % m == 0 and m * finger <= target)


def group_merge(devices):
    """One merge count for a group whose devices share a finger, so that their fingers stay equal.
    The kit's narrow-width effect turns unequal fingers into ratio errors: with each device merged
    on its own, the extracted stage 1 read 69 nA of comparator offset and 0.32 LSB on copy B,
    against 32 nA and 0.11 LSB with equal fingers. Devices of an odd count, the cascode bias
    copies of stage 1, do not hold the others to single fingers."""
    widths = {round(device.w / device.fingers, 6) for device in devices}
    if len(devices) < 2 or len(widths) > 1 or max(widths) > FINGER_MAX:
        return None
    even = [device.fingers for device in devices if device.fingers % 2 == 0]
    counts = even if even else [device.fingers for device in devices]
    return largest_merge(math.gcd(*counts), widths.pop())


def mirrored_sequence(devices, merge=None):
    """Fingers of one group in a common-centroid order: each device halved about the middle."""
    left, middle = [], []
    for device in devices:
        for count, width in drawn_fingers(device, merge):
            half, odd = divmod(count, 2)
            if half:
                left.append(Block(device, half, width))
            if odd:
                middle.append(Block(device, 1, width))
    right = [Block(block.device, block.fingers, block.finger_w) for block in reversed(left)]
    return left + middle + right


def copy_pairs(devices):
    """Devices named alike but for a last digit 1 or 2 are placed on both sides of the middle."""
    names = {device.name: device for device in devices}
    sequence, used = [], set()
    for device in devices:
        if device.name in used:
            continue
        partner = names.get(device.name[:-1] + "2") if device.name.endswith("1") else None
        if partner is not None:
            used.update((device.name, partner.name))
            sequence.append((device, partner))
    return sequence, [device for device in devices if device.name not in used]


def group_blocks(devices):
    """One group: copy pairs outermost, other devices halved about the middle."""
    pairs, rest = copy_pairs(devices)
    merge = group_merge(devices)
    left, right = [], []
    for first, second in pairs:
        for count, width in drawn_fingers(first, merge):
            left.append(Block(first, count, width))
        for count, width in drawn_fingers(second, merge):
            right.insert(0, Block(second, count, width))
    blocks = left + mirrored_sequence(rest, merge) + right
    for block in blocks:
        block.matched = len(devices) > 1
    return blocks


def groups(devices):
    """Devices sharing gate, source and length form a group, largest first; single devices by height."""
    grouped = {}
    for device in devices:
        grouped.setdefault((device.gate, device.source, device.l), []).append(device)
    matched = [members for members in grouped.values() if len(members) > 1]
    single = [members for members in grouped.values() if len(members) == 1]
    return (sorted(matched, key=lambda members: -sum(d.w * d.l for d in members))
            + sorted(single, key=lambda members: -members[0].w / members[0].fingers))


def dummy(block, rail):
    """A copy of the end finger beside a matched group, else a short device of the same width."""
    length = block.device.l if block.matched else DUMMY_LENGTH
    device = type(block.device)(f"dummy_{block.device.name}", block.device.polarity, rail, rail, rail, rail,
                                block.finger_w, length, 0, 0, 1)
    return Block(device, 1, block.finger_w, dummy=True)


def span(blocks):
    return sum(block.width + BLOCK_GAP for block in blocks)


def chunks(block, width):
    """The block as runs of fingers that each fit a row of the given width."""
    most = max(1, (width - BLOCK_GAP - ACTIVE_EXTRA) // block.pitch)
    if block.fingers <= most:
        return [block]
    pieces = []
    for start in range(0, block.fingers, most):
        count = min(most, block.fingers - start)
        pieces.append(Block(block.device, count, block.finger_w, matched=block.matched))
    return pieces


def pack(units, width, rail, first_fit=True):
    """Units, tallest first, into rows of at most the given width, with a dummy at each end of a row.
    With first fit, a unit goes into the first row with room for it, or else into rows of its own;
    without, the blocks simply fill row after row in order. A block longer than a row is cut."""
    rows = []
    units = [[piece for block in unit for piece in chunks(block, width)] for unit in units]
    for unit in units:
        home = next((row for row in rows if span(row) + span(unit) <= width), None) if first_fit else None
        if home is not None:
            home.extend(unit)
            continue
        current = [] if first_fit or not rows else rows.pop()
        for block in unit:
            if current and span(current) + block.width + BLOCK_GAP > width:
                rows.append(current)
                current = []
            current.append(block)
        rows.append(current)
    return [Row([dummy(row[0], rail)] + row + [dummy(row[-1], rail)]) for row in rows]


def region_key(device, aside=None):
    return bool(aside and device.name.startswith(aside)), device.polarity, device.bulk


def floorplan(cell, width, first_fit=True):
    """Regions of one cell, each a guarded array of rows no wider than the given width."""
    by_region = {}
    for device in cell.devices:
        by_region.setdefault(region_key(device, SET_ASIDE.get(cell.name)), []).append(device)
    regions = []
    for (apart, polarity, bulk), devices in sorted(by_region.items(),
                                                   key=lambda item: (item[0][0], item[0][1] != "nmos", item[0][2])):
        units = [group_blocks(members) for members in groups(devices)]
        units.sort(key=lambda unit: -max(block.finger_w for block in unit))
        well = '' if bulk in ('VDD', 'VSS') else '_' + bulk.lower()
        region = Region(f"{cell.name}_{polarity[0]}{well}{'_hysteresis' if apart else ''}_array", polarity, bulk)
        region.rows = pack(units, width, bulk, first_fit)
        regions.append(region)
    return regions


# drawing

def measure(tiler, block):
    """The PCell's active sets the block's size; it rounds a finger's width down to 5 nm."""
    cell, active = tiler.device(block.device.polarity, round(block.finger_w * block.fingers, 3),
                                block.device.l, block.fingers)
    expected = block.fingers * block.pitch + ACTIVE_EXTRA
    if active.width() != expected:
        raise TileError(f"{block.device.name}: the PCell's active is {active.width()} nm wide, expected {expected}")
    block.drawn_height = active.height()
    return cell, active


def draw_gate_bar(tiler, block):
    y0, half = block.y, block.length // 2
    gates = block.gates()
    tiler.box("GatPoly", gates[0] - half, y0 - GATE_BAR[0], gates[-1] + half, y0 - GATE_BAR[1])
    for x in gates:
        tiler.box("Cont", x - CONTACT // 2, y0 - GATE_CONTACT_Y - CONTACT // 2,
                  x + CONTACT // 2, y0 - GATE_CONTACT_Y + CONTACT // 2)
    return gates


def draw_block(tiler, block):
    """The PCell with a gate bar below, a source bar above and a Metal2 bar on the drains."""
    cell, active = measure(tiler, block)
    tiler.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(block.x - active.left, block.y - active.bottom)))
    top = block.y + block.height
    strips = block.strips()
    gates = draw_gate_bar(tiler, block)
    tiler.box("Metal1", gates[0] - GATE_METAL_SIDE, block.y - GATE_METAL[0], gates[-1] + GATE_METAL_SIDE,
              block.y - GATE_METAL[1])
    if block.dummy:
        return None

    # sources
    sources = strips[0::2]
    for x in sources:
        tiler.box("Metal1", x - M1_WIDTH // 2, top - 10, x + M1_WIDTH // 2, top + SOURCE_BAR[1])
    tiler.box("Metal1", sources[0] - M1_WIDTH // 2, top + SOURCE_BAR[0], sources[-1] + M1_WIDTH // 2,
              top + SOURCE_BAR[1])

    # drains
    drains = strips[1::2]
    middle = grid(block.y + block.height // 2)
    for x in drains:
        tiler.box("Metal1", x - DRAIN_PAD // 2, middle - VIA1_PAD[1] // 2, x + DRAIN_PAD // 2,
                  middle + VIA1_PAD[1] // 2)
        tiler.box("Via1", x - VIA // 2, middle - VIA // 2, x + VIA // 2, middle + VIA // 2)
    centre = grid((drains[0] + drains[-1]) // 2)
    left = min(drains[0] - VIA_END, centre - MIN_BAR // 2)
    right = max(drains[-1] + VIA_END, centre + MIN_BAR // 2)
    tiler.box("Metal2", left, middle - WIRE // 2, right, middle + WIRE // 2)
    return {"gate": gates, "source": sources, "drain": drains, "middle": middle,
            "gate_bottom": block.y - GATE_METAL[0], "source_top": top + SOURCE_BAR[1],
            "gate_via": block.y - (GATE_METAL[0] + GATE_METAL[1]) // 2,
            "source_via": top + (SOURCE_BAR[0] + SOURCE_BAR[1]) // 2}


def draw_dummy_tie(tiler, block, ring_inner):
    """An end dummy's strips, gate and the ring beside it tied in Metal1."""
    top = block.y + block.height
    strips = block.strips()
    left_side = ring_inner < block.x
    outer = strips[0] if left_side else strips[-1]
    direction = -1 if left_side else 1
    tie = outer + direction * (M1_WIDTH // 2 + M1_SPACE + TIE_SIDE // 2)
    for x in strips:
        tiler.box("Metal1", x - M1_WIDTH // 2, top - 10, x + M1_WIDTH // 2, top + SOURCE_BAR[1])
    low, high = sorted((tie, ring_inner))
    tiler.box("Metal1", min(strips[0] - M1_WIDTH // 2, low - TIE_SIDE // 2), top + SOURCE_BAR[0],
              max(strips[-1] + M1_WIDTH // 2, high + TIE_SIDE // 2), top + SOURCE_BAR[1])
    tiler.box("Metal1", tie - TIE_SIDE // 2, block.y - GATE_METAL[0], tie + TIE_SIDE // 2, top + SOURCE_BAR[1])
    gates = block.gates()
    tiler.box("Metal1", min(gates[0] - GATE_METAL_SIDE, tie - TIE_SIDE // 2), block.y - GATE_METAL[0],
              max(gates[-1] + GATE_METAL_SIDE, tie + TIE_SIDE // 2), block.y - GATE_METAL[1])


def net_group(net, plain=False):
    if net in RAILS:
        return None
    if net in COMPARISON:
        return "comparison"
    if net in SIGNAL and not plain:
        return "signal"
    return "logic" if net in LOGIC else "comparator" if net in COMPARATOR else "quiet"


def gap_between(first, second, plain=False):
    """Empty tracks between two neighbouring tracks."""
    groups = {net_group(first, plain), net_group(second, plain)}
    return LOGIC_GAP if len(groups) == 2 and None not in groups and groups - {"quiet"} else 0


class Channel:
    """Tracks of one channel on Metal2 and Metal4, the nets from the row below first."""

    def __init__(self, plain=False):
        self.nets = {layer: {"below": [], "above": []} for layer in TRACK_LAYERS}
        self.bottom = 0
        self.plain = plain

    def add(self, layer, side, net):
        if net not in self.nets[layer][side]:
            self.nets[layer][side].append(net)

    def has(self, layer, net):
        return net in self.order(layer)

    def order(self, layer):
        below, above = self.nets[layer]["below"], self.nets[layer]["above"]
        both = [net for net in below if net in above]
        return [net for net in below if net not in both] + both + [net for net in above if net not in both]

    def slots(self, layer):
        """The tracks in order, None for an empty one."""
        result = []
        for net in self.order(layer):
            if result:
                result += [None] * gap_between(result[-1], net, self.plain)
            result.append(net)
        return result

    def load(self):
        return max(len(self.slots(layer)) for layer in TRACK_LAYERS)

    def y(self, layer, net):
        return self.bottom + CHANNEL_MARGIN + WIRE_PITCH // 2 + self.slots(layer).index(net) * WIRE_PITCH

    @property
    def height(self):
        return 2 * CHANNEL_MARGIN + max(1, self.load()) * WIRE_PITCH


def free(wires, left, right, low, high, space):
    return all(right + space <= other[0] or other[1] + space <= left or high + space <= other[2]
               or other[3] + space <= low for other in wires)


class RegionDrawing:
    """One guarded array: rows of blocks with channels between them, in a subcell of its own."""

    def __init__(self, tiler, region, plain=False):
        self.region = region
        self.parent = tiler
        self.tiler = None          # the array's own cell, made when it is drawn
        self.channels = [Channel(plain) for _ in range(len(region.rows) + 1)]
        self.connections = {}      # (channel, layer, net) -> x of each via
        self.drains = {}           # block -> (channel, layer)
        self.m1, self.m3 = [], []
        self.offset = 0
        self.layout_rows()

    def layout_rows(self):
        region = self.region
        for row in region.rows:
            x = 0
            for block in row.blocks:
                measure(self.parent, block)
                block.x = x
                x += block.width + BLOCK_GAP
        self.assign_tracks()
        y = 0
        for index, row in enumerate(region.rows):
            self.channels[index].bottom = y
            y += self.channels[index].height
            row.centre = grid(y + row.below)
            y = grid(row.centre + row.above)
            for block in row.blocks:
                block.y = grid(row.centre - block.height // 2)
        self.channels[-1].bottom = y
        self.height = y + self.channels[-1].height
        self.width = max(row.blocks[-1].x + row.blocks[-1].width for row in region.rows)
        self.inner = db.Box(-RING_MARGIN, 0, self.width + RING_MARGIN, self.height)

    def assign_tracks(self):
        """Gates below their row and sources above it on Metal2; a drain joins its net's Metal2 track
        above the row, or else takes a Metal4 track there. Drains only go up, so the Metal3 wires
        in a channel all come from one row."""
        rows = [(index, block) for index, row in enumerate(self.region.rows) for block in row.blocks
                if not block.dummy]
        for index, block in rows:
            self.channels[index].add("Metal2", "above", block.device.gate)
            self.channels[index + 1].add("Metal2", "below", block.device.source)
        self.channels[-1].add("Metal2", "below", self.region.rail)
        for index, block in rows:
            net = block.device.drain
            layer = "Metal2" if self.channels[index + 1].has("Metal2", net) else "Metal4"
            self.drains[id(block)] = (index + 1, layer)
            self.channels[index + 1].add(layer, "below", net)

    @property
    def outer(self):
        margin = RING + (NWELL_OVER_RING if self.region.polarity == "pmos" else PSD_OVER_RING)
        return self.inner.enlarged(margin)

    def route(self):
        """Blocks, dummy ties and the vertical wires from every terminal to its track."""
        self.tiler = Tiler(self.region.name, parent=self.parent)
        for index, row in enumerate(self.region.rows):
            for position, block in enumerate(row.blocks):
                anchors = draw_block(self.tiler, block)
                if block.dummy:
                    draw_dummy_tie(self.tiler, block, self.inner.left if position == 0 else self.inner.right)
                    continue

                # gate down and source up in Metal1, or in Metal3 where Metal1 is taken; drain up in Metal3
                self.stub(block, index, "Metal2", block.device.gate, anchors["gate"], anchors["gate_bottom"],
                          anchors["gate_via"], down=True)
                self.stub(block, index + 1, "Metal2", block.device.source, anchors["source"],
                          anchors["source_top"], anchors["source_via"], down=False)
                channel, layer = self.drains[id(block)]
                self.stub(block, channel, layer, block.device.drain, anchors["drain"], None,
                          anchors["middle"], down=False)

    def stub(self, block, index, layer, net, candidates, edge, via_y, down):
        """A vertical wire from the block to the net's track at the first free place: in Metal1 from
        the edge of a Metal1 bar, or in Metal3 from a via on the bar. A drain's bar is on Metal2
        and has no edge for Metal1."""
        y = self.channels[index].y(layer, net)
        middle = len(candidates) // 2
        order = sorted(candidates, key=lambda value: abs(candidates.index(value) - middle))
        wires = ("Metal3",) if edge is None else ("Metal1", "Metal3")
        for wire in wires:
            begin = edge if wire == "Metal1" else via_y + (VIA_END if down else -VIA_END)
            low, high = (y - VIA_END, begin) if down else (begin, y + VIA_END)
            taken = self.m1 if wire == "Metal1" else self.m3
            half = VIA1_PAD[0] // 2 if wire == "Metal1" else WIRE // 2
            # two Metal1 stubs on one track put their vias at one height (V1.b)
            space = max(M1_SPACE, VIA + VIA1_SPACE - VIA1_PAD[0]) if wire == "Metal1" else M3_SPACE
            spot = next((x for x in order if free(taken, x - half, x + half, low, high, space)), None)
            if spot is None:
                continue
            taken.append((spot - half, spot + half, low, high, net))
            if wire == "Metal1":
                self.tiler.box("Metal1", spot - M1_WIDTH // 2, low, spot + M1_WIDTH // 2, high)
                self.tiler.via1(spot, y)
            else:
                self.tiler.box("Metal3", spot - WIRE // 2, low, spot + WIRE // 2, high)
                via_up(self.tiler, layer, spot, y)
                if edge is not None:
                    self.tiler.box("Via1", spot - VIA // 2, via_y - VIA // 2, spot + VIA // 2, via_y + VIA // 2)
                via_up(self.tiler, "Metal2", spot, via_y, pad=MIN_BAR // 2)
            self.connections.setdefault((index, layer, net), []).append(spot)
            return
        raise TileError(f"{self.region.name}: no free place for {block.device.name}'s wire to {net}")

    def tracks(self):
        """(net, y, xs) of every track, in tile coordinates."""
        for index, channel in enumerate(self.channels):
            for layer in TRACK_LAYERS:
                for net in channel.order(layer):
                    yield net, self.offset + channel.y(layer, net), self.connections.get((index, layer, net), [])

    def finish(self, spines):
        """Tracks, the rail onto the ring and shared nets out to their spines, then the guard."""
        tiler, region = self.tiler, self.region
        ring_x = self.inner.left - RING // 2
        for index, channel in enumerate(self.channels):
            for layer in TRACK_LAYERS:
                for net in channel.order(layer):
                    y = channel.y(layer, net)
                    xs = list(self.connections.get((index, layer, net), []))
                    if net == region.rail and layer == "Metal2":
                        xs.append(ring_x)
                        tiler.via1(ring_x, y)
                    if net in spines:
                        xs.append(spines[net])
                        via_up(tiler, layer, spines[net], y)
                    if not xs:
                        raise TileError(f"{region.name}: net {net} has a track but nothing on it")
                    left, right = min(xs) - VIA_END, max(xs) + VIA_END
                    if right - left < MIN_TRACK:
                        right = left + MIN_TRACK
                    tiler.box(layer, left, y - WIRE // 2, right, y + WIRE // 2)

        tiler.guard(self.inner, region.polarity)


def via_up(tiler, layer, x, y, pad=VIA_END):
    """A via from a horizontal wire on Metal2 or Metal4 to a vertical one on Metal3."""
    half = VIA // 2
    tiler.box("Via2" if layer == "Metal2" else "Via3", x - half, y - half, x + half, y + half)
    tiler.box(layer, x - pad, y - WIRE // 2, x + pad, y + WIRE // 2)
    tiler.box("Metal3", x - WIRE // 2, y - VIA_END, x + WIRE // 2, y + VIA_END)


def grid(value):
    return GRID * round(value / GRID)




def place_spine(wires, low, high, near, left, right, apart=(), stubs=()):
    """The free x nearest to the given one for a Metal3 wire over the given span, SWITCHING_SPACE
    clear of the spines apart and STUB_SPACE clear of the stubs."""
    half = WIRE // 2
    steps = range(0, max(right - left, 0) // GRID + 1)
    for step in sorted(steps, key=lambda k: abs(left + k * GRID - near)):
        x = left + step * GRID
        if (free(wires, x - half, x + half, low, high, M3_SPACE)
                and free(apart, x - half, x + half, low, high, SWITCHING_SPACE)
                and free(stubs, x - half, x + half, low, high, STUB_SPACE)):
            return x
    return None


def limited(drawing):
    """True when an array is too tall for its ring to tie every diffusion within 20 um (LU.a, LU.b)."""
    return drawing.height > um(REGION_HEIGHT_UM)


def drawn_regions(tiler, cell, width, first_fit=True):
    """Regions of the floorplan, a tall one split into arrays of consecutive rows."""
    drawings = []
    plain = cell.name in PLAIN_ROUTED
    for region in floorplan(cell, width, first_fit):
        pieces, parts = [region.rows], 1
        while (any(limited(RegionDrawing(tiler, Region(region.name, region.polarity, region.rail, rows), plain))
                   for rows in pieces) and parts < len(region.rows)):
            parts += 1
            size = math.ceil(len(region.rows) / parts)
            pieces = [region.rows[start:start + size] for start in range(0, len(region.rows), size)]
        for number, rows in enumerate(pieces):
            name = region.name if len(pieces) == 1 else region.name.replace("_array", f"{number + 1}_array")
            drawings.append(RegionDrawing(tiler, Region(name, region.polarity, region.rail, rows), plain))
    for drawing in drawings:
        if limited(drawing):
            raise TileError(f"{drawing.region.name} is {drawing.height / 1000:.1f} um tall, over "
                            f"{REGION_HEIGHT_UM} um with one row")
    return drawings


def tile(cell, width_um, first_fit=True):
    """The GDS of one stage tile or trim slice. A trimmed stage brings the nets it shares with its
    slice out on its right edge, and the slice on its left edge, on Metal4 straps at the same
    heights below the arrays, so that the slice abuts the stage."""
    side = "left" if cell.name.startswith("trim") else "right"
    shared = [net for net in SLICE_NETS if net in cell.ports] if "TA" in cell.ports else []
    tiler = Tiler(cell.name)
    plain = cell.name in PLAIN_ROUTED
    drawings = drawn_regions(tiler, cell, um(width_um), first_fit)

    # regions stacked from the bottom, NMOS first
    y = 0
    for drawing in drawings:
        drawing.offset = y - drawing.outer.bottom
        y = drawing.offset + drawing.outer.top + REGION_GAP
    for drawing in drawings:
        drawing.route()
    top = max(drawing.offset + drawing.outer.top for drawing in drawings) + PIN

    # a spine for every port and every net on more than one track, over the devices where Metal3 is free
    places = {}
    for drawing in drawings:
        for net, y, xs in drawing.tracks():
            places.setdefault(net, []).append((y, xs))
    missing = [net for net in cell.ports if net not in places]
    if missing:
        raise TileError(f"{cell.name}: ports {', '.join(missing)} reach no track")
    spined = list(cell.ports) + sorted(net for net in places if len(places[net]) > 1 and net not in cell.ports)
    wires = [(left, right, low + drawing.offset, high + drawing.offset, net)
             for drawing in drawings for left, right, low, high, net in drawing.m3]
    left = min(drawing.inner.left for drawing in drawings)
    right = max(drawing.inner.right for drawing in drawings)
    spines = {}
    tiler.spines = {}
    tiler.stubs = list(wires)
    grouped = {}
    straps = {net: -STRAP_MARGIN - index * STRAP_PITCH for index, net in enumerate(shared)}
    for net in spined:
        ys = [y for y, _ in places[net]] + ([straps[net]] if net in straps else [])
        xs = [x for _, track in places[net] for x in track]
        low, high = min(ys) - VIA_END, (top if net in cell.ports else max(ys) + VIA_END)
        group = net_group(net, plain)
        apart = [wire for other, wires_of in grouped.items() if group and other != group for wire in wires_of]
        stubs = [stub for stub in tiler.stubs
                 if group and not plain and net_group(stub[4]) not in (None, group)]
        x = place_spine(wires, low, high, sum(xs) / len(xs) if xs else left, left, right, apart, stubs)
        if x is None:
            raise TileError(f"{cell.name}: no free place for the spine of {net}")
        spines[net] = x
        wires.append((x - WIRE // 2, x + WIRE // 2, low, high))
        tiler.spines[net] = wires[-1]
        if group:
            grouped.setdefault(group, []).append(wires[-1])
        tiler.box("Metal3", x - WIRE // 2, low, x + WIRE // 2, high)
        if net in cell.ports:
            tiler.pin("Metal3", net, x - WIRE // 2, top - PIN, x + WIRE // 2, top)

    for drawing in drawings:
        drawing.finish({net: x for net, x in spines.items()})
        tiler.top.insert(db.CellInstArray(drawing.tiler.top.cell_index(), db.Trans(0, drawing.offset)))

    # straps to the edge the slice and its stage share
    outer_left = min(drawing.outer.left for drawing in drawings) - EDGE_MARGIN
    outer_right = max(drawing.outer.right for drawing in drawings) + EDGE_MARGIN
    for net, y in straps.items():
        x = spines[net]
        via_up(tiler, "Metal4", x, y)
        edge = outer_right if side == "right" else outer_left
        low, high = sorted((x, edge))
        tiler.box("Metal4", low, y - WIRE // 2, high, y + WIRE // 2)
        pin = (edge - PIN, edge) if side == "right" else (edge, edge + PIN)
        tiler.pin("Metal4", net, pin[0], y - WIRE // 2, pin[1], y + WIRE // 2)
    return tiler


def area_um2(tiler):
    box = tiler.top.bbox()
    return box.width() * box.height() / 1e6


def best_tile(cell):
    """The tile of least area over a few row widths."""
    best = None
    for width in WIDTHS_UM:
        for first_fit in (True, False):
            try:
                drawn = tile(cell, width, first_fit)
            except TileError:
                continue
            if best is None or area_um2(drawn) < area_um2(best):
                best = drawn
    if best is None:
        raise TileError(f"{cell.name}: no row width from {WIDTHS_UM[0]} to {WIDTHS_UM[-1]} um gives a tile")
    return best


def build(cell, folder, width_um=None):
    drawn = tile(cell, width_um) if width_um else best_tile(cell)
    return drawn.write(Path(folder) / f"{cell.name}.gds")


def main(argv=None):
    from . import sizing, stagecell

    parser = argparse.ArgumentParser(prog="adcgen tiles")
    parser.add_argument("cells", nargs="*", help="tile names (default: every stage tile and trim slice)")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--width", type=float, help="row width in um")
    args = parser.parse_args(argv)
    known = {}
    for plan in sizing.plan_chain(tables=args.tables):
        known.setdefault(plan.cell, stagecell.stage(plan))
        if plan.trimmed:
            known.setdefault(plan.slice_cell, stagecell.trim_slice(plan))
    for name in args.cells or list(known):
        if name not in known:
            parser.error(f"unknown tile '{name}': expected one of {', '.join(known)}")
        print(build(known[name], args.out, args.width))


if __name__ == "__main__":
    main()
