"""The chain netlister: adcN from the stage cells, their trim slices and adc_bias."""

import argparse
import sys
import time
from pathlib import Path

from . import bias, netlist, sizing, stagecell

TERMINATION = {"nmos": (2.44, 1.0), "pmos": (4.21, 0.5)}


class CompileError(Exception):
    pass


def check_stages(stages):
    low, high = sizing.STAGE_RANGE
    if isinstance(stages, bool) or not isinstance(stages, int) or not low <= stages <= high:
        raise CompileError(f"--stages {stages!r}: a chain has {low} to {high} stages")
    return stages


def chain_name(stages):
    return f"adc{stages}"


def trim_port(plan, bit):
    return f"TRIM{plan.index}[{bit}]"


def ports(plans):
    stages = len(plans)
    names = ["VDD", "VSS", "IIN", "IREF"] + [f"B[{bit}]" for bit in reversed(range(stages))]
    for plan in plans:
        names += [trim_port(plan, bit) for bit in reversed(range(plan.trim_bits))]
    return names


def residue_net(index):
    return "IIN" if index == 1 else f"R{index}"


def top(plans, bias_plan):
    """The adcN subcircuit: stages in series, a slice beside each trimmed stage, adc_bias, and a
    diode that takes the last residue."""
    stages = len(plans)
    lines = [f".subckt {chain_name(stages)} {' '.join(ports(plans))}"]
    for plan in plans:
        index = plan.index
        bit = f"B[{stages - index}]"
        feed = f"F{index}"
        nodes = [residue_net(index), residue_net(index + 1), feed, bit]
        if plan.trimmed:
            nodes.append(f"TA{index}")
        lines.append(f"XS{index} {' '.join(nodes)} VDD VSS {plan.cell}")
        if plan.trimmed:
            trims = " ".join(trim_port(plan, bit) for bit in range(plan.trim_bits))
            lines.append(f"XT{index} {feed} TA{index} {trims} VDD VSS {plan.slice_cell}")
    feeds = " ".join(f"F{index}" for index in range(1, stages + 1))
    lines.append(f"XBIAS IREF IIN {feeds} VDD VSS {bias_plan.name}")

    last = plans[-1]
    w, l = TERMINATION[last.polarity]
    if last.polarity == "nmos":
        lines.append(f"XTERM {residue_net(stages + 1)} {residue_net(stages + 1)} VDD VDD sg13_hv_pmos "
                     f"w={netlist.format_um(w)} l={netlist.format_um(l)} ng=1")
    else:
        lines.append(f"XTERM {residue_net(stages + 1)} {residue_net(stages + 1)} VSS VSS sg13_hv_nmos "
                     f"w={netlist.format_um(w)} l={netlist.format_um(l)} ng=1")
    lines.append(f".ends {chain_name(stages)}")
    return "\n".join(lines) + "\n"


def read_cell(folder, cell):
    """A sized cell's subcircuit from its file, once its name and ports match the plan's."""
    path = Path(folder) / f"{cell.name}.spice"
    if not path.is_file():
        raise CompileError(f"stage cell {cell.name} is missing from the sizing: no {path}")
    try:
        netlist.checked_lines(path, cell)
    except netlist.NetlistError as error:
        raise CompileError(str(error)) from None
    return path.read_text()


def compile_chain(stages, cells="build/spice", out="build/spice", tables="build/tables"):
    """Writes adcN.spice, with every subcircuit it uses, and the bias cell's own file."""
    check_stages(stages)
    try:
        table_set = sizing.Tables(tables)
        # Every chain is cut from the 8-stage sizing, so that a cell has one netlist in all of them.
        # Sized alone, a shorter chain gave its last stage another dump diode under the same name.
        plans = sizing.plan_chain(sizing.STAGES, tables=table_set)[:stages]
        bias_plan = bias.plan_bias(plans, table_set)
    except sizing.SizingError as error:
        raise CompileError(str(error)) from None
    texts = [read_cell(cells, cell) for cell in stagecell.distinct_cells(plans)]
    bias_cell = bias.cell(bias_plan)
    out = Path(out)
    bias_path = netlist.write(bias_cell, out)
    name = chain_name(stages)
    path = out / f"{name}.spice"
    path.write_text("\n".join([f"* {name}, written by adcgen.chain from the cells in {cells}", ""]
                              + texts + [netlist.subcircuit(bias_cell), top(plans, bias_plan)]))
    return path, bias_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcgen compile")
    parser.add_argument("--stages", type=int, action="append", required=True,
                        help="chain length, 4 to 8; give it once per chain")
    parser.add_argument("--cells", default="build/spice", help="folder of the sized stage cells")
    parser.add_argument("--out", default="build/spice")
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args(argv)
    for stages in args.stages:
        start = time.process_time()
        try:
            path, bias_path = compile_chain(stages, args.cells, args.out, args.tables)
        except CompileError as error:
            print(f"adcgen compile: {error}", file=sys.stderr)
            return 2
        print(f"{path} ({time.process_time() - start:.2f} s CPU)")
        print(bias_path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
