# SPICE subcircuits of the primitives

import re
from dataclasses import dataclass

from . import fets, mim, pnp, resistor, switch


def number(value):
    """Writes a length in um exactly to the 1 nm of the database unit."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def area(value):
    """Writes an area in um2 to 0.5e-6 um2, half a region of 1 nm steps."""
    text = f"{value:.7f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def fet_lines(array, prefix="X"):
    """One device line for each finger, dummies included, in pattern order,
    with the drain and source junctions of the drawn diffusion."""
    lines = []
    counts = {}
    junctions = iter(fets.junctions(array))
    for index, row in enumerate(array.rows):
        for letter in row:
            counts[letter] = counts.get(letter, 0) + 1
            drain, gate, source = array.terminal(letter)
            name = f"{prefix}{letter}{counts[letter]}"
            junction = next(junctions)
            sizes = f"w={number(array.width(index))} l={number(array.l)}"
            diffusion = (
                f"ad={area(junction.drain_area)} as={area(junction.source_area)} "
                f"pd={number(junction.drain_perimeter)} ps={number(junction.source_perimeter)}"
            )
            lines.append(f"{name} {drain} {gate} {source} {array.rail} {array.model} {sizes} {diffusion}")
    return lines


def subcircuit(name, ports, lines, title=None):
    text = []
    if title:
        text.append(f"* {title}")
    text.append(f".subckt {name} {' '.join(ports)}")
    text.extend(lines)
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


def fet_array(array):
    return subcircuit(array.name, array.ports, fet_lines(array), f"{array.name}: {array.device} W={number(array.w)} L={number(array.l)} pattern {array.pattern}")


def switch_lines(params):
    """Every device of a switch cell, drivers included: core, nfet and pfet drivers."""
    lines = []
    for prefix, array in zip(("XS", "XN", "XP"), switch.arrays(params)):
        lines.extend(fet_lines(array, prefix))
    return lines


def switch_cell(params):
    lines = switch_lines(params)
    kind = "compensated with a half-size dummy" if params.dummy else "plain"
    title = f"{params.name}: {kind} nfet_01v8 switch W={number(params.w)} L={number(params.l)}, body {params.body}"
    if params.closes_at:
        title += ", closed by ctl = 1"
    return subcircuit(params.name, params.ports, lines, title)


def reset_switch_cell(params):
    lines = switch_lines(params)
    title = (
        f"{params.name}: reset switch, compensated S1 W={number(params.w)} L={number(params.l)} from a to b, "
        f"S2 W={number(params.w2)} from b to {params.body_net}, isolated p-well on {params.body_net}"
    )
    return subcircuit(params.name, params.ports, lines, title)


def mim_array(params):
    """One capacitor line for each unit, top plate first; dummies on the shield."""
    lines = []
    counts = {}
    for row in params.grid():
        for letter in row:
            counts[letter] = counts.get(letter, 0) + 1
            top, bottom = params.nets(letter)
            lines.append(f"X{letter}{counts[letter]} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={number(params.unit_w)} l={number(params.unit_l)}")
    title = f"{params.name}: cap_mim_m3_1 units of {number(params.unit_w)} x {number(params.unit_l)} um, pattern {params.pattern}, shield {params.shield}"
    return subcircuit(params.name, params.ports, lines, title)


def resistor_string(params):
    """One line for each segment with the model's l; dummies have both ends on the rail."""
    nodes = params.nodes
    lines = []
    if params.dummies:
        lines.append(f"XRD1 {params.rail} {params.rail} {params.rail} {params.model} l={number(params.length)}")
    for index in range(params.segments):
        lines.append(f"XR{index + 1} {nodes[index]} {nodes[index + 1]} {params.rail} {params.model} l={number(params.length)}")
    if params.dummies:
        lines.append(f"XRD2 {params.rail} {params.rail} {params.rail} {params.model} l={number(params.length)}")
    title = f"{params.name}: {params.segments} segments of {params.model}, l={number(params.length)} um"
    return subcircuit(params.name, params.ports, lines, title)


def pnp_array(params):
    """One line for each unit, collector, base and emitter; a dummy has its emitter on the base."""
    lines = []
    counts = {}
    names = {"e1": "XQC", "en": "XQN", "b": "XQD"}
    for row in params.grid():
        for net in row:
            counts[net] = counts.get(net, 0) + 1
            lines.append(f"{names[net]}{counts[net]} {params.rail} b {net} {params.model}")
    title = f"{params.name}: pnp_05v5 {params.unit}, 1:{params.ratio[1]} in {params.rows} x {params.columns}" + (" with a dummy ring" if params.dummies else "")
    return subcircuit(params.name, params.ports, lines, title)


WRITERS = {
    fets.FetArray: fet_array,
    switch.Switch: switch_cell,
    switch.ResetSwitch: reset_switch_cell,
    mim.MimArray: mim_array,
    resistor.ResistorString: resistor_string,
    pnp.PnpArray: pnp_array,
}


def write(params):
    for kind, writer in WRITERS.items():
        if isinstance(params, kind):
            return writer(params)
    raise ValueError(f"cell: no SPICE writer for {type(params).__name__}")


# Junctions against Magic's extraction

FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)((?:\s+\w+=\S+)*)\s*$")
SETTING = re.compile(r"(\w+)=(\S+)")
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
JUNCTION_TOLERANCE = 0.05


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    ad: float
    as_: float
    pd: float
    ps: float

    @property
    def tied(self):
        return self.drain == self.source

    def key(self):
        """Connections and size, with drain and source in name order."""
        return (self.model, self.w, self.l, self.gate, self.body, tuple(sorted((self.drain, self.source))))

    def sides(self):
        """Area and perimeter on each diffusion net, in name order."""
        sides = sorted([(self.drain, self.ad, self.pd), (self.source, self.as_, self.ps)])
        return tuple(value for side in sides for value in side[1:])


@dataclass(frozen=True)
class Comparison:
    what: str
    written: float
    extracted: float

    @property
    def error(self):
        if self.extracted == 0:
            return 0.0 if self.written == 0 else float("inf")
        return abs(self.written - self.extracted) / abs(self.extracted)


def read_devices(text, source="netlist"):
    """FET lines of a flat netlist, each with its w, l and junctions.

    Parasitic R and C lines are passed over; any other line in a subcircuit fails.
    """
    # join continuation lines
    joined = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((line_number, line))

    devices = []
    subcircuits = 0
    for line_number, line in joined:
        stripped = line.strip()
        if not stripped or stripped[0] in "*$" or stripped.lower().startswith(".ends"):
            continue
        if stripped.lower().startswith(".subckt"):
            subcircuits += 1
            if subcircuits > 1:
                raise ValueError(f"{source}: line {line_number} opens a second subcircuit; give a flat netlist of one cell")
            continue
        if stripped[0] in "CRcr":
            continue
        match = FET.match(stripped)
        if not match:
            raise ValueError(f"{source}: line {line_number} is no FET, resistor or capacitor line: {stripped}")
        settings = dict(SETTING.findall(match.group(7)))
        missing = [key for key in ("w", "l") + JUNCTION_KEYS if key not in settings]
        if missing:
            raise ValueError(f"{source}: line {line_number} gives no {' '.join(missing)}: {stripped}")
        try:
            values = {key: float(settings[key]) for key in ("w", "l") + JUNCTION_KEYS}
        except ValueError:
            raise ValueError(f"{source}: line {line_number} has a value that is not a number in um or um2: {stripped}") from None
        name, drain, gate, source_net, body, model = match.group(1, 2, 3, 4, 5, 6)
        devices.append(Device(name, drain, gate, source_net, body, model, values["w"], values["l"], values["ad"], values["as"], values["pd"], values["ps"]))
    if not devices:
        raise ValueError(f"{source}: no FET line")
    return devices


def compare_junctions(written, extracted):
    """Written junctions against Magic's extraction of the same cell.

    Devices whose drain and source are apart are compared finger by finger
    and terminal by terminal. Magic numbers its devices in an order of its
    own, so fingers of the same connections and size are paired in order of
    their values.

    Magic keeps a device with drain and source on one net (a dummy, Q_D of a
    switch) as one terminal. It writes the share of one of its regions as the
    drain and, on the first such device of the net, the whole net's diffusion
    as the source. Such nets are compared as a whole, the written drains and
    sources on the net against the total Magic gives.
    """
    written_devices = read_devices(written, "written netlist")
    extracted_devices = read_devices(extracted, "extracted netlist")
    comparisons = []

    # pair the fingers with drain and source apart
    groups = {}
    for side, devices in ((0, written_devices), (1, extracted_devices)):
        for device in devices:
            if not device.tied:
                groups.setdefault(device.key(), ([], []))[side].append(device.sides())
    for key, (ours, theirs) in groups.items():
        model, w, l, gate, body, nets = key
        label = f"{model} w={number(w)} l={number(l)} gate {gate} on {nets[0]} and {nets[1]}"
        if len(ours) != len(theirs):
            raise ValueError(f"{label}: {len(ours)} written fingers against {len(theirs)} extracted")
        for index, (mine, magic) in enumerate(zip(sorted(ours), sorted(theirs)), 1):
            for position, what in enumerate((f"area on {nets[0]}", f"perimeter on {nets[0]}", f"area on {nets[1]}", f"perimeter on {nets[1]}")):
                comparisons.append(Comparison(f"{label}, finger {index}, {what}", mine[position], magic[position]))

    # compare the nets that Magic merges as a whole
    tied = {(device.drain, device.model) for device in extracted_devices if device.tied}
    written_tied = {(device.drain, device.model) for device in written_devices if device.tied}
    if tied != written_tied:
        raise ValueError(f"tied devices: written on {sorted(written_tied)}, extracted on {sorted(tied)}")
    for net, model in sorted(tied):
        ours = [device for device in written_devices if device.model == model]
        area = sum(device.ad for device in ours if device.drain == net) + sum(device.as_ for device in ours if device.source == net)
        perimeter = sum(device.pd for device in ours if device.drain == net) + sum(device.ps for device in ours if device.source == net)
        theirs = [device for device in extracted_devices if device.model == model and device.tied and device.drain == net]
        comparisons.append(Comparison(f"{model} net {net}, area", area, sum(device.as_ for device in theirs)))
        comparisons.append(Comparison(f"{model} net {net}, perimeter", perimeter, sum(device.ps for device in theirs)))
    return comparisons


def misses(comparisons, tolerance=JUNCTION_TOLERANCE):
    """Comparisons further apart than the tolerance, relative to Magic's value."""
    return [comparison for comparison in comparisons if comparison.error > tolerance]
