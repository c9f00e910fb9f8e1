# SPICE subcircuits of the primitives

from . import fets, mim, pnp, resistor, switch


def number(value):
    """Writes a length in um exactly to the 1 nm of the database unit."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def fet_lines(array, prefix="X"):
    """One device line for each finger, dummies included, in pattern order."""
    lines = []
    counts = {}
    for index, row in enumerate(array.rows):
        for letter in row:
            counts[letter] = counts.get(letter, 0) + 1
            drain, gate, source = array.terminal(letter)
            name = f"{prefix}{letter}{counts[letter]}"
            lines.append(f"{name} {drain} {gate} {source} {array.rail} {array.model} w={number(array.width(index))} l={number(array.l)}")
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
