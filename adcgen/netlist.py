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


class NetlistError(ValueError):
    pass


def joined_lines(text):
    """Lines of a SPICE file with continuations joined, comments and blank lines left out."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("the file begins with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def defined(lines):
    return [line.split()[1] for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1]


def header_ports(tokens):
    """Ports of a .subckt line split into tokens, up to its parameters."""
    ports = []
    for token in tokens[2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)
    return ports


def checked_lines(path, cell):
    """The joined lines of a cell's file, once it defines the cell once with the cell's ports.
    ngspice folds case, so names and ports compare without it."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} for {cell.name} is missing")
    try:
        lines = joined_lines(path.read_text(errors="replace"))
    except NetlistError as error:
        raise NetlistError(f"netlist {path} is garbled: {error}") from None
    names = defined(lines)
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(names) != len(headers) or len(headers) != sum(line.lower().startswith(".ends") for line in lines):
        raise NetlistError(f"netlist {path} is garbled: its .subckt and .ends lines do not pair up")
    matching = [tokens for tokens in headers if tokens[1].lower() == cell.name.lower()]
    if not matching:
        raise NetlistError(f"netlist {path} defines no subcircuit {cell.name}, only {', '.join(names) or 'none'}")
    if len(matching) > 1:
        raise NetlistError(f"netlist {path} defines {cell.name} {len(matching)} times")
    ports = header_ports(matching[0])
    if [port.upper() for port in ports] != [port.upper() for port in cell.ports]:
        raise NetlistError(f"netlist {path}: {cell.name} has ports {' '.join(ports)}, "
                           f"the schematic cell {' '.join(cell.ports)}")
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
