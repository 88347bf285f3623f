"""The adcgen command."""

import importlib
import sys

COMMANDS = {
    "tables": ("adcgen.gmid", ["build"]),
    "netlist": ("adcgen.netlist", []),
    "compile": ("adcgen.chain", []),
    "layout": ("adcgen.layout", []),
    "check-layout": ("adcgen.layoutcheck", []),
    "mirrors": ("adcgen.mirrors", []),
    "drift": ("adcgen.drift", []),
    "frontend": ("adcgen.report", ["frontend"]),
    "mismatch": ("adcgen.mismatch", []),
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: adcgen {{{','.join(COMMANDS)}}} [options]", file=sys.stderr)
        return 2
    module, prefix = COMMANDS[argv[0]]
    return importlib.import_module(module).main(prefix + argv[1:]) or 0


if __name__ == "__main__":
    sys.exit(main())
