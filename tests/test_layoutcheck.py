import random
import re

import klayout.db as db
import pytest

from adcgen import layout, layoutcheck, sizing, stagecell, tiles
from adcgen.kit import LAYERS

CELLS = {"nmos": "mirror_n", "pmos": "mirror_p"}
TILES = ("stage_n", "stage2")
TILE_WIDTH_UM = 35


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {polarity: layout.build(name, folder) for polarity, name in CELLS.items()}


def edited(source, target, edit):
    """A copy of a GDS with its top cell changed by edit(layout, top)."""
    copy = db.Layout()
    copy.read(str(source))
    edit(copy, copy.top_cell())
    copy.write(str(target))
    return target


def rows_of_instances(top):
    rows = {}
    for instance in top.each_inst():
        rows.setdefault(instance.bbox().center().y, []).append(instance)
    return [sorted(rows[y], key=lambda instance: instance.bbox().center().x) for y in sorted(rows)]


def delete(pick):
    def edit(_, top):
        top.erase(pick(rows_of_instances(top)))
    return edit


def move_left_dummy(dy):
    def edit(_, top):
        instance = rows_of_instances(top)[0][0]
        instance.transform(db.Trans(0, dy))
    return edit


def cut_ring(copy, top):
    shapes = top.shapes(copy.layer(1, 0))
    ring = db.Region(shapes)
    box = ring.bbox()
    gap = db.Box(box.left, box.center().y - 500, box.center().x, box.center().y + 500)
    shapes.clear()
    shapes.insert(ring - db.Region(gap))


def check(path):
    return layoutcheck.check_file(path)


# clean cells

@pytest.mark.parametrize("polarity", CELLS)
def test_clean_cell_passes(built, polarity):
    result = check(built[polarity])
    assert result.passed, result.reasons
    assert [len(row.devices) for row in result.rows] == [7, 7]
    assert result.rail == ("VSS" if polarity == "nmos" else "VDD")
    assert result.line() == (f"layout check {CELLS[polarity]}: pass, 2 rows of 7 devices, "
                             "dummies at both ends, ring closed")


def test_command_line(built, capsys):
    assert layoutcheck.main([str(built["nmos"]), str(built["pmos"])]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[-1] == "layout check: 2 passed, 0 failed"


# missing dummies and an open ring

@pytest.mark.parametrize("polarity", CELLS)
def test_left_dummy_missing_fails(built, polarity, tmp_path):
    path = edited(built[polarity], tmp_path / "left.gds", delete(lambda rows: rows[0][0]))
    result = check(path)
    assert not result.passed
    assert len(result.reasons) == 1
    assert re.fullmatch(r"row 1 \(y=[\d.]+ um\) has no dummy at its left end", result.reasons[0])
    assert [len(row.devices) for row in result.rows] == [6, 7]
    assert result.ring_closed


@pytest.mark.parametrize("polarity", CELLS)
def test_right_dummy_missing_fails(built, polarity, tmp_path):
    path = edited(built[polarity], tmp_path / "right.gds", delete(lambda rows: rows[1][-1]))
    result = check(path)
    assert len(result.reasons) == 1
    assert re.fullmatch(r"row 2 \(y=[\d.]+ um\) has no dummy at its right end", result.reasons[0])


def test_both_dummies_missing_fails(built, tmp_path):
    def edit(_, top):
        row = rows_of_instances(top)[1]
        top.erase(row[-1])
        top.erase(row[0])
    result = check(edited(built["nmos"], tmp_path / "both.gds", edit))
    assert len(result.reasons) == 1
    assert result.reasons[0].endswith("has no dummy at either end")


@pytest.mark.parametrize("polarity", CELLS)
def test_ring_gap_fails(built, polarity, tmp_path):
    result = check(edited(built[polarity], tmp_path / "gap.gds", cut_ring))
    assert result.reasons == ["ring not closed"]
    assert result.dummies_at_ends
    assert not result.ring_closed


def test_device_outside_ring_fails(built, tmp_path):
    def edit(_, top):
        instance = rows_of_instances(top)[0][0]
        instance.transform(db.Trans(-2 * top.bbox().width(), 0))
    result = check(edited(built["nmos"], tmp_path / "outside.gds", edit))
    assert "ring does not enclose all 14 gates" in result.reasons
    assert any(reason.endswith("has no dummy at its left end") for reason in result.reasons)


def test_missing_ring_fails(built, tmp_path):
    def edit(copy, top):
        top.shapes(copy.layer(1, 0)).clear()
    result = check(edited(built["nmos"], tmp_path / "noring.gds", edit))
    assert result.reasons == ["no p+ outside NWell tap ring shapes, so no rail for the dummies"]


# row grouping and length, each just inside and just past its limit

def test_row_tolerance(built, tmp_path):
    inside = check(edited(built["nmos"], tmp_path / "inside.gds", move_left_dummy(-200)))
    assert inside.passed, inside.reasons
    past = check(edited(built["nmos"], tmp_path / "past.gds", move_left_dummy(-300)))
    assert [len(row.devices) for row in past.rows] == [1, 6, 7]
    assert re.fullmatch(r"row 1 \(y=[\d.]+ um\) has only 1 device", past.reasons[0])
    assert past.reasons[1].startswith("row 2 ")
    assert past.reasons[1].endswith("has no dummy at its left end")


def test_row_length(built, tmp_path):
    def keep_inner(count):
        def edit(_, top):
            for instance in rows_of_instances(top)[1][1 + count:-1]:
                top.erase(instance)
        return edit
    three = check(edited(built["nmos"], tmp_path / "three.gds", keep_inner(1)))
    assert three.passed, three.reasons
    assert [len(row.devices) for row in three.rows] == [7, 3]
    two = check(edited(built["nmos"], tmp_path / "two.gds", keep_inner(0)))
    assert len(two.reasons) == 1
    assert re.fullmatch(r"row 2 \(y=[\d.]+ um\) has only 2 devices", two.reasons[0])


# inputs it cannot decide on

def test_missing_file_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert not result.passed
    assert result.reasons[0].startswith("no GDS file at")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(8).randbytes(4096))
    assert check(path).reasons[0].startswith("cannot read")


def test_truncated_file_fails(built, tmp_path):
    data = built["nmos"].read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    assert check(path).reasons[0].startswith("cannot read")


def test_gate_without_device_fails(built, tmp_path):
    def edit(copy, top):
        ring = db.Region(top.shapes(copy.layer(1, 0))).bbox()
        stub = db.Box(ring.center().x, ring.bottom + 300, ring.center().x + 500, ring.bottom + 900)
        top.shapes(copy.layer(5, 0)).insert(stub)
    result = check(edited(built["nmos"], tmp_path / "stub.gds", edit))
    assert "1 of 15 gates form no device" in result.reasons


def test_no_devices_fails(built, tmp_path):
    def edit(_, top):
        for instance in list(top.each_inst()):
            top.erase(instance)
    result = check(edited(built["nmos"], tmp_path / "empty.gds", edit))
    assert result.reasons == ["no MOS devices found"]


def test_two_top_cells_fail_unless_named(built, tmp_path):
    def edit(copy, _):
        copy.create_cell("spare").shapes(copy.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    path = edited(built["nmos"], tmp_path / "two.gds", edit)
    assert "2 top cells (mirror_n, spare)" in check(path).reasons[0]
    assert layoutcheck.check_file(path, "mirror_n").passed
    assert "no cell named nocell" in layoutcheck.check_file(path, "nocell").reasons[0]


def test_mixed_polarity_fails(built, tmp_path):
    merged = db.Layout()
    merged.read(str(built["nmos"]))
    merged.read(str(built["pmos"]))
    top = merged.create_cell("both")
    for cell, x in (("mirror_n", 0), ("mirror_p", 2 * merged.cell("mirror_n").bbox().width())):
        top.insert(db.CellInstArray(merged.cell(cell).cell_index(), db.Trans(x, 0)))
    path = tmp_path / "both.gds"
    merged.write(str(path))
    assert check(path).reasons == ["both nmos and pmos devices, a mirror array has one polarity"]


def test_command_line_failure(built, tmp_path, capsys):
    path = edited(built["pmos"], tmp_path / "left.gds", delete(lambda rows: rows[0][0]))
    assert layoutcheck.main([str(built["nmos"]), str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"layout check mirror_p: FAIL: row 1 \(y=[\d.]+ um\) has no dummy at its left end "
                        r"\(2 rows of 6 and 7 devices, ring closed\)", lines[1])
    assert lines[-1] == "layout check: 1 passed, 1 failed"


# stage tiles, one line per array

# tests of the drawn tiles run on one worker
TILED = pytest.mark.xdist_group("layoutcheck_tiles")


@pytest.fixture(scope="module")
def tiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiles")
    cells = {plan.cell: stagecell.stage(plan) for plan in sizing.plan_chain() if plan.cell in TILES}
    return {name: tiles.tile(cells[name], TILE_WIDTH_UM).write(folder / f"{name}.gds") for name in TILES}


def array_names(path):
    return sorted(cell.name for cell in layoutcheck.load(path).each_cell() if cell.name.endswith("_array"))


def gate_count(copy, cell):
    def shapes(name):
        return db.Region(cell.begin_shapes_rec(copy.layer(*LAYERS[name])))
    return (shapes("Activ") & shapes("GatPoly")).merged().count()


def array_rows(cell):
    """An array's PCell instances in rows from the bottom, each left to right."""
    rows = []
    for instance in sorted(cell.each_inst(), key=lambda instance: instance.bbox().center().y):
        if rows and instance.bbox().center().y - rows[-1][0].bbox().center().y <= 250:
            rows[-1].append(instance)
        else:
            rows.append([instance])
    return [sorted(row, key=lambda instance: instance.bbox().center().x) for row in rows]


def without_end_dummy(source, target, side):
    """A copy with the end instance of one row deleted, beside a multi-finger block; (array, row number)."""
    copy = db.Layout()
    copy.read(str(source))
    end, neighbour = (0, 1) if side == "left" else (-1, -2)
    for name in array_names(source):
        cell = copy.cell(name)
        for number, row in reversed(list(enumerate(array_rows(cell), 1))):
            if len(row) > 3 and gate_count(copy, copy.cell(row[neighbour].cell_index)) > 1:
                cell.erase(row[end])
                copy.write(str(target))
                return name, number
    pytest.fail(f"{source.name} has no row with a multi-finger block at its {side} end")


def by_cell(results):
    return {result.cell: result for result in results}


@TILED
@pytest.mark.parametrize("name", TILES)
def test_every_array_of_a_tile_passes(tiled, name):
    results = layoutcheck.check_gds(tiled[name])
    assert [result.line() for result in results if not result.passed] == []
    assert sorted(result.cell for result in results) == array_names(tiled[name])
    assert all(result.rows and result.dummies_at_ends and result.ring_closed for result in results)


@TILED
def test_ring_on_a_net_other_than_the_supply(tiled):
    # stage 2's input follower sits in a well of its own, tied to its source G
    cells = layoutcheck.load(tiled["stage2"]).each_cell()
    well = next(cell.name for cell in cells if cell.name.startswith("stage2_p_g"))
    result = layoutcheck.check_file(tiled["stage2"], well)
    assert result.passed, result.reasons
    assert result.line().startswith(f"layout check {well}: pass, 1 row of ")


@TILED
@pytest.mark.parametrize("side", ["left", "right"])
def test_tile_row_without_end_dummy_fails(tiled, side, tmp_path):
    path = tmp_path / f"{side}.gds"
    array, number = without_end_dummy(tiled["stage2"], path, side)
    results = by_cell(layoutcheck.check_gds(path))
    assert len(results[array].reasons) == 1
    assert re.fullmatch(rf"row {number} \(y=[\d.]+ um\) has no dummy at its {side} end", results[array].reasons[0])
    assert results[array].ring_closed
    assert all(result.passed for cell, result in results.items() if cell != array and cell.endswith("_array"))


@TILED
def test_tile_ring_gap_fails_one_array(tiled, tmp_path):
    cut = array_names(tiled["stage_n"])[-1]

    def edit(copy, _):
        shapes = copy.cell(cut).shapes(copy.layer(*LAYERS["Activ"]))
        ring = db.Region(shapes)
        box = ring.bbox()
        gap = db.Box(box.left, box.center().y - 500, box.left + 2000, box.center().y + 500)
        shapes.clear()
        shapes.insert(ring - db.Region(gap))

    results = by_cell(layoutcheck.check_gds(edited(tiled["stage_n"], tmp_path / "gap.gds", edit)))
    assert results[cut].reasons == ["ring not closed"]
    assert results[cut].dummies_at_ends
    others = [result for cell, result in results.items() if cell != cut and cell.endswith("_array")]
    assert others and all(result.passed for result in others)


def loose(results, top):
    """Gates the check found outside the array cells of a tile, as (count, holders)."""
    result = by_cell(results).get(top)
    if result is None:
        return 0, ""
    found = re.fullmatch(r"(\d+) gates? outside every _array cell, in (.+)", result.reasons[0])
    assert found and len(result.reasons) == 1, result.reasons
    return int(found[1]), found[2]


@TILED
def test_array_under_another_name_fails(tiled, tmp_path):
    names = array_names(tiled["stage2"])
    source = layoutcheck.load(tiled["stage2"])
    gates = gate_count(source, source.cell(names[0]))
    before, _ = loose(layoutcheck.check_gds(tiled["stage2"]), "stage2")

    def edit(copy, _):
        copy.cell(names[0]).name = "stage2_spare"

    results = layoutcheck.check_gds(edited(tiled["stage2"], tmp_path / "renamed.gds", edit))
    assert sorted(result.cell for result in results if result.cell.endswith("_array")) == names[1:]
    count, holders = loose(results, "stage2")
    assert count == before + gates
    assert f"stage2_spare ({gates})" in holders.split(", ")


@TILED
def test_device_in_the_tile_cell_fails(tiled, tmp_path):
    source = layoutcheck.load(tiled["stage_n"])
    device = next(cell.name for cell in source.each_cell()
                  if cell.name.startswith("nmosHV") and gate_count(source, cell) == 1)
    before, _ = loose(layoutcheck.check_gds(tiled["stage_n"]), "stage_n")

    def edit(copy, top):
        top.insert(db.CellInstArray(copy.cell(device).cell_index(), db.Trans(0, -20000)))

    results = layoutcheck.check_gds(edited(tiled["stage_n"], tmp_path / "loose.gds", edit))
    count, holders = loose(results, "stage_n")
    assert count == before + 1
    assert f"{device} (1)" in holders.split(", ")


def test_empty_array_fails(tmp_path, capsys):
    empty = db.Layout()
    empty.dbu = 0.001
    empty.create_cell("lonely_array")
    path = tmp_path / "lonely.gds"
    empty.write(str(path))
    assert [result.reasons for result in layoutcheck.check_gds(path)] == [["no MOS devices found"]]
    assert layoutcheck.main([str(path)]) == 1
    assert capsys.readouterr().out.splitlines() == ["layout check lonely_array: FAIL: no MOS devices found",
                                                    "layout check: 0 passed, 1 failed"]


@TILED
def test_command_line_over_tiles(tiled, tmp_path, capsys):
    path = tmp_path / "left.gds"
    array, number = without_end_dummy(tiled["stage2"], path, "left")
    assert layoutcheck.main([str(tiled["stage_n"]), str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    for name in array_names(tiled["stage_n"]) + array_names(path):
        assert len([line for line in lines if line.startswith(f"layout check {name}: ")]) == 1, name
    line = next(line for line in lines if line.startswith(f"layout check {array}:"))
    assert re.fullmatch(rf"layout check {array}: FAIL: row {number} \(y=[\d.]+ um\) has no dummy at its left end "
                        r"\(.*ring closed\)", line)
    passed = sum(": pass, " in line for line in lines)
    failed = sum(": FAIL: " in line for line in lines)
    assert passed + failed == len(lines) - 1
    assert lines[-1] == f"layout check: {passed} passed, {failed} failed"


def test_command_line_unreadable_files_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(8).randbytes(4096))
    assert layoutcheck.main([str(tmp_path / "absent.gds"), str(garbled)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"layout check {tmp_path / 'absent.gds'}: FAIL: no GDS file at")
    assert lines[1].startswith(f"layout check {garbled}: FAIL: cannot read")
    assert lines[2] == "layout check: 0 passed, 2 failed"


@TILED
def test_command_line_unknown_cell_fails(tiled, capsys):
    assert layoutcheck.main([str(tiled["stage2"]), "--cell", "nocell"]) == 1
    assert capsys.readouterr().out.splitlines() == [
        f"layout check nocell: FAIL: {tiled['stage2']} has no cell named nocell", "layout check: 0 passed, 1 failed"]
