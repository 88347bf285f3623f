"""Tests of the ngspice runner."""

import re

import jinja2
import pytest

from adcgen import kit, spice


def op_deck(device="sg13_hv_nmos", vgs=0.9):
    return spice.render(
        "op.sp.j2", header=spice.header(), device=device, width=2, length=1, vgs=vgs, vds=1.65
    )


def echo_deck(*lines, control=()):
    """A resistor deck that echoes the given lines after its operating point."""
    body = [*control, *(f'echo "{line}"' for line in lines)]
    return "\n".join(["* echo", "vd d 0 1", "r1 d 0 1k", ".control", "op", *body, ".endc", ".end", ""])


# Good runs

@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_operating_point(device, tmp_path):
    figures = spice.run(op_deck(device), tmp_path, figures=("id", "gm", "gds", "gmid"), name="op")
    assert figures["id"] > 0
    assert figures["gds"] > 0
    assert 1 < figures["gm"] / figures["id"] < 40
    assert figures["gmid"] == pytest.approx(figures["gm"] / figures["id"], rel=1e-6)

    assert (tmp_path / "op.sp").read_text().startswith("* Operating point")
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()
    assert "id = " in (tmp_path / "op.log").read_text()


def test_value_forms(tmp_path):
    deck = echo_deck("a = 1", "b=-2.5e-3", "c = 6.3647E-05", "d = .5", "e = 1.0e+00 at= 1.6e-08")
    figures = spice.run(deck, tmp_path, figures=["a", "b", "c", "d", "e"])
    assert figures == {"a": 1.0, "b": -2.5e-3, "c": 6.3647e-5, "d": 0.5, "e": 1.0}


def test_single_figure_name(tmp_path):
    assert spice.run(echo_deck("id = 1"), tmp_path, figures="id") == {"id": 1.0}


def test_last_value_wins(tmp_path):
    assert spice.run(echo_deck("x = 1", "x = 2"), tmp_path, figures=["x"]) == {"x": 2.0}


def test_unrequested_garbled_value_is_left_out(tmp_path):
    assert spice.run(echo_deck("x = 1", "y = 1 V"), tmp_path, figures=["x"]) == {"x": 1.0}


# Missing and garbled figures

@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", "1 V", "1_000", "0x10"])
def test_garbled_figure_fails(value, tmp_path):
    with pytest.raises(spice.SpiceError, match=f"{re.escape(str(tmp_path / 'deck.sp'))}: figure x is garbled"):
        spice.run(echo_deck(f"x = {value}"), tmp_path, figures=["x"])


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=f"{re.escape(str(tmp_path / 'deck.sp'))}: figure y is missing"):
        spice.run(echo_deck("x = 1"), tmp_path, figures=["x", "y"])


# ngspice errors

NETLIST_ERRORS = {
    "unknown subckt": ("xm1 d d 0 0 sg13_hv_nmosx w=2u l=1u\n", "unknown subckt"),
    "unknown model": ("m2 d d 0 0 nosuchmodel w=1u l=1u\n", "could not find a valid modelname"),
    "undefined parameter": ("v2 e 0 {nosuch}\n", "Undefined parameter"),
    "missing include": (".include nosuch.inc\n", "Could not find include file"),
    "dropped instance": ("r2 d 0\n", "is not a valid resistor instance line"),
}


@pytest.mark.parametrize("case", NETLIST_ERRORS)
def test_netlist_error_fails(case, tmp_path):
    line, message = NETLIST_ERRORS[case]
    deck = echo_deck("x = 1").replace("r1 d 0 1k\n", f"r1 d 0 1k\n{line}")
    with pytest.raises(spice.SpiceError, match=f"{re.escape(str(tmp_path / 'deck.sp'))}: .*{message}"):
        spice.run(deck, tmp_path, figures=["x"])


CONTROL_ERRORS = {
    "bad command": ("frobnicate 3", "no such command"),
    "unknown vector": ("print v(nosuch)", "is not available"),
    "failed meas": ("meas op x find v(d)", "measure limited to"),
    "unknown device": ("alter vq dc=3", "no such device"),
    "bad expression": ("let y = 1/0", "argument out of range"),
    "bad file": ("wrdata nosuch/x.txt v(d)", "No such file or directory"),
}


@pytest.mark.parametrize("case", CONTROL_ERRORS)
def test_control_error_fails(case, tmp_path):
    command, message = CONTROL_ERRORS[case]
    with pytest.raises(spice.SpiceError, match=f"{re.escape(str(tmp_path / 'deck.sp'))}: .*{message}"):
        spice.run(echo_deck("x = 1", control=[command]), tmp_path, figures=["x"])


def test_failed_measurement_fails(tmp_path):
    deck = """* failed measurement
vd d 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 d 0 1k
.tran 0.1n 20n
.meas tran ok when v(d)=0.5 rise=1
.meas tran never when v(d)=2 rise=1
.end
"""
    with pytest.raises(spice.SpiceError, match="measure  never"):
        spice.run(deck, tmp_path, figures=["ok"])


def test_unknown_model_type_warning_passes():
    _, error = spice.parse("Unknown model type pspnqs103va - ignored\nx = 1\n")
    assert error is None


def test_error_named_like_a_figure_passes():
    values, error = spice.parse("error_lsb = 0.1\nfatal = 2\n")
    assert error is None
    assert values == {"error_lsb": "0.1", "fatal": "2"}


# Missing or failing ngspice

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match=f"{re.escape(str(tmp_path / 'run' / 'deck.sp'))}: cannot run ngspice"):
        spice.run(echo_deck("x = 1"), tmp_path / "run", figures=["x"])


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'x = 1'\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    with pytest.raises(spice.SpiceError, match="exited with status 3"):
        spice.run(echo_deck("x = 1"), tmp_path / "run", figures=["x"])


# Header and templates

def test_header():
    lines = spice.header(process="ss", temp=-40, mismatch=True).splitlines()
    assert lines[0].startswith(".lib ") and lines[0].endswith("cornerMOShv.lib mos_ss_mismatch")
    assert ".temp -40" in lines


def test_header_with_a_seed():
    lines = spice.header(mismatch=True, seed=7).splitlines()
    assert lines[0] == ".options seed=7"
    assert not any("seed" in line for line in spice.header(mismatch=True).splitlines())


@pytest.mark.parametrize("seed", [0, -3, 2.5, "7", True])
def test_header_of_garbled_seed_fails(seed):
    with pytest.raises(ValueError, match="seed"):
        spice.header(mismatch=True, seed=seed)


def test_header_of_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        spice.header(kit="nokit")


def test_header_of_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="xx"):
        spice.header(process="xx")


def test_header_of_garbled_temperature_fails():
    with pytest.raises(ValueError):
        spice.header(temp="hot")


def test_render_without_a_value_fails():
    with pytest.raises(jinja2.UndefinedError, match="vds"):
        spice.render("op.sp.j2", header=spice.header(), device="sg13_hv_nmos", width=2, length=1, vgs=0.9)


# Parallel runs

def test_run_many_keeps_order(tmp_path):
    voltages = [1.2, 0.8, 1.0]
    jobs = [
        {"deck": op_deck(vgs=vgs), "rundir": tmp_path / str(index), "figures": ["id"], "name": "op"}
        for index, vgs in enumerate(voltages)
    ]
    currents = [figures["id"] for figures in spice.run_many(jobs, workers=3)]
    assert currents[1] < currents[2] < currents[0]


@pytest.mark.parametrize("failing", [(1,), (0, 2), (1, 2)])
def test_run_many_raises_first_failure(failing, tmp_path):
    jobs = [
        {"deck": echo_deck("x = 1" if index not in failing else "y = 1"), "rundir": tmp_path / str(index),
         "figures": ["x"], "name": "deck"}
        for index in range(3)
    ]
    first = min(failing)
    with pytest.raises(spice.SpiceError, match=f"{re.escape(str(tmp_path / str(first) / 'deck.sp'))}: figure x is missing"):
        spice.run_many(jobs, workers=3)
    for index in range(3):
        assert (tmp_path / str(index) / "deck.log").read_text().endswith("\n")


def test_run_many_with_a_shared_folder_fails(tmp_path):
    jobs = [{"deck": echo_deck("x = 1"), "rundir": tmp_path, "figures": ["x"], "name": name} for name in "ab"]
    with pytest.raises(ValueError, match="run folder"):
        spice.run_many(jobs, workers=2)


def test_run_many_keeps_failures_when_asked(tmp_path):
    good = {"deck": echo_deck("x = 1"), "rundir": tmp_path / "good", "figures": ["x"]}
    bad = {"deck": echo_deck("x = 1", control=["bogus_command"]), "rundir": tmp_path / "bad",
           "figures": ["x"]}
    results = spice.run_many([good, bad], workers=2, keep_failures=True)
    assert results[0] == {"x": 1.0}
    assert isinstance(results[1], spice.SpiceError)
    with pytest.raises(spice.SpiceError):
        spice.run_many([dict(good, rundir=tmp_path / "g2"), dict(bad, rundir=tmp_path / "b2")], workers=2)
