# pnp_05v5 arrays

from dataclasses import dataclass

from .. import tech
from ..params import check_cell_name, check_count, check_name
from . import draw, guard

# Emitter sides of the kit's pnp_05v5 models, in um
UNITS = {"W3p40L3p40": 3.40, "W0p68L0p68": 0.68}

# Longest side of the 1:N group, in units
SIDE_MAX = 15

# Drawn sizes in um
GAP = 0.60          # emitter to base tap, difftap.3 with both implants between
TAP = 0.41          # base tap strips
STRAP = 0.40        # met2 and met3 emitter straps
PAD = 0.80
PAD_CLEAR = 1.20
RING_SPACE = 0.60
EMITTER_INSET = 0.10


@dataclass(frozen=True)
class PnpArray:
    """A centre unit and the units around it on one base, in a ring of dummies.

    Every emitter sits in its own cell of an n-tap mesh, which is the common
    base in one n-well. Collectors are the substrate, tapped by a p-tap ring.
    A dummy has its emitter tied to the base, so it is off and never floats.
    """

    name: str
    unit: str = "W3p40L3p40"
    rows: int = 3
    columns: int = 3
    ratio: tuple = (1, 8)
    dummies: bool = True
    rail: str = "vss"
    kit: str = tech.KIT

    def __post_init__(self):
        check_cell_name("name", self.name)
        tech.check_kit(self.kit)
        if not isinstance(self.unit, str) or self.unit not in UNITS:
            raise ValueError(f"unit: {self.unit!r} is no pnp_05v5 the kit has a model for (known: {', '.join(UNITS)})")
        check_count("rows", self.rows, 1, SIDE_MAX, "units along a side")
        check_count("columns", self.columns, 1, SIDE_MAX, "units along a side")
        first = self.ratio[0] if isinstance(self.ratio, (tuple, list)) and len(self.ratio) == 2 else None
        if not isinstance(first, int) or isinstance(first, bool) or first != 1:
            raise ValueError(f"ratio: {self.ratio!r} must be 1:N, a centre unit against the units around it")
        check_count("ratio[1]", self.ratio[1], 1, SIDE_MAX * SIDE_MAX - 1, f"the units around the centre of {SIDE_MAX} x {SIDE_MAX}")
        if self.rows != self.columns or self.rows % 2 == 0 or self.rows * self.columns != 1 + self.ratio[1]:
            side = int(round((1 + self.ratio[1]) ** 0.5))
            need = f"a {side} x {side} array" if side * side == 1 + self.ratio[1] and side % 2 else "a square array of an odd side and 1 + N units"
            raise ValueError(f"rows, columns: a 1:{self.ratio[1]} ratio needs {need} with the unit in the centre, not {self.rows} x {self.columns}")
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies: {self.dummies!r} must be true or false")
        check_name("rail", self.rail)
        if self.rail in ("b", "e1", "en"):
            raise ValueError(f"rail: '{self.rail}' is already a pin of the array")

    @property
    def model(self):
        return f"sky130_fd_pr__pnp_05v5_{self.unit}"

    @property
    def ports(self):
        return ("e1", "en", "b", self.rail)

    def grid(self):
        """Emitter nets row by row: e1 in the centre, en around it, b for a dummy."""
        margin = 1 if self.dummies else 0
        rows = self.rows + 2 * margin
        columns = self.columns + 2 * margin
        centre = (rows // 2, columns // 2)
        grid = []
        for row in range(rows):
            line = []
            for column in range(columns):
                inside = margin <= row < rows - margin and margin <= column < columns - margin
                line.append("e1" if (row, column) == centre else "en" if inside else "b")
            grid.append(line)
        return grid


class PnpDrawing(draw.Drawing):
    def __init__(self, params, canvas=None, labels=True):
        super().__init__(params.name, canvas, labels)
        self.params = params
        self.side = UNITS[params.unit]
        self.pitch = tech.snap(self.side + 2 * GAP + TAP)


    def emitter(self, row, column):
        rows = len(self.grid)
        left = tech.snap(column * self.pitch + TAP + GAP)
        bottom = tech.snap((rows - 1 - row) * self.pitch + TAP + GAP)
        return (left, bottom, tech.snap(left + self.side), tech.snap(bottom + self.side))

    def draw(self):
        params = self.params
        canvas = self.canvas
        self.grid = params.grid()
        rows, columns = len(self.grid), len(self.grid[0])
        width = tech.snap(columns * self.pitch + TAP)
        height = tech.snap(rows * self.pitch + TAP)
        licon = tech.rule("licon.1")
        mcon = tech.rule("ct.1")

        # base mesh of n-tap with li and met1, contacts between the crossings
        for index in range(columns + 1):
            x = tech.snap(index * self.pitch)
            self.strip((x, 0.0, tech.snap(x + TAP), height))
            for row in range(rows):
                y = tech.snap(row * self.pitch)
                self.contacts((x, tech.snap(y + TAP), tech.snap(x + TAP), tech.snap(y + self.pitch)))
        for index in range(rows + 1):
            y = tech.snap(index * self.pitch)
            self.strip((0.0, y, width, tech.snap(y + TAP)))
            for column in range(columns):
                x = tech.snap(column * self.pitch)
                self.contacts((tech.snap(x + TAP), y, tech.snap(x + self.pitch), tech.snap(y + TAP)))
        mesh = (0.0, 0.0, width, height)
        canvas.rect("nwell", guard.grow(mesh, tech.rule("difftap.10")))

        # emitters: p+ diffusion with contacts up to a met1 pad
        for row in range(rows):
            for column in range(columns):
                box = self.emitter(row, column)

                # the pnp mark makes each unit a device of its own, so marks must not touch
                canvas.rect("pnp_mark", guard.grow(box, GAP / 2))
                canvas.rect("diff", box)
                canvas.rect("psdm", guard.grow(box, tech.rule("nsd.5a")))
                inner = guard.grow(box, -EMITTER_INSET)
                draw.cuts(canvas, "licon", inner, licon, tech.rule("licon.2"), 0.0)
                canvas.rect("li", box)
                draw.cuts(canvas, "mcon", inner, mcon, tech.rule("ct.2"), 0.0)
                canvas.rect("met1", box)

                # dummy: emitter to the base strip on its left
                if self.grid[row][column] == "b":
                    centre_y = tech.snap((box[1] + box[3]) / 2)
                    canvas.box("met1", tech.snap(box[0] - GAP - 0.1), tech.snap(centre_y - 0.15), box[0], tech.snap(centre_y + 0.15))

        # units around the centre: a met2 loop through the outer ones
        centre = (rows // 2, columns // 2)
        centre_box = self.emitter(*centre)
        middle = (tech.snap((centre_box[0] + centre_box[2]) / 2), tech.snap((centre_box[1] + centre_box[3]) / 2))
        reach_x = self.pitch * (params.columns // 2)
        reach_y = self.pitch * (params.rows // 2)
        loop = (tech.snap(middle[0] - reach_x), tech.snap(middle[1] - reach_y), tech.snap(middle[0] + reach_x), tech.snap(middle[1] + reach_y))
        half = STRAP / 2
        for side in ((loop[0] - half, loop[1] - half, loop[2] + half, loop[1] + half),
                     (loop[0] - half, loop[3] - half, loop[2] + half, loop[3] + half),
                     (loop[0] - half, loop[1] - half, loop[0] + half, loop[3] + half),
                     (loop[2] - half, loop[1] - half, loop[2] + half, loop[3] + half)):
            canvas.rect("met2", tuple(tech.snap(value) for value in side))

        # inner rows: a met2 rung from side to side of the loop, broken around e1
        for step in range(1 - params.rows // 2, params.rows // 2):
            y = tech.snap(middle[1] + step * self.pitch)
            if step:
                canvas.box("met2", tech.snap(loop[0] - half), tech.snap(y - half), tech.snap(loop[2] + half), tech.snap(y + half))
                continue
            for sign in (-1, 1):
                near = tech.snap(middle[0] + sign * (self.pitch + half))
                far = loop[0] - half if sign < 0 else loop[2] + half
                canvas.box("met2", tech.snap(far), tech.snap(y - half), near, tech.snap(y + half))
        for row in range(rows):
            for column in range(columns):
                if self.grid[row][column] == "en":
                    box = self.emitter(row, column)
                    draw.via_stack(canvas, tech.snap((box[0] + box[2]) / 2), tech.snap((box[1] + box[3]) / 2), "met1", "met2", STRAP, STRAP)

        # ports above the mesh: en on met2 from the loop's corner, e1 on met3 from the centre
        pad_bottom = tech.snap(height + PAD_CLEAR)
        pad_top = tech.snap(pad_bottom + PAD)
        canvas.box("met2", tech.snap(loop[0] - half), loop[3], tech.snap(loop[0] + half), pad_top)
        en_pad = (tech.snap(loop[0] - PAD / 2), pad_bottom, tech.snap(loop[0] + PAD / 2), pad_top)
        canvas.rect("met2", en_pad)
        self.pin("en", "met2", en_pad)
        draw.via_stack(canvas, middle[0], middle[1], "met1", "met3", STRAP, STRAP)
        canvas.box("met3", tech.snap(middle[0] - half), middle[1], tech.snap(middle[0] + half), pad_top)
        e1_pad = (tech.snap(middle[0] - PAD / 2), pad_bottom, tech.snap(middle[0] + PAD / 2), pad_top)
        canvas.rect("met3", e1_pad)
        self.pin("e1", "met3", e1_pad)
        self.pin("b", "met1", (0.0, 0.0, width, TAP))

        # collector: p-tap ring in the substrate around everything
        ring = guard.ring_around("ptap", params.rail, canvas.bbox(), RING_SPACE)
        ring_m1 = guard.draw_ring(canvas, ring)
        self.pin(params.rail, "met1", (ring_m1[0], ring_m1[1], ring_m1[2], tech.snap(ring_m1[1] + guard.MET1)))
        return canvas

    def strip(self, box):
        canvas = self.canvas
        canvas.rect("tap", box)
        canvas.rect("nsdm", guard.grow(box, tech.rule("nsd.5a")))
        canvas.rect("li", guard.grow(box, -0.04))
        canvas.rect("met1", box)

    def contacts(self, box):
        draw.cuts(self.canvas, "licon", box, tech.rule("licon.1"), tech.rule("licon.2"), tech.rule("licon.7"))
        draw.cuts(self.canvas, "mcon", box, tech.rule("ct.1"), tech.rule("ct.2"), 0.12)


def draw_array(params):
    return PnpDrawing(params).draw()
