# Wiring capacitance and junctions from an extracted netlist

import argparse
import os
import re
import sys
from pathlib import Path

# SPICE scale suffixes, longest first so that meg wins over m
SCALES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")
UNITS = {"af": 1e18, "ff": 1e15}
FIGURE = re.compile(r"[a-z][a-z0-9_]*_(af|ff|um2|um)")
JUNCTION = {"area": ("um2", "ad", "as"), "perimeter": ("um", "pd", "ps")}


def value(text):
    """A SPICE number such as 1.2e-15, 53.1a or 2f."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    number = float(match.group(1))
    suffix = match.group(2)
    for name, scale in SCALES:
        if suffix.startswith(name):
            return number * scale
    if suffix:
        raise ValueError(f"'{text}' has an unknown scale '{suffix}'")
    return number


def statements(text):
    """Lines with their continuations joined, each with the number of its first line."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((number, stripped))
    return joined


def junctions(words, junction):
    """Adds a transistor's drain and source area and perimeter to their nets."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or "fet" not in positional[4]:
        return
    drain, _, source = positional[0], positional[1], positional[2]
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            values[key.lower()] = value(text)
    for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
        found = junction.setdefault(net, {"area": 0.0, "perimeter": 0.0})
        found["area"] += values.get(area, 0.0)
        found["perimeter"] += values.get(perimeter, 0.0)


def netlist_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ValueError(f"netlist: {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"netlist: {path} cannot be read ({error})") from None


def read(path, junction=None):
    """Capacitors and nets of a flat extracted subcircuit.

    Returns ({(net, net): farad}, set of nets). Resistors only name their
    nets. A line that is neither a comment, a subcircuit bound, a device, a
    resistor nor a capacitor is refused, so a netlist in a form this reader
    does not know never reads as zero. Where a dict is given as junction, the
    drain and source areas (um2) and perimeters (um) of the transistors are
    summed into it for each net.
    """
    path = Path(path)
    text = netlist_text(path)
    capacitors = {}
    nets = set()
    subcircuits = 0
    for number, line in statements(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            subcircuits += 1
            if subcircuits > 1:
                raise ValueError(f"netlist: {path} line {number}: a second subcircuit, the reader wants one flat cell")
            nets.update(words[2:])
        elif head == ".ends":
            continue
        elif head.startswith("x"):
            nets.update(word for word in words[1:] if "=" not in word)
            if junction is not None:
                try:
                    junctions(words, junction)
                except ValueError as error:
                    raise ValueError(f"netlist: {path} line {number}: {error}") from None
        elif head.startswith("r") and len(words) >= 4:
            nets.update(words[1:3])
        elif head.startswith("c"):
            if len(words) < 4 or "=" in words[1] or "=" in words[2]:
                raise ValueError(f"netlist: {path} line {number}: a capacitor needs two nets and a value")
            try:
                farad = value(words[3])
            except ValueError as error:
                raise ValueError(f"netlist: {path} line {number}: {error}") from None
            if farad < 0:
                raise ValueError(f"netlist: {path} line {number}: a negative capacitance")
            first, second = words[1], words[2]
            nets.update((first, second))
            if first != second:
                key = tuple(sorted((first, second)))
                capacitors[key] = capacitors.get(key, 0.0) + farad
        else:
            raise ValueError(f"netlist: {path} line {number}: '{words[0]}' is not a line this reader knows")
    if subcircuits == 0:
        raise ValueError(f"netlist: {path} holds no subcircuit")
    return capacitors, nets


def between(capacitors, first, second):
    return capacitors.get(tuple(sorted((first, second))), 0.0)


def total(capacitors, net):
    return sum(farad for pair, farad in capacitors.items() if net in pair)


def figures(capacitors, nets, requests, junction=None):
    """Each request is NAME_ff=NET (all wiring on NET), NAME_af=NET:NET (between
    two nets), NAME_um2=area:NET or NAME_um=perimeter:NET (transistor junctions on NET)."""
    results = []
    for request in requests:
        name, _, what = request.partition("=")
        match = FIGURE.fullmatch(name)
        if not match or not what:
            raise ValueError(f"figure: '{request}' must read NAME_af=NET, NAME_ff=NET, NAME_af=NET:NET, NAME_um2=area:NET or NAME_um=perimeter:NET")
        kind, _, net = what.partition(":")
        if kind in JUNCTION:
            unit = JUNCTION[kind][0]
            if match.group(1) != unit or not net or ":" in net:
                raise ValueError(f"figure: '{request}' must read NAME_{unit}={kind}:NET")
            if net not in nets:
                raise ValueError(f"figure {name}: net {net} is not in the netlist")
            if junction is None or net not in junction:
                raise ValueError(f"figure {name}: net {net} has no transistor drain or source")
            results.append((name, junction[net][kind]))
            continue
        if match.group(1) not in UNITS:
            raise ValueError(f"figure: '{request}' gives a capacitance, so its name must end in _af or _ff")
        wanted = what.split(":")
        if len(wanted) > 2 or not all(wanted) or (len(wanted) == 2 and wanted[0] == wanted[1]):
            raise ValueError(f"figure: '{request}' must name one net or two different nets")
        missing = [net for net in wanted if net not in nets]
        if missing:
            raise ValueError(f"figure {name}: net {', '.join(missing)} is not in the netlist")
        farad = between(capacitors, *wanted) if len(wanted) == 2 else total(capacitors, wanted[0])
        results.append((name, farad * UNITS[match.group(1)]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m oloprim.measure.wiring", description="Print wiring capacitances and junctions of an extracted netlist as NAME = VALUE.")
    parser.add_argument("requests", nargs="+", metavar="NAME_af=NET[:NET] | NAME_um2=area:NET")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="extracted netlist (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("wiring: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        junction = {}
        capacitors, nets = read(args.netlist, junction)
        results = figures(capacitors, nets, args.requests, junction)
    except ValueError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    for name, number in results:
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
