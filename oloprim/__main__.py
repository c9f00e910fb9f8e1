# oloprim command line

import argparse
import sys
from pathlib import Path

from . import cells, files, spice
from .blocks import channel, comparator, integrator, postamp
from .cells import layout
from .measure import layout_checks, sizing
from .primitives import fets, mim, pnp, resistor, switch

KINDS = {"fet": fets.FetArray, "switch": switch.Switch, "reset_switch": switch.ResetSwitch, "mim": mim.MimArray, "resistor": resistor.ResistorString, "pnp": pnp.PnpArray, "integrator": integrator.Integrator, "postamp": postamp.Postamp, "comparator": comparator.Comparator, "channel": channel.Channel}


def build(names, out, params_file=cells.DEFAULT):
    known = cells.load(params_file)
    if not names:
        raise ValueError("cells: the cell list is empty")

    # redo the cells that a killed build may have left mixed
    out = Path(out)
    redo = list(dict.fromkeys(Path(path).stem for path in files.marked(out)))
    if redo:
        print(f"{out / files.MARKER}: left by an interrupted build, building {', '.join(redo)} again", flush=True)
    names = list(dict.fromkeys([*names, *redo]))
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ValueError(f"cells: {', '.join(unknown)} not in {params_file} (known: {', '.join(known)})")

    # check and draw every cell before anything is written
    drawn = []
    for name in names:
        params = known[name]
        try:
            drawn.append((name, layout(params) if cells.has_layout(params) else None, spice.write(params)))
        except ValueError as error:
            raise ValueError(f"cell {name}: {error}") from None

    # write and check every file first, then move them all in
    written = []
    for name, canvas, netlist in drawn:
        if canvas is not None:
            written.append((f"gds/{name}.gds", canvas.write, files.layout(name)))
        written.append((f"spice/{name}.spice", files.text(netlist), files.subcircuit(name)))
    files.write_all(out, written)
    for name, canvas, _ in drawn:
        made = [out / "gds" / f"{name}.gds"] if canvas is not None else []
        made.append(out / "spice" / f"{name}.spice")
        print(f"built {name}: {' '.join(map(str, made))}", flush=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["check-layout"]:
        return layout_checks.main(argv[1:])
    parser = argparse.ArgumentParser(prog="oloprim")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="write build/gds/CELL.gds and build/spice/CELL.spice")
    build_parser.add_argument("cells", nargs="*", help="cells to build (default: every cell of the parameter file)")
    build_parser.add_argument("--out", default="build", help="build folder")
    build_parser.add_argument("--params", default=str(cells.DEFAULT), help="parameter file")
    commands.add_parser("check-layout", help="check a layout's MiM shield (oloprim check-layout GDS [--shield NAME])")
    list_parser = commands.add_parser("list", help="print the cell list")
    list_parser.add_argument("--params", default=str(cells.DEFAULT), help="parameter file")
    list_parser.add_argument("--kind", choices=sorted(KINDS), help="only cells of this kind")
    sizing.add_arguments(commands.add_parser("size", help="size C_INT and the integrator pair, write design/sizing.toml"))
    args = parser.parse_args(argv)

    try:
        if args.command == "list":
            for name, params in cells.load(args.params).items():
                if args.kind is None or isinstance(params, KINDS[args.kind]):
                    print(name)
        elif args.command == "build":
            names = args.cells or list(cells.load(args.params))
            build(names, Path(args.out), args.params)
        elif args.command == "size":
            sizing.size(args, argv)
    except ValueError as error:
        print(f"oloprim: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"oloprim: {error.filename or ''}: {error.strerror}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
