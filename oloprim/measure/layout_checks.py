# MiM capacitor shield check

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from .. import tech

DEFAULT_SHIELD = "vss"
OVERHANG = 1.0

# Every GDS stream opens with a HEADER record of six bytes
GDS_HEADER = b"\x00\x06\x00\x02"

# Square corners, so a rectangle grows into a rectangle
SQUARE = 2


def microns(value, dbu):
    text = f"{value * dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def place(box, dbu):
    centre = box.center()
    return f"({microns(centre.x, dbu)}, {microns(centre.y, dbu)})"


def span(box, dbu):
    return (f"({microns(box.left, dbu)}, {microns(box.bottom, dbu)}) and "
            f"({microns(box.right, dbu)}, {microns(box.top, dbu)})")


def read(path):
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: no such file")
    if not path.is_file():
        raise ValueError(f"{path}: not a file")
    with path.open("rb") as stream:
        start = stream.read(len(GDS_HEADER))
    if start != GDS_HEADER:
        raise ValueError(f"{path}: not a GDS file (no GDS header record)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise ValueError(f"{path}: not a readable GDS file ({reason})") from None
    return layout


def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, metal, net):
    found = kdb.Texts()
    for layer, datatype in tech.LABELS[metal]:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            found += kdb.Texts(cell.begin_shapes_rec(index))
    return found.with_text(net, False)


def check_shield(path, shield_net):
    if not isinstance(shield_net, str) or not shield_net:
        raise ValueError("shield net name is empty")
    layout = read(path)
    dbu = layout.dbu

    # one top cell
    tops = layout.top_cells()
    if not tops:
        return ["no top cell in the layout"]
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        return [f"{len(tops)} top cells in the layout ({names}), the check needs exactly one"]
    top = tops[0]

    # overhang in database units
    grow = round(OVERHANG / dbu)
    if abs(grow * dbu - OVERHANG) > 1e-9:
        return [f"database unit of {dbu} um does not divide the {OVERHANG:g} um overhang"]

    # flat layers
    capm = region(layout, top, "capm")
    met3 = region(layout, top, "met3")
    met2 = region(layout, top, "met2")
    shield = met2.interacting(labels(layout, top, "met2", shield_net))

    failures = []
    if shield.is_empty():
        failures.append(f"no met2 shield labelled '{shield_net}' in the layout")
    if capm.is_empty():
        failures.append("no capm shape in the layout, so nothing shows a shield")
        return failures

    # each capm against its plate and the shield
    capacitors = sorted(capm.each(), key=lambda polygon: (polygon.bbox().center().y, polygon.bbox().center().x))
    for polygon in capacitors:
        where = place(polygon.bbox(), dbu)
        shape = kdb.Region(polygon)
        plate = met3.overlapping(shape)
        if plate.is_empty():
            failures.append(f"capm at {where} has no met3 bottom plate")
            continue
        if shield.is_empty():
            continue
        if shield.overlapping(shape).is_empty():
            failures.append(f"capm at {where} is not over the met2 shield labelled '{shield_net}'")
            continue
        if not (shape - shield).is_empty():
            failures.append(f"capm at {where} is not wholly over the met2 shield labelled '{shield_net}'")
            continue
        short = plate.sized(grow, grow, SQUARE) - shield
        if not short.is_empty():
            failures.append(
                f"shield overhang of the met3 plate under capm at {where} is under "
                f"{OVERHANG:g} um between {span(short.bbox(), dbu)}")
    return failures


class Arguments(argparse.ArgumentParser):

    # Raise instead of exiting, so that a bad command line ends in exit 2 with the usual prefix
    def error(self, message):
        raise ValueError(f"{message}\n{self.format_usage().rstrip()}")


def main(argv=None):
    parser = Arguments(prog="oloprim check-layout",
                       description="Check that every capm plate lies over its labelled met2 shield.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--shield", default=DEFAULT_SHIELD,
                        help=f"net name of the met2 shield label (default: {DEFAULT_SHIELD})")

    try:
        args = parser.parse_args(argv)
        print(f"check-layout: {args.gds}: checking capm over the met2 shield '{args.shield}'", flush=True)
        failures = check_shield(args.gds, args.shield)
    except ValueError as error:
        print(f"check-layout: {error}", file=sys.stderr, flush=True)
        return 2

    # report
    for failure in failures:
        print(f"check-layout: {args.gds}: {failure}", flush=True)
    if failures:
        count = f"{len(failures)} failure" + ("s" if len(failures) > 1 else "")
        print(f"check-layout: {args.gds}: shield check failed ({count})", flush=True)
        return 1
    print(f"check-layout: {args.gds}: shield check passed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
