import math

import klayout.db as db
import pytest

from adcgen import cells, sizing, stagecell, tiles

# the module's tests share its fixtures, so they run on one worker
pytestmark = pytest.mark.xdist_group("tiles_plans")


@pytest.fixture(scope="module")
def plans():
    return sizing.plan_chain()


@pytest.fixture(scope="module")
def stage_n(plans):
    return next(stagecell.stage(plan) for plan in plans if plan.cell == "stage_n")


def device(name="XM", w=8.0, l=1.0, fingers=1, gate="G", source="VSS", drain="D"):
    return cells.Device(name, "nmos", drain, gate, source, "VSS", w, l, 0, 0, fingers)


# finger choice

def test_narrow_fingers_merge_by_a_divisor():
    runs = tiles.drawn_fingers(device(w=12 * 0.328, l=10, fingers=12))
    assert len(runs) == 1
    count, width = runs[0]
    assert 12 % count == 0
    assert count * width == pytest.approx(12 * 0.328)
    assert width <= tiles.FINGER_TARGET


def test_wide_finger_splits():
    count, width = tiles.drawn_fingers(device(w=2.5 * tiles.FINGER_MAX, fingers=1))[0]
    assert count == 3 and width == pytest.approx(2.5 * tiles.FINGER_MAX / 3)


def test_finger_at_the_limit_stays_whole():
    assert tiles.drawn_fingers(device(w=tiles.FINGER_MAX, fingers=1)) == [(1, tiles.FINGER_MAX)]
    count, _ = tiles.drawn_fingers(device(w=tiles.FINGER_MAX + 0.01, fingers=1))[0]
    assert count == 2


# floorplan

def test_every_device_keeps_its_width(stage_n):
    regions = tiles.floorplan(stage_n, tiles.um(40))
    drawn = {}
    for region in regions:
        for row in region.rows:
            for block in row.blocks:
                if not block.dummy:
                    drawn[block.device.name] = drawn.get(block.device.name, 0.0) + block.fingers * block.finger_w
    assert set(drawn) == {device.name for device in stage_n.devices}
    for item in stage_n.devices:
        assert drawn[item.name] == pytest.approx(item.w), item.name


def test_dummies_only_at_row_ends(stage_n):
    for region in tiles.floorplan(stage_n, tiles.um(40)):
        for row in region.rows:
            flags = [block.dummy for block in row.blocks]
            assert flags[0] and flags[-1] and not any(flags[1:-1]), region.name
            for end in (row.blocks[0], row.blocks[-1]):
                terminals = {end.device.gate, end.device.source, end.device.drain}
                assert terminals == {region.rail}


def test_regions_by_polarity_and_bulk(plans):
    stage2 = next(stagecell.stage(plan) for plan in plans if plan.cell == "stage2")
    regions = tiles.floorplan(stage2, tiles.um(60))
    keys = {(region.polarity, region.rail) for region in regions}
    assert ("nmos", "VSS") in keys and ("pmos", "VDD") in keys
    assert ("pmos", "G") in keys, "the follower's own well is tied to G"


def test_copy_pairs_sit_either_side_of_the_middle(stage_n):
    units = [d for d in stage_n.devices if d.name in ("XMD", "XMA1", "XMA2", "XMB1", "XMB2")]
    names = [block.device.name for block in tiles.group_blocks(units)]
    middle = (len(names) - 1) / 2
    for first, second in (("XMA1", "XMA2"), ("XMB1", "XMB2")):
        left = [i for i, name in enumerate(names) if name == first]
        right = [i for i, name in enumerate(names) if name == second]
        assert math.isclose(sum(left) / len(left) + sum(right) / len(right), 2 * middle)
    diode = [i for i, name in enumerate(names) if name == "XMD"]
    assert sum(diode) / len(diode) == pytest.approx(middle)


# height limit

class Drawn:
    def __init__(self, height):
        self.height = height


@pytest.mark.parametrize("height, expected", [(tiles.um(tiles.REGION_HEIGHT_UM), False),
                                              (tiles.um(tiles.REGION_HEIGHT_UM) + tiles.GRID, True)])
def test_height_limit(height, expected):
    assert tiles.limited(Drawn(height)) is expected


def test_stage4_draws_its_hysteresis_in_an_array_of_its_own(plans):
    cells = {plan.cell: stagecell.stage(plan) for plan in plans if plan.cell in ("stage4", "stage_p")}
    regions = tiles.floorplan(cells["stage4"], tiles.um(45))
    names = {region.name: {block.device.name for row in region.rows for block in row.blocks if not block.dummy}
             for region in regions}
    assert names["stage4_n_hysteresis_array"] == {"XHY", "XHYA", "XHYD"}
    assert regions[-1].name == "stage4_n_hysteresis_array"
    assert not any(name.startswith("XHY") for region, members in names.items()
                   if region != "stage4_n_hysteresis_array" for name in members)
    others = tiles.floorplan(cells["stage_p"], tiles.um(45))
    assert not any("hysteresis" in region.name for region in others)
    assert {"XHY", "XHYA", "XHYD"} <= {block.device.name for region in others for row in region.rows
                                        for block in row.blocks}


@pytest.mark.parametrize("name, aside, apart", [("XHYA", "XHY", True), ("XHY", "XHY", True), ("XH", "XHY", False),
                                                ("XHYA", None, False), ("XF", "XHY", False)])
def test_only_devices_of_the_set_aside_prefix_leave_their_region(name, aside, apart):
    assert tiles.region_key(device(name=name), aside) == (apart, "nmos", "VSS")


def test_tall_region_is_split(stage_n):
    tiler = tiles.Tiler("probe")
    drawings = tiles.drawn_regions(tiler, stage_n, tiles.um(20))
    assert all(drawing.height <= tiles.um(tiles.REGION_HEIGHT_UM) for drawing in drawings)
    assert len({drawing.region.name for drawing in drawings}) == len(drawings)


# tile and its choice

def test_tile_has_one_top_cell_and_every_port(stage_n):
    drawn = tiles.tile(stage_n, 40)
    assert [cell.name for cell in drawn.layout.top_cells()] == ["stage_n"]
    labels = set()
    layer = drawn.layers["Metal3.text"]
    for shape in drawn.top.shapes(layer).each():
        labels.add(shape.text.string)
    assert labels == set(stage_n.ports)


def test_port_without_track_fails():
    lonely = cells.Cell("lonely", ("G", "D", "VSS", "NC"), (device(), device("XM2")), "nmos", "VSS")
    with pytest.raises(tiles.TileError, match="NC"):
        tiles.tile(lonely, 20)


class Fake:
    def __init__(self, area):
        self.area = area


@pytest.mark.parametrize("areas", [(300.0, 200.0, 400.0, 500.0), (200.0, 300.0, 400.0, 500.0),
                                   (500.0, 400.0, 300.0, 200.0)])
def test_best_tile_is_least_area(monkeypatch, areas):
    widths = iter(areas)
    monkeypatch.setattr(tiles, "WIDTHS_UM", (10, 20))
    monkeypatch.setattr(tiles, "tile", lambda cell, width, first_fit: Fake(next(widths)))
    monkeypatch.setattr(tiles, "area_um2", lambda drawn: drawn.area)
    assert tiles.best_tile(None).area == min(areas)


def test_best_tile_skips_widths_that_fail(monkeypatch):
    def tile(cell, width, first_fit):
        if width == 10:
            raise tiles.TileError("no free place")
        return Fake(width)

    monkeypatch.setattr(tiles, "WIDTHS_UM", (10, 20))
    monkeypatch.setattr(tiles, "tile", tile)
    monkeypatch.setattr(tiles, "area_um2", lambda drawn: drawn.area)
    assert tiles.best_tile(None).area == 20


def test_no_width_fits(monkeypatch):
    def tile(cell, width, first_fit):
        raise tiles.TileError("no free place")

    monkeypatch.setattr(tiles, "tile", tile)
    with pytest.raises(tiles.TileError, match="no row width"):
        tiles.best_tile(cells.Cell("nothing", (), (), "nmos", "VSS"))


def test_unknown_tile_name():
    with pytest.raises(SystemExit):
        tiles.main(["stage9", "--out", "/nonexistent"])


# equal fingers in a ratio group

def test_ratio_group_keeps_one_finger_width(stage_n):
    group = next(members for members in tiles.groups(stage_n.devices) if "XMR1" in {d.name for d in members})
    assert {"XMR0", "XPA", "XPB1", "XPB2", "XPQ"} <= {d.name for d in group}
    widths = {round(block.finger_w, 6) for block in tiles.group_blocks(group)}
    assert len(widths) == 1


@pytest.mark.parametrize("counts", [(64, 12, 5), (5, 12, 64)])
def test_odd_bias_copy_does_not_set_the_merge(counts):
    members = [device(f"X{i}", w=0.5 * n, l=5, fingers=n, gate="IREF") for i, n in enumerate(counts)]
    merge = tiles.group_merge(members)
    assert merge == 4
    assert tiles.drawn_fingers(members[counts.index(12)], merge) == [(3, pytest.approx(2.0))]
    count, width = tiles.drawn_fingers(members[counts.index(5)], merge)[0]
    assert count * width == pytest.approx(2.5) and width <= 4 * 0.5


def test_group_of_unequal_fingers_merges_alone():
    members = [device("XA", w=2.0, fingers=4), device("XB", w=3.0, fingers=4)]
    assert tiles.group_merge(members) is None


# the slice abuts its stage

def edge_pins(drawn):
    layer = drawn.layers["Metal4.text"]
    return {shape.text.string: shape.text.y for shape in drawn.top.shapes(layer).each()}


def test_slice_abuts_its_stage(plans):
    plan = next(plan for plan in plans if plan.cell == "stage3")
    stage, piece = tiles.tile(stagecell.stage(plan), 40), tiles.tile(stagecell.trim_slice(plan), 40)
    assert edge_pins(stage) == edge_pins(piece)
    assert set(edge_pins(stage)) == set(tiles.SLICE_NETS)

    # the slice placed against the stage's right edge: each strap meets its partner and nothing else
    # comes near the seam
    seam = stage.top.bbox().right
    shift = db.Trans(seam - piece.top.bbox().left, 0)
    assert all(strap.bbox().right == seam for strap in straps(stage))
    near = db.Box(seam - tiles.EDGE_MARGIN // 2, -10 ** 7, seam + tiles.EDGE_MARGIN // 2, 10 ** 7)
    for drawn, trans in ((stage, db.Trans()), (piece, shift)):
        for name, layer in drawn.layers.items():
            if name.startswith("Metal4"):
                continue
            shapes = db.Region(drawn.top.begin_shapes_rec(layer)).transformed(trans)
            assert (shapes & db.Region(near)).is_empty(), name
    left = db.Region(straps(stage))
    right = db.Region(straps(piece)).transformed(shift)
    assert (left + right).merged().count() == len(tiles.SLICE_NETS)


def straps(drawn):
    return [box for box in db.Region(drawn.top.begin_shapes_rec(drawn.layers["Metal4"])).merged().each()
            if box.bbox().bottom < 0]


def test_untrimmed_stage_has_no_straps(stage_n):
    assert edge_pins(tiles.tile(stage_n, 40)) == {}


# spines of the comparator nets

def test_a_spine_keeps_its_distance_from_the_wires_apart():
    apart = [(10000 - tiles.WIRE // 2, 10000 + tiles.WIRE // 2, 0, 5000)]
    x = tiles.place_spine([], 0, 5000, 10000 + tiles.WIRE + tiles.SWITCHING_SPACE - tiles.GRID, 0, 40000, apart)
    assert x - tiles.WIRE // 2 - (10000 + tiles.WIRE // 2) == tiles.SWITCHING_SPACE
    assert tiles.place_spine([], 0, 5000, 8000, 0, 40000, apart) == 10000 - tiles.WIRE - tiles.SWITCHING_SPACE


def test_a_spine_beside_a_wire_apart_but_clear_of_its_span_stays_where_it_is():
    apart = [(10000 - tiles.WIRE // 2, 10000 + tiles.WIRE // 2, 0, 5000)]
    low = 5000 + tiles.SWITCHING_SPACE
    assert tiles.place_spine([], low, low + 5000, 10500, 0, 40000, apart) == 10500
    assert tiles.place_spine([], low - tiles.GRID, low + 5000, 10500, 0, 40000, apart) != 10500


def test_no_place_for_a_spine_among_wires_apart():
    apart = [(2000, 2200, 0, 5000)]
    assert tiles.place_spine([], 0, 5000, 2100, 0, 4000, apart) is None


def test_a_spine_keeps_its_distance_from_a_stub_of_another_group():
    stub = (10000 - tiles.WIRE // 2, 10000 + tiles.WIRE // 2, 0, 5000, "OUT")
    x = tiles.place_spine([stub], 0, 5000, 10500, 0, 40000, stubs=[stub])
    assert x - tiles.WIRE // 2 - (10000 + tiles.WIRE // 2) == tiles.STUB_SPACE
    assert tiles.place_spine([stub], 0, 5000, 9500, 0, 40000, stubs=[stub]) == 10000 - tiles.WIRE - tiles.STUB_SPACE
    assert tiles.place_spine([stub], 0, 5000, 10500, 0, 40000) == 10500


def test_a_spine_just_clear_of_a_stub_stays_where_it_is():
    stub = (10000 - tiles.WIRE // 2, 10000 + tiles.WIRE // 2, 0, 5000, "DMP")
    clear = 10000 + tiles.WIRE + tiles.STUB_SPACE
    assert tiles.place_spine([stub], 0, 5000, clear, 0, 40000, stubs=[stub]) == clear
    assert tiles.place_spine([stub], 0, 5000, clear - tiles.GRID, 0, 40000, stubs=[stub]) == clear


def spans_meet(first, second, space):
    return not (first[1] + space <= second[0] or second[1] + space <= first[0]
                or first[3] + space <= second[2] or second[3] + space <= first[2])


@pytest.mark.parametrize("name", ["stage1", "stage_p"])
def test_spines_of_different_groups_keep_clear_of_each_other(plans, name):
    cell = next(stagecell.stage(plan) for plan in plans if plan.cell == name)
    drawn = tiles.tile(cell, 45)
    grouped = {net: (tiles.net_group(net), box) for net, box in drawn.spines.items() if tiles.net_group(net)}
    assert {"D", "B", "T", "IREF", "OUT"} <= set(grouped)
    close = [(a, b) for a, (group_a, first) in grouped.items() for b, (group_b, second) in grouped.items()
             if group_a != group_b and spans_meet(first, second, tiles.SWITCHING_SPACE)]
    assert not close


@pytest.mark.parametrize("name", ["stage1", "stage4"])
def test_spines_keep_clear_of_the_stubs_of_other_groups(plans, name):
    cell = next(stagecell.stage(plan) for plan in plans if plan.cell == name)
    drawn = tiles.tile(cell, 45)
    assert {"OUT", "DMP", "IREF"} <= {stub[4] for stub in drawn.stubs}
    close = [(net, stub[4]) for net, spine in drawn.spines.items() for stub in drawn.stubs
             if tiles.net_group(net) and tiles.net_group(stub[4]) not in (None, tiles.net_group(net))
             and spans_meet(spine, stub, tiles.STUB_SPACE)]
    assert not close


@pytest.mark.parametrize("first, second, gap", [
    ("D", "IREF", tiles.LOGIC_GAP), ("IREF", "D", tiles.LOGIC_GAP), ("B", "T", tiles.LOGIC_GAP),
    ("TP", "BN", tiles.LOGIC_GAP), ("BD", "BN", tiles.LOGIC_GAP), ("X", "BD", 0), ("D", "VDD", 0),
    ("VSS", "B", 0), ("B", "BN", 0), ("T", "IREF", tiles.LOGIC_GAP), ("IREF", "TA", tiles.LOGIC_GAP),
    ("TA", "T", tiles.LOGIC_GAP), ("A", "BD", tiles.LOGIC_GAP), ("TA", "VSS", 0), ("T", "TP", 0),
    ("OUT", "IREF", tiles.LOGIC_GAP), ("QCAS", "DMP", tiles.LOGIC_GAP), ("LG", "OUT", 0), ("DMP", "ndc", 0),
    ("OUT", "D", tiles.LOGIC_GAP), ("IN", "IREF", 0)])
def test_a_track_of_any_group_but_the_quiet_one_keeps_a_gap_from_another_group(first, second, gap):
    assert tiles.gap_between(first, second) == gap


@pytest.mark.parametrize("first, second", [("OUT", "IREF"), ("IREF", "OUT"), ("DMP", "QCAS"), ("X", "IN")])
def test_plain_routing_keeps_the_residue_nets_with_the_quiet_ones(first, second):
    assert tiles.gap_between(first, second) == tiles.LOGIC_GAP
    assert tiles.gap_between(first, second, plain=True) == 0
    assert tiles.gap_between(first, "T", plain=True) == tiles.LOGIC_GAP


def test_only_stage2_is_routed_plain(plans):
    assert tiles.PLAIN_ROUTED == ("stage2",)
    for name in ("stage2", "stage4"):
        cell = next(stagecell.stage(plan) for plan in plans if plan.cell == name)
        drawings = tiles.drawn_regions(tiles.Tiler("probe"), cell, tiles.um(45))
        assert {channel.plain for drawing in drawings for channel in drawing.channels} == {name == "stage2"}


def test_plain_routing_lets_a_spine_pass_other_sets_stubs(plans):
    cell = next(stagecell.stage(plan) for plan in plans if plan.cell == "stage2")
    drawn = tiles.tile(cell, 45)
    close = [(net, stub[4]) for net, spine in drawn.spines.items() for stub in drawn.stubs
             if tiles.net_group(net) and tiles.net_group(stub[4]) not in (None, tiles.net_group(net))
             and spans_meet(spine, stub, tiles.STUB_SPACE)]
    assert close


def test_empty_tracks_move_the_later_tracks_up():
    channel = tiles.Channel()
    for net in ("IREF", "D", "B", "VSS", "TA"):
        channel.add("Metal2", "below", net)
    assert channel.slots("Metal2") == ["IREF"] + [None] * tiles.LOGIC_GAP + ["D", "B", "VSS", "TA"]
    assert channel.y("Metal2", "D") - channel.y("Metal2", "IREF") == (tiles.LOGIC_GAP + 1) * tiles.WIRE_PITCH
    assert channel.load() == 5 + tiles.LOGIC_GAP
