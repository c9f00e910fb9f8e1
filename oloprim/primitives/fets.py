# FET arrays, common-centroid pairs and mirror arrays

import re
from dataclasses import dataclass, field

from .. import tech
from ..params import check_cell_name, check_count, check_length, check_list, check_name
from . import draw, guard

DUMMY = "D"
LETTERS = [letter for letter in "ABCEFGHIJKLMNOPQRSTUVWXYZ"]
ROW = re.compile(r"[A-Z]+")

# Largest array: fingers of a pattern, dummies included, and a mirror device's units and fingers
PATTERN_MAX = 200
UNITS_MAX = 64
FINGERS_MAX = 16

# Drawn pitches in um, each larger than the rules it serves
SD = tech.snap_up(2 * tech.rule("licon.11") + tech.rule("licon.1"))   # diffusion between gates, licon.11 on both sides
ISLAND_GAP = tech.rule("difftap.3")
POLY_END = 0.15     # poly.8
TRACK = 0.30        # met2 strap height, holds via2.4 around a via2
TRACK_PITCH = 0.46
FIRST_LEVEL = 0.30  # diffusion top to the first poly contact, the gate bus m1.2 above the straps
LEVEL_PITCH = 0.55
BUS = 0.30          # met1 gate bus height
LI_PAD = (0.25, 0.33)
ROW_SPACE = 0.45
GATE_SPINE = (0.40, 0.30)    # met2 width and spacing
NET_SPINE = (0.50, 0.40)     # met3 width and spacing
SPINE_MARGIN = 0.60
OVER = True
GATE_MARGIN = 0.35    # a lone array's gate spine to its diffusion, keeping the blocks' 0.3 um wiring clearance from the first track
TAP_HEIGHT = 0.41
RING_SPACE = 0.60
LONE_RING_SPACE = tech.rule("difftap.3")
STRAP_HALF = 0.13   # half the met1 strap on a diffusion
SHIELD = 0.20       # met1 gate shield height


@dataclass(frozen=True)
class Terminal:
    letter: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class FetArray:
    name: str
    device: str
    w: float
    l: float
    pattern: str
    terminals: tuple
    rail: str
    ports: tuple
    guard: bool = True
    kit: str = tech.KIT
    matched: bool = True
    isolated: bool = False
    well_net: str = ""
    balanced: bool = False
    net_order: tuple = ()
    gate_shield: bool = False
    widths: tuple = ()
    track_orders: tuple = ()

    def __post_init__(self):
        check_cell_name("name", self.name)
        tech.check_kit(self.kit)
        info = tech.check_device(self.device)
        check_length("w", self.w, info["w_min"], "difftap.2 and the model's smallest W", info["w_max"], "the model's largest W")
        check_length("l", self.l, info["l_min"], "poly.1a and the model's smallest L", info["l_max"], "the model's largest L")
        check_name("rail", self.rail)
        if not isinstance(self.guard, bool):
            raise ValueError(f"guard: {self.guard!r} must be true or false")
        if not isinstance(self.matched, bool):
            raise ValueError(f"matched: {self.matched!r} must be true or false")
        check_pattern(self.pattern, same_length=self.matched)
        if self.widths:
            if not isinstance(self.widths, tuple) or len(self.widths) != len(self.rows):
                raise ValueError(f"widths: {self.widths!r} must give one finger width for each of the {len(self.rows)} rows")
            for index, width in enumerate(self.widths):
                check_length(f"widths[{index}]", width, info["w_min"], "difftap.2 and the model's smallest W", info["w_max"], "the model's largest W")
        letters = {letter for letter in self.pattern if letter not in "/" + DUMMY}
        given = [terminal.letter for terminal in self.terminals]
        if len(set(given)) != len(given):
            raise ValueError("terminals: a device letter is given twice")
        for terminal in self.terminals:
            if terminal.letter not in LETTERS:
                raise ValueError(f"terminals: '{terminal.letter}' is not a device letter (A to Z without D)")
            for role in ("drain", "gate", "source"):
                check_name(f"terminals {terminal.letter} {role}", getattr(terminal, role))
        missing = letters - set(given)
        if missing:
            raise ValueError(f"pattern: devices {', '.join(sorted(missing))} have no terminals")
        unused = set(given) - letters
        if unused:
            raise ValueError(f"terminals: devices {', '.join(sorted(unused))} are not in the pattern")
        if not isinstance(self.balanced, bool):
            raise ValueError(f"balanced: {self.balanced!r} must be true or false")
        if self.matched:
            check_centroid(self.pattern)
        if self.isolated:
            if self.polarity != "n":
                raise ValueError("isolated: only an nfet array can sit in an isolated p-well")
            if not self.guard:
                raise ValueError("isolated: an isolated p-well needs its guard ring, the well's tap")
            if not self.well_net:
                raise ValueError("well_net: an isolated p-well needs the port of its n-well ring")
            check_name("well_net", self.well_net)
            others = {self.rail} | {net for terminal in self.terminals for net in (terminal.drain, terminal.gate, terminal.source)}
            if self.well_net in others:
                raise ValueError(f"well_net: '{self.well_net}' is already a net of the array; the n-well ring needs a port of its own")
        elif self.well_net:
            raise ValueError("well_net: only an isolated p-well has an n-well ring")
        if not isinstance(self.gate_shield, bool):
            raise ValueError(f"gate_shield: {self.gate_shield!r} must be true or false")
        if self.net_order:
            drawn = self.channel_nets(given=False)
            if not isinstance(self.net_order, tuple) or sorted(self.net_order) != sorted(drawn) or len(set(self.net_order)) != len(self.net_order):
                raise ValueError(f"net_order: {self.net_order!r} must list each of the drain, source and rail nets {' '.join(drawn)} once")
        if self.track_orders:
            if not isinstance(self.track_orders, tuple) or len(self.track_orders) != len(self.rows):
                raise ValueError(f"track_orders: {self.track_orders!r} must give one track order for each of the {len(self.rows)} rows")
            for index, order in enumerate(self.track_orders):
                needed = self.row_nets(index)
                if not isinstance(order, tuple) or sorted(order) != sorted(needed):
                    raise ValueError(f"track_orders[{index}]: {order!r} must list each of the row's nets {' '.join(needed)} once")
        nets = set(self.nets())
        if set(self.ports) != nets or len(self.ports) != len(nets):
            raise ValueError(f"ports: {' '.join(self.ports)} must list each of the nets {' '.join(sorted(nets))} once")

    @property
    def rows(self):
        return self.pattern.split("/")

    def width(self, row_index):
        """Finger width of a row, w unless widths gives one for each row."""
        return self.widths[row_index] if self.widths else self.w

    @property
    def polarity(self):
        return tech.DEVICES[self.device]["polarity"]

    @property
    def model(self):
        return tech.DEVICES[self.device]["model"]

    def terminal(self, letter):
        """Drain, gate and source of a finger; a dummy sits on the rail."""
        if letter == DUMMY:
            return (self.rail, self.rail, self.rail)
        for terminal in self.terminals:
            if terminal.letter == letter:
                return (terminal.drain, terminal.gate, terminal.source)
        raise KeyError(letter)

    def nets(self):
        found = [self.rail]
        for terminal in self.terminals:
            for net in (terminal.drain, terminal.gate, terminal.source):
                if net not in found:
                    found.append(net)
        if self.well_net and self.well_net not in found:
            found.append(self.well_net)
        return found

    def gate_nets(self):
        found = []
        for terminal in self.terminals:
            if terminal.gate not in found:
                found.append(terminal.gate)
        return found

    def channel_nets(self, given=True):
        """Rail first, then drains and sources in order of the terminals, unless
        net_order gives the order. Straps run to the tracks in this order from the
        diffusion top down, and spines stand in this order from the array out.

        A balanced array takes its sources ahead of its drains, so that every
        drain strap runs under the rail and source spines alike.
        """
        if given and self.net_order:
            return list(self.net_order)
        found = [self.rail]
        if self.balanced:
            for terminal in self.terminals:
                if terminal.source not in found:
                    found.append(terminal.source)
        for terminal in self.terminals:
            for net in (terminal.drain, terminal.source):
                if net not in found:
                    found.append(net)
        return found

    def drain_nets(self):
        """Drains that are neither the rail nor a source, in order of the terminals."""
        sources = {self.rail} | {terminal.source for terminal in self.terminals}
        found = []
        for terminal in self.terminals:
            if terminal.drain not in found and terminal.drain not in sources:
                found.append(terminal.drain)
        return found

    def row_nets(self, row_index):
        """Drain, source and rail nets of one row's fingers, rail first."""
        found = []
        for letter in self.rows[row_index]:
            drain, _, source = self.terminal(letter)
            for net in (drain, source):
                if net not in found:
                    found.append(net)
        return sorted(found, key=lambda net: net != self.rail)

    def track_order(self, row_index):
        """Channel nets from the diffusion top down.

        track_orders, where given, sets each row's order of its own.

        A balanced array puts its sources between the first drain and the
        others, and reverses the drains in every second row, so that each
        drain lies beside the rail strap in as many rows as the others.
        """
        if self.track_orders:
            return list(self.track_orders[row_index])
        order = self.channel_nets()
        if not self.balanced:
            return order
        drains = self.drain_nets()
        if row_index % 2:
            drains = drains[::-1]
        others = [net for net in order[1:] if net not in drains]
        return [order[0]] + drains[:1] + others + drains[1:]


def check_pattern(pattern, same_length=True):
    if not isinstance(pattern, str):
        raise ValueError(f"pattern: {pattern!r} is not a string of finger letters")
    if not pattern:
        raise ValueError("pattern: empty")
    fingers = len(pattern.replace("/", ""))
    if fingers > PATTERN_MAX:
        raise ValueError(f"pattern: {fingers} fingers is over the maximum of {PATTERN_MAX}, dummies included")
    rows = pattern.split("/")
    for row in rows:
        if not ROW.fullmatch(row):
            raise ValueError(f"pattern: row {row!r} must hold only the letters A to Z")
        if len(row) < 3 or row[0] != DUMMY or row[-1] != DUMMY:
            raise ValueError(f"pattern: row '{row}' must start and end with a dummy '{DUMMY}' around its devices")
        if set(row) == {DUMMY}:
            raise ValueError(f"pattern: row '{row}' holds dummies only")
    if same_length and len({len(row) for row in rows}) != 1:
        raise ValueError("pattern: every row must hold the same number of fingers")


def centroids(pattern):
    """Finger count and the sums of column and row indices of each device."""
    sums = {}
    for y, row in enumerate(pattern.split("/")):
        for x, letter in enumerate(row):
            if letter == DUMMY:
                continue
            count, sum_x, sum_y = sums.get(letter, (0, 0, 0))
            sums[letter] = (count + 1, sum_x + x, sum_y + y)
    return sums


def check_centroid(pattern):
    sums = centroids(pattern)
    if not sums:
        raise ValueError(f"pattern: '{pattern}' holds dummies only")
    letters = sorted(sums)
    first = letters[0]
    count_a, x_a, y_a = sums[first]
    for letter in letters[1:]:
        count_b, x_b, y_b = sums[letter]
        if x_a * count_b != x_b * count_a or y_a * count_b != y_b * count_a:
            centre_a = (x_a / count_a, y_a / count_a)
            centre_b = (x_b / count_b, y_b / count_b)
            raise ValueError(
                f"pattern: devices {first} and {letter} do not share a centroid "
                f"({centre_a[0]:g}, {centre_a[1]:g}) against ({centre_b[0]:g}, {centre_b[1]:g}), common-centroid rule"
            )


BODIES = ("rail", "source")


def pair(name, device="nfet_01v8", w=2.0, l=1.0, pattern="DABBAD/DBAABD", guard=True, body="rail", kit=tech.KIT):
    """Two devices with a common source in common centroid.

    With the body on the source, the n-well, tap, guard ring and dummies of a
    pfet pair sit on s, and the pair has no rail pin.
    """
    tech.check_kit(kit)
    info = tech.check_device(device)
    if body not in BODIES:
        raise ValueError(f"body: {body!r} is not a body option (known: {', '.join(BODIES)})")
    if body == "source" and info["polarity"] != "p":
        raise ValueError(f"body: 'source' needs a pfet, the body of {device} is the substrate on vss")
    if body == "source":
        rail = "s"
    else:
        rail = "vss" if info["polarity"] == "n" else "vdd"
    terminals = (Terminal("A", "da", "ga", "s"), Terminal("B", "db", "gb", "s"))
    ports = ("da", "db", "ga", "gb", "s") + ((rail,) if rail != "s" else ())
    return FetArray(name, device, w, l, pattern, terminals, rail, ports, guard, kit, balanced=True)


def spread(counts, letters):
    """Letters in a sequence that places each one evenly, taking next the one
    furthest behind its share; ties go to the earlier letter."""
    total = sum(counts.values())
    placed = {letter: 0 for letter in letters}
    sequence = []
    for position in range(total):
        def behind(letter):
            return (position + 1) * counts[letter] / total - placed[letter]

        candidates = [letter for letter in letters if placed[letter] < counts[letter]]
        letter = max(candidates, key=lambda item: (behind(item), -letters.index(item)))
        sequence.append(letter)
        placed[letter] += 1
    return sequence


def mirror_pattern(units, fingers=2, rows=1):
    """Mirror rows with every device's centroid on the array centre.

    One row is symmetric: half of every device's units on each side of the
    centre, units doubled where more than one count is odd. Two rows hold
    half of every device's units each, the second row the first one turned
    end for end, so that both centroids fall on the centre point; units are
    doubled where any count is odd.
    """
    counts = list(units)
    letters = LETTERS[: len(counts)]
    if rows == 2:
        if any(count % 2 for count in counts):
            counts = [2 * count for count in counts]
        first = spread({letter: count // 2 for letter, count in zip(letters, counts)}, letters)
        return "/".join(DUMMY + "".join(letter * fingers for letter in row) + DUMMY for row in (first, first[::-1]))
    if sum(count % 2 for count in counts) > 1:
        counts = [2 * count for count in counts]
    halves = {letter: count // 2 for letter, count in zip(letters, counts)}
    centre = [letter for letter, count in zip(letters, counts) if count % 2]
    half = spread(halves, letters)
    row = half + centre + half[::-1]
    return DUMMY + "".join(letter * fingers for letter in row) + DUMMY


ROWS = (1, 2)


def mirror(name, device="nfet_01v8", w=2.0, l=1.0, units=(1, 1, 2), separate=(), fingers=2, rows=1, pattern=None, guard=True, kit=tech.KIT):
    """N devices on one gate with sources on the rail; ratios by unit count."""
    tech.check_kit(kit)
    info = tech.check_device(device)
    check_list("units", units, "unit counts, one for each device")
    if len(units) < 2:
        raise ValueError("units: a mirror needs at least two devices")
    for index, count in enumerate(units):
        check_count(f"units[{index}]", count, 1, UNITS_MAX, "units of one device")
    check_count("fingers", fingers, 1, FINGERS_MAX, "fingers of one unit")
    if not isinstance(rows, int) or isinstance(rows, bool) or rows not in ROWS:
        raise ValueError(f"rows: {rows!r} must be 1 or 2")
    if pattern is not None and rows != 1:
        raise ValueError("rows: give either rows or a pattern of your own, the pattern sets its rows")
    if len(units) > len(LETTERS):
        raise ValueError(f"units: at most {len(LETTERS)} devices")
    rail = "vss" if info["polarity"] == "n" else "vdd"
    letters = LETTERS[: len(units)]
    check_list("separate", separate, "device letters")
    for letter in separate:
        if letter not in letters:
            raise ValueError(f"separate: {letter!r} is not one of the devices {''.join(letters)}")
    terminals = tuple(
        Terminal(letter, f"d{letter.lower()}", f"g{letter.lower()}" if letter in separate else "g", rail) for letter in letters
    )
    if pattern is None:
        pattern = mirror_pattern(units, fingers, rows)
        drawn = len(pattern.replace("/", ""))
        if drawn > PATTERN_MAX:
            raise ValueError(f"units, fingers: the mirror would hold {drawn} fingers, over the maximum of {PATTERN_MAX} with its dummies")
    else:
        check_pattern(pattern)
        sums = centroids(pattern)
        counts = [sums.get(letter, (0, 0, 0))[0] for letter in letters]
        for letter, count in zip(letters[1:], counts[1:]):
            if count * units[0] != counts[0] * units[letters.index(letter)]:
                raise ValueError(f"pattern: finger counts {counts} do not give the ratio {':'.join(map(str, units))}")
    ports = tuple(terminal.drain for terminal in terminals)
    gates = []
    for terminal in terminals:
        if terminal.gate not in gates:
            gates.append(terminal.gate)
    ports = ports + tuple(gates) + (rail,)
    balanced = len(pattern.split("/")) > 1
    return FetArray(name, device, w, l, pattern, terminals, rail, ports, guard, kit, balanced=balanced)


# Layout


def plan_row(array, row):
    """Splits a row into diffusion islands and picks each finger's orientation
    so that neighbours share a diffusion only where it is one net."""
    islands = []
    current = []
    right = None
    for index, letter in enumerate(row):
        drain, _, source = array.terminal(letter)
        after_dummies = current and letter != DUMMY and all(item[0] == DUMMY for item in current)
        if after_dummies:
            # Turn the first device after end dummies by its right neighbour
            # and join the dummies only if that side matches, so that a row
            # keeps the same islands at both ends.
            left, next_right = facing(array, row, index)
            if left != right:
                islands.append(current)
                current = []
            right = next_right
        elif current and source == right:
            left, right = source, drain
        elif current and drain == right:
            left, right = drain, source
        else:
            if current:
                islands.append(current)
            current = []
            left, right = facing(array, row, index)
        current.append((letter, left, right))
    islands.append(current)
    return islands


def facing(array, row, index):
    """Left and right net of a finger that starts an island, turned to share with its right neighbour."""
    drain, _, source = array.terminal(row[index])
    if index + 1 < len(row):
        next_drain, _, next_source = array.terminal(row[index + 1])
        if source in (next_drain, next_source) and drain not in (next_drain, next_source):
            return drain, source
    return source, drain


def gate_space(l):
    """Diffusion between gates of length l: SD, or more where the poly contact
    pads of neighbouring gates would come closer than poly.2."""
    pad = max(l, tech.rule("licon.1") + 2 * tech.rule("licon.8"))
    return max(SD, tech.snap_up(pad + tech.rule("poly.2") - l))


@dataclass(frozen=True)
class Junction:
    """Drain and source diffusion of one finger, in um2 and um."""

    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float


@dataclass
class RowGeometry:
    base: float
    islands: list
    w: float = 0.0
    regions: list = field(default_factory=list)   # (x_left, net)
    fingers: list = field(default_factory=list)   # (x_left, letter, gate, island, index)
    tracks: dict = field(default_factory=dict)    # net -> (bottom, top)
    levels: dict = field(default_factory=dict)    # gate net -> licon bottom
    shield: tuple = ()                            # (bottom, top) of the met1 gate shield
    bottom: float = 0.0
    top: float = 0.0
    right: float = 0.0


@dataclass
class Columns:
    """Spine positions shared by every array of a stack.

    Gate nets get met2 spines at the left of the arrays, the last one nearest;
    channel nets (rails, drains, sources) get met3 spines at the right, the
    first one nearest. A lone array (over) stands its met3 spines over its own
    diffusion instead, the first one at the right end.
    """

    gates: list
    nets: list
    width: float
    over: bool = False

    def gate_x(self, net):
        width, space = GATE_SPINE
        index = self.gates.index(net)
        margin = GATE_MARGIN if self.over else SPINE_MARGIN
        right = tech.snap(-margin - (len(self.gates) - 1 - index) * (width + space))
        return (tech.snap(right - width), right)

    def net_x(self, net):
        width, space = NET_SPINE
        index = self.nets.index(net)

        # over the array, the first net at its right end, and past that end where they do not fit
        if self.over:
            total = len(self.nets) * width + (len(self.nets) - 1) * space
            right = tech.snap(max(self.width, total) - index * (width + space))
            return (tech.snap(right - width), right)
        left = tech.snap(self.width + SPINE_MARGIN + index * (width + space))
        return (left, tech.snap(left + width))

    def left(self):
        return self.gate_x(self.gates[0])[0] if self.gates else -SPINE_MARGIN

    def right(self):
        return max(self.net_x(net)[1] for net in self.nets)


class FetDrawing(draw.Drawing):
    def __init__(self, array, canvas=None, columns=None, labels=True):
        super().__init__(array.name, canvas, labels)
        self.array = array
        self.w = array.w
        self.l = array.l
        self.sd = gate_space(array.l)
        self.pitch = tech.snap(array.l + self.sd)
        self.gate_nets = array.gate_nets()
        self.net_order = array.channel_nets()
        self.rows = self.plan()
        width = max(row.right for row in self.rows)
        self.lone = columns is None
        if columns is None:
            columns = Columns(list(self.gate_nets), list(self.net_order), width, over=OVER)
        missing = [net for net in self.gate_nets if net not in columns.gates] + [net for net in self.net_order if net not in columns.nets]
        if missing or columns.width < width - 1e-9:
            raise ValueError(f"columns: the stack's columns miss {', '.join(missing) or 'the array width'}")
        self.columns = columns

    # geometry of one row, relative to its diffusion bottom
    def layout_row(self, row, base, row_index=0):
        w = self.array.width(row_index)
        geometry = RowGeometry(base, plan_row(self.array, row), w)
        x = 0.0
        for island_index, island in enumerate(geometry.islands):
            if island_index:
                x = tech.snap(x + ISLAND_GAP)
            start = x
            geometry.regions.append((start, island[0][1]))
            for index, (letter, _, right) in enumerate(island):
                poly_left = tech.snap(start + self.sd + index * self.pitch)
                gate = self.array.terminal(letter)[1]
                geometry.fingers.append((poly_left, letter, gate, island_index, index))
                geometry.regions.append((tech.snap(poly_left + self.l), right))
            x = tech.snap(start + self.sd + len(island) * self.pitch)
        geometry.right = x

        # met2 straps, one for each net of the row, from the diffusion top down
        order = self.array.track_order(row_index)
        nets = [net for net in order if any(net == region_net for _, region_net in geometry.regions)]
        for index, net in enumerate(nets):
            top = tech.snap(base + w - index * TRACK_PITCH)
            geometry.tracks[net] = (tech.snap(top - TRACK), top)

        # rail shield between the straps and the gate contacts, which lifts the contacts
        first_level = FIRST_LEVEL
        if self.array.gate_shield:
            tops = [self.strap_span(base, geometry.tracks[net], w)[1] for _, net in geometry.regions if net != self.array.rail]
            shield_bottom = tech.snap_up(max(tops) + tech.rule("m1.2"))
            shield_top = tech.snap(shield_bottom + SHIELD)
            bus_bottom = shield_top + tech.rule("m1.2")
            first_level = max(FIRST_LEVEL, tech.snap_up(bus_bottom + BUS / 2 - tech.rule("licon.1") / 2 - (base + w)))
            geometry.shield = (shield_bottom, shield_top)

        # poly contact levels above the diffusion, one for each gate net of the row
        used = {gate for _, letter, gate, _, _ in geometry.fingers if letter != DUMMY}
        for index, net in enumerate(net for net in self.gate_nets if net in used):
            geometry.levels[net] = tech.snap(base + w + first_level + index * LEVEL_PITCH)
        lowest_track = min(bottom for bottom, _ in geometry.tracks.values())
        geometry.bottom = min(base - POLY_END, lowest_track - 0.1)
        geometry.top = max(geometry.levels.values()) + 0.17 + 0.08
        return geometry

    def plan(self):
        rows = []
        for index, row in enumerate(self.array.rows):
            trial = self.layout_row(row, 0.0, index)
            base = tech.snap(-trial.bottom) if not rows else tech.snap(rows[-1].top + ROW_SPACE - trial.bottom)
            rows.append(self.layout_row(row, base, index))
        return rows

    def draw(self):
        canvas = self.canvas
        rows = self.rows
        licon = tech.rule("licon.1")
        mcon = tech.rule("ct.1")
        via = tech.rule("via.1a")
        via2 = tech.rule("via2.1a")
        implant = "nsdm" if self.array.polarity == "n" else "psdm"
        tap_implant = "psdm" if self.array.polarity == "n" else "nsdm"
        pad_half = max(self.l, licon + 2 * tech.rule("licon.8")) / 2

        buses = {}
        for geometry in rows:
            self.draw_diffusion(geometry)
            contacts = []

            # gates, with a poly contact at the level of their net
            for x_left, letter, gate, island_index, index in geometry.fingers:
                level = geometry.levels[gate] if letter != DUMMY else min(geometry.levels.values())
                x_centre = tech.snap(x_left + self.l / 2)
                pad_bottom = tech.snap(level - tech.rule("licon.8a"))
                pad_top = tech.snap(level + licon + tech.rule("licon.8a"))
                canvas.box("poly", x_left, geometry.base - POLY_END, x_left + self.l, pad_top)
                canvas.box("poly", tech.snap_down(x_centre - pad_half), pad_bottom, tech.snap_up(x_centre + pad_half), pad_top)
                canvas.box("licon", x_centre - licon / 2, level, x_centre + licon / 2, level + licon)
                level_centre = level + licon / 2
                canvas.box("li", x_centre - LI_PAD[0] / 2, level_centre - LI_PAD[1] / 2, x_centre + LI_PAD[0] / 2, level_centre + LI_PAD[1] / 2)
                contacts.append((x_centre, level))
                if letter == DUMMY:
                    self.tie_dummy(geometry, x_left, level)
                    continue
                canvas.box("mcon", x_centre - mcon / 2, level, x_centre + mcon / 2, level + mcon)
                bus = buses.setdefault((gate, id(geometry)), [level_centre, x_centre])
                bus[1] = max(bus[1], x_centre)

            # npc over the row's poly contacts
            npc = tech.rule("licon.15")
            xs = [x for x, _ in contacts]
            levels = [level for _, level in contacts]
            canvas.box(
                "npc",
                tech.snap_down(min(xs) - pad_half - npc),
                tech.snap_down(min(levels) - npc),
                tech.snap_up(max(xs) + pad_half + npc),
                tech.snap_up(max(levels) + licon + npc),
            )

        # met1 gate buses to met2 spines at the left
        gate_extent = {}
        for (net, _), (centre, x_right) in buses.items():
            spine_left, spine_right = self.columns.gate_x(net)
            spine_centre = tech.snap((spine_left + spine_right) / 2)
            canvas.box("met1", spine_left, tech.snap(centre - BUS / 2), tech.snap_up(x_right + mcon / 2 + tech.rule("m1.5")), tech.snap(centre + BUS / 2))
            canvas.box("via", spine_centre - via / 2, tech.snap(centre - via / 2), spine_centre + via / 2, tech.snap(centre + via / 2))
            low, high = gate_extent.get(net, (centre, centre))
            gate_extent[net] = (min(low, centre), max(high, centre))
        for net, (low, high) in gate_extent.items():
            spine_left, spine_right = self.columns.gate_x(net)
            bottom = tech.snap_down(low - via / 2 - tech.rule("m2.5"))
            top = tech.snap_up(high + via / 2 + tech.rule("m2.5"))
            if top - bottom < 0.6:
                bottom = tech.snap_down((low + high) / 2 - 0.3)
                top = tech.snap(bottom + 0.6)
            canvas.box("met2", spine_left, bottom, spine_right, top)
            self.pin(net, "met2", (spine_left, bottom, spine_right, top))

        # met2 tracks from the straps of their net to its met3 spine
        net_extent = {}
        for geometry in rows:
            for net, (bottom, top) in geometry.tracks.items():
                spine_left, spine_right = self.columns.net_x(net)
                spine_centre = tech.snap((spine_left + spine_right) / 2)

                # reach the first and last strap with via.5a past the via
                straps = [x_left for x_left, region_net in geometry.regions if region_net == net]
                start = tech.snap(min(straps) + self.sd / 2 - via / 2 - tech.rule("via.5a"))
                end = tech.snap(max(straps) + self.sd / 2 + via / 2 + tech.rule("via.5a"))
                canvas.box("met2", min(start, spine_left), bottom, max(end, spine_right), top)
                centre = tech.snap((bottom + top) / 2)
                canvas.box("via2", spine_centre - via2 / 2, centre - via2 / 2, spine_centre + via2 / 2, centre + via2 / 2)
                low, high = net_extent.get(net, (centre, centre))
                net_extent[net] = (min(low, centre), max(high, centre))

        # body tap below the first row, across every column, where no guard ring stands in for it
        rail = self.array.rail
        first = rows[0]
        tap = None
        if not (self.lone and self.array.guard):
            implant_bottom = first.base - tech.rule("nsd.5a")
            tap_top = tech.snap_down(min(implant_bottom - tech.rule("nsd.5a") - 0.05, first.bottom - 0.3))
            tap_bottom = tech.snap(tap_top - TAP_HEIGHT)
            tap_left = tech.snap(self.columns.left())
            tap_right = tech.snap(self.columns.right())
            tap = (tap_left, tap_bottom, tap_right, tap_top)
            canvas.rect("tap", tap)
            draw.cuts(canvas, "licon", tap, licon, tech.rule("licon.2"), tech.rule("licon.7"), tech.rule("licon.7"))
            canvas.box("li", tap_left, tap_bottom + 0.04, tap_right, tap_top - 0.04)
            draw.cuts(canvas, "mcon", tap, mcon, tech.rule("ct.2"), 0.12, 0.12)
            canvas.rect("met1", tap)
            canvas.rect(tap_implant, guard.grow(tap, tech.rule("nsd.5a")))

        # implant over every diffusion
        diff_box = canvas.region("diff").bbox()
        grow = tech.rule("nsd.5a")
        canvas.box(implant, diff_box.left * tech.DBU - grow, diff_box.bottom * tech.DBU - grow, diff_box.right * tech.DBU + grow, diff_box.top * tech.DBU + grow)

        # guard ring joined to the body tap, or the tap alone
        content = canvas.bbox()
        self.ring = None
        if self.array.guard:
            kind = "ptap" if self.array.polarity == "n" else "ntap"
            ring = guard.ring_around(kind, rail, content, RING_SPACE if tap else LONE_RING_SPACE)
            ring_m1 = guard.draw_ring(canvas, ring)
            if tap:
                canvas.box("met1", ring_m1[0], tap[1], ring_m1[2], tap[3])
            self.pin(rail, "met1", (ring_m1[0], ring_m1[1], ring_m1[2], ring_m1[1] + guard.MET1))
            if self.array.polarity == "p":
                canvas.rect("nwell", guard.grow(ring.outer, guard.WELL))
            self.ring = ring
        else:
            self.pin(rail, "met1", tap)
            if self.array.polarity == "p":
                canvas.rect("nwell", guard.grow(content, tech.rule("difftap.8")))

        # rail spine down to the tap, or to the bottom side of the ring
        if tap:
            rail_centre = tech.snap((tap[1] + tap[3]) / 2)
        else:
            rail_centre = tech.snap(ring_m1[1] + guard.MET1 / 2)
        spine_left, spine_right = self.columns.net_x(rail)
        draw.via_stack(canvas, tech.snap((spine_left + spine_right) / 2), rail_centre, "met1", "met3")
        low, high = net_extent.get(rail, (rail_centre, rail_centre))
        net_extent[rail] = (min(low, rail_centre), high)

        for net, (low, high) in net_extent.items():
            spine_left, spine_right = self.columns.net_x(net)
            bottom = tech.snap_down(low - via2 / 2 - tech.rule("m3.4") - 0.05)
            top = tech.snap_up(high + via2 / 2 + tech.rule("m3.4") + 0.05)
            if top - bottom < 0.6:
                top = tech.snap(bottom + 0.6)
            canvas.box("met3", spine_left, bottom, spine_right, top)
            self.pin(net, "met3", (spine_left, bottom, spine_right, top))

        # isolated p-well: deep n-well under an n-well ring
        if self.array.isolated:
            well_m1 = guard.draw_isolated(canvas, self.ring.outer)
            self.pin(self.array.well_net, "met1", (well_m1[0], well_m1[3] - guard.WELL_MET1, well_m1[2], well_m1[3]))
        return canvas

    def draw_diffusion(self, geometry):
        """Diffusion islands with their contacts, li and met1 straps and vias to met2."""
        canvas = self.canvas
        licon = tech.rule("licon.1")
        mcon = tech.rule("ct.1")
        via = tech.rule("via.1a")
        base = geometry.base
        top_diff = tech.snap(base + geometry.w)
        for island_index in range(len(geometry.islands)):
            _, left, right = self.island_span(geometry, island_index)
            canvas.box("diff", left, base, right, top_diff)

        ys, li_bottom, li_top, mcon_ys = self.contacts(base, geometry.w)
        for x_left, net in geometry.regions:
            x_centre = tech.snap(x_left + self.sd / 2)
            for y in ys:
                canvas.box("licon", x_centre - licon / 2, y, x_centre + licon / 2, y + licon)
            canvas.box("li", x_centre - licon / 2, li_bottom, x_centre + licon / 2, li_top)
            for y in mcon_ys:
                canvas.box("mcon", x_centre - mcon / 2, y, x_centre + mcon / 2, y + mcon)
            strap_bottom, strap_top = self.strap_span(base, geometry.tracks[net], geometry.w)
            canvas.box("met1", x_centre - STRAP_HALF, strap_bottom, x_centre + STRAP_HALF, strap_top)
            via_centre = tech.snap(sum(geometry.tracks[net]) / 2)
            canvas.box("via", x_centre - via / 2, via_centre - via / 2, x_centre + via / 2, via_centre + via / 2)

            # rail straps reach up to the gate shield
            if geometry.shield and net == self.array.rail and strap_top < geometry.shield[0]:
                canvas.box("met1", x_centre - STRAP_HALF, strap_top, x_centre + STRAP_HALF, geometry.shield[0])

        # gate shield over the whole row, on the rail
        if geometry.shield:
            first = tech.snap(geometry.regions[0][0] + self.sd / 2 - STRAP_HALF)
            last = tech.snap(geometry.regions[-1][0] + self.sd / 2 + STRAP_HALF)
            canvas.box("met1", first, geometry.shield[0], last, geometry.shield[1])

    def island_span(self, geometry, island_index):
        """Fingers of a diffusion island and the island's left and right edges."""
        fingers = [finger for finger in geometry.fingers if finger[3] == island_index]
        left = tech.snap(fingers[0][0] - self.sd)
        right = tech.snap(fingers[-1][0] + self.l + self.sd)
        return fingers, left, right

    def junctions(self):
        """Drain and source junctions of every finger, row by row in pattern order.

        A diffusion region counts its whole outline, the edges along the gates
        included, and a region between two gates goes half to each finger, as
        Magic's extraction splits it.
        """
        found = []
        for geometry in self.rows:
            w = geometry.w
            for island_index, island in enumerate(geometry.islands):
                fingers, left, right = self.island_span(geometry, island_index)

                # split the island into regions between its ends and gates
                starts = [left] + [tech.snap(x_left + self.l) for x_left, *_ in fingers]
                ends = [x_left for x_left, *_ in fingers] + [right]
                shares = [1] + [2] * (len(fingers) - 1) + [1]
                regions = [((end - start) * w / share, 2 * (end - start + w) / share) for start, end, share in zip(starts, ends, shares)]

                # hand each finger its two regions, drain first
                for index, (letter, left_net, right_net) in enumerate(island):
                    drain, _, source = self.array.terminal(letter)
                    left_side, right_side = regions[index], regions[index + 1]
                    if drain != source and (left_net, right_net) == (source, drain):
                        left_side, right_side = right_side, left_side
                    found.append(Junction(*left_side, *right_side))
        return found

    def contacts(self, base, w=None):
        """Contact rows, li span and mcon rows of a diffusion strap."""
        w = self.w if w is None else w
        licon = tech.rule("licon.1")
        ys = draw.cut_positions(base, tech.snap(base + w), licon, tech.rule("licon.2"), tech.rule("licon.5c"))
        li_bottom = tech.snap(ys[0] - tech.rule("li.5"))
        li_top = tech.snap(ys[-1] + licon + tech.rule("li.5"))
        mcon_ys = draw.cut_positions(li_bottom, li_top, tech.rule("ct.1"), tech.rule("ct.2"), 0.0)
        return ys, li_bottom, li_top, mcon_ys

    def strap_span(self, base, track, w=None):
        """Bottom and top of a met1 strap from its mcons to the via on its track."""
        _, _, _, mcon_ys = self.contacts(base, w)
        via = tech.rule("via.1a")
        via_centre = tech.snap(sum(track) / 2)
        bottom = min(mcon_ys[0] - tech.rule("m1.5"), via_centre - via / 2 - tech.rule("via.5a"))
        top = max(mcon_ys[-1] + tech.rule("ct.1") + tech.rule("m1.5"), via_centre + via / 2 + tech.rule("via.5a"))
        return tech.snap_down(bottom), tech.snap_up(top)

    def tie_dummy(self, geometry, x_left, level):
        """Joins a dummy gate to the diffusion on its outer side with li."""
        canvas = self.canvas
        licon = tech.rule("licon.1")
        fingers = geometry.fingers
        position = fingers.index(next(finger for finger in fingers if finger[0] == x_left))
        outer_left = position < len(fingers) / 2
        region_x = tech.snap(x_left - self.sd) if outer_left else tech.snap(x_left + self.l)
        region_centre = tech.snap(region_x + self.sd / 2)
        x_centre = tech.snap(x_left + self.l / 2)
        li_half = tech.rule("li.1") / 2
        level_centre = level + licon / 2
        bottom = tech.snap(level_centre - LI_PAD[1] / 2)
        top = tech.snap(level_centre + LI_PAD[1] / 2)
        canvas.box("li", min(region_centre, x_centre) - li_half, bottom, max(region_centre, x_centre) + li_half, top)
        canvas.box("li", region_centre - li_half, geometry.base + geometry.w - 0.2, region_centre + li_half, top)


def draw_array(array):
    return FetDrawing(array).draw()


def junctions(array):
    """Junctions of every finger of an array, from the geometry that draws it."""
    return FetDrawing(array).junctions()
