# SPICE subcircuits of the blocks

from ..primitives import netlist
from ..primitives.netlist import fet_lines, number, subcircuit
from . import channel, comparator, integrator, postamp


def integrator_cell(params):
    title = (
        f"{params.name}: two-stage Miller OTA integrator, pair W={number(4 * params.pair_w)} L={number(params.pair_l)}, "
        f"C_INT {number(params.cint_side)} x {number(params.cint_side)} um"
    )
    return block_cell(params, integrator.PORTS, title)


def postamp_cell(params):
    title = (
        f"{params.name}: two-stage Miller OTA post-amplifier, pair W={number(4 * params.pair_w)} L={number(params.pair_l)}, "
        f"C1 / C_F = {params.gain} units of {number(params.unit)} x {number(params.unit)} um"
    )
    return block_cell(params, postamp.PORTS, title)


def comparator_cell(params):
    title = (
        f"{params.name}: two-stage comparator, pfet pair W={number(4 * params.pair_w)} L={number(params.pair_l)}, "
        f"C2 {number(params.c2_side)} x {number(params.c2_side)} um, auto-zero by S5 and S6"
    )
    return block_cell(params, comparator.PORTS, title)


def channel_cell(params):
    title = f"{params.name}: integrator, post-amplifier and comparator of the current-to-pulse-width channel, with their bias mirrors"
    return block_cell(params, channel.PORTS, title)


def inverters_cell(params):
    lines = [line for prefix, array in zip(("XN", "XP"), params.arrays()) for line in fet_lines(array, prefix)]
    title = f"{params.name}: two inverters, nfet W={number(params.wn)} L={number(params.ln)}, pfet W={number(params.wp)} L={number(params.lp)}"
    return subcircuit(params.name, params.ports, lines, title)


def block_cell(params, ports, title):
    """A block as instances of its parts' subcircuits, each subcircuit written once in the same file."""
    texts = []
    lines = []
    written = set()
    for part in [part for row in params.rows() for part in row]:
        if part.params.name not in written:
            texts.append(write(part.params))
            written.add(part.params.name)
        lines.append(f"X{part.name} {' '.join(part.net_map[port] for port in part.params.ports)} {part.params.name}")
    return "".join(texts) + subcircuit(params.name, ports, lines, title)


WRITERS = {
    channel.Channel: channel_cell,
    integrator.Integrator: integrator_cell,
    postamp.Postamp: postamp_cell,
    comparator.Comparator: comparator_cell,
    comparator.Inverters: inverters_cell,
}


def write(params):
    for kind, writer in WRITERS.items():
        if isinstance(params, kind):
            return writer(params)
    return netlist.write(params)
