# FET footprint against Magic's device generator

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import tech
from ..primitives import fets

MAGICRC = Path("/opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc")

# Bounds of issue 19 against Magic's device: area a gate, guarded cell, drain junction
LIMITS = {"gate_um2": 1.25, "guarded_um2": 2.0, "drain_um2": 1.2}

# The compared device: four fingers of nfet_01v8, 6.66/0.5, and oloprim's dummies
DEVICE = {"w": 6.66, "l": 0.5, "nf": 4}
PATTERN = "DAAAAD"

FET = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\b(.*)$")
VALUE = re.compile(r"\b(ad|as|pd|ps|w|l)=([-+0-9.eE]+)")
REGION = re.compile(r"^(?:\S+/)?a_(n?\d+)_(n?\d+)#$")


@dataclass
class Footprint:
    """Drawn figures of one FET cell, in um and um2."""

    core_um2: float
    gates: int
    cell_um2: float

    @property
    def gate_um2(self):
        return self.core_um2 / self.gates


def top_cell(path):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"footprint: {path} cannot be read as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"footprint: {path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, name):
    layer, datatype = tech.LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def measure(path):
    """Bounding box of diffusion, poly and their contacts (tap contacts left
    out), the gates under it, dummies included, and the whole cell's box."""
    layout, cell = top_cell(path)
    diff = region(layout, cell, "diff")
    poly = region(layout, cell, "poly")
    contacts = region(layout, cell, "licon").interacting(diff + poly)
    core = (diff + poly + contacts).bbox()
    gates = (poly & diff).merged().count()
    if core.empty() or gates == 0:
        raise ValueError(f"footprint: {path} holds no gate (poly over diffusion)")
    unit = layout.dbu
    box = cell.bbox()
    return Footprint(core.width() * core.height() * unit * unit, gates, box.width() * box.height() * unit * unit)


def devices(text):
    """Drain, gate, source and the junction values of every FET line of a netlist."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("X"):
            continue
        match = FET.match(line)
        if not match:
            continue
        values = dict(VALUE.findall(match.group(6)))
        missing = [key for key in ("ad", "as") if key not in values]
        if missing:
            raise ValueError(f"footprint: line {number} gives no {' '.join(missing)}: {line}")
        found.append((match.group(1), match.group(2), match.group(3), float(values["ad"]), float(values["as"])))
    if not found:
        raise ValueError("footprint: the netlist holds no nfet_01v8 or pfet_01v8 line")
    return found


def junction(text, nets):
    """Diffusion area on a set of nets, summed over the drains and sources on them."""
    nets = set(nets)
    total = 0.0
    for drain, _, source, area_drain, area_source in devices(text):
        total += (area_drain if drain in nets else 0.0) + (area_source if source in nets else 0.0)
    return total


def inner_regions(text):
    """Diffusion nets of an unwired multi-finger device, every second one from
    the left end: the drains between the gates where the ends are sources."""
    xs = {}
    for drain, _, source, _, _ in devices(text):
        for net in (drain, source):
            match = REGION.match(net)
            if not match:
                raise ValueError(f"footprint: net {net!r} is not a diffusion region of an unwired device")
            xs[net] = int(match.group(1).replace("n", "-"))
    ordered = sorted(xs, key=xs.get)
    return ordered[1::2]


def run_magic(script, folder):
    """Runs a Tcl script in Magic in batch mode; its output is kept in magic.log."""
    if shutil.which("magic") is None:
        raise ValueError("footprint: magic is not installed")
    if not MAGICRC.exists():
        raise ValueError(f"footprint: no Magic start-up file for {tech.KIT}")
    path = Path(folder) / "run.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(path)], cwd=folder, capture_output=True, text=True, timeout=300
    )
    (Path(folder) / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"footprint: magic ended with {result.returncode} (see {folder}/magic.log)")


def magic_device(folder, guard):
    """Magic's nfet_01v8 of DEVICE, with or without its guard ring: GDS and extracted netlist."""
    name = f"magic_nfet_guard{int(guard)}"
    settings = " ".join(f"{key} {value}" for key, value in DEVICE.items())
    run_magic(
        "\n".join([
            "set params [sky130::sky130_fd_pr__nfet_01v8_defaults]",
            f"foreach {{key value}} {{{settings} guard {int(guard)}}} {{ dict set params $key $value }}",
            f"load {name} -silent",
            "box values 0 0 0 0",
            "magic::gencell sky130::sky130_fd_pr__nfet_01v8 dev {*}$params",
            "select top cell",
            f"gds write {name}.gds",
            "extract all",
            "ext2spice",
        ]),
        folder,
    )
    return outputs(folder, name)


def magic_extract(folder, gds, cell):
    """Magic's extraction of a GDS cell, flattened, with the junctions of every device."""
    run_magic(
        "\n".join([f"gds read {Path(gds).resolve()}", f"load {cell}", "flatten flat", "load flat", "extract all", "ext2spice"]),
        folder,
    )
    spice = Path(folder) / "flat.spice"
    if not spice.exists():
        raise ValueError(f"footprint: magic wrote no netlist of {cell} (see {folder}/magic.log)")
    return spice.read_text()


def outputs(folder, name):
    gds = Path(folder) / f"{name}.gds"
    spice = Path(folder) / f"{name}.spice"
    for path in (gds, spice):
        if not path.exists():
            raise ValueError(f"footprint: magic wrote no {path.name} (see {folder}/magic.log)")
    return gds, spice.read_text()


def oloprim_device(folder, guard):
    """oloprim's array of the same device with its two dummies."""
    name = f"oloprim_nfet_guard{int(guard)}"
    terminals = (fets.Terminal("A", "d", "g", "s"),)
    array = fets.FetArray(name, "nfet_01v8", DEVICE["w"], DEVICE["l"], PATTERN, terminals, "vss", ("vss", "d", "g", "s"), guard, matched=False)
    path = Path(folder) / f"{name}.gds"
    fets.draw_array(array).write(path)
    return path, name


def compare(folder):
    """Figures of both generators and their ratios, as rows of (figure, Magic, oloprim)."""
    folder = Path(folder)
    work = {key: folder / key for key in ("magic", "magic_guard", "oloprim", "oloprim_guard")}
    for path in work.values():
        path.mkdir(parents=True, exist_ok=True)

    # Magic's device, bare and guarded
    magic_gds, magic_spice = magic_device(work["magic"], False)
    magic_guard_gds, _ = magic_device(work["magic_guard"], True)
    magic_bare = measure(magic_gds)
    magic_guarded = measure(magic_guard_gds)
    magic_drain = junction(magic_spice, inner_regions(magic_spice))

    # oloprim's array, bare and guarded, extracted by the same Magic
    bare_gds, bare_name = oloprim_device(work["oloprim"], False)
    guard_gds, _ = oloprim_device(work["oloprim_guard"], True)
    bare = measure(bare_gds)
    guarded = measure(guard_gds)
    drain = junction(magic_extract(work["oloprim"], bare_gds, bare_name), ["d"])
    return [
        ("gate_um2", magic_bare.gate_um2, bare.gate_um2),
        ("guarded_um2", magic_guarded.cell_um2, guarded.cell_um2),
        ("drain_um2", magic_drain, drain),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m oloprim.measure.footprint")
    parser.add_argument("--work", help="folder for Magic's files (default: a temporary one)")
    args = parser.parse_args(argv)
    print(f"footprint: nfet_01v8 of {DEVICE['nf']} fingers of {DEVICE['w']}/{DEVICE['l']} um, Magic's generator against oloprim's {PATTERN}")
    try:
        if args.work:
            rows = compare(args.work)
        else:
            with tempfile.TemporaryDirectory() as folder:
                rows = compare(folder)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    failed = False
    print(f"{'figure':<12} {'Magic':>8} {'oloprim':>8} {'ratio':>6} {'bound':>6}")
    for figure, magic, ours in rows:
        ratio = ours / magic
        bound = LIMITS[figure]
        failed |= ratio > bound
        print(f"{figure:<12} {magic:8.2f} {ours:8.2f} {ratio:6.2f} {bound:6.2f}{'  over' if ratio > bound else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
