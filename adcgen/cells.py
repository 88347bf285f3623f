"""Device lists of the leaf cells, shared by the netlister and the tiler."""

from dataclasses import dataclass

from . import kit

# x2 mirror, one row of mirror devices and one of cascodes, in this column order
MIRROR_COLUMNS = ("dummy", "A", "B", "D", "B", "A", "dummy")

# chosen unit sizes in um, with their reasons in the design notes
MIRROR_SIZES = {
    "nmos": {"unit_w": 4.0, "unit_l": 4.0, "cascode_w": 4.0, "cascode_l": 1.0},
    "pmos": {"unit_w": 8.0, "unit_l": 2.0, "cascode_w": 8.0, "cascode_l": 1.0},
}


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    row: int
    column: int
    fingers: int = 1

    @property
    def model(self):
        return kit.DEVICES[self.polarity]


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple
    polarity: str
    rail: str


def mirror(polarity, sizes=None):
    """The x2 mirror array of one polarity: diode, copy A and copy B with cascodes."""
    if polarity not in kit.DEVICES:
        raise ValueError(f"unknown polarity '{polarity}': expected nmos or pmos")
    size = dict(MIRROR_SIZES[polarity])
    size.update(sizes or {})
    rail = "VSS" if polarity == "nmos" else "VDD"
    name = "mirror_n" if polarity == "nmos" else "mirror_p"
    outputs = {"D": "IN", "A": "OUTA", "B": "OUTB"}
    cascode_gates = {"D": "CAS", "A": "CAS", "B": "CASB"}

    devices = []
    count = {"D": 0, "A": 0, "B": 0, "dummy": 0}
    for column, role in enumerate(MIRROR_COLUMNS):
        count[role] += 1
        if role == "dummy":
            for row, (w, l) in enumerate(((size["unit_w"], size["unit_l"]),
                                          (size["cascode_w"], size["cascode_l"]))):
                devices.append(Device(f"XDUM{row}{count[role]}", polarity, rail, rail, rail, rail,
                                      w, l, row, column))
            continue
        tag = f"{role}{count[role]}"
        inner = f"n{tag.lower()}"
        devices.append(Device(f"XM{tag}", polarity, inner, "IN", rail, rail,
                              size["unit_w"], size["unit_l"], 0, column))
        devices.append(Device(f"XC{tag}", polarity, outputs[role], cascode_gates[role], inner, rail,
                              size["cascode_w"], size["cascode_l"], 1, column))
    ports = ("IN", "OUTA", "OUTB", "CAS", "CASB", rail)
    return Cell(name, ports, tuple(devices), polarity, rail)


def leaf_cells():
    return {cell.name: cell for cell in (mirror("nmos"), mirror("pmos"))}
