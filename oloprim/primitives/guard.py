# Guard rings

from dataclasses import dataclass

from .. import tech
from ..params import check_name
from . import draw

# Ring cross-section in um
TAP = 0.41
LI = 0.33
MET1 = 0.41
IMPLANT = tech.rule("nsd.5a")
WELL = tech.rule("difftap.10")

KINDS = ("ptap", "ntap")


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    left: float
    bottom: float
    right: float
    top: float

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"guard: '{self.kind}' is not a ring kind (known: {', '.join(KINDS)})")
        check_name("guard net", self.net)
        for name in ("left", "bottom", "right", "top"):
            tech.check_grid(f"guard {name}", getattr(self, name))
        if self.right - self.left < 2 * TAP + tech.rule("difftap.3") or self.top - self.bottom < 2 * TAP + tech.rule("difftap.3"):
            raise ValueError("guard: the ring encloses no room (difftap.3)")

    @property
    def outer(self):
        return (self.left, self.bottom, self.right, self.top)

    @property
    def inner(self):
        return (self.left + TAP, self.bottom + TAP, self.right - TAP, self.top - TAP)


def sides(box, width):
    """Four boxes of a closed ring of one width inside an outer box; the
    horizontal sides run the whole length."""
    left, bottom, right, top = box
    return [
        (left, bottom, right, bottom + width),
        (left, top - width, right, top),
        (left, bottom + width, left + width, top - width),
        (right - width, bottom + width, right, top - width),
    ]


def grow(box, margin):
    left, bottom, right, top = box
    return (left - margin, bottom - margin, right + margin, top + margin)


def draw_ring(canvas, ring):
    """Draws a closed tap ring with li, met1 and contacts on every side."""
    implant = "psdm" if ring.kind == "ptap" else "nsdm"
    for side in sides(ring.outer, TAP):
        canvas.rect("tap", side)
    for side in sides(grow(ring.outer, IMPLANT), TAP + 2 * IMPLANT):
        canvas.rect(implant, side)
    if ring.kind == "ntap":
        for side in sides(grow(ring.outer, WELL), TAP + 2 * WELL):
            canvas.rect("nwell", side)

    # li and met1 centred on the tap
    margin_li = (TAP - LI) / 2
    li_box = grow(ring.outer, -margin_li)
    for side in sides(li_box, LI):
        canvas.rect("li", side)
    margin_m1 = (TAP - MET1) / 2
    m1_box = grow(ring.outer, -margin_m1)
    for side in sides(m1_box, MET1):
        canvas.rect("met1", side)

    # contacts along each side, clear of the corners
    licon = tech.rule("licon.1")
    mcon = tech.rule("ct.1")
    for index, side in enumerate(sides(ring.outer, TAP)):
        left, bottom, right, top = side
        if index >= 2:
            bottom += 0.2
            top -= 0.2
        draw.cuts(canvas, "licon", (left, bottom, right, top), licon, tech.rule("licon.2"), tech.rule("licon.7"), tech.rule("licon.7"))
        draw.cuts(canvas, "mcon", (left, bottom, right, top), mcon, tech.rule("ct.2"), 0.12, 0.12)
    return m1_box


def ring_around(kind, net, box, space):
    """A ring whose inner edge keeps a space from a box."""
    left, bottom, right, top = box
    return Ring(
        kind,
        net,
        tech.snap(left - space - TAP),
        tech.snap(bottom - space - TAP),
        tech.snap(right + space + TAP),
        tech.snap(top + space + TAP),
    )


# Isolated p-well, in um
ISOLATION_SPACE = 0.30   # p-tap ring to the n-well ring, difftap.11 with the p+ implant
DNWELL_INSIDE = 1.03     # nwell.5a: deep n-well under the n-well ring, inside edge
NWELL_OUTSIDE = 0.40     # nwell.5a: n-well ring past the deep n-well
WELL_MET1 = MET1


def isolated_outline(inner):
    """Hole, deep n-well and outer edge of the isolated p-well around a p-tap ring."""
    hole = grow(inner, ISOLATION_SPACE)
    dnwell = grow(hole, DNWELL_INSIDE)
    return hole, dnwell, grow(dnwell, NWELL_OUTSIDE)


def draw_isolated(canvas, inner):
    """Deep n-well under a p-tap ring, closed by an n-well ring with its own
    n-tap ring; returns the outer box of the n-tap ring's met1."""
    hole, dnwell, outer = isolated_outline(inner)
    canvas.rect("dnwell", dnwell)
    for side in sides(outer, outer[2] - hole[2]):
        canvas.rect("nwell", side)
    margin = tech.snap(((outer[2] - hole[2]) - TAP) / 2)
    tap_outer = grow(hole, margin + TAP)
    return draw_ring(canvas, Ring("ntap", "well", *(tech.snap(value) for value in tap_outer)))
