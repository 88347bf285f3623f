"""Tests of the gm/ID tables and their lookup."""

import math
import shutil

import numpy as np
import pytest

from adcgen import gmid, kit, spice

# the module's tests share its fixtures, so they run on one worker
pytestmark = pytest.mark.xdist_group("gmid_tables")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid") / "tables"
    gmid.build(folder, jobs=2, corners=("tt",), temperatures=(27,))
    gmid.build(folder, devices=("nmos",), corners=("tt",), temperatures=(125,))
    return folder


@pytest.fixture(scope="module")
def nmos(folder):
    return gmid.Table("nmos", "tt", 27, folder=folder)


# Table against a simulation

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_table_matches_operating_point(folder, device, tmp_path):
    table = gmid.Table(device, folder=folder)
    point = {"L": 2.2, "VGS": 0.83, "VDS": 1.1, "VSB": 0.0}
    assert point["L"] not in table.axes["L"]
    assert point["VGS"] not in table.axes["VGS"]
    assert point["VDS"] not in table.axes["VDS"]
    deck = spice.render("op.sp.j2", header=spice.header(process="tt", temp=27),
                        device=kit.DEVICES[device], width=gmid.WIDTH_UM,
                        length=point["L"], vgs=point["VGS"], vds=point["VDS"])
    simulated = spice.run(deck, tmp_path, figures=("id", "gm"), name="op")
    assert table.look("id", **point) == pytest.approx(simulated["id"], rel=0.01)
    assert table.look("gm", **point) == pytest.approx(simulated["gm"], rel=0.01)


def test_gate_capacitance_against_oxide(nmos):
    # toxo = 7.4256 nm in the kit's hv NMOS model card, W = 5 um, L = 4 um
    oxide = 3.9 * 8.854e-12 / 7.4256e-9 * 5e-6 * 4e-6

    # strong inversion at VDS = 0: the whole channel under the gate
    assert nmos.look("cgg", L=4, VGS=3.3, VDS=0, VSB=0) == pytest.approx(oxide, rel=0.25)

    # saturation: about two thirds of it, plus overlaps
    assert nmos.look("cgg", L=4, VGS=1.5, VDS=2.0, VSB=0) == pytest.approx(2 / 3 * oxide, rel=0.25)


def test_weak_inversion_gm_id(nmos):
    # gm/ID = 1 / (n UT) with n = 1 + gamma / (2 sqrt(psi)), doping nsubo = 1.8552e23 m^-3 from
    # the model card and a surface potential psi of 0.8 V, a little under 2 phiF
    cox = 3.9 * 8.854e-12 / 7.4256e-9
    gamma = math.sqrt(2 * 1.602e-19 * 11.7 * 8.854e-12 * 1.8552e23) / cox
    slope = 1 + gamma / (2 * math.sqrt(0.8))
    expected = 1 / (slope * 0.02585)
    assert nmos.look("gm_id", L=4, VGS=0.3, VDS=1.0, VSB=0) == pytest.approx(expected, rel=0.15)


def test_sweep_temperature(folder, nmos):
    # weak-inversion gm/ID scales with 1/T, and the slope factor moves it a few percent more
    hot = gmid.Table("nmos", "tt", 125, folder=folder)
    ratio = nmos.look("gm_id", L=4, VGS=0.3, VDS=1.0) / hot.look("gm_id", L=4, VGS=0.3, VDS=1.0)
    assert ratio == pytest.approx((125 + 273.15) / (27 + 273.15), rel=0.1)


def test_figures_per_width_and_ratios(nmos):
    point = {"L": 1.3, "VGS": 0.9, "VDS": 0.8, "VSB": 0.3}
    assert nmos.look("id_w", **point) == pytest.approx(nmos.look("id", **point) / 5.0)
    ratio = nmos.look("gm", **point) / nmos.look("id", **point)
    assert nmos.look("gm_id", **point) == pytest.approx(ratio)
    assert nmos.look("gm_gds", **point) > 10
    assert nmos.look("ft", **point) == pytest.approx(
        nmos.look("gm", **point) / (2 * math.pi * nmos.look("cgg", **point)))
    values = nmos.look("id_w", L=1.3, VGS=[0.8, 0.9, 1.0], VDS=0.8)
    assert values.shape == (3,) and np.all(np.diff(values) > 0)


# Lookup at a given gm/ID

@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("low, high", [(6.0, 12.0), (12.0, 6.0)])
def test_look_at_picks_the_inversion_side(folder, device, low, high):
    table = gmid.Table(device, folder=folder)
    first = table.look_at("id_w", gm_id=low, L=2, VDS=1.0)
    second = table.look_at("id_w", gm_id=high, L=2, VDS=1.0)
    assert (first > second) == (low < high)
    gate = table.look_at("vgs", gm_id=low, L=2, VDS=1.0)
    assert table.look("gm_id", L=2, VGS=gate, VDS=1.0) == pytest.approx(low, rel=1e-6)
    curve = table.look("gm_id", L=2, VGS=table.axes["VGS"], VDS=1.0)
    assert gate > table.axes["VGS"][np.argmax(curve)]


@pytest.mark.parametrize("low, high", [(1e-7, 1e-6), (1e-6, 1e-7)])
def test_look_at_current_density(nmos, low, high):
    first = nmos.look_at("gm_id", id_w=low, L=2, VDS=1.0)
    second = nmos.look_at("gm_id", id_w=high, L=2, VDS=1.0)
    assert (first > second) == (low < high)
    gate = nmos.look_at("vgs", id_w=low, L=2, VDS=1.0)
    assert nmos.look("id_w", L=2, VGS=gate, VDS=1.0) == pytest.approx(low, rel=1e-6)


def test_look_at_limits(nmos):
    curve = nmos.look("gm_id", L=2, VGS=nmos.axes["VGS"], VDS=1.0)
    peak, lowest = curve.max(), curve[np.argmax(curve):].min()
    nmos.look_at("vgs", gm_id=peak * 0.999, L=2, VDS=1.0)
    nmos.look_at("vgs", gm_id=lowest * 1.001, L=2, VDS=1.0)
    with pytest.raises(gmid.TableError, match="gm_id = .* is outside"):
        nmos.look_at("vgs", gm_id=peak * 1.001, L=2, VDS=1.0)
    with pytest.raises(gmid.TableError, match="gm_id = .* is outside"):
        nmos.look_at("vgs", gm_id=lowest * 0.999, L=2, VDS=1.0)

    densities = nmos.look("id_w", L=2, VGS=nmos.axes["VGS"], VDS=1.0)
    nmos.look_at("vgs", id_w=densities.max() * 0.999, L=2, VDS=1.0)
    with pytest.raises(gmid.TableError, match="id_w = .* is outside"):
        nmos.look_at("vgs", id_w=densities.max() * 1.001, L=2, VDS=1.0)
    with pytest.raises(gmid.TableError, match="L = 12 is outside"):
        nmos.look_at("vgs", gm_id=10, L=12, VDS=1.0)


def test_look_at_target(nmos):
    with pytest.raises(gmid.TableError, match="one target of gm_id or id_w, not none"):
        nmos.look_at("vgs", L=2, VDS=1.0)
    with pytest.raises(gmid.TableError, match="not gm_id, id_w"):
        nmos.look_at("vgs", gm_id=10, id_w=1e-6, L=2, VDS=1.0)
    with pytest.raises(gmid.TableError, match="not gds"):
        nmos.look_at("vgs", gds=1e-6, L=2, VDS=1.0)


# Bad inputs

@pytest.mark.parametrize("axis, inside, outside", [
    ("L", 0.45, 0.449), ("L", 10.0, 10.01), ("VGS", 0.0, -0.001), ("VGS", 3.3, 3.301),
    ("VDS", 0.0, -0.001), ("VDS", 3.3, 3.301), ("VSB", 0.0, -0.001), ("VSB", 1.0, 1.001),
])
def test_point_outside_the_table(nmos, axis, inside, outside):
    point = {"L": 2.0, "VGS": 1.0, "VDS": 1.0, "VSB": 0.0}
    nmos.look("gds", **{**point, axis: inside})
    with pytest.raises(gmid.TableError, match=f"{axis} = .* is outside the nmos table"):
        nmos.look("gds", **{**point, axis: outside})


def test_not_a_number_is_outside(nmos):
    with pytest.raises(gmid.TableError, match="is outside"):
        nmos.look("id", L=2.0, VGS=float("nan"), VDS=1.0)


def test_ratio_without_drain_current(nmos):
    with pytest.raises(gmid.TableError, match="gm_id is not defined"):
        nmos.look("gm_id", L=2.0, VGS=1.0, VDS=0.0)


def test_unknown_figure(nmos):
    with pytest.raises(gmid.TableError, match="unknown figure 'gain'"):
        nmos.look("gain", L=2.0, VGS=1.0, VDS=1.0)
    with pytest.raises(gmid.TableError, match="unknown figure 'gain'"):
        nmos.look_at("gain", gm_id=10, L=2.0, VDS=1.0)


def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match=r"nmos_ss_125\.npz is missing: run `make tables`"):
        gmid.Table("nmos", "ss", 125, folder=tmp_path)


def test_unknown_device_and_corner(folder):
    with pytest.raises(gmid.TableError, match="unknown device 'nfet'"):
        gmid.Table("nfet", folder=folder)
    with pytest.raises(gmid.TableError, match="unknown process corner 'typical'"):
        gmid.Table("nmos", "typical", folder=folder)


def test_truncated_table(folder, tmp_path):
    data = (folder / "nmos_tt_27.npz").read_bytes()
    (tmp_path / "nmos_tt_27.npz").write_bytes(data[: len(data) // 2])
    with pytest.raises(gmid.TableError, match="nmos_tt_27.npz is unreadable"):
        gmid.Table("nmos", folder=tmp_path)


def test_text_in_place_of_a_table(tmp_path):
    (tmp_path / "nmos_tt_27.npz").write_text("L VGS VDS VSB\n")
    with pytest.raises(gmid.TableError, match="nmos_tt_27.npz is unreadable"):
        gmid.Table("nmos", folder=tmp_path)


def test_table_lacking_a_figure(folder, tmp_path):
    with np.load(folder / "nmos_tt_27.npz") as stored:
        content = {name: stored[name] for name in stored.files if name != "cgg"}
    np.savez(tmp_path / "nmos_tt_27.npz", **content)
    with pytest.raises(gmid.TableError, match="lacks cgg"):
        gmid.Table("nmos", folder=tmp_path)


def test_table_of_another_device(folder, tmp_path):
    shutil.copy(folder / "pmos_tt_27.npz", tmp_path / "nmos_tt_27.npz")
    with pytest.raises(gmid.TableError, match="holds pmos tt 27 C"):
        gmid.Table("nmos", folder=tmp_path)


def test_table_with_a_garbled_figure(folder, tmp_path):
    with np.load(folder / "nmos_tt_27.npz") as stored:
        content = {name: stored[name] for name in stored.files}
    content["gds"] = content["gds"].copy()
    content["gds"][3, 40, 5, 1] = np.nan
    np.savez(tmp_path / "nmos_tt_27.npz", **content)
    with pytest.raises(gmid.TableError, match="gds is garbled"):
        gmid.Table("nmos", folder=tmp_path)


def test_garbled_sweep_data(tmp_path):
    names = " v-sweep v(d) v(b) " + " ".join(f"@n.xm1.nsg13_hv_nmos[{name}]" for name in gmid.PROBES)
    row = " " + " ".join(["1.0e-06"] * (len(gmid.PROBES) + 3))
    (tmp_path / "short.txt").write_text("\n".join([names] + [row] * 10) + "\n")
    with pytest.raises(gmid.TableError, match="holds 170 values, expected"):
        gmid.read_sweep(tmp_path / "short.txt", "nmos")
    (tmp_path / "unparsed.txt").write_text("\n".join([names, row, row.replace("e", "x", 1)]) + "\n")
    with pytest.raises(gmid.TableError, match="unparsed value"):
        gmid.read_sweep(tmp_path / "unparsed.txt", "nmos")
    (tmp_path / "unnamed.txt").write_text(row + "\n")
    with pytest.raises(gmid.TableError, match="has no column names"):
        gmid.read_sweep(tmp_path / "unnamed.txt", "nmos")
    with pytest.raises(gmid.TableError, match="is missing"):
        gmid.read_sweep(tmp_path / "absent.txt", "nmos")


def synthetic_sweep(path, device, swap=False):
    """A sweep file in the order the deck writes it, with made-up device values."""
    sign = 1 if device == "nmos" else -1
    lengths, vds, vsb, vgs = (np.array(gmid.LENGTHS_UM), np.array(gmid.VDS), gmid.vsb_axis(),
                              gmid.vgs_axis())
    grid = np.meshgrid(lengths, vds, vsb, vgs, indexing="ij")
    if swap:
        grid = [np.flip(axis, axis=1) if n == 1 else axis for n, axis in enumerate(grid)]
    columns = {"v-sweep": sign * grid[3], "v(d)": sign * grid[1], "v(b)": -sign * grid[2]}
    for name in gmid.PROBES:
        columns[name] = grid[0] * 1e-6 if name == "l" else np.full(grid[0].shape, 1e-6)
    names = [name if name in ("v-sweep", "v(d)", "v(b)") else f"@n.xm1.n{kit.DEVICES[device]}[{name}]"
             for name in columns]
    data = np.column_stack([values.ravel() for values in columns.values()])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments=" ")


def test_sweep_grid_order(tmp_path):
    synthetic_sweep(tmp_path / "sweep.txt", "pmos")
    figures = gmid.read_sweep(tmp_path / "sweep.txt", "pmos")
    assert figures["cgg"].shape == (12, 133, 13, 5)
    assert figures["cgg"][0, 0, 0, 0] == pytest.approx(4e-6)
    synthetic_sweep(tmp_path / "swapped.txt", "pmos", swap=True)
    with pytest.raises(gmid.TableError, match="column v\\(d\\) does not follow the sweep grid"):
        gmid.read_sweep(tmp_path / "swapped.txt", "pmos")
    with pytest.raises(gmid.TableError, match="does not follow the sweep grid"):
        gmid.read_sweep(tmp_path / "sweep.txt", "nmos")
