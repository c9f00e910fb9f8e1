# Loop gain of the integrator and the post-amplifier

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from ..blocks.integrator import PORTS
from .wiring import netlist_text, statements

MIM = "sky130_fd_pr__cap_mim_m3_1"
FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
BREAK = "loop_break"
LOW_FREQUENCY = 10.0

# Post-amplifier: broken at the gates on its summing node, output levels set
# through a DC-only feedback path, 0.5 pF of the comparator's C2 on out
POSTAMP_PORTS = ("vin", "vcm", "out", "ibias", "open4", "vdd", "vss")
SUMMING = "sum"
LEVELS = (0.35, 0.40, 0.50, 0.60, 0.70, 0.80)
POSTAMP_FREQUENCY = 1.0
LEVEL_TOLERANCE = 0.01
FOLLOWER = "follower"
ERROR_LINE = re.compile(r"^\s*(error|.*fatal error)", re.IGNORECASE)


def positional(words):
    return [word for word in words[1:] if "=" not in word]


def read_cell(path, cell):
    """The statements of a netlist and the index range of one subcircuit in them."""
    path = Path(path)
    lines = [line for _, line in statements(netlist_text(path))]
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            if start is not None:
                raise ValueError(f"netlist: {path} defines {cell} twice")
            start = index
        elif head == ".ends" and start is not None and end is None:
            end = index
    if start is None:
        raise ValueError(f"netlist: {path} has no subcircuit {cell}")
    if end is None:
        raise ValueError(f"netlist: {path} has no .ends for {cell}")
    return lines, start, end


def cell_ports(line, cell, expected):
    """The ports of a .subckt line, which must be exactly those the bench drives."""
    ports = line.split()[2:]
    if any("=" in port for port in ports):
        raise ValueError(f"netlist: {cell} has parameters on its .subckt line")
    missing = [port for port in expected if port not in ports]
    if missing:
        raise ValueError(f"netlist: {cell} has no port {', '.join(missing)}")
    unknown = [port for port in ports if port not in expected]
    if unknown:
        raise ValueError(f"netlist: {cell} has ports {', '.join(unknown)} that the bench cannot drive")
    if BREAK in ports:
        raise ValueError(f"netlist: {cell} already has a port {BREAK}")
    return ports


def break_cell(lines, start, end, cell, top="iin", bottom="out"):
    """Moves the bottom plate of the one MiM between top and bottom, and every
    wiring capacitor between the two nets, onto the new port BREAK. Returns the
    new subcircuit's lines and the names of the MiM and the moved capacitors."""
    ports = cell_ports(lines[start], cell, PORTS)

    # Wiring capacitance between the two nets is feedback beside C_INT, so it
    # moves with the MiM; left on out it would close a loop that the probe misses.
    mims = []
    wiring = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0].startswith("*"):
            continue
        nets = positional(words)
        if words[0][0] in "xX" and nets and nets[-1].lower() == MIM:
            if len(nets) != 3:
                raise ValueError(f"netlist: '{lines[index]}' is not a MiM line with two plates")
            if set(nets[:2]) == {top, bottom}:
                mims.append(index)
        elif words[0][0] in "cC" and len(words) >= 4 and {words[1], words[2]} == {top, bottom}:
            wiring.append(index)
    if not mims:
        raise ValueError(f"netlist: {cell} has no {MIM} between {top} and {bottom}")
    if len(mims) > 1:
        names = ", ".join(lines[index].split()[0] for index in mims)
        raise ValueError(f"netlist: {cell} has {len(mims)} MiM lines between {top} and {bottom} ({names}), so the break is ambiguous")

    # move its bottom plate and the wiring onto the break
    broken = list(lines[start:end + 1])
    broken[0] = f".subckt {cell}_{BREAK} " + " ".join(ports + [BREAK])
    moved = []
    for index in mims + wiring:
        words = lines[index].split()
        words = [BREAK if (position in (1, 2) and word == bottom) else word for position, word in enumerate(words)]
        broken[index - start] = " ".join(words)
        moved.append(words[0])
    broken[-1] = f".ends {cell}_{BREAK}"
    return broken, moved


def break_gates(lines, start, end, cell, net=SUMMING, expected=POSTAMP_PORTS):
    """Moves every transistor gate on net onto the new port BREAK and makes
    net a port too. Returns the new subcircuit's lines and the names of the
    moved transistors."""
    ports = cell_ports(lines[start], cell, expected)
    if net in ports:
        raise ValueError(f"netlist: {cell} has {net} as a port, so the break is not inside the cell")

    broken = list(lines[start:end + 1])
    broken[0] = f".subckt {cell}_{BREAK} " + " ".join(ports + [net, BREAK])
    moved = []
    seen = False
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0].startswith("*"):
            continue
        nets = positional(words)
        if net in nets:
            seen = True
        if words[0][0] in "xX" and len(nets) == 5 and FET.match(nets[4]) and nets[1] == net:
            # the gate is the second node of a transistor line
            gate = [position for position, word in enumerate(words) if "=" not in word][2]
            words[gate] = BREAK
            broken[index - start] = " ".join(words)
            moved.append(words[0])
    if not seen:
        raise ValueError(f"netlist: {cell} has no net {net}")
    if not moved:
        raise ValueError(f"netlist: {cell} has no transistor gate on {net}")
    broken[-1] = f".ends {cell}_{BREAK}"
    return broken, moved


def level_name(level):
    return f"l{round(level * 1000)}"


def postamp_deck(header, netlist, cell, ports, levels=LEVELS, vcm=0.8, cload="0.5p", inductance="1e15"):
    """Two copies of the cell for each output level with S4 open, and two with
    S4 closed (the follower of auto-zero): voltage injection between the
    summing node and the broken gates in the first, current injection into
    the summing node in the second."""
    lines = [
        f"* Loop gain of {cell}, broken at the gates on {SUMMING}",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vcm vcm 0 {vcm}",
        f"Vin vin 0 {vcm}",
        "Vopen open 0 {vdd}",
        "Vclosed closed 0 0",
    ]
    cases = [(level_name(level), level) for level in levels] + [(FOLLOWER, None)]
    for name, level in cases:
        for copy in (1, 2):
            tag = f"{name}_{copy}"
            nets = {"vin": "vin", "vcm": "vcm", "out": f"out_{tag}", "ibias": f"ibias_{tag}", "open4": "open" if level is not None else "closed", "vdd": "vdd", "vss": "vss", SUMMING: f"sum_{tag}", BREAK: f"break_{tag}"}
            lines += [
                f"Ibias_{tag} vdd ibias_{tag} 1u",
                f"Cload_{tag} out_{tag} 0 {cload}",
                instance(f"Xdut_{tag}", cell, ports + [SUMMING, BREAK], nets),
            ]

            # Lhold closes the loop at DC only; the source in series with it
            # sets the output level, since the summing node sits at vcm
            if level is not None:
                lines += [
                    f"Vshift_{tag} out_{tag} hold_{tag} DC {level - vcm:.6g}",
                    f"Lhold_{tag} hold_{tag} sum_{tag} {inductance}",
                ]
        lines += [
            f"Vprobe_{name}_1 break_{name}_1 sum_{name}_1 DC 0 AC 1",
            f"Vprobe_{name}_2 break_{name}_2 sum_{name}_2 DC 0 AC 0",
            f"Iinject_{name}_2 0 sum_{name}_2 DC 0 AC 1",
        ]
    lines += [".control", "op"]
    for name, _ in cases:
        lines += [f"let level_{name} = v(out_{name}_1)", f"echo level_{name} = $&level_{name}"]
    lines.append(f"ac dec 40 {POSTAMP_FREQUENCY:g} 1g")
    for name, _ in cases:
        lines.append(f"wrdata loopgain_{name}.txt v(sum_{name}_1) v(break_{name}_1) i(vprobe_{name}_2)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_levels(log, names):
    """The output level of each case from the lines 'level_NAME = value'."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^level_(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"simulation: the output level of {match.group(1)} reads '{match.group(2)}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"simulation: ngspice printed no output level for {', '.join(missing)}")
    return found


def check_levels(levels, found, tolerance=LEVEL_TOLERANCE):
    for level in levels:
        name = level_name(level)
        if abs(found[name] - level) > tolerance:
            raise ValueError(f"loop gain: out sits at {found[name]:.4g} V instead of {level:.4g} V, so the cell cannot hold that level")


def least(figures):
    """The smallest value of {key: value} and its key."""
    if not figures:
        raise ValueError("loop gain: no output level was simulated")
    key = min(figures, key=lambda item: figures[item])
    return figures[key], key


def instance(name, cell, ports, nets):
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}_{BREAK}"


def deck(header, netlist, cell, ports, data, vref=0.8, cload="1.1p", inductance="1e15"):
    """Two copies of the integrating cell: voltage injection through the probe
    in the first, current injection into out in the second."""
    lines = [
        f"* Loop gain of {cell}, integrating, broken at C_INT's bottom plate",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vref vref 0 {vref}",
        "Vreleased released 0 {vdd}",
    ]
    # Lhold closes the loop at DC only, which sets the integrating operating
    # point at vref. It sits on C_INT's side of the probe, so the probe breaks it too.
    for copy in (1, 2):
        nets = {"iin": f"iin{copy}", "vref": "vref", "out": f"out{copy}", "ibias": f"ibias{copy}", "open1": "released", "open3": "released", "close2": "released", "vdd": "vdd", "vss": "vss", "vwell": "vdd", BREAK: f"break{copy}"}
        lines += [
            f"Ibias{copy} vdd ibias{copy} 1u",
            f"Cload{copy} out{copy} 0 {cload}",
            instance(f"Xdut{copy}", cell, ports + [BREAK], nets),
            f"Lhold{copy} break{copy} iin{copy} {inductance}",
        ]
    lines += [
        "Vprobe1 break1 out1 DC 0 AC 1",
        "Vprobe2 break2 out2 DC 0 AC 0",
        "Iinject2 0 out2 DC 0 AC 1",
        ".control",
        f"ac dec 40 {LOW_FREQUENCY:g} 1g",
        f"wrdata {data} v(out1) v(break1) i(vprobe2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_data(path):
    """Frequencies and the complex v(out1), v(break1), i(vprobe2) that wrdata wrote."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"simulation: ngspice wrote no data ({path.name} is missing)")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"simulation: {path.name} line {number} is not numbers") from None
        if len(values) != 9:
            raise ValueError(f"simulation: {path.name} line {number} has {len(values)} columns, not 9")
        rows.append((values[0], complex(values[1], values[2]), complex(values[4], values[5]), complex(values[7], values[8])))
    if len(rows) < 2:
        raise ValueError(f"simulation: {path.name} holds fewer than two frequencies")
    return rows


def loop_gain(out_voltage, break_voltage, probe_current):
    """Middlebrook's voltage and current loop gains combined:
    Tv = -v(out) / v(break) with the voltage injected, Ti = iy / ix with the
    current injected into out, ix through the probe to C_INT and iy the rest,
    T = (Tv Ti - 1) / (Tv + Ti + 2). T is positive at DC for negative feedback."""
    tv = -out_voltage / break_voltage
    ix = -probe_current
    ti = (1 - ix) / ix
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequencies, gains):
    """Gain at the first frequency in dB, the unity-gain frequency in Hz and the
    phase margin in degrees, 180 plus the phase of T unwrapped from the first
    frequency. A loop whose |T| crosses 1 more than once is refused."""
    if gains[0].real <= 0:
        raise ValueError(f"loop gain: T at {frequencies[0]:g} Hz is {gains[0]:.3g}, not negative feedback")
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] <= 1:
        raise ValueError(f"loop gain: |T| at {frequencies[0]:g} Hz is {magnitudes[0]:.3g}, under 1")
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    crossings = [index for index in range(1, len(gains)) if (magnitudes[index] <= 1) != (magnitudes[index - 1] <= 1)]
    if not crossings:
        raise ValueError(f"loop gain: |T| stays above 1 up to {frequencies[-1]:g} Hz")
    if len(crossings) > 1:
        where = ", ".join(f"{frequencies[index]:.3g}" for index in crossings)
        raise ValueError(f"loop gain: |T| crosses 1 {len(crossings)} times (near {where} Hz), so the margin is not one number")
    index = crossings[0]
    low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
    share = math.log(magnitudes[index - 1]) / (math.log(magnitudes[index - 1]) - math.log(magnitudes[index]))
    ugf = math.exp(low + share * (high - low))
    phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
    return 20 * math.log10(magnitudes[0]), ugf, 180 + phase


def run_ngspice(deck_path, directory, name="loopgain"):
    """Runs a deck in batch mode and writes NAME.log beside it; any error line
    voids the run. Returns the log."""
    directory = Path(directory)
    try:
        result = subprocess.run(["ngspice", "-b", Path(deck_path).name], cwd=directory, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise ValueError("simulation: ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ValueError(f"simulation: {name} took more than 600 s in ngspice") from None
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise ValueError(f"simulation: ngspice failed on {name} ({detail}); see {directory / (name + '.log')}")
    return log


def write_broken(directory, lines, start, end, broken):
    """Writes the netlist with the broken cell in place of the cell into the
    working folder; returns the folder and the file."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    cells_path = directory / "loopgain_cell.spice"
    cells_path.write_text("\n".join(lines[:start] + broken + lines[end + 1:]) + "\n")
    return directory, cells_path


def add_inputs(parser):
    """The inputs that signoff gives a command bench, from its environment by default."""
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="netlist with the cell (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, options and .param vdd (default: $SIGNOFF_HEADER)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="working folder (default: $SIGNOFF_DIR, else a temporary one)")


def run_command(args, program, work):
    """Checks the inputs, runs work(netlist, header, folder) in --dir or a
    temporary folder and prints the figures it returns as NAME = VALUE.
    Returns the exit status, 2 for anything that kept a figure from being made."""
    if not args.netlist:
        print(f"{program}: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    if not args.header:
        print(f"{program}: no header given and SIGNOFF_HEADER is not set", file=sys.stderr)
        return 2
    header = Path(args.header).resolve()
    if not header.exists():
        print(f"{program}: header: {header} does not exist", file=sys.stderr)
        return 2
    try:
        if args.dir:
            figures = work(args.netlist, header, args.dir)
        else:
            with tempfile.TemporaryDirectory(prefix=f"{program}.") as directory:
                figures = work(args.netlist, header, directory)
    except ValueError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def simulate_postamp(netlist, header, directory, cell="postamp", levels=LEVELS):
    """Loop gain at the lowest frequency for each output level, margins of the
    amplifier at the level of least margin, and margins of the follower."""
    lines, start, end = read_cell(netlist, cell)
    broken, moved = break_gates(lines, start, end, cell)
    ports = lines[start].split()[2:]
    print(f"loopgain: {cell}: moved the gates of {', '.join(moved)} onto {BREAK}", file=sys.stderr)

    # write the broken cell and the deck
    directory, cells_path = write_broken(directory, lines, start, end, broken)
    names = [level_name(level) for level in levels] + [FOLLOWER]
    for name in names:
        data = directory / f"loopgain_{name}.txt"
        if data.exists():
            data.unlink()
    deck_path = directory / "loopgain.sp"
    deck_path.write_text(postamp_deck(header, cells_path.name, cell, ports, levels))

    log = run_ngspice(deck_path, directory)
    check_levels(levels, read_levels(log, names))
    results = {}
    for name in names:
        rows = read_data(directory / f"loopgain_{name}.txt")
        gains = [loop_gain(*row[1:]) for row in rows]
        try:
            results[name] = margins([row[0] for row in rows], gains)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
        print(f"loopgain: {cell}: {name}: {results[name][0]:.2f} dB, {results[name][1] / 1e6:.3f} MHz, {results[name][2]:.1f} deg", file=sys.stderr)
    return results


def postamp_figures(results, levels=LEVELS):
    """The figures a bench prints, from {case: (gain dB, ugf Hz, margin deg)}."""
    gains = {level: results[level_name(level)][0] for level in levels}
    margins_by_level = {level: results[level_name(level)][2] for level in levels}
    gain_db, gain_level = least(gains)
    margin, margin_level = least(margins_by_level)
    figures = [
        ("loop_gain_min_db", gain_db),
        ("loop_gain_min_level_v", gain_level),
    ]
    figures += [(f"loop_gain_{round(level * 1000)}mv_db", gains[level]) for level in levels]
    figures += [
        ("ugf_mhz", results[level_name(margin_level)][1] / 1e6),
        ("phase_margin_deg", margin),
        ("phase_margin_level_v", margin_level),
        ("follower_ugf_mhz", results[FOLLOWER][1] / 1e6),
        ("follower_phase_margin_deg", results[FOLLOWER][2]),
    ]
    return figures


def simulate(netlist, header, directory, cell="integrator"):
    lines, start, end = read_cell(netlist, cell)
    broken, moved = break_cell(lines, start, end, cell)
    ports = lines[start].split()[2:]
    print(f"loopgain: {cell}: moved {', '.join(moved)} onto {BREAK}", file=sys.stderr)

    # write the broken cell and the deck
    directory, cells_path = write_broken(directory, lines, start, end, broken)
    data = directory / "loopgain.txt"
    if data.exists():
        data.unlink()
    deck_path = directory / "loopgain.sp"
    deck_path.write_text(deck(header, cells_path.name, cell, ports, data.name))

    run_ngspice(deck_path, directory)
    rows = read_data(data)
    frequencies = [row[0] for row in rows]
    gains = [loop_gain(*row[1:]) for row in rows]
    return margins(frequencies, gains)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m oloprim.measure.loopgain",
        description="Print the loop gain as NAME = VALUE: the integrator's, broken at C_INT's bottom plate, or the post-amplifier's (--cell postamp) at each output level and as the follower.",
    )
    add_inputs(parser)
    parser.add_argument("--cell", default="integrator")
    args = parser.parse_args(argv)

    def work(netlist, header, directory):
        if args.cell == "postamp":
            return postamp_figures(simulate_postamp(netlist, header, directory, args.cell))
        gain_db, ugf, margin = simulate(netlist, header, directory, args.cell)
        return [("loop_gain_db", gain_db), ("ugf_mhz", ugf / 1e6), ("phase_margin_deg", margin)]

    return run_command(args, "loopgain", work)


if __name__ == "__main__":
    sys.exit(main())
