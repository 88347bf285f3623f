"""IHP SG13G2 facts for adcgen."""

import os
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# sign-off corners of adc8: process, supply, temperature
SIGNOFF_CORNERS = {
    "tt": ("tt", 3.3, 27),
    "ss_hot": ("ss", 3.0, 125),
    "ff_cold": ("ff", 3.6, -40),
    "sf_cold": ("sf", 3.0, -40),
    "fs_hot": ("fs", 3.6, 125),
}
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
LENGTH_RANGE_UM = (0.45, 10.0)
WIDTH_MIN_UM = 0.3

# Pelgrom terms of the kit's hv mismatch library, one device, sigma times sqrt(W L) in um
PELGROM = {
    "nmos": {"delvto_mv_um": 7.0, "factuo_pct_um": 0.5},
    "pmos": {"delvto_mv_um": 4.5, "factuo_pct_um": 0.4},
}

# GDS layers as (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "nSD": (7, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "HeatTrans": (51, 0),
    "TEXT": (63, 0),
}


class KitError(Exception):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"unknown kit '{name}': adcgen knows only {KIT}")
    return name


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def model_dir():
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def osdi_files():
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    return [osdi / "psp103.osdi", osdi / "psp103_nqs.osdi"]


def corner_library(process, mismatch=False):
    """The .lib line of cornerMOShv for a process corner."""
    if process not in CORNERS:
        raise KitError(f"unknown process corner '{process}': expected one of {', '.join(CORNERS)}")
    section = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    return f".lib {model_dir() / 'cornerMOShv.lib'} {section}"


def spiceinit_lines():
    return [f"osdi '{path}'" for path in osdi_files()]


def pcell_library():
    """The kit's SG13_dev PCell library, loaded into this process's klayout.db."""
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    python = pdk_root() / "libs.tech" / "klayout" / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # The kit's loader writes each preprocessed module into the temporary folder under a fixed name
    # and removes it after the import, so two processes that load it at once remove each other's
    # file. Each load therefore gets a temporary folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2_pycells_") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        finally:
            tempfile.tempdir = shared

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the kit's PCell library SG13_dev did not load")
    return library
