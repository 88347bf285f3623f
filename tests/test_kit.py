"""Tests of the SG13G2 facts."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from adcgen import kit


def library_sections():
    text = (kit.model_dir() / "cornerMOShv.lib").read_text()
    return set(re.findall(r"^\.lib\s+(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE))


# Kit name

def test_check_kit():
    assert kit.check_kit(kit.KIT) == "ihp-sg13g2"


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.check_kit("nokit")


# Model library

@pytest.mark.parametrize("mismatch", [False, True])
@pytest.mark.parametrize("process", kit.CORNERS)
def test_corner_library_names_a_section(process, mismatch):
    keyword, path, section = kit.corner_library(process, mismatch).split()
    assert keyword == ".lib"
    assert path.endswith("cornerMOShv.lib")
    assert section in library_sections()
    assert section.endswith("_mismatch") == mismatch


@pytest.mark.parametrize("process", ["xx", "TT", ""])
def test_unknown_corner_fails(process):
    with pytest.raises(kit.KitError, match="unknown process corner"):
        kit.corner_library(process)


def test_devices_are_in_the_model_library():
    text = (kit.model_dir() / "sg13g2_moshv_mod.lib").read_text()
    for device in kit.DEVICES.values():
        assert re.search(rf"^\.subckt\s+{device}\s", text, re.IGNORECASE | re.MULTILINE)


# Kit folder

def test_spiceinit_names_existing_files():
    lines = kit.spiceinit_lines()
    assert len(lines) == 2
    for line in lines:
        keyword, path = line.split(maxsplit=1)
        assert keyword == "osdi"
        assert Path(path.strip("'")).is_file()


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.corner_library("tt")


def test_pdk_root_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.spiceinit_lines()


# PCell library

def test_pcell_library_leaves_the_shared_temporary_folder_alone(tmp_path):
    # a file of the name the kit's loader writes and removes, as another process's would stand
    planted = tmp_path / "via_stack_code_pre.py"
    planted.write_text("# another process's module\n")
    environment = dict(os.environ, TMPDIR=str(tmp_path))
    script = "from adcgen import kit; print(kit.pcell_library().name())"
    result = subprocess.run([sys.executable, "-c", script], env=environment, capture_output=True, text=True,
                            cwd=Path(__file__).resolve().parents[1])
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["SG13_dev"]
    assert planted.read_text() == "# another process's module\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["via_stack_code_pre.py"]
