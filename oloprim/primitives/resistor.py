# res_xhigh_po strings

from dataclasses import dataclass

from .. import tech
from ..params import check_cell_name, check_count, check_length, check_name
from . import draw, guard

# The kit's widths of res_xhigh_po, each with a model of its own
WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
LENGTH_MIN = 0.5
LINKS = ("li", "met1")

# Longest segment in um and most segments in a string
LENGTH_MAX = 1000.0
SEGMENTS_MAX = 100

# Drawn sizes in um
HEAD = 2.16            # poly past the body on each end: a 2.0 um contact plus 0.08 um of li and poly (licon.1c + li.5)
CONTACT = (0.19, 2.0)  # the poly resistor's licon, across and along
SPACE = 0.60           # between segments, over the 0.48 um resistor spacing (poly.9)
URPM_MARGIN = 0.30
RING_SPACE = 1.00      # implant box to the guard ring
PAD = 0.50

# Model: R = 2000 ohm/sq over (w - 0.056 um), each head 188.2 / (w - 0.056 + 1.41) ohm
SHEET_OHM = 2000.0


@dataclass(frozen=True)
class ResistorString:
    name: str
    width: float = 0.69
    length: float = 63.4
    segments: int = 5
    link: str = "li"
    dummies: bool = True
    rail: str = "vss"
    kit: str = tech.KIT

    def __post_init__(self):
        check_cell_name("name", self.name)
        tech.check_kit(self.kit)
        if not isinstance(self.width, (int, float)) or isinstance(self.width, bool) or not any(abs(self.width - width) < 1e-9 for width in WIDTHS):
            raise ValueError(f"width: {self.width!r} um is not a width of res_xhigh_po (the kit has {', '.join(str(width) for width in WIDTHS)})")
        check_length("length", self.length, LENGTH_MIN, "the model's smallest body length", LENGTH_MAX, "1 mm of poly in one segment")
        check_count("segments", self.segments, 1, SEGMENTS_MAX, "segments in one string")
        if self.link not in LINKS:
            raise ValueError(f"link: {self.link!r} is not a link layer (known: {', '.join(LINKS)})")
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies: {self.dummies!r} must be true or false")
        check_name("rail", self.rail)
        if self.rail in self.nodes:
            raise ValueError(f"rail: '{self.rail}' is already a node of the string, which would tie it to the guard ring and the substrate")

    @property
    def model(self):
        key = next(width for width in WIDTHS if abs(self.width - width) < 1e-9)
        return f"sky130_fd_pr__res_xhigh_po_{WIDTHS[key]}"

    @property
    def nodes(self):
        """Ends and taps in order along the string: a, t1 ... b."""
        return ["a"] + [f"t{index}" for index in range(1, self.segments)] + ["b"]

    @property
    def ports(self):
        return tuple(self.nodes + [self.rail])


def segment_ohm(width, length):
    """Hand figure of one segment: the sheet resistance over the drawn squares."""
    return SHEET_OHM * length / width


class ResistorDrawing(draw.Drawing):
    def __init__(self, params, canvas=None, labels=True):
        super().__init__(params.name, canvas, labels)
        self.params = params
        self.pitch = tech.snap(params.width + SPACE)


    def draw(self):
        params = self.params
        canvas = self.canvas
        width = params.width
        body_bottom = HEAD
        body_top = tech.snap(HEAD + params.length)
        top = tech.snap(body_top + HEAD)

        # segments, dummies at both ends
        columns = list(range(params.segments))
        if params.dummies:
            columns = [-1] + columns + [params.segments]
        heads = {}
        for column in columns:
            left = tech.snap(column * self.pitch)
            right = tech.snap(left + width)
            canvas.box("poly", left, 0.0, right, top)
            canvas.box("poly_res", left, body_bottom, right, body_top)
            centre = tech.snap((left + right) / 2)
            for end, (low, high) in (("bottom", (0.0, HEAD)), ("top", (body_top, top))):
                across, along = CONTACT
                contact_low = tech.snap((low + high) / 2 - along / 2)
                canvas.box("licon", tech.snap(centre - across / 2), contact_low, tech.snap(centre + across / 2), tech.snap(contact_low + along))
                canvas.box("li", left, low, right, high)
                heads[(column, end)] = (left, low, right, high)

        # implants and the resistor marks over the whole string
        extent = (tech.snap(min(columns) * self.pitch - URPM_MARGIN), -URPM_MARGIN, tech.snap(max(columns) * self.pitch + width + URPM_MARGIN), tech.snap(top + URPM_MARGIN))
        for layer in ("psdm", "npc", "urpm"):
            canvas.rect(layer, extent)

        # links: segment k joins k + 1 at the top when k is even, at the bottom when odd
        nodes = params.nodes
        for index in range(params.segments - 1):
            end = "top" if index % 2 == 0 else "bottom"
            first, second = heads[(index, end)], heads[(index + 1, end)]
            outer = (first[1], tech.snap(first[1] + 0.6)) if end == "bottom" else (tech.snap(first[3] - 0.6), first[3])
            centre_x = tech.snap((first[2] + second[0]) / 2)
            centre_y = tech.snap((outer[0] + outer[1]) / 2)
            if params.link == "li":
                canvas.rect("li", (first[0], outer[0], second[2], outer[1]))
                self.port(nodes[index + 1], centre_x, centre_y)
            else:
                via_x = [tech.snap((head[0] + head[2]) / 2) for head in (first, second)]
                for x in via_x:
                    via_half = draw.via_stack(canvas, x, centre_y, "li", "met1")["met1"]
                canvas.box("met1", via_x[0], tech.snap(centre_y - 0.15), via_x[1], tech.snap(centre_y + 0.15))

                # The tap pad is taller than the link, so on a narrow string it leaves a notch
                # beside each head's via met1. Narrow the pad until that notch meets m1.2.
                room = tech.snap_down(centre_x - via_x[0] - via_half - tech.rule("m1.2"))
                self.port(nodes[index + 1], centre_x, centre_y, stack=False, across=min(PAD, 2 * room))

        # string ends
        last_end = "top" if (params.segments - 1) % 2 == 0 else "bottom"
        for node, column, end in (("a", 0, "bottom"), ("b", params.segments - 1, last_end)):
            head = heads[(column, end)]
            y = tech.snap(head[1] + 0.3) if end == "bottom" else tech.snap(head[3] - 0.3)
            self.port(node, tech.snap((head[0] + head[2]) / 2), y)

        # guard ring on the rail, dummies tied to it on met1
        ring = guard.ring_around("ptap", params.rail, extent, RING_SPACE)
        ring_m1 = guard.draw_ring(canvas, ring)
        self.pin(params.rail, "met1", (ring_m1[0], ring_m1[1], ring_m1[2], tech.snap(ring_m1[1] + guard.MET1)))
        if params.dummies:
            for column in (-1, params.segments):
                for end in ("bottom", "top"):
                    head = heads[(column, end)]
                    centre = tech.snap((head[0] + head[2]) / 2)
                    y = tech.snap(head[1] + 0.3) if end == "bottom" else tech.snap(head[3] - 0.3)
                    draw.via_stack(canvas, centre, y, "li", "met1")
                    edge = ring_m1[0] + guard.MET1 / 2 if column < 0 else ring_m1[2] - guard.MET1 / 2
                    canvas.box("met1", min(centre, edge), tech.snap(y - 0.15), max(centre, edge), tech.snap(y + 0.15))
        self.ring = ring
        return canvas

    def port(self, net, x, y, stack=True, across=PAD):
        """A met1 pad at a node of the string, on li unless the link is met1 already, with its label."""
        canvas = self.canvas
        if stack:
            draw.via_stack(canvas, x, y, "li", "met1")
        box = (tech.snap(x - across / 2), tech.snap(y - PAD / 2), tech.snap(x + across / 2), tech.snap(y + PAD / 2))
        canvas.rect("met1", box)
        self.pin(net, "met1", box)


def draw_string(params):
    return ResistorDrawing(params).draw()
