# Blocks of placed primitives joined in routing channels

from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from ..primitives import draw

ORIENTATIONS = {"R0": kdb.Trans.R0, "R90": kdb.Trans.R90, "R180": kdb.Trans.R180, "R270": kdb.Trans.R270, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90}

# Drawn sizes in um
GAP = 4.0             # between parts in the row
CHANNEL_MARGIN = 2.0  # row edge to the first track
TRACK = 0.60          # met4 track height
TRACK_PITCH = 1.40    # holds the via pads of neighbouring tracks apart
TRUNK = 0.50          # met3 trunk width
TRUNK_PITCH = 1.30
TRUNK_MARGIN = 2.0

# Least pitches and margins a block may ask for: tracks whose via pads
# (0.77 um tall on met4) of neighbouring tracks at one x keep the met4 spacing
TIGHTEST_SPACE = 0.50
TIGHTEST_MARGIN = 0.50
LANE_SPACE = 0.60     # between the ends of two tracks in one lane

# Row offsets tried, in um, where stubs of two rows meet in the channel between them
OFFSET_STEP = 0.70
OFFSET_TRIES = 10

# Distances kept from shapes of other nets while a wire is planned, with
# margin over the wide-metal spacings
CLEARANCE = {"met1": 0.30, "met2": 0.30, "met3": 0.32, "met4": 0.32}
CAPM_CLEARANCE = 1.40  # Magic's capm.11: met3 of another net near a capm
STACK_SPACE = 0.32     # stubs of one net closer than this on a track share a via stack

# Pins prefer the layer their stub runs on, then the layer of a via stack
PIN_PREFERENCE = {"met3": 0, "met2": 1, "met4": 2, "met1": 3}


class Collision(ValueError):
    """Two nets meet in a channel."""


@dataclass(frozen=True)
class Part:
    """A primitive in the row: its instance name, parameters, port to net map and orientation."""

    name: str
    params: object
    nets: tuple
    orientation: str = "R0"
    gap: float = GAP

    @property
    def net_map(self):
        return dict(self.nets)


@dataclass
class Stub:
    """A pin's wire to its channel, on met2 or met3, from the pin at point at."""

    part: str
    net: str
    layer: str
    box: tuple
    channel: int
    pin_layer: str
    at: tuple


def pins_of(canvas):
    """Port pins of a drawn primitive: each label with the pin box under it."""
    pins = {}
    layout = canvas.layout
    for metal, ((text_layer, text_type), (pin_layer, pin_type)) in tech.LABELS.items():
        texts = layout.find_layer(text_layer, text_type)
        boxes = layout.find_layer(pin_layer, pin_type)
        if texts is None or boxes is None:
            continue
        pin_shapes = [shape.box for shape in canvas.cell.each_shape(boxes) if shape.is_box()]
        for shape in canvas.cell.each_shape(texts):
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            for box in pin_shapes:
                if box.contains(point):
                    pins.setdefault(shape.text.string, []).append((metal, box))
    return pins


def label_layers(layout):
    indices = []
    for text, pin in tech.LABELS.values():
        for layer, datatype in (text, pin):
            index = layout.find_layer(layer, datatype)
            if index is not None:
                indices.append(index)
    return indices


def micron_box(box):
    return (box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU, box.top * tech.DBU)


def to_dbu(box):
    return kdb.Box(*(draw.dbu(value) for value in box))


class Block:
    """Rows of parts, left to right, with a routing channel below, between and above them.

    The parts of a row stand on its bottom edge, or hang from its top edge.

    Channel 0 lies below row 0, channel r + 1 above row r. Every pin leaves its
    part straight down or up on met2 or met3 to a met4 track of its net in the
    channel on that side. A net with tracks in more than one channel gets a met3
    trunk at the left of the rows. Each wire is checked against the shapes of
    other nets before it is drawn, so that a floorplan that cannot be routed
    this way stops with an error.

    With share_lanes, tracks of different nets whose spans do not meet may lie
    on one line (lane) of their channel.
    """

    def __init__(self, name, rows, ports, probes=(), order=(), preferred=None, align=(), margin=CHANNEL_MARGIN, pitch=TRACK_PITCH, trunk_margin=TRUNK_MARGIN, trunk_pitch=TRUNK_PITCH, share_lanes=False):
        self.name = name
        self.share_lanes = share_lanes
        self.margin = margin
        self.pitch = pitch
        self.trunk_margin = trunk_margin
        self.trunk_pitch = trunk_pitch
        least = {"margin": TIGHTEST_MARGIN, "pitch": TRACK + TIGHTEST_SPACE, "trunk_margin": TIGHTEST_MARGIN, "trunk_pitch": TRUNK + TIGHTEST_SPACE}
        for key, value in (("margin", margin), ("pitch", pitch), ("trunk_margin", trunk_margin), ("trunk_pitch", trunk_pitch)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{key}: {value!r} is not a size in um")
            if value < least[key] - 1e-9:
                raise ValueError(f"{key}: {value} um is below the least {least[key]} um that keeps the via pads of {self.name} apart")
        self.rows = [list(row) for row in rows]
        self.align = list(align) or ["bottom"] * len(self.rows)
        if len(self.align) != len(self.rows) or any(side not in ("bottom", "top") for side in self.align):
            raise ValueError(f"align: give 'bottom' or 'top' for each of the {len(self.rows)} rows of {self.name}")
        self.parts = [part for row in self.rows for part in row]
        self.ports = list(ports)
        self.probes = list(probes)
        self.order = [list(channel) for channel in order]
        self.preferred = dict(preferred or {})
        if not self.parts or any(not row for row in self.rows):
            raise ValueError(f"rows: every row of {self.name} needs a part")
        names = [part.name for part in self.parts]
        if len(set(names)) != len(names):
            raise ValueError(f"parts: a part name is used twice in {self.name}")
        for part in self.parts:
            if part.orientation not in ORIENTATIONS:
                raise ValueError(f"part {part.name}: orientation '{part.orientation}' is not one of {', '.join(ORIENTATIONS)}")
        for net, channel in self.preferred.items():
            if not isinstance(channel, int) or isinstance(channel, bool) or not 0 <= channel <= len(self.rows):
                raise ValueError(f"preferred: channel {channel!r} of net {net} is not one of 0 to {len(self.rows)}")

    def nets(self):
        found = []
        for part in self.parts:
            for _, net in part.nets:
                if net not in found:
                    found.append(net)
        return found

    # placement
    def place(self, drawings, heights, offset=0.0):
        """Places the rows with room for the given number of tracks in each channel
        between them, every second row moved right by an offset."""
        canvas = draw.Canvas(self.name)
        layout = canvas.layout
        self.drawn = {}
        self.placed = {}
        self.pins = {}
        self.row_boxes = []
        y = 0.0
        for index, row in enumerate(self.rows):
            if index:
                y = tech.snap(y + 2 * self.margin + heights[index] * self.pitch)
            x = offset if index % 2 else 0.0
            top = y
            height = max(drawings[part.name].cell.dbbox().height() for part in row)
            for position, part in enumerate(row):
                drawn = drawings[part.name]
                pins = pins_of(drawn)
                missing = [port for port in part.net_map if port not in pins]
                if missing:
                    raise ValueError(f"part {part.name}: ports {', '.join(missing)} have no labelled pin in its layout")
                unknown = [port for port in pins if port not in part.net_map]
                if unknown:
                    raise ValueError(f"part {part.name}: pins {', '.join(unknown)} are not mapped to a net of {self.name}")

                # copy the part without its labels, which the block sets anew
                child = layout.create_cell(f"{self.name}_{part.name}")
                child.copy_tree(drawn.cell)
                for label in label_layers(layout):
                    child.clear(label)
                turn = kdb.Trans(ORIENTATIONS[part.orientation])
                box = child.bbox().transformed(turn)
                if position:
                    x = tech.snap(x + part.gap)
                base = draw.dbu(y) - box.bottom
                if self.align[index] == "top":
                    base = draw.dbu(y + height) - box.top
                shift = kdb.Trans(draw.dbu(x) - box.left, base)
                placement = shift * turn
                canvas.cell.insert(kdb.CellInstArray(child.cell_index(), placement))
                self.placed[part.name] = micron_box(box.transformed(shift))
                x = self.placed[part.name][2]
                top = max(top, self.placed[part.name][3])
                for port, shapes in pins.items():
                    net = part.net_map[port]
                    for layer, pin_box in shapes:
                        self.pins.setdefault((part.name, port, net), []).append((index, layer, micron_box(pin_box.transformed(placement))))
            self.row_boxes.append((offset if index % 2 else 0.0, y, x, top))
            y = top
        canvas.flatten()
        return canvas

    # checks against other nets
    def foreign(self, canvas, layer, own, own_layer, net=None):
        """Shapes on a layer that are not joined to the pin: on the pin's own
        layer those that touch it, on the layer below a met4 pin those under
        its via3 cuts, on any other layer every shape; never the stubs that
        the block has drawn for the same net."""
        region = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer)))
        region.merge()
        pin = kdb.Region(to_dbu(own))
        if own_layer == layer:
            region = region.not_interacting(pin)
        elif (own_layer, layer) == ("met4", "met3"):
            cuts = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("via3"))) & pin
            region = region.not_interacting(cuts)
        mine = self.drawn.get((net, layer))
        if mine is not None:
            region = region.not_interacting(mine)
        return region

    def mark(self, canvas, net, layer, box):
        canvas.rect(layer, box)
        self.drawn.setdefault((net, layer), kdb.Region()).insert(to_dbu(box))

    def clear(self, canvas, layer, box, own, own_layer, net=None):
        space = CLEARANCE[layer] - tech.DBU
        probe = kdb.Region(to_dbu(box)).sized(draw.dbu(space))
        if not self.foreign(canvas, layer, own, own_layer, net).interacting(probe).is_empty():
            return False
        if layer == "met3":
            capm = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("capm")))
            if not capm.interacting(kdb.Region(to_dbu(box)).sized(draw.dbu(CAPM_CLEARANCE))).is_empty():
                return False
        return True

    def escape(self, canvas, part, net, layer, pin, channel, reach):
        """The stub of a pin towards one channel, or None where another net is in the way.

        A long pin, such as the side of a guard ring, is tried near both ends
        first, where it blocks no other pin, and then at its middle.
        """
        x1, y1, x2, y2 = pin
        centre_y = tech.snap((y1 + y2) / 2)
        stub_layer = "met2" if layer == "met2" else "met3"
        places = [tech.snap((x1 + x2) / 2)]
        if x2 - x1 > 2.0:
            places = [tech.snap(x1 + 0.6), tech.snap(x2 - 0.6)] + places
        for centre_x in places:
            if stub_layer == layer and x2 - x1 <= 1.0:
                left, right = x1, x2
            else:
                left, right = tech.snap(centre_x - TRUNK / 2), tech.snap(centre_x + TRUNK / 2)
            box = (left, min(reach, centre_y), right, max(reach, centre_y))
            if not self.clear(canvas, stub_layer, box, pin, layer, net):
                continue
            if layer == "met1":
                pad = (tech.snap(centre_x - 0.3), tech.snap(centre_y - 0.3), tech.snap(centre_x + 0.3), tech.snap(centre_y + 0.3))
                if not self.clear(canvas, "met2", pad, pin, layer):
                    continue
            return Stub(part, net, stub_layer, box, channel, layer, (centre_x, centre_y))
        return None

    def near_edge(self, channel, row):
        """Where a stub from a row enters a channel; route() carries it on across
        the channel. The first track of a channel lies at its edge next to row
        channel - 1 (channel 0: next to row 0)."""
        if channel == row:
            return tech.snap(self.row_boxes[row][1] - self.margin)
        return tech.snap(self.row_boxes[row][3] + self.margin)

    def channels_of(self, row, net):
        """The channels a pin in a row tries, the one towards its net's preferred channel first."""
        below, above = row, row + 1
        preferred = self.preferred.get(net, below)
        return [above, below] if preferred >= above else [below, above]

    def stubs(self, canvas):
        # one pin for each port of a part: the one on the best stub layer
        chosen = {}
        for key, shapes in self.pins.items():
            chosen[key] = min(shapes, key=lambda item: (PIN_PREFERENCE[item[1]], item[2][0], item[2][1]))

        # pins nearest their channel first, so that a longer stub does not block them
        def distance(key):
            row, layer, pin = chosen[key]
            return abs((pin[1] + pin[3]) / 2 - self.near_edge(self.channels_of(row, key[2])[0], row))

        stubs = []
        for part, port, net in sorted(chosen, key=lambda key: (distance(key), key)):
            row, layer, pin = chosen[(part, port, net)]
            stub = None
            for channel in self.channels_of(row, net):
                stub = self.escape(canvas, part, net, layer, pin, channel, self.near_edge(channel, row))
                if stub:
                    break
            if stub is None:
                raise ValueError(f"{self.name}: pin {port} ({net}) of part {part} cannot leave its part up or down without crossing another net")
            self.mark(canvas, net, stub.layer, stub.box)
            self.draw_pad(canvas, stub)
            stubs.append(stub)
        return stubs

    def tracks_of(self, stubs):
        """Net order in every channel, nearest the rows below it first."""
        used = {}
        for stub in stubs:
            used.setdefault(stub.channel, [])
            if stub.net not in used[stub.channel]:
                used[stub.channel].append(stub.net)
        ranked = {}
        for channel, nets in used.items():
            order = self.order[channel] if channel < len(self.order) else []
            ranked[channel] = [net for net in order if net in nets] + [net for net in self.nets() if net in nets and net not in order]
        return ranked

    def trunks_of(self, ranked):
        """Channels of every net, and the trunk x of each net in more than one."""
        channels = {}
        for channel, nets in sorted(ranked.items()):
            for net in nets:
                channels.setdefault(net, []).append(channel)
        several = [net for net in self.nets() if len(channels.get(net, [])) > 1]
        return channels, {net: tech.snap(-self.trunk_margin - index * self.trunk_pitch) for index, net in enumerate(several)}

    def lanes(self, stubs):
        """The lane of every net's track in its channel, counted from the rows below.

        Every net has a lane of its own unless the block shares lanes. Then a
        net takes the first lane, in the channel's net order, where its track
        keeps LANE_SPACE from the tracks already there.
        """
        ranked = self.tracks_of(stubs)
        if not self.share_lanes:
            return {(channel, net): index for channel, nets in ranked.items() for index, net in enumerate(nets)}
        _, trunks = self.trunks_of(ranked)
        spans = {}
        for group in self.stacks(stubs):
            key = (group[0].channel, group[0].net)
            for middle in self.middles(group):
                low, high = spans.get(key, (middle, middle))
                spans[key] = (min(low, middle), max(high, middle))
        found = {}
        for channel, nets in ranked.items():
            taken = []
            for net in nets:
                low, high = spans[(channel, net)]
                if net in trunks:
                    low = min(low, trunks[net])
                box = self.track_span(low, high)
                lane = 0
                while lane < len(taken) and any(other[0] < box[1] + LANE_SPACE and box[0] < other[1] + LANE_SPACE for other in taken[lane]):
                    lane += 1
                if lane == len(taken):
                    taken.append([])
                taken[lane].append(box)
                found[(channel, net)] = lane
        return found

    @staticmethod
    def track_span(low, high):
        return tech.snap(low - 0.5), tech.snap(max(high + 0.5, low + 1.5))

    @staticmethod
    def middles(group):
        """The x of a group's via stack, then of each of its stubs."""
        left = min(member.box[0] for member in group)
        right = max(member.box[2] for member in group)
        return [tech.snap((left + right) / 2)] + [tech.snap((member.box[0] + member.box[2]) / 2) for member in group]

    def route(self, canvas, stubs):
        ranked = self.tracks_of(stubs)
        lanes = self.lanes(stubs)

        # track centres: channel 0 grows down, the others up from the rows below
        centres = {}
        for (channel, net), lane in lanes.items():
            direction = -1 if channel == 0 else 1
            edge = self.near_edge(channel, max(channel - 1, 0))
            centres[(channel, net)] = tech.snap(edge + direction * (self.pitch / 2 + lane * self.pitch))

        # trunks at the left for nets in several channels
        channels, trunks = self.trunks_of(ranked)

        # stubs on from the pin to their tracks, each checked against the stubs of other nets
        extents = {}
        for stub in stubs:
            centre = centres[(stub.channel, stub.net)]
            x1, _, x2, _ = stub.box
            pin_y = stub.at[1]
            final = (x1, tech.snap(min(pin_y, centre - TRACK / 2)), x2, tech.snap(max(pin_y, centre + TRACK / 2)))
            if not self.clear(canvas, stub.layer, final, stub.box, stub.layer, stub.net):
                raise Collision(f"the stub of {stub.net} from part {stub.part} runs into another net on its way to its track in channel {stub.channel}")
            stub.box = final
            self.mark(canvas, stub.net, stub.layer, final)

        # via stacks onto the tracks; a met2 stub's met3 pad must keep clear of met3 stubs
        for group in self.stacks(stubs):
            stub = group[0]
            centre = centres[(stub.channel, stub.net)]
            left = min(member.box[0] for member in group)
            right = max(member.box[2] for member in group)
            middle = tech.snap((left + right) / 2)
            bottom = "met2" if any(member.layer == "met2" for member in group) else "met3"
            width = height = None
            if len(group) > 1:
                # make the shared pads as tall as the track, so that they also fill the
                # notch left between stubs that reach it from above and from below
                width, height = tech.snap(right - left), TRACK
                for layer in ("met2", "met3")[("met2", "met3").index(bottom):]:
                    pad = (left, tech.snap(centre - TRACK / 2), right, tech.snap(centre + TRACK / 2))
                    if not self.clear(canvas, layer, pad, pad, None, stub.net):
                        raise Collision(f"the shared via pad of {stub.net} in channel {stub.channel} lies on a {layer} stub of another net")
            elif stub.layer == "met2":
                pad = (tech.snap(middle - 0.25), tech.snap(centre - 0.25), tech.snap(middle + 0.25), tech.snap(centre + 0.25))
                if not self.clear(canvas, "met3", pad, pad, "met2", stub.net):
                    raise Collision(f"the via pad of {stub.net} from part {stub.part} in channel {stub.channel} lies on a met3 stub of another net")
            draw.via_stack(canvas, middle, centre, bottom, "met4", width=width, height=height)
            low, high = extents.get((stub.channel, stub.net), (middle, middle))
            middles = self.middles(group)
            extents[(stub.channel, stub.net)] = (min(low, *middles), max(high, *middles))
        for net, trunk_x in trunks.items():
            ys = sorted(centres[(channel, net)] for channel in channels[net])
            canvas.box("met3", tech.snap(trunk_x - TRUNK / 2), tech.snap(ys[0] - TRACK / 2), tech.snap(trunk_x + TRUNK / 2), tech.snap(ys[-1] + TRACK / 2))
            for channel in channels[net]:
                draw.via_stack(canvas, trunk_x, centres[(channel, net)], "met3", "met4")
                low, high = extents[(channel, net)]
                extents[(channel, net)] = (min(low, trunk_x), high)
        self.tracks = {}
        for (channel, net), (low, high) in sorted(extents.items()):
            centre = centres[(channel, net)]
            left, right = self.track_span(low, high)
            box = (left, tech.snap(centre - TRACK / 2), right, tech.snap(centre + TRACK / 2))
            canvas.rect("met4", box)
            self.tracks.setdefault(net, []).append(box)

    def stacks(self, stubs):
        """Stubs grouped by the via stack that joins them to their track.

        Two stubs of one net that reach the same track less than the metal
        spacing apart, but not on one line, would get via stacks whose cuts
        and pads break the spacing rules. They are given one stack as wide as
        both stubs.
        """
        groups = []
        for stub in stubs:
            for group in groups:
                first = group[0]
                if (first.channel, first.net) != (stub.channel, stub.net):
                    continue
                if any(self.crowded(member, stub) for member in group):
                    group.append(stub)
                    break
            else:
                groups.append([stub])
        return groups

    @staticmethod
    def crowded(one, other):
        middle = (one.box[0] + one.box[2]) / 2
        other_middle = (other.box[0] + other.box[2]) / 2
        if abs(middle - other_middle) < tech.DBU / 2:
            return False
        gap = max(one.box[0], other.box[0]) - min(one.box[2], other.box[2])
        return gap < STACK_SPACE - tech.DBU / 2

    def draw_pad(self, canvas, stub):
        """Draws the via stack from a met1 or met4 pin onto its stub layer."""
        centre_x, centre_y = stub.at
        if stub.pin_layer == "met1":
            draw.via_stack(canvas, centre_x, centre_y, "met1", stub.layer)
        elif stub.pin_layer == "met4":
            draw.via_stack(canvas, centre_x, centre_y, "met3", "met4")

    def label(self, canvas):
        for net in self.ports + self.probes:
            if net not in self.tracks:
                raise ValueError(f"{self.name}: net {net} has no track to label")
            box = self.tracks[net][0]
            centre = (tech.snap((box[0] + box[2]) / 2), tech.snap((box[1] + box[3]) / 2))
            canvas.label("met4", net, *centre, box if net in self.ports else None)

    def heights(self, stubs):
        """Lanes in each channel."""
        counts = [0] * (len(self.rows) + 1)
        for (channel, _), lane in self.lanes(stubs).items():
            counts[channel] = max(counts[channel], lane + 1)
        return counts

    def draw(self, drawings):
        """Places and routes, trying a few offsets of every second row where a
        stub from one row lands on one from the next. The first pass of each
        finds how many tracks each channel between rows needs."""
        failures = []
        for step in range(OFFSET_TRIES):
            offset = tech.snap(step * OFFSET_STEP)
            heights = [0] + [len(self.nets())] * len(self.rows)
            canvas = self.place(drawings, heights, offset)
            heights = self.heights(self.stubs(canvas))
            canvas = self.place(drawings, heights, offset)
            stubs = self.stubs(canvas)
            if any(needed > heights[channel] for channel, needed in enumerate(self.heights(stubs)) if 0 < channel < len(self.rows)):
                raise ValueError(f"{self.name}: the channels between rows need more tracks on the second pass than on the first")
            try:
                self.route(canvas, stubs)
            except Collision as error:
                failures.append(f"offset {offset} um: {error}")
                continue
            self.offset = offset
            self.label(canvas)
            return canvas
        raise ValueError(f"{self.name}: no row offset routes the block ({'; '.join(failures[-2:])})")
