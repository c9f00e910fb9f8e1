# Post-amplifier gain against C1 / C_F of the extracted array

import argparse
import math
import re
import sys
from pathlib import Path

from .loopgain import MIM, add_inputs, positional, run_command, run_ngspice
from .wiring import between, netlist_text, read, statements, value

DECK = Path("benches/postamp.sp")
FIGURES = ("s4_step_mv", "gain", "reset_start_v", "settle_us", "idd_reset_ua", "idd_amplifying_ua", "idd_ua")
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FREQUENCY = 1e5


def mim_units(path, top="sum", plates=("vin", "out")):
    """Width and length of every MiM between top and each of the other plates."""
    units = {plate: [] for plate in plates}
    for number, line in statements(netlist_text(Path(path))):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or MIM not in words:
            continue
        nets = positional(words)[:2]
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        for plate in plates:
            if sorted(nets) == sorted((top, plate)):
                try:
                    units[plate].append((value(sizes["w"]), value(sizes["l"])))
                except KeyError:
                    raise ValueError(f"netlist: line {number} is a MiM without w and l") from None
    for plate, found in units.items():
        if not found:
            raise ValueError(f"netlist: no {MIM} between {top} and {plate}")
    return units


def mim_deck(header, units):
    """Every unit alone, each capacitor's units in parallel from one AC source."""
    lines = ["* MiM units of C1 and C_F alone", f".include {header}"]
    for index, plate in enumerate(units, start=1):
        lines.append(f"V{index} plate{index} 0 DC 0 AC 1")
        for count, (width, length) in enumerate(units[plate], start=1):
            lines.append(f"X{index}_{count} plate{index} 0 {MIM} w={width:g} l={length:g}")
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index, plate in enumerate(units, start=1):
        lines.append(f"let mim_{plate}_ff = 1e15 * abs(imag(i(V{index}))) / (2 * pi * {FREQUENCY:g})")
        lines.append(f"print mim_{plate}_ff")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient_deck(header, netlist, deck):
    """The bench deck with the models and the extracted cell included after its title."""
    try:
        text = Path(deck).read_text(encoding="utf-8")
    except OSError as error:
        raise ValueError(f"deck: {deck} cannot be read ({error.strerror})") from None
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run(deck_text, directory, name):
    """Writes one deck and runs it in ngspice; any error line voids the run."""
    path = Path(directory) / f"{name}.sp"
    path.write_text(deck_text)
    return run_ngspice(path, directory, name)


def printed(log, names):
    """The named figures that ngspice printed, each once and as a finite number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1).lower() in names:
            try:
                number = float(match.group(2))
            except ValueError:
                raise ValueError(f"simulation: {match.group(1)} = {match.group(2)} is not a number") from None
            if not math.isfinite(number):
                raise ValueError(f"simulation: {match.group(1)} is {number}")
            found[match.group(1).lower()] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"simulation: no figure {', '.join(missing)} in the output")
    return found


def ratio(mim_c1_ff, mim_cf_ff, wiring_c1_ff, wiring_cf_ff):
    """C1 / C_F with the wiring between the plates' nets added to each."""
    c1 = mim_c1_ff + wiring_c1_ff
    cf = mim_cf_ff + wiring_cf_ff
    if c1 <= 0 or cf <= 0:
        raise ValueError(f"capacitance: C1 = {c1:g} fF and C_F = {cf:g} fF must both be positive")
    return c1, cf, c1 / cf


def measure(netlist, header, directory, deck=DECK):
    netlist = Path(netlist).resolve()
    Path(directory).mkdir(parents=True, exist_ok=True)
    units = mim_units(netlist)
    capacitors, _ = read(netlist)

    # model capacitance of the array's units at this corner
    log = run(mim_deck(header, units), directory, "postamp_mim")
    mims = printed(log, ("mim_vin_ff", "mim_out_ff"))
    c1, cf, c_ratio = ratio(mims["mim_vin_ff"], mims["mim_out_ff"], 1e15 * between(capacitors, "sum", "vin"), 1e15 * between(capacitors, "sum", "out"))

    # auto-zero, gain, reset and supply on the extracted cell
    figures = printed(run(transient_deck(header, netlist, deck), directory, "postamp"), FIGURES)
    figures.update(c1_ff=c1, cf_ff=cf, c_ratio=c_ratio, gain_ratio=figures["gain"] / c_ratio)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m oloprim.measure.postgain", description="Run the post-amplifier bench on an extracted cell and print its gain against C1 / C_F of the extracted array, as NAME = VALUE.")
    add_inputs(parser)
    parser.add_argument("--deck", default=str(DECK), help="bench deck")
    args = parser.parse_args(argv)
    deck = Path(args.deck).resolve()
    return run_command(args, "postgain", lambda netlist, header, directory: list(measure(netlist, header, directory, deck).items()))


if __name__ == "__main__":
    sys.exit(main())
