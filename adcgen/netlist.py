"""The netlister: one SPICE subcircuit per cell."""

import argparse
from pathlib import Path

from . import cells


def format_um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def subcircuit(cell):
    lines = [f"* {cell.name}, written by adcgen.netlist", f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in sorted(cell.devices, key=lambda item: (item.row, item.column)):
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{device.model} w={format_um(device.w)} l={format_um(device.l)} ng={device.fingers}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def joined_lines(text):
    """Lines of a SPICE file with continuations joined, comments and blank lines left out."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("the file begins with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def write(cell, folder):
    path = Path(folder) / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subcircuit(cell))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen netlist")
    parser.add_argument("cells", nargs="*", help="cell names (default: every leaf cell)")
    parser.add_argument("--out", default="build/spice")
    args = parser.parse_args(argv)
    known = cells.leaf_cells()
    for name in args.cells or sorted(known):
        if name not in known:
            parser.error(f"unknown cell '{name}': expected one of {', '.join(sorted(known))}")
        print(write(known[name], args.out))


if __name__ == "__main__":
    main()
