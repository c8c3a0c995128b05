"""The wrasp command."""

import argparse
import sys

from wrasp import Error
from wrasp.devices import DevicesError
from wrasp.kit import KitError
from wrasp.netlist import NetlistError
from wrasp.ngspice import NgspiceError
from wrasp.sizes import SizesError


def _schematic(args):
    from wrasp import schematic
    schematic.write(args.sizes, args.out)


def _devices(args):
    from wrasp import devices
    for path in devices.write(args.out, args.model, args.corner):
        print(f"wrote {path}")


def _predict(args):
    from wrasp import netlist, ngspice, noise, offset
    path, found = ngspice.command_inputs(args.netlist, args.corner)
    corner = found.name
    read = netlist.read(path)
    prediction = offset.predict(read, corner, args.scenario)
    noisy = noise.predict(read, corner, args.scenario)
    print("\n".join(offset.figures(prediction) + noise.predicted_figures(noisy)))
    if args.table:
        print("\n".join(offset.table(prediction) + noise.predicted_table(noisy)))


def parser():
    top = argparse.ArgumentParser(prog="wrasp", description="Sizer for gated-hold latched comparators on IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematic", help="write the xschem schematic and symbol from sizes.toml")
    command.add_argument("--sizes", default="design/comparator/sizes.toml")
    command.add_argument("--out", default="design/comparator", help="folder for comparator.sch and comparator.sym")
    command.set_defaults(run=_schematic)

    command = commands.add_parser("devices", help="sweep sg13_lv_nmos and sg13_lv_pmos at the corners and write their tables")
    command.add_argument("--out", default="data/devices", help="folder for the tables")
    command.add_argument("--corner", nargs="+", action="extend", metavar="NAME",
                         help="corners of the limits to sweep (default all; the junction tables need all)")
    command.add_argument("--model", nargs="+", action="extend", metavar="NAME", help="models to sweep (default both)")
    command.set_defaults(run=_devices)

    command = commands.add_parser("predict", help="offset sigma, systematic offset, noise and the term of every pair from a netlist")
    command.add_argument("--netlist", help="flat SPICE netlist with subcircuit comparator (default $SIGNOFF_NETLIST)")
    command.add_argument("--corner", help="corner of the limits (default $SIGNOFF_CORNER, else tt)")
    command.add_argument("--scenario", choices=("offset", "reset"), default="offset",
                         help="offset: each evaluation after a decision, as the offset bench; reset: after a long reset")
    command.add_argument("--table", action="store_true", help="also print the term-by-term budget")
    command.set_defaults(run=_predict)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (Error, SizesError, DevicesError, NgspiceError, NetlistError, KitError) as error:
        print(f"wrasp: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"wrasp: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
