# Integrator input pair sizing

import math
import os
import re
import shlex
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import files, tech
from ..primitives import mim
from .wiring import value as spice_value

# Operating point of one pair device
CORNER = "tt"
TEMPERATURE_C = 27
VDD_V = 1.8
VREF_V = 0.8
BIAS_A = 1e-6
FINGERS = 4
MODEL = "sky130_fd_pr__nfet_01v8"

# The drain of the iin device is the load mirror's diode node. It is held at
# 1.8 V less about 1.0 V of pfet_01v8 source-gate voltage at 0.2 uA/um.
DRAIN_V = 0.8

# Conversion at 1 pA at the high MiM corner
CHAIN_GAIN = 18.0
WINDOW_V = 0.30
INPUT_A = 1e-12
SEQUENCE_US = 15.2
BLANKING_CYCLES = 12
CLOCK_HZ = 50e6
LIMIT_US = 850.0
T_FIXED_US = SEQUENCE_US + BLANKING_CYCLES / CLOCK_HZ * 1e6
K_HIGH_PLAN = 1.115

# Switch capacitance, switch open
SWITCH_CELL = "switch_compensated_w1"
SWITCH_NODE = "a"
SWITCH_BIAS = {"b": VREF_V, "ctl": VDD_V, "vdd": VDD_V, "vss": 0.0, "vref": VREF_V, "well": VDD_V}
AC_HZ = 1e3

# Grids in um, START:STOP:STEP with both ends included
W_GRID = "1.0:8.0:0.5"
L_GRID = "0.5:2.0:0.25"
SIDE_GRID = "3.0:6.0:0.05"

# Kit files
LIBRARY = "sky130A/libs.tech/ngspice/sky130.lib.spice"
MIM_MODEL = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice"
# The high capacitor corner of signoff (res and cap both high) is the section hh
MIM_HIGH = "hh"
MIM_FORM = ("wc='w+m3_dw*1e6+tol_m3*1e6'", "lc='l+m3_dw*1e6+tol_m3*1e6'", "carea='camimc*(wc)*(lc)'",
            "cperim='cpmimc*((wc)+(lc))*2'", "czero='carea+cperim+")

# Tables of sizing.toml and parameters of sizing.spice
RECORD_TABLES = ("inputs", "cint", "cp", "pair")
PARAMETERS = ("cint_ff", "cint_side_um", "pair_w_um", "pair_l_um")

QUANTITIES = ("cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "gm")
BEGIN = "sizing begin"
END = "sizing end"
RESULT = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|undefined parameter|no such vector|"
                   r"unable to open|timestep too small|could not find|is not a valid", re.I)


# Grids

def nanometres(text, option):
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise ValueError(f"{option}: '{text}' is not a length in um")
    scaled = number / tech.GRID
    if abs(scaled - round(scaled)) > 1e-6:
        raise ValueError(f"{option}: {text} um is not on the {tech.GRID} um grid")
    return round(scaled) * round(tech.GRID * 1000)


def grid(text, option, smallest_um, count=1):
    """Lengths in nm from START:STOP:STEP (both ends included, either direction) or from a comma list."""
    parts = text.split(":")
    if len(parts) == 3:
        start, stop, step = (nanometres(part.strip(), option) for part in parts)
        if step <= 0:
            raise ValueError(f"{option}: the step of '{text}' must be positive")
        values = list(range(start, stop + 1, step)) if start <= stop else list(range(start, stop - 1, -step))
    elif len(parts) == 1:
        values = [nanometres(part.strip(), option) for part in text.split(",")]
    else:
        raise ValueError(f"{option}: '{text}' is neither START:STOP:STEP nor a comma list")
    if len(set(values)) != len(values):
        raise ValueError(f"{option}: '{text}' holds a value twice")
    if len(values) < count:
        raise ValueError(f"{option}: '{text}' needs at least {count} values")
    if min(values) < round(smallest_um * 1000):
        raise ValueError(f"{option}: {min(values) / 1000} um is under the minimum of {smallest_um} um")
    return tuple(values)


def um(nm):
    return nm / 1000


# Pair devices

@dataclass(frozen=True)
class Device:
    """One device of the pair, its fingers summed, in F and S as ngspice gives them.

    BSIM4 reports cgs and cgd as the intrinsic transcapacitances dQg/dVs and
    dQg/dVd, so they carry a minus sign (cgd of a saturated device is close to
    zero either way), and leaves the overlaps to cgso, cgdo and cgbo.
    """
    cgg: float
    cgs: float
    cgd: float
    cgso: float
    cgdo: float
    cgbo: float
    gm: float

    @property
    def gate_source_ff(self):
        return (self.cgso - self.cgs) * 1e15

    @property
    def gate_drain_ff(self):
        return (self.cgdo - self.cgd) * 1e15

    @property
    def gate_body_ff(self):
        return (self.cgg + self.cgs + self.cgd + self.cgbo) * 1e15

    @property
    def gate_ff(self):
        """Gate capacitance seen from iin: the tail moves half-way, drain and body stay."""
        return self.gate_source_ff / 2 + self.gate_drain_ff + self.gate_body_ff


def device_name(w_nm, l_nm):
    return f"w{w_nm}l{l_nm}"


def fet_deck(widths, lengths, pdk_root):
    lines = ["* oloprim sizing: nfet_01v8 pair device over finger w and l",
             f'.lib "{Path(pdk_root) / LIBRARY}" {CORNER}',
             ".option gmin=1e-15",
             f".temp {TEMPERATURE_C}",
             f"vgate gate 0 {VREF_V}",
             f"vdrain drain 0 {DRAIN_V}"]

    # Draw each device as its four fingers, because the kit picks the model bin
    # by the finger width: one device of 4w sits in another bin with several per cent more gate capacitance.
    reads = []
    for l_nm in lengths:
        for w_nm in widths:
            name = device_name(w_nm, l_nm)
            fingers = [f"x{name}f{finger}" for finger in range(1, FINGERS + 1)]
            lines += [f"{finger} drain gate s{name} 0 {MODEL} w={um(w_nm)} l={um(l_nm)}" for finger in fingers]
            lines.append(f"i{name} s{name} 0 {BIAS_A}")
            for quantity in QUANTITIES:
                terms = " + ".join(f"@m.{finger}.m{MODEL}[{quantity}]" for finger in fingers)
                reads.append(f"let {quantity}_{name} = {terms}")
    prints = [f"print {' '.join(f'{quantity}_{device_name(w_nm, l_nm)}' for quantity in QUANTITIES)}"
              for l_nm in lengths for w_nm in widths]
    lines += [".control", "set numdgt=8", "op", *reads, f"echo {BEGIN}", *prints, f"echo {END}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def results(text, source):
    """The name = value lines that a deck prints between its two markers."""
    if not text.strip():
        raise ValueError(f"{source}: the ngspice output is empty")
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        if ERROR.search(line):
            raise ValueError(f"{source} line {number}: ngspice reports '{line.strip()}'")
    starts = [number for number, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [number for number, line in enumerate(lines) if line.strip() == END]
    if len(starts) != 1:
        raise ValueError(f"{source}: no '{BEGIN}' line, so ngspice stopped before printing its results")
    if len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError(f"{source}: no '{END}' line, so the output ends early")
    found = {}
    for number in range(starts[0] + 1, ends[0]):
        line = lines[number].strip()
        if not line:
            continue
        match = RESULT.match(line)
        if not match:
            raise ValueError(f"{source} line {number + 1}: '{line}' is not a 'name = value' line")
        name, text_value = match.groups()
        try:
            number_value = float(text_value)
        except ValueError:
            raise ValueError(f"{source} line {number + 1}: '{text_value}' is not a number") from None
        if not math.isfinite(number_value):
            raise ValueError(f"{source} line {number + 1}: {name} is {text_value}")
        if name in found:
            raise ValueError(f"{source} line {number + 1}: {name} is printed twice")
        found[name] = number_value
    return found


def read_devices(text, widths, lengths, source):
    """{(w_nm, l_nm): Device} from the output of fet_deck."""
    found = results(text, source)
    devices = {}
    for l_nm in lengths:
        for w_nm in widths:
            name = device_name(w_nm, l_nm)
            missing = [quantity for quantity in QUANTITIES if f"{quantity}_{name}" not in found]
            if missing:
                raise ValueError(f"{source}: device w={um(w_nm)} l={um(l_nm)} has no {', '.join(missing)} in the output")
            devices[(w_nm, l_nm)] = Device(*(found[f"{quantity}_{name}"] for quantity in QUANTITIES))
    return devices


# Switch

def switch_ports(netlist, cell):
    try:
        text = Path(netlist).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ValueError(f"switch netlist: {netlist} does not exist (build the cell and run signoff extract)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"switch netlist: {netlist} cannot be read ({error})") from None
    joined = re.sub(r"\n\s*\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"switch netlist: {netlist} holds no .subckt {cell}")


def switch_biases(ports, node, given, netlist):
    biases = dict(SWITCH_BIAS)
    biases.update(given)
    if node not in ports:
        raise ValueError(f"--switch-node: {node} is not a port of the cell in {netlist} (ports: {' '.join(ports)})")
    unknown = sorted(set(given) - set(ports))
    if unknown:
        raise ValueError(f"--switch-bias: {', '.join(unknown)} is not a port of the cell in {netlist}")
    open_ports = [port for port in ports if port != node and port not in biases]
    if open_ports:
        raise ValueError(f"--switch-bias: port {', '.join(open_ports)} of the cell in {netlist} has no level")
    return {port: (VREF_V if port == node else biases[port]) for port in ports}


def switch_deck(netlist, cell, ports, node, levels, pdk_root):
    lines = [f"* oloprim sizing: capacitance of {cell} at {node}, switch open",
             f'.lib "{Path(pdk_root) / LIBRARY}" {CORNER}',
             ".option gmin=1e-15",
             f".temp {TEMPERATURE_C}",
             f'.include "{Path(netlist).resolve()}"',
             f"xswitch {' '.join(ports)} {cell}"]
    for port in ports:
        ac = " ac 1" if port == node else ""
        lines.append(f"v_{port} {port} 0 {levels[port]}{ac}")
    lines += [".control", "set numdgt=8", f"ac lin 1 {AC_HZ} {AC_HZ}",
              f"let capacitance = -imag(i(v_{node}))/(2*pi*{AC_HZ})",
              f"echo {BEGIN}", "print capacitance", f"echo {END}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_switch(text, source):
    found = results(text, source)
    if "capacitance" not in found:
        raise ValueError(f"{source}: no capacitance in the output")
    farad = found["capacitance"]
    if farad <= 0:
        raise ValueError(f"{source}: the switch node's capacitance is {farad:.4g} F, not positive")
    return farad * 1e15


# MiM corner

@dataclass(frozen=True)
class MimCorner:
    name: str
    area_ff_um2: float
    perimeter_ff_um: float
    offset_um: float

    def capacitance_ff(self, side_um):
        plate = side_um + self.offset_um
        return self.area_ff_um2 * plate * plate + self.perimeter_ff_um * 4 * plate


@dataclass(frozen=True)
class MimHigh:
    """The high MiM corner against the typical one, from the kit or, failing that, the architecture's factor."""
    typical: MimCorner = None
    high: MimCorner = None
    note: str = ""

    def factor(self, side_um):
        if self.high is None:
            return K_HIGH_PLAN
        return self.high.capacitance_ff(side_um) / self.typical.capacitance_ff(side_um)

    @property
    def source(self):
        if self.high is None:
            return f"{K_HIGH_PLAN} from oloprim architecture, Numbers at the design point, because the kit could not be read ({self.note})"
        return (f"kit cap_mim_m3_1 model, sections {self.high.name} against {self.typical.name} of the sky130 model library "
                "(camimc, cpmimc, m3_dw, tol_m3)")


def parameters(path, seen):
    """The numeric .param values of a model file and of the files it includes, FET corner files left out."""
    path = path.resolve()
    if path in seen:
        return {}
    seen.add(path)
    text = path.read_text(encoding="utf-8", errors="replace")
    found = {}
    # Drop inline comments before joining continuation lines, because each comment ends its own line only
    lines = "\n".join(line.split(";")[0] for line in text.splitlines())
    for statement in re.sub(r"\n\s*\+", " ", lines).splitlines():
        words = statement.split()
        if not words:
            continue
        if words[0].lower() == ".include":
            included = path.parent / words[1].strip("\"'")
            if "corners" not in included.parts:
                found.update(parameters(included, seen))
        elif words[0].lower() == ".param":
            for name, text_value in re.findall(r"(\w+)\s*=\s*(\S+)", statement[len(words[0]) + 1:]):
                try:
                    found[name.lower()] = spice_value(text_value)
                except ValueError:
                    continue
    return found


def mim_corner(library, name):
    text = library.read_text(encoding="utf-8")
    section = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if not section:
        raise ValueError(f"no section {name} in {library}")
    found = {}
    seen = set()
    for line in section.group(1).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include" and "corners" not in Path(words[1].strip("\"'")).parts:
            found.update(parameters(library.parent / words[1].strip("\"'"), seen))
    missing = [key for key in ("camimc", "cpmimc", "m3_dw", "tol_m3") if key not in found]
    if missing:
        raise ValueError(f"section {name} sets no {', '.join(missing)}")
    return MimCorner(name, found["camimc"] * 1e15, found["cpmimc"] * 1e15, (found["m3_dw"] + found["tol_m3"]) * 1e6)


def read_mim_high(pdk_root):
    if not pdk_root:
        return MimHigh(note="PDK_ROOT is not set")
    try:
        form = re.sub(r"\s", "", Path(pdk_root, MIM_MODEL).read_text(encoding="utf-8")).lower()
        missing = [part for part in MIM_FORM if part not in form]
        if missing:
            return MimHigh(note=f"cap_mim_m3_1 is not in the area plus perimeter form ({missing[0]} missing)")
        library = Path(pdk_root, LIBRARY)
        return MimHigh(mim_corner(library, CORNER), mim_corner(library, MIM_HIGH))
    except (OSError, UnicodeDecodeError, ValueError) as error:
        return MimHigh(note=str(error))


# C_INT

@dataclass(frozen=True)
class Candidate:
    side_nm: int
    cint_ff: float
    k_high: float
    t_us: float


def conversion_us(cint_ff, k_high):
    return T_FIXED_US + cint_ff * 1e-15 * k_high * WINDOW_V / (CHAIN_GAIN * INPUT_A) * 1e6


def candidate(side_nm, mim_high):
    cint = mim.unit_capacitance_ff(um(side_nm), um(side_nm))
    k_high = mim_high.factor(um(side_nm))
    return Candidate(side_nm, cint, k_high, conversion_us(cint, k_high))


def choose_cint(sides, mim_high):
    """The largest square unit that converts 1 pA within the limit, and the next larger one."""
    candidates = sorted((candidate(side, mim_high) for side in sides), key=lambda found: found.side_nm)
    under = [found for found in candidates if found.t_us <= LIMIT_US]
    if not under:
        smallest = candidates[0]
        raise ValueError(f"--side-grid: no unit converts 1 pA within {LIMIT_US:g} us at the high MiM corner "
                         f"(the smallest, {um(smallest.side_nm)} um, takes {smallest.t_us:.4g} us)")
    chosen = under[-1]
    larger = [found for found in candidates if found.side_nm > chosen.side_nm]
    if not larger:
        raise ValueError(f"--side-grid: even the largest side, {um(chosen.side_nm)} um, converts within "
                         f"{LIMIT_US:g} us, so the grid must reach past the limit")
    return chosen, larger[0]


# C_P = C_INT

@dataclass(frozen=True)
class Solution:
    l_nm: int
    w_nm: int = None
    device: Device = None
    cp_ff: float = None
    reason: str = ""


def interpolate(points, w_nm):
    """A Device at w_nm by straight lines between the grid points around it."""
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= w_nm <= right:
            share = (w_nm - left) / (right - left)
            return Device(*(getattr(low, quantity) + share * (getattr(high, quantity) - getattr(low, quantity))
                            for quantity in QUANTITIES))
    raise ValueError(f"w={um(w_nm)} um lies outside the w grid")


def solve_length(devices, widths, l_nm, switch_ff, cint_ff):
    points = [(w_nm, devices[(w_nm, l_nm)]) for w_nm in sorted(widths)]
    cp = [switch_ff + device.gate_ff for _, device in points]
    for (w_nm, _), low, high in zip(points[1:], cp, cp[1:]):
        if high <= low:
            raise ValueError(f"C_P does not grow with w at l={um(l_nm)} um (w={um(w_nm)} um); check the model bins")
    if cint_ff < cp[0]:
        return Solution(l_nm, reason=f"C_P is {cp[0]:.4g} fF already at w={um(points[0][0])} um")
    if cint_ff > cp[-1]:
        return Solution(l_nm, reason=f"C_P is only {cp[-1]:.4g} fF at w={um(points[-1][0])} um")
    for (left, _), (right, _), low, high in zip(points, points[1:], cp, cp[1:]):
        if low <= cint_ff <= high:
            exact = left + (cint_ff - low) / (high - low) * (right - left)
            break
    step = round(tech.GRID * 1000)
    w_nm = min(max(round(exact / step) * step, points[0][0]), points[-1][0])
    device = interpolate(points, w_nm)
    return Solution(l_nm, w_nm, device, switch_ff + device.gate_ff)


def solve(devices, widths, lengths, switch_ff, cint_ff):
    """Every l's solution in rising l, and the one with the greatest gm."""
    table = [solve_length(devices, widths, l_nm, switch_ff, cint_ff) for l_nm in sorted(lengths)]
    solved = [row for row in table if row.w_nm is not None]
    if not solved:
        raise ValueError(f"--w-grid, --l-grid: no l has a finger w inside the w grid where C_P = C_INT = {cint_ff:.4g} fF "
                         f"({'; '.join(f'l={um(row.l_nm)} um: {row.reason}' for row in table)})")
    best = max(solved, key=lambda row: (row.device.gm, -row.l_nm))
    return table, best


# Record

def number(value):
    text = f"{value:.4g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def length(nm):
    text = f"{nm / 1000:g}"
    return text if "." in text else text + ".0"


def array(values, form):
    return "[" + ", ".join(form(value) for value in values) + "]"


def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def header(command, comment):
    return [f"{comment} Generated by oloprim.measure.sizing with: {command}",
            f"{comment} Do not edit by hand: run the command again to change it."]


@dataclass(frozen=True)
class Sizing:
    widths: tuple
    lengths: tuple
    sides: tuple
    mim_high: MimHigh
    chosen: Candidate
    larger: Candidate
    switch_ff: float
    switch_cell: str
    switch_netlist: str
    table: list
    best: Solution


def size_from_outputs(fet_text, switch_text, widths, lengths, sides, mim_high, switch_cell=SWITCH_CELL,
                      switch_netlist="", fet_source="fet output", switch_source="switch output"):
    devices = read_devices(fet_text, widths, lengths, fet_source)
    switch_ff = read_switch(switch_text, switch_source)
    chosen, larger = choose_cint(sides, mim_high)
    table, best = solve(devices, widths, lengths, switch_ff, chosen.cint_ff)
    return Sizing(widths, lengths, sides, mim_high, chosen, larger, switch_ff, switch_cell, str(switch_netlist), table, best)


def render_toml(sizing, command):
    high = sizing.mim_high
    best = sizing.best
    device = best.device
    lines = header(command, "#") + [
        "",
        "[inputs]",
        f"corner = {quoted(CORNER)}",
        f"temperature_c = {number(TEMPERATURE_C)}",
        f"vdd_v = {number(VDD_V)}",
        f"vref_v = {number(VREF_V)}",
        f"drain_v = {number(DRAIN_V)}",
        f"bias_ua = {number(BIAS_A * 1e6)}",
        f"fingers = {FINGERS}",
        f"finger_w_um = {array(sorted(sizing.widths), length)}",
        f"l_um = {array(sorted(sizing.lengths), length)}",
        f"side_um = {array(sorted(sizing.sides), length)}",
        f"chain_gain = {number(CHAIN_GAIN)}",
        f"window_v = {number(WINDOW_V)}",
        f"input_pa = {number(INPUT_A * 1e12)}",
        f"t_fixed_us = {number(T_FIXED_US)}",
        f"limit_us = {number(LIMIT_US)}",
        f"k_high = {number(sizing.chosen.k_high)}",
        f"k_high_source = {quoted(high.source)}",
        f"switch_cell = {quoted(sizing.switch_cell)}",
        f"switch_netlist = {quoted(sizing.switch_netlist)}",
    ]
    if high.high is not None:
        for corner in (high.typical, high.high):
            lines += ["", f"[inputs.mim_{corner.name}]",
                      f"area_ff_um2 = {number(corner.area_ff_um2)}",
                      f"perimeter_ff_um = {number(corner.perimeter_ff_um)}",
                      f"plate_offset_um = {number(corner.offset_um)}"]
    chosen, larger = sizing.chosen, sizing.larger
    lines += ["", "[cint]",
              f"side_um = {length(chosen.side_nm)}",
              f"cint_ff = {number(chosen.cint_ff)}",
              f"k_high = {number(chosen.k_high)}",
              f"t_high_us = {number(chosen.t_us)}",
              f"next_side_um = {length(larger.side_nm)}",
              f"next_cint_ff = {number(larger.cint_ff)}",
              f"next_t_high_us = {number(larger.t_us)}",
              "", "[cp]",
              f"gate_ff = {number(device.gate_ff)}",
              f"gate_source_ff = {number(device.gate_source_ff)}",
              f"gate_drain_ff = {number(device.gate_drain_ff)}",
              f"gate_body_ff = {number(device.gate_body_ff)}",
              f"switch_ff = {number(sizing.switch_ff)}",
              f"total_ff = {number(best.cp_ff)}",
              "", "[pair]",
              f"finger_w_um = {length(best.w_nm)}",
              f"l_um = {length(best.l_nm)}",
              f"w_um = {length(FINGERS * best.w_nm)}",
              f"wl_um2 = {number(FINGERS * um(best.w_nm) * um(best.l_nm))}",
              f"gm_us = {number(device.gm * 1e6)}",
              f"cgg_ff = {number(device.cgg * 1e15)}",
              f"cgs_ff = {number(-device.cgs * 1e15)}",
              f"cgd_ff = {number(-device.cgd * 1e15)}",
              f"cgso_ff = {number(device.cgso * 1e15)}",
              f"cgdo_ff = {number(device.cgdo * 1e15)}"]
    for row in sizing.table:
        lines += ["", "[[length]]", f"l_um = {length(row.l_nm)}"]
        if row.w_nm is None:
            lines += ["solved = false", f"reason = {quoted(row.reason)}"]
            continue
        lines += ["solved = true",
                  f"finger_w_um = {length(row.w_nm)}",
                  f"w_um = {length(FINGERS * row.w_nm)}",
                  f"wl_um2 = {number(FINGERS * um(row.w_nm) * um(row.l_nm))}",
                  f"gm_us = {number(row.device.gm * 1e6)}",
                  f"cp_ff = {number(row.cp_ff)}"]
    return "\n".join(lines) + "\n"


def render_spice(sizing, command):
    best = sizing.best
    lines = header(command, "*") + [
        f".param cint_ff={number(sizing.chosen.cint_ff)}",
        f".param cint_side_um={length(sizing.chosen.side_nm)}",
        "* finger width and length of each pair device, which has four fingers",
        f".param pair_w_um={length(best.w_nm)}",
        f".param pair_l_um={length(best.l_nm)}",
    ]
    return "\n".join(lines) + "\n"


# Runs

def simulate(decks, folder, ngspice):
    """Runs each deck in its own ngspice, all at once. Returns {name: (output path, text, seconds)}."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    running = {}
    for name, deck in decks.items():
        (folder / f"{name}.cir").write_text(deck)
        out = open(folder / f"{name}.out", "w")
        err = open(folder / f"{name}.err", "w")
        process = subprocess.Popen([ngspice, "-b", f"{name}.cir"], cwd=folder, stdout=out, stderr=err, env=environment)
        running[name] = (process, out, err, time.monotonic())
    done = {}
    for name, (process, out, err, start) in running.items():
        code = process.wait()
        seconds = time.monotonic() - start
        out.close()
        err.close()
        text = (folder / f"{name}.out").read_text(errors="replace")
        errors = (folder / f"{name}.err").read_text(errors="replace")
        done[name] = (folder / f"{name}.out", text + errors, seconds, code)
    for name, (path, text, seconds, code) in done.items():
        if code != 0:
            tail = " | ".join(line.strip() for line in text.splitlines()[-3:])
            raise ValueError(f"{path}: ngspice ended with exit code {code} ({tail})")
    return {name: (path, text, seconds) for name, (path, text, seconds, _) in done.items()}


def add_arguments(parser):
    parser.add_argument("--w-grid", default=W_GRID, help=f"finger widths in um, START:STOP:STEP or a list (default {W_GRID})")
    parser.add_argument("--l-grid", default=L_GRID, help=f"lengths in um (default {L_GRID})")
    parser.add_argument("--side-grid", default=SIDE_GRID, help=f"C_INT unit sides in um (default {SIDE_GRID})")
    parser.add_argument("--switch-cell", default=SWITCH_CELL, help="reset switch cell")
    parser.add_argument("--switch-netlist", help="its extracted netlist (default build/extracted/CELL.spice)")
    parser.add_argument("--switch-node", default=SWITCH_NODE, help="the switch port on iin")
    parser.add_argument("--switch-bias", action="append", default=[], metavar="PORT=VOLTS", help="level of a switch port")
    parser.add_argument("--out", default="design", help="folder for sizing.toml and sizing.spice")
    parser.add_argument("--work", default="build/sizing", help="folder for the decks and ngspice outputs")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice command")
    parser.add_argument("--recorded", nargs=2, metavar=("FET_OUTPUT", "SWITCH_OUTPUT"),
                        help="read these ngspice outputs instead of running ngspice")


def parse_biases(texts):
    biases = {}
    for text in texts:
        port, separator, level = text.partition("=")
        try:
            biases[port] = float(level)
        except ValueError:
            separator = ""
        if not separator or not port:
            raise ValueError(f"--switch-bias: '{text}' is not PORT=VOLTS")
    return biases


def recorded_command(argv):
    """The command line for the record's header, without the folders it wrote to,
    so that a copy rebuilt elsewhere is the same file."""
    kept = []
    skip = False
    for word in argv:
        if skip:
            skip = False
        elif word in ("--out", "--work"):
            skip = True
        elif not word.startswith(("--out=", "--work=")):
            kept.append(word)
    return shlex.join(["python3", "-m", "oloprim", *kept])


def size(args, argv):
    command = recorded_command(argv)
    widths = grid(args.w_grid, "--w-grid", tech.DEVICES["nfet_01v8"]["w_min"], count=2)
    lengths = grid(args.l_grid, "--l-grid", tech.DEVICES["nfet_01v8"]["l_min"])
    sides = grid(args.side_grid, "--side-grid", mim.UNIT_MIN)
    netlist = Path(args.switch_netlist or f"build/extracted/{args.switch_cell}.spice")
    pdk_root = os.environ.get("PDK_ROOT", "")

    # read both outputs, or run ngspice for them
    if args.recorded:
        fet_path, switch_path = (Path(path) for path in args.recorded)
        try:
            fet_text, switch_text = fet_path.read_text(errors="replace"), switch_path.read_text(errors="replace")
        except OSError as error:
            raise ValueError(f"--recorded: {error.filename} cannot be read ({error.strerror})") from None
    else:
        ports = switch_ports(netlist, args.switch_cell)
        levels = switch_biases(ports, args.switch_node, parse_biases(args.switch_bias), netlist)
        if shutil.which(args.ngspice) is None:
            raise ValueError(f"--ngspice: '{args.ngspice}' is not an executable on PATH")
        if not pdk_root or not Path(pdk_root, LIBRARY).is_file():
            raise ValueError(f"PDK_ROOT: no model library at {Path(pdk_root or '$PDK_ROOT', LIBRARY)}")
        decks = {"fets": fet_deck(widths, lengths, pdk_root),
                 "switch": switch_deck(netlist, args.switch_cell, ports, args.switch_node, levels, pdk_root)}
        print(f"sizing: running ngspice on {len(widths) * len(lengths)} devices and on {netlist}", flush=True)
        runs = simulate(decks, Path(args.work), args.ngspice)
        for name, (path, _, seconds) in runs.items():
            print(f"sizing: {path} took {seconds:.1f} s", flush=True)
        (fet_path, fet_text, _), (switch_path, switch_text, _) = runs["fets"], runs["switch"]

    # size the pair
    mim_high = read_mim_high(pdk_root)
    if mim_high.high is None:
        print(f"sizing: k_high {K_HIGH_PLAN} from the architecture, the kit was not read ({mim_high.note})", flush=True)
    sizing = size_from_outputs(fet_text, switch_text, widths, lengths, sides, mim_high, args.switch_cell, netlist,
                               str(fet_path), str(switch_path))

    # write both files
    out = Path(args.out)
    files.write_all(out, [("sizing.toml", files.text(render_toml(sizing, command)), files.toml(RECORD_TABLES)),
                          ("sizing.spice", files.text(render_spice(sizing, command)), files.parameters(PARAMETERS))])
    chosen, best = sizing.chosen, sizing.best
    print(f"sizing: C_INT {chosen.cint_ff:.4g} fF (side {um(chosen.side_nm)} um, {chosen.t_us:.4g} us at the high corner); "
          f"pair w={um(best.w_nm)} l={um(best.l_nm)} um, C_P {best.cp_ff:.4g} fF, gm {best.device.gm * 1e6:.4g} uS", flush=True)
    print(f"sizing: wrote {out / 'sizing.toml'} and {out / 'sizing.spice'}", flush=True)
