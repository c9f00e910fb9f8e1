# Stacks of FET arrays on shared spines

from .. import tech
from . import draw, fets

# Gaps between the rings of stacked arrays, in um
GAP = 1.5
DNWELL_GAP = 4.6     # nwell.7: deep n-well to another n-well 4.5 um, less the ring's 0.4 um overhang
DNWELL_PAIR_GAP = 5.6  # dnwell.3: 6.3 um between deep n-wells, less both overhangs
JUMPER_PITCH = 0.9
JUMPER = 0.40        # met4 strap height


def wells(array):
    if array.isolated:
        return "isolated"
    return "n" if array.polarity == "p" else "p"


def gap_between(lower, upper):
    kinds = sorted((wells(lower), wells(upper)))
    if kinds == ["isolated", "isolated"]:
        return DNWELL_PAIR_GAP
    if kinds == ["isolated", "n"]:
        return DNWELL_GAP
    return GAP


class Stack:
    """FET arrays placed bottom to top, each in its own ring, on one set of
    spine columns: a net's spines line up and are joined across the arrays.

    A net that is a gate in one array and a drain or source in another gets
    a met4 jumper from its met2 column to its met3 column above the stack.
    """

    def __init__(self, name, arrays, ports, probes=(), first_gap=None):
        self.name = name
        self.first_gap = first_gap
        self.arrays = list(arrays)
        self.ports = list(ports)
        self.probes = list(probes)
        gates = []
        nets = []
        for array in self.arrays:
            for net in array.gate_nets():
                if net not in gates:
                    gates.append(net)
            for net in array.channel_nets() + ([array.well_net] if array.isolated else []):
                if net not in nets:
                    nets.append(net)
        width = max(max(row.right for row in fets.FetDrawing(array).rows) for array in self.arrays)
        self.columns = fets.Columns(gates, nets, width)
        missing = [port for port in self.ports + self.probes if port not in gates and port not in nets]
        if missing:
            raise ValueError(f"ports: {', '.join(missing)} is not a net of the stack")

    def draw(self):
        canvas = draw.Canvas(self.name)
        spines = {}
        wells_to_join = []
        y = 0.0
        previous = None
        self.placed = []
        for array in self.arrays:
            child = canvas.child(array.name)
            drawing = fets.FetDrawing(array, child, self.columns, labels=False)
            drawing.draw()
            left, bottom, right, top = child.bbox()
            if previous is not None:
                gap = gap_between(previous, array)
                if previous is self.arrays[0] and self.first_gap is not None:
                    gap = max(gap, self.first_gap)
                y = tech.snap(y + gap)
            dy = tech.snap(y - bottom)
            canvas.place(child, 0.0, dy)
            y = tech.snap(dy + top)
            self.placed.append((array.name, tech.snap(dy + bottom), y))
            previous = array
            for net, pins in drawing.pins.items():
                for layer, (x1, y1, x2, y2) in pins:
                    box = (x1, tech.snap(y1 + dy), x2, tech.snap(y2 + dy))
                    if layer in ("met2", "met3"):
                        spines.setdefault((layer, net), []).append(box)
                    elif array.isolated and net == array.well_net:
                        wells_to_join.append((net, box))
        canvas.flatten()

        # n-well rings of isolated wells to their net's met3 column
        for net, (x1, y1, x2, y2) in wells_to_join:
            left, right = self.columns.net_x(net)
            centre_x = tech.snap((left + right) / 2)
            centre_y = tech.snap((y1 + y2) / 2)
            draw.via_stack(canvas, centre_x, centre_y, "met1", "met3")
            spines.setdefault(("met3", net), []).append((left, tech.snap(centre_y - 0.3), right, tech.snap(centre_y + 0.3)))

        # jumpers above the stack for nets on both sides
        both = [net for net in self.columns.gates if net in self.columns.nets]
        for index, net in enumerate(both):
            centre_y = tech.snap(y + 1.0 + index * JUMPER_PITCH)
            gate_left, gate_right = self.columns.gate_x(net)
            net_left, net_right = self.columns.net_x(net)
            gate_centre = tech.snap((gate_left + gate_right) / 2)
            net_centre = tech.snap((net_left + net_right) / 2)
            draw.via_stack(canvas, gate_centre, centre_y, "met2", "met4")
            draw.via_stack(canvas, net_centre, centre_y, "met3", "met4")
            canvas.box("met4", gate_left, tech.snap(centre_y - JUMPER / 2), net_right, tech.snap(centre_y + JUMPER / 2))
            spines.setdefault(("met2", net), []).append((gate_left, tech.snap(centre_y - 0.3), gate_right, tech.snap(centre_y + 0.3)))
            spines.setdefault(("met3", net), []).append((net_left, tech.snap(centre_y - 0.3), net_right, tech.snap(centre_y + 0.3)))

        # one spine for each net and side, over all its pieces
        joined = {}
        for (layer, net), boxes in spines.items():
            box = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
            canvas.rect(layer, box)
            joined[(layer, net)] = box

        # labels: ports as pins, probes as text on their metal
        for net in self.ports + self.probes:
            layer = "met3" if ("met3", net) in joined else "met2"
            box = joined[(layer, net)]
            centre = (tech.snap((box[0] + box[2]) / 2), tech.snap((box[1] + box[3]) / 2))
            canvas.label(layer, net, *centre, box if net in self.ports else None)
        self.spines = joined
        return canvas
