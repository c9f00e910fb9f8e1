# Drawing helpers on klayout.db cells

import errno
import math
import os
import re

import klayout.db as kdb

from .. import tech


def dbu(value):
    return int(round(value / tech.DBU))


class Canvas:
    """A cell of a layout, drawn in microns."""

    def __init__(self, name, layout=None):
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = tech.DBU
        self.layout = layout
        self.cell = self.layout.create_cell(name)
        self.name = name

    def child(self, name):
        """A new cell in the same layout, to be placed with place()."""
        return Canvas(f"{self.name}_{name}", self.layout)

    def place(self, child, dx, dy):
        self.cell.insert(kdb.CellInstArray(child.cell.cell_index(), kdb.Trans(dbu(dx), dbu(dy))))

    def flatten(self):
        """Flattens every placed child into this cell and drops the children."""
        self.cell.flatten(-1, True)

    def layer(self, name):
        layer, datatype = tech.LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, name, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        shape = kdb.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))
        self.cell.shapes(self.layer(name)).insert(shape)
        return (left, bottom, right, top)

    def rect(self, name, box):
        return self.box(name, *box)

    def label(self, metal, text, x, y, box=None):
        """Puts a net label and, where a box is given, a pin shape on a routing layer."""
        (text_layer, text_type), (pin_layer, pin_type) = tech.LABELS[metal]
        texts = self.cell.shapes(self.layout.layer(text_layer, text_type))
        texts.insert(kdb.Text(text, kdb.Trans(dbu(x), dbu(y))))
        if box is not None:
            pins = self.cell.shapes(self.layout.layer(pin_layer, pin_type))
            pins.insert(kdb.Box(*(dbu(value) for value in box)))

    def region(self, name):
        return kdb.Region(self.cell.begin_shapes_rec(self.layer(name)))

    def write(self, path):
        # Leave out the GDS timestamps, so that a rebuild gives the same bytes
        options = kdb.SaveLayoutOptions()
        options.gds2_write_timestamps = False

        # klayout reports a failed write, a full disk among them, as a RuntimeError with the errno in its text
        try:
            self.layout.write(str(path), options)
        except RuntimeError as error:
            found = re.search(r"errno=(\d+)", str(error))
            number = int(found.group(1)) if found else errno.EIO
            raise OSError(number, os.strerror(number) if found else str(error), str(path)) from None

    def bbox(self):
        box = self.cell.dbbox()
        return (box.left, box.bottom, box.right, box.top)


class Drawing:
    """A generator's canvas with the pins it has drawn, labelled unless a stack labels them."""

    def __init__(self, name, canvas=None, labels=True):
        self.canvas = canvas or Canvas(name)
        self.labels = labels
        self.pins = {}

    def pin(self, net, layer, box):
        self.pins.setdefault(net, []).append((layer, tuple(box)))
        if self.labels:
            left, bottom, right, top = box
            self.canvas.label(layer, net, tech.snap((left + right) / 2), tech.snap((bottom + top) / 2), box)


def cut_count(span, size, space, enclosure):
    """How many cuts of one size fit in a span with their enclosure on each side."""
    room = span - 2 * enclosure
    if room < size - 1e-9:
        return 0
    return int(math.floor((room - size) / (size + space) + 1e-9)) + 1


def cut_positions(low, high, size, space, enclosure):
    """Lower edges of the cuts that fit between low and high, centred and on grid."""
    count = cut_count(high - low, size, space, enclosure)
    if count == 0:
        return []
    used = count * size + (count - 1) * space
    start = tech.snap(low + (high - low - used) / 2)
    if start < low + enclosure - 1e-9:
        start = tech.snap_up(low + enclosure)
    return [round(start + index * (size + space), 6) for index in range(count)]


def cuts(canvas, layer, box, size, space, enclosure_x, enclosure_y=None):
    """Fills a box with an array of square cuts; returns how many were drawn."""
    if enclosure_y is None:
        enclosure_y = enclosure_x
    left, bottom, right, top = box
    xs = cut_positions(left, right, size, space, enclosure_x)
    ys = cut_positions(bottom, top, size, space, enclosure_y)
    for x in xs:
        for y in ys:
            canvas.box(layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


# Cut layers with their size, spacing and the enclosures below and above
CUTS = {
    "licon": ("licon.1", "licon.2"),
    "mcon": ("ct.1", "ct.2"),
    "via": ("via.1a", "via.2"),
    "via2": ("via2.1a", "via2.2"),
    "via3": ("via3.1", "via3.2"),
}

# Metal stack from li upwards: cut to the next layer, enclosures below and above
STACK = [
    ("li", "mcon", "met1", 0.0, ("m1.4", "m1.5")),
    ("met1", "via", "met2", ("via.4a", "via.5a"), ("m2.4", "m2.5")),
    ("met2", "via2", "met3", ("via2.4", "via2.5"), ("m3.4", "m3.4")),
    ("met3", "via3", "met4", ("via3.4", "via3.5"), ("m4.3", "m4.3")),
]

ORDER = ["li", "met1", "met2", "met3", "met4"]


def enclosure_pair(value):
    if isinstance(value, tuple):
        return tech.rule(value[0]), tech.rule(value[1])
    return value, value


def via_stack(canvas, x, y, bottom, top, width=None, height=None):
    """Draws a stack of cuts centred at (x, y) from one routing layer up to another.

    Each landing pad is at least as large as its cuts need with the one-direction
    enclosure on every side, so the stack can be placed without knowing the
    direction of the wires that meet it.
    """
    low = ORDER.index(bottom)
    high = ORDER.index(top)
    if high <= low:
        raise ValueError(f"via stack: {top} is not above {bottom}")
    pads = {}
    for index in range(low, high):
        lower, cut, upper, enclosure_low, enclosure_high = STACK[index]
        size = tech.rule(CUTS[cut][0])
        _, big_low = enclosure_pair(enclosure_low)
        _, big_high = enclosure_pair(enclosure_high)
        half = size / 2
        canvas.box(cut, x - half, y - half, x + half, y + half)
        for layer, margin in ((lower, big_low), (upper, big_high)):
            extent = tech.snap_up(half + margin)
            pads[layer] = max(pads.get(layer, 0.0), extent)
    for layer, extent in pads.items():
        half_w = max(extent, (width or 0) / 2)
        half_h = max(extent, (height or 0) / 2)
        minimum = {"li": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}[layer]
        half_w = max(half_w, tech.rule(minimum) / 2)
        half_h = max(half_h, tech.rule(minimum) / 2)
        half_w, half_h = pad_area(layer, half_w, half_h)
        canvas.box(layer, tech.snap(x - half_w), tech.snap(y - half_h), tech.snap(x + half_w), tech.snap(y + half_h))
    return pads


AREA = {"li": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}


def pad_area(layer, half_w, half_h):
    """Grows a pad in its longer direction, upright when square, until it
    meets the layer's minimum area."""
    need = tech.rule(AREA[layer]) * 1.05
    if 4 * half_w * half_h >= need:
        return half_w, half_h
    if half_w > half_h:
        half_w = tech.snap_up(need / (4 * half_h))
    else:
        half_h = tech.snap_up(need / (4 * half_w))
    return half_w, half_h
