# incgm command line

import argparse
import json
import sys
from pathlib import Path
from types import SimpleNamespace

from . import caps, emit, gmid, kit, netlist, ota, spec, stage, summary, switches


def command_size(args):

    given = spec.load(args.spec)
    chip = kit.Kit()
    tables = gmid.Tables(args.tables)
    design = ota.size(given, chip, tables)
    gates = switches.plan(given, tables, design.array, ota.design_gm1(design.id1, design.gm_id1))
    command = f"incgm size {args.spec}"
    folder = Path(args.out or f"design/{given.name}")
    emit.write_all(folder, emit.size_outputs(design.array, given, command, design, gates))
    print(f"incgm size: C0 = {design.array.c0_ff:.2f} fF, W = {design.array.width_um} um, "
          f"ring gap {design.array.ring_gap_um} um; OTA ID1 = {design.id1 * 1e6:.1f} uA at "
          f"L = {design.l1} um, gm/ID {design.gm_id1:g}; wrote {folder}/")
    for text in design.shortfalls:
        print(f"incgm size: short of the booster offset guard: {text}")
    for text in design.floor_misses:
        print(f"incgm size: below the margin floor at the bias block's own levels: {text}")

    # End on the summary, read back from what was written
    print_summary(given, args.spec, folder)
    return 0


def print_summary(given, spec_path, folder, gds=None):
    params = summary.read(folder / "params.json")
    predicted = summary.read(folder / "predicted.json")
    drawn = summary.drawn_areas(gds, folder / "params.json") if gds else None
    lines = summary.table(params, predicted, given, drawn)
    print(f"incgm summary: {folder}/ against {spec_path}")
    for line in lines:
        print(line)


def command_summary(args):
    given = spec.load(args.spec)
    folder = Path(args.design or f"design/{given.name}")
    print_summary(given, args.spec, folder, args.gds)
    return 0


def command_schematic(args):
    from . import schematic
    given = spec.load(args.spec)
    folder = Path(args.out or f"design/{given.name}")
    command = " ".join(["incgm", *args.argv])
    if args.bias and args.stage:
        print("incgm schematic: --bias and --stage write different cells; give one of them", file=sys.stderr)
        return 2
    try:
        if args.bias:
            paths = schematic.write_bias(args.bias, folder, command)
        elif args.stage:
            paths = schematic.write_stage(given, args.stage, folder, command)
        else:
            paths = schematic.write(given, folder, command)
    except schematic.SchematicError as error:
        print(f"incgm schematic: {error}", file=sys.stderr)
        return 2
    if args.bias:
        what = f"bias_cgm with the resistor bodies of {args.bias}"
    elif args.stage:
        what = f"pga1db, swbank and clkgen for {given.codes} segments with the devices of {args.stage}"
    else:
        what = f"{given.bits} bits, {given.codes} segments"
    print(f"incgm schematic: {what}; wrote {', '.join(str(path) for path in paths)}")
    return 0


def command_bench(args):
    from . import stagebench
    given = spec.load(args.spec)
    design = Path(args.design or f"design/{given.name}")
    command = " ".join(["incgm", *args.argv])
    try:
        out = stagebench.write(given, design / "params.json", design / "predicted.json", design.as_posix(),
                               design / "benches/stage.spice", command)
    except stagebench.BenchError as error:
        print(f"incgm bench: {error}", file=sys.stderr)
        return 2
    print(f"incgm bench: wrote {out}")
    return 0


class DesignError(Exception):
    pass


def design_params(args):
    """The params.json to draw or check: --params as given, or the spec's design in design/NAME/.
    With both, params.json must be the spec's own design."""
    if not args.params and not args.spec:
        raise DesignError("give the spec file (--spec SPEC, whose design is design/NAME/params.json) "
                          "or the design itself (--params PARAMS)")
    given = spec.load(args.spec) if args.spec else None
    path = Path(args.params or f"design/{given.name}/params.json")
    if not path.is_file():
        how = f"; size it first (incgm size {args.spec})" if not args.params else ""
        raise DesignError(f"{path} does not exist{how}")
    if given is not None:
        try:
            name = json.loads(path.read_text())["spec"]["name"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise DesignError(f"{path}: not a sized design ({error!r})") from None
        if name != given.name:
            raise DesignError(f"{path} is the design of {name}, not of {given.name} ({args.spec})")
    return path


def command_layout(args):
    from .layout import bias as bias_layout, caparray, ota as ota_layout
    params = design_params(args)
    cells = args.cells or ["caparray", "ota_fc"]
    unknown = sorted(set(cells) - {"caparray", "ota_fc", "bias_cgm"})
    if unknown:
        print(f"incgm layout: no cell {', '.join(unknown)}; the cells are caparray, ota_fc and bias_cgm",
              file=sys.stderr)
        return 2
    drawn = [cell for cell in cells if cell != "caparray"]
    if args.netlist and len(drawn) > 1:
        print(f"incgm layout: one --netlist cannot serve {' and '.join(drawn)}; draw them one at a time",
              file=sys.stderr)
        return 2
    if "caparray" in cells:
        path = caparray.write(params, args.out)
        print(f"incgm layout: wrote {path}")
    for cell, module in (("ota_fc", ota_layout), ("bias_cgm", bias_layout)):
        if cell not in cells:
            continue
        try:
            path, width, height = module.write(params, args.netlist or f"netlist/{cell}.spice", args.out)
        except (ota_layout.OtaLayoutError, bias_layout.BiasLayoutError) as error:
            print(f"incgm layout: {error}", file=sys.stderr)
            return 2
        print(f"incgm layout: wrote {path}, {width:.2f} um wide, {height:.2f} um high, "
              f"{width * height:.0f} um2")
    return 0


def command_check_layout(args):
    from . import layoutcheck
    params = design_params(args)
    report = layoutcheck.check(args.gds or f"build/gds/{args.cell}.gds", params, args.cell)
    for line in report.lines:
        print(line)
    print(f"check-layout {args.cell}: {'PASS' if report.passed else 'FAIL'}")
    return 0 if report.passed else 1


def command_netlist(args):
    path = netlist.numeric(args.raw, args.params, args.out, args.command)
    print(f"incgm netlist: wrote {path}")
    return 0


def command_select(args):
    words = emit.read_words(args.words)
    out = Path(args.out)
    emit.write_all(out.parent, {out.name: emit.select_spice(SimpleNamespace(words=words), args.command)})
    print(f"incgm select: {len(words)} codes of {len(words[0])} selects from {args.words}; wrote {out}")
    return 0


def command_tables(args):
    grid = gmid.Grid(lengths_um=tuple(args.lengths), vgs_step=args.vgs_step, vds_step=args.vds_step,
                     vsb=tuple(args.vsb))
    command = " ".join(["incgm", *args.argv])
    decks = len(args.corners) * len(args.temps)
    print(f"incgm tables: {decks} deck{'s' if decks != 1 else ''} of {grid.points} points each, "
          f"{len(args.lengths)} lengths, devices {' '.join(args.devices)}")
    summary = gmid.build(args.out, args.corners, args.temps, grid, tuple(args.devices), command,
                         width=args.jobs, runs=args.runs, keep_raw=args.keep_raw)
    for deck in summary.decks:
        print(f"  {deck['corner']} {deck['temp']:>4} C: {deck['cpu_seconds']:.1f} CPU-s")
    print(f"incgm tables: wrote {len(summary.files)} tables to {args.out}/ in {summary.wall_seconds:.1f} s "
          f"on {summary.workers} workers; CPU: ngspice {summary.cpu_seconds:.1f} s, "
          f"conversion {summary.python_cpu_seconds:.1f} s")
    if summary.narrow:
        print(f"incgm tables: also wrote {len(summary.narrow['files'])} tables of narrow fingers at "
              f"{gmid.NARROW_LENGTH_UM:g} um from {len(summary.narrow['decks'])} decks of "
              f"{summary.narrow['points_per_deck']} points; ngspice {summary.narrow['cpu_seconds']:.1f} CPU-s")
    if args.plots:
        return command_plot_tables(argparse.Namespace(tables=args.out, out=None, vds=0.3))
    return 0


def command_plot_tables(args):
    paths = gmid.plot(args.tables, args.out, vds=args.vds)
    print(f"incgm plot-tables: wrote {len(paths)} plots to {paths[0].parent}/")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="incgm", description="Size, draw and hand off the gain stage.")
    sub = parser.add_subparsers(dest="command", required=True)

    size = sub.add_parser("size", help="size the capacitor array and write design/NAME/")
    size.add_argument("spec")
    size.add_argument("--out", help="output folder (default design/NAME)")
    size.add_argument("--tables", default="build/gmid", help="gm/ID tables (incgm tables)")
    size.set_defaults(run=command_size)

    views = sub.add_parser("schematic", help="write the bit-dependent schematics and benches from templates/")
    views.add_argument("spec")
    views.add_argument("--out", help="output folder, which gets xschem/ and benches/ (default design/NAME)")
    views.add_argument("--bias", metavar="PARAMS",
                       help="write only the bias block's schematic and symbol, with the resistor bodies "
                            "of this params.json")
    views.add_argument("--stage", metavar="PARAMS",
                       help="write only the stage top, its switch bank and its clock generator, with the "
                            "devices of this params.json")
    views.set_defaults(run=command_schematic)

    bench = sub.add_parser("bench", help="write the stage testbench from the sizing")
    bench.add_argument("spec")
    bench.add_argument("--design", help="the sized design's folder, where benches/stage.spice goes (default design/NAME)")
    bench.set_defaults(run=command_bench)

    layout = sub.add_parser("layout", help="draw the capacitor array, the OTA and the bias with klayout.db")
    layout.add_argument("cells", nargs="*", metavar="CELL",
                        help="caparray, ota_fc or bias_cgm (default caparray and ota_fc)")
    layout.add_argument("--spec", help="the spec file, whose design in design/NAME/ is drawn")
    layout.add_argument("--params", help="the design's params.json, in place of the spec's")
    layout.add_argument("--netlist", help="the cell's numeric netlist (default netlist/CELL.spice)")
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(run=command_layout)

    check = sub.add_parser("check-layout", help="the dummy-ring check on the array, the guard-ring check on the OTA")
    check.add_argument("--spec", help="the spec file, whose design in design/NAME/ is checked")
    check.add_argument("--params", help="the design's params.json, in place of the spec's")
    check.add_argument("--gds", help="the drawn cell (default build/gds/CELL.gds)")
    check.add_argument("--cell", default="caparray")
    check.set_defaults(run=command_check_layout)

    brief = sub.add_parser("summary", help="the sizing's summary table, with the drawn areas of the OTA and bias")
    brief.add_argument("spec")
    brief.add_argument("--design", help="the sized design's folder (default design/NAME)")
    brief.add_argument("--gds", metavar="FOLDER", help="where incgm layout drew ota_fc.gds and bias_cgm.gds")
    brief.set_defaults(run=command_summary)

    net = sub.add_parser("netlist", help="put numbers into an xschem netlist")
    net.add_argument("raw")
    net.add_argument("out")
    net.add_argument("--params", default="design/pga1db/params.spice")
    net.add_argument("--command", default="make netlist")
    net.set_defaults(run=command_netlist)

    select = sub.add_parser("select", help="selection sources from the selection words")
    select.add_argument("words")
    select.add_argument("out")
    select.add_argument("--command", default="make select")
    select.set_defaults(run=command_select)

    tables = sub.add_parser("tables", help="gm/ID tables from ngspice DC sweeps of the kit's devices")
    tables.add_argument("--out", default="build/gmid")
    tables.add_argument("--corners", nargs="+", default=list(gmid.CORNERS))
    tables.add_argument("--temps", nargs="+", type=int, default=list(gmid.TEMPS))
    tables.add_argument("--devices", nargs="+", default=list(gmid.DEVICES))
    tables.add_argument("--lengths", nargs="+", type=float, default=list(gmid.LENGTHS_UM), metavar="UM")
    tables.add_argument("--vgs-step", type=float, default=gmid.Grid.vgs_step, metavar="V")
    tables.add_argument("--vds-step", type=float, default=gmid.Grid.vds_step, metavar="V")
    tables.add_argument("--vsb", nargs="+", type=float, default=list(gmid.Grid.vsb), metavar="V")
    tables.add_argument("--runs", help="folder for the decks and their logs (default OUT/runs)")
    tables.add_argument("--jobs", type=int, help="ngspice runs at once (at most the cores)")
    tables.add_argument("--keep-raw", action="store_true", help="keep the raw files beside the decks")
    tables.add_argument("--plots", action="store_true", help="also write the gm/ID plots")
    tables.set_defaults(run=command_tables)

    plots = sub.add_parser("plot-tables", help="gm/ID plots from built tables")
    plots.add_argument("--tables", default="build/gmid")
    plots.add_argument("--out", help="output folder (default TABLES/plots)")
    plots.add_argument("--vds", type=float, default=0.3)
    plots.set_defaults(run=command_plot_tables)

    args = parser.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    try:
        return args.run(args)
    except (spec.SpecError, kit.KitError, caps.CapsError, emit.EmitError, ota.OtaError,
            switches.SwitchError, stage.StageError, netlist.NetlistError, gmid.GmidError,
            summary.SummaryError, DesignError) as error:
        print(f"incgm {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
