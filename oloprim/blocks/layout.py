# Layouts of the blocks, each from its parts' layouts

from ..primitives import layout as primitives
from ..primitives import route
from . import block, comparator, integrator, postamp


def parts(params):
    return {part.name: layout(part.params) for row in params.rows() for part in row}


def draw_integrator(params):
    rows = params.rows()
    placed = block.Block(params.name, rows, integrator.PORTS, integrator.PROBES, integrator.ORDER, integrator.PREFERRED, ("top", "top"))
    return placed.draw(parts(params))


def draw_postamp(params):
    rows = params.rows()
    placed = block.Block(params.name, rows, postamp.PORTS, postamp.PROBES, postamp.ORDER, postamp.PREFERRED, postamp.ALIGN)
    return placed.draw(parts(params))


def draw_inverters(params):
    return route.Stack(params.name, params.arrays(), params.ports).draw()


def draw_comparator(params):
    rows = params.rows()
    placed = block.Block(
        params.name, rows, comparator.PORTS, comparator.PROBES, comparator.ORDER, comparator.PREFERRED,
        margin=comparator.CHANNEL_MARGIN, pitch=comparator.TRACK_PITCH, trunk_margin=comparator.TRUNK_MARGIN,
        trunk_pitch=comparator.TRUNK_PITCH, share_lanes=True,
    )
    return placed.draw(parts(params))


DRAWERS = {
    integrator.Integrator: draw_integrator,
    postamp.Postamp: draw_postamp,
    comparator.Comparator: draw_comparator,
    comparator.Inverters: draw_inverters,
}


def layout(params):
    for kind, drawer in DRAWERS.items():
        if isinstance(params, kind):
            return drawer(params)
    return primitives.layout(params)
