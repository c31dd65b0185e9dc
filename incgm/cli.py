# incgm command line

import argparse
import sys
from pathlib import Path

from . import caps, emit, kit, netlist, spec


def command_size(args):
    given = spec.load(args.spec)
    design = caps.design(given, kit.Kit())
    command = f"incgm size {args.spec}"
    folder = Path(args.out or f"design/{given.name}")
    emit.write_all(folder, emit.size_outputs(design, given, command))
    print(f"incgm size: C0 = {design.c0_ff:g} fF (provisional), W = {design.width_um} um, "
          f"ring gap {design.ring_gap_um} um; wrote {folder}/")
    return 0


def command_layout(args):
    from .layout import caparray
    path = caparray.write(args.params, args.out)
    print(f"incgm layout: wrote {path}")
    return 0


def command_check_layout(args):
    from . import layoutcheck
    report = layoutcheck.check(args.gds, args.params, args.cell)
    for line in report.lines:
        print(line)
    print(f"check-layout {args.cell}: {'PASS' if report.passed else 'FAIL'}")
    return 0 if report.passed else 1


def command_netlist(args):
    path = netlist.numeric(args.raw, args.params, args.out, args.command)
    print(f"incgm netlist: wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="incgm", description="Size, draw and hand off the gain stage.")
    sub = parser.add_subparsers(dest="command", required=True)

    size = sub.add_parser("size", help="size the capacitor array and write design/NAME/")
    size.add_argument("spec")
    size.add_argument("--out", help="output folder (default design/NAME)")
    size.set_defaults(run=command_size)

    layout = sub.add_parser("layout", help="draw the capacitor array with klayout.db")
    layout.add_argument("--params", default="design/pga1db/params.json")
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(run=command_layout)

    check = sub.add_parser("check-layout", help="the dummy-ring check on a drawn array")
    check.add_argument("--gds", default="build/gds/caparray.gds")
    check.add_argument("--params", default="design/pga1db/params.json")
    check.add_argument("--cell", default="caparray")
    check.set_defaults(run=command_check_layout)

    net = sub.add_parser("netlist", help="put numbers into an xschem netlist")
    net.add_argument("raw")
    net.add_argument("out")
    net.add_argument("--params", default="design/pga1db/params.spice")
    net.add_argument("--command", default="make netlist")
    net.set_defaults(run=command_netlist)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (spec.SpecError, kit.KitError, caps.CapsError, emit.EmitError,
            netlist.NetlistError) as error:
        print(f"incgm {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
