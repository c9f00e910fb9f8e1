# MiM capacitor arrays with a grounded shield

import math
import re
from dataclasses import dataclass

from .. import tech
from ..params import check_cell_name, check_length, check_list, check_name
from . import draw, fets

DUMMY = "D"
ROW = re.compile(r"[A-Z]+")

# Drawn sizes in um
M3_MARGIN = tech.rule("capm.3")
GAP = 1.20             # between plates; Magic's capm.11 (1.34 um from capm to other met3) then holds
TRACK = 0.40           # met3 track, holds via3 with its enclosure on both layers
TRACK4 = 0.30          # met4 track, m4.1; it runs over the shield, so it is kept narrow
TRACK_CLEAR = 1.20     # met3 track to a plate, Magic's capm.11 to its capm
TRACK_SPACE = 0.30     # two met4 tracks of different top nets, m4.2
MET3_CHANNEL = tech.snap(2 * (TRACK_CLEAR + TRACK) + tech.rule("m3.2"))
MET4_CHANNEL = GAP     # two met4 tracks fit between plates at the plate spacing
# Gap that holds a met4 track and a met3 track of different plates, 5.65 um apart. At
# 1.15 um the top plate's coupling to the next column's bottom plate moved 7:2 by -0.21 %.
MIXED_CHANNEL = 8.00
TAB = 0.50
TRACK_EXTENSION = 1.20 # top track past its lowest unit, so that this unit sees the track as the others do
M4_INSET = 0.30        # met4 inside capm, still 0.065 um around the via3 (m4.3); keeps top plates apart
TOP_CONTACT = 1.00     # largest met4 over a capm, centred; more only adds fringe to the shield and the tracks
STUB = 0.90            # dummy tie into its channel, m3.2 short of the track
VIA3_INSET = 0.40      # via3 inside capm, well clear of capm.4 in both decks
VIA3_SPACE = 0.40
BUS = 0.60
BUS_CLEAR = tech.rule("m4.2")  # first bus below the ends of the top-plate tracks
PAD = 1.00
BUS_PITCH = tech.snap(PAD + tech.rule("m4.2"))
PAD_CLEAR = 0.50       # pads and the top buses off the shield
OVERHANG_MIN = 1.0     # shield past every met3 plate
OUTLINE_CLEAR = 1.40   # capm to the cell's edge, so that met3 of an abutting part keeps Magic's capm.11
UNIT_MIN = tech.rule("capm.1")

# Largest unit side and shield overhang in um, and most units in a pattern, its dummies included
UNIT_MAX = 100.0
OVERHANG_MAX = 10.0
PATTERN_MAX = 400

# Typical terms of the ngspice model sky130_fd_pr__cap_mim_m3_1 (camimc, cpmimc
# and the met3 growth m3_dw, with tol_m3 zero), for C = CA wc lc + 2 CP (wc + lc)
CA_FF_PER_UM2 = 2.00
CP_FF_PER_UM = 0.19
DW_UM = -0.025


@dataclass(frozen=True)
class Capacitor:
    letter: str
    top: str
    bottom: str


@dataclass(frozen=True)
class MimArray:
    name: str
    unit_w: float
    unit_l: float
    pattern: str
    capacitors: tuple
    shield: str = "vss"
    dummies: bool = True
    overhang: float = OVERHANG_MIN
    ratio: tuple = ()
    kit: str = tech.KIT

    def __post_init__(self):
        check_cell_name("name", self.name)
        tech.check_kit(self.kit)
        check_length("unit_w", self.unit_w, UNIT_MIN, "capm.1, the smallest capm", UNIT_MAX, "20 pF in one unit")
        check_length("unit_l", self.unit_l, UNIT_MIN, "capm.1, the smallest capm", UNIT_MAX, "20 pF in one unit")
        check_length(
            "overhang", self.overhang, OVERHANG_MIN, "the shield must overhang every met3 plate by 1 um",
            OVERHANG_MAX, "a wider shield adds area and no shielding",
        )
        check_name("shield", self.shield)
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies: {self.dummies!r} must be true or false")
        if not isinstance(self.pattern, str) or not self.pattern:
            raise ValueError("pattern: empty")
        units = len(self.pattern.replace("/", ""))
        if units > PATTERN_MAX:
            raise ValueError(f"pattern: {units} units is over the maximum of {PATTERN_MAX}, dummies included")
        rows = self.pattern.split("/")
        for row in rows:
            if not ROW.fullmatch(row):
                raise ValueError(f"pattern: row {row!r} must hold only the letters A to Z, with D for a dummy")
        if len({len(row) for row in rows}) != 1:
            raise ValueError("pattern: every row must hold the same number of units")
        given = [capacitor.letter for capacitor in self.capacitors]
        if DUMMY in given:
            raise ValueError(f"capacitors: '{DUMMY}' marks a dummy and cannot name a capacitor")
        if len(set(given)) != len(given):
            raise ValueError("capacitors: a letter is given twice")
        letters = set(self.pattern) - {"/", DUMMY}
        if letters - set(given):
            raise ValueError(f"pattern: capacitors {', '.join(sorted(letters - set(given)))} have no nets")
        if set(given) - letters:
            raise ValueError(f"capacitors: {', '.join(sorted(set(given) - letters))} are not in the pattern")
        for capacitor in self.capacitors:
            check_name(f"capacitors {capacitor.letter} top", capacitor.top)
            check_name(f"capacitors {capacitor.letter} bottom", capacitor.bottom)
            if self.shield in (capacitor.top, capacitor.bottom):
                raise ValueError(f"shield: '{self.shield}' is also a plate of capacitor {capacitor.letter}")
            if capacitor.top == capacitor.bottom:
                raise ValueError(f"capacitors: {capacitor.letter} has both plates on '{capacitor.top}'")
        plates = {}
        for capacitor in self.capacitors:
            other = plates.setdefault((capacitor.top, capacitor.bottom), capacitor.letter)
            if other != capacitor.letter:
                raise ValueError(
                    f"capacitors: {other} and {capacitor.letter} both lie from '{capacitor.top}' to '{capacitor.bottom}', "
                    f"so they are one capacitor and no ratio between them can be measured"
                )
        fets.check_centroid(self.pattern)

        # one capacitor in each column, so that every unit has the same tabs
        for index, column in enumerate(zip(*rows)):
            held = sorted(set(column) - {DUMMY})
            if len(held) > 1:
                raise ValueError(
                    f"pattern: column {index + 1} holds units of {' and '.join(held)}; each column must hold "
                    f"the units of one capacitor (and dummies), so that every unit is wired alike")
        if self.ratio:
            check_ratio(self.ratio, self.counts())

    def units(self, letter):
        return sum(row.count(letter) for row in self.pattern.split("/"))

    def counts(self):
        return [self.units(capacitor.letter) for capacitor in self.capacitors]

    def capacitor(self, letter):
        return next(capacitor for capacitor in self.capacitors if capacitor.letter == letter)

    def grid(self):
        """Rows of letters with the dummy ring, top row first."""
        rows = self.pattern.split("/")
        if not self.dummies:
            return rows
        width = len(rows[0]) + 2
        return [DUMMY * width] + [DUMMY + row + DUMMY for row in rows] + [DUMMY * width]

    def nets(self, letter):
        """Top and bottom net of a unit; a dummy has both on the shield."""
        if letter == DUMMY:
            return (self.shield, self.shield)
        capacitor = self.capacitor(letter)
        return (capacitor.top, capacitor.bottom)

    def tops(self):
        return list(dict.fromkeys(capacitor.top for capacitor in self.capacitors))

    def bottoms(self):
        return list(dict.fromkeys(capacitor.bottom for capacitor in self.capacitors))

    @property
    def ports(self):
        ports = self.tops()
        ports += [net for net in self.bottoms() if net not in ports]
        return tuple(ports + [self.shield])


def check_ratio(ratio, counts):
    if not isinstance(ratio, (tuple, list)) or len(ratio) != len(counts):
        raise ValueError(f"ratio: {ratio!r} must give one unit count for each capacitor")
    for value in ratio:
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"ratio: {value!r} is not a whole number of units, so the unit count cannot make it")
        if value > PATTERN_MAX:
            raise ValueError(f"ratio: {value} units is over the maximum of {PATTERN_MAX} units in an array")
    for count, value in zip(counts[1:], ratio[1:]):
        if count * ratio[0] != counts[0] * value:
            raise ValueError(f"ratio: the unit counts {counts} cannot make {':'.join(map(str, ratio))}")


def column_plan(counts, rows):
    """Columns of one capacitor each for a common centroid, or None.

    Returns (letter, units) from the centre column, if there is one, outwards
    on one side; the other side is its point mirror. Only one capacitor may
    have an odd count, and it takes the centre column, which needs an odd
    number of rows.
    """
    letters = fets.LETTERS[: len(counts)]
    odd = [letter for letter, count in zip(letters, counts) if count % 2]
    centre = None
    remaining = dict(zip(letters, counts))
    if odd:
        if rows % 2 == 0:
            return None
        letter = odd[0]
        units = min(remaining[letter], rows)
        units -= 1 - units % 2
        centre = (letter, units)
        remaining[letter] -= units
    side = []
    for letter in sorted(letters, key=lambda item: (counts[letters.index(item)], letters.index(item))):
        half = remaining[letter] // 2
        while half > 0:
            side.append((letter, min(rows, half)))
            half -= min(rows, half)
    return centre, side


def centroid_grid(counts, row_pitch=1.0, column_pitch=1.0):
    """A common-centroid pattern in which each column holds one capacitor.

    The row count is chosen for the shortest longer side of the array, given
    the pitches of a row and of a column, then for the fewest dummies. Units
    sit in the middle rows of their column, the odd unit, if there is one, in
    the centre column, and each column's point mirror holds the same capacitor.
    """
    counts = list(counts)
    if sum(count % 2 for count in counts) > 1:
        counts = [2 * count for count in counts]
    best = None
    for rows in range(1, max(counts) + 1):
        plan = column_plan(counts, rows)
        if plan is None:
            continue
        centre, side = plan
        columns = 2 * len(side) + (centre is not None)
        cost = (round(max(rows * row_pitch, columns * column_pitch), 6), rows * columns, rows)
        if best is None or cost < best[0]:
            best = (cost, rows, centre, side)
    _, rows, centre, side = best

    # right half from the centre outwards, the left half its point mirror
    def placed(units):
        start = (rows - units) // 2
        return set(range(start, start + units))

    right = [(letter, placed(units)) for letter, units in side]
    left = [(letter, {rows - 1 - row for row in taken}) for letter, taken in reversed(right)]
    middle = [(centre[0], placed(centre[1]))] if centre else []
    columns = left + middle + right
    return "/".join("".join(letter if row in taken else DUMMY for letter, taken in columns) for row in range(rows))


def plate_pitches(unit_w, unit_l):
    """Row pitch and mean column pitch, the columns alternating met3 and met4 channels."""
    return unit_l + 2 * M3_MARGIN + GAP, unit_w + 2 * M3_MARGIN + (MET3_CHANNEL + MET4_CHANNEL) / 2


def ratio_array(name, ratio=(20, 1), unit=5.0, names=("c1", "cf"), top="top", shield="vss", dummies=True, overhang=OVERHANG_MIN, kit=tech.KIT):
    """Capacitors in a whole-unit ratio that share their top plate."""
    check_list("ratio", ratio, "unit counts, one for each capacitor")
    if not ratio:
        raise ValueError("ratio: empty, give one unit count for each capacitor")
    if len(ratio) > len(fets.LETTERS):
        raise ValueError(f"ratio: at most {len(fets.LETTERS)} capacitors")
    check_list("names", names, "bottom-plate names")
    if len(names) != len(ratio):
        raise ValueError("names: give one bottom-plate name for each capacitor of the ratio")
    check_name("top", top)
    for index, bottom in enumerate(names):
        check_name(f"names[{index}]", bottom)
        if bottom in names[:index]:
            raise ValueError(f"names: '{bottom}' is given twice; each capacitor of the ratio needs a bottom plate of its own")
        if bottom in (top, shield):
            raise ValueError(f"names[{index}]: '{bottom}' is already the {'shared top plate' if bottom == top else 'shield'}")
    check_ratio(tuple(ratio), list(ratio))
    check_length("unit", unit, UNIT_MIN, "capm.1, the smallest capm", UNIT_MAX, "20 pF in one unit")
    letters = fets.LETTERS[: len(ratio)]
    capacitors = tuple(Capacitor(letter, top, bottom) for letter, bottom in zip(letters, names))
    pattern = centroid_grid(ratio, *plate_pitches(unit, unit))
    units = len(pattern.replace("/", ""))
    if units > PATTERN_MAX:
        raise ValueError(f"ratio: the array would hold {units} units, over the maximum of {PATTERN_MAX} with its dummies")
    return MimArray(name, unit, unit, pattern, capacitors, shield, dummies, overhang, tuple(ratio), kit)


def single(name, unit_w=4.5, unit_l=4.5, top="top", bottom="bot", shield="vss", dummies=False, overhang=OVERHANG_MIN, kit=tech.KIT):
    """One capacitor of one unit."""
    check_name("top", top)
    check_name("bottom", bottom)
    return MimArray(name, unit_w, unit_l, "A", (Capacitor("A", top, bottom),), shield, dummies, overhang, (), kit)


def unit_capacitance_ff(unit_w, unit_l):
    for name, value in (("unit_w", unit_w), ("unit_l", unit_l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{name}: {value!r} is not a length in um")
        if value < UNIT_MIN - 1e-9:
            raise ValueError(f"{name}: {value} um is under the minimum of {UNIT_MIN} um (capm.1, the smallest capm)")
    width, length = unit_w + DW_UM, unit_l + DW_UM
    return CA_FF_PER_UM2 * width * length + 2 * CP_FF_PER_UM * (width + length)


# Layout


class MimDrawing(draw.Drawing):
    """Units in columns of one capacitor each, every unit with the same two tabs.

    A unit's bottom plate has a met3 tab to its column's met3 track on one
    side, and its top plate a met4 tab to a met4 track on the other side.
    Columns alternate, so a gap between columns holds either met3 tracks
    or met4 tracks, and the narrow met4 gaps lie mirrored about the middle
    of the array, which keeps the common centroid. With an odd number of
    columns the middle column turns its met4 side to the gap on its right,
    which also holds the met3 track of the next column, and that gap and
    its mirror are MIXED_CHANNEL wide. The met3 tracks run down to the
    bottom-plate buses below the array and the met4 tracks up to the
    top-plate buses above it, so that no wire of a top plate crosses a
    bottom plate.
    """

    def __init__(self, params, canvas=None, labels=True):
        super().__init__(params.name, canvas, labels)
        self.params = params
        self.grid = params.grid()
        self.rows = len(self.grid)
        self.columns = len(self.grid[0])
        self.plate_w = tech.snap(params.unit_w + 2 * M3_MARGIN)
        self.plate_l = tech.snap(params.unit_l + 2 * M3_MARGIN)
        self.pitch_y = tech.snap(self.plate_l + GAP)

        # left edge of every column from the gaps before it
        self.lefts = [MET4_CHANNEL if self.letter(0) and self.met3_side(0) > 0 else 0.0]
        middle = self.columns // 2
        for column in range(self.columns - 1):
            pair = (self.met3_side(column), self.met3_side(column + 1))
            channel = MET4_CHANNEL if pair == (-1, 1) else MET3_CHANNEL
            if self.columns % 2 and column in (middle - 1, middle):
                channel = MIXED_CHANNEL
            self.lefts.append(tech.snap(self.lefts[-1] + self.plate_w + channel))

    def letter(self, column):
        """The capacitor of a column, or None for a column of dummies."""
        held = {self.grid[row][column] for row in range(self.rows)} - {DUMMY}
        return held.pop() if held else None

    def met3_side(self, column):
        """1 where a column's met3 track lies right of it, -1 where it lies left."""
        middle = self.columns // 2
        if self.columns % 2 == 0 or column < middle:
            return 1 if (column - middle) % 2 == 1 else -1
        if column == middle:
            return -1
        return -self.met3_side(self.columns - 1 - column)

    def plate(self, row, column):
        left = self.lefts[column]
        bottom = tech.snap((self.rows - 1 - row) * self.pitch_y)
        return (left, bottom, tech.snap(left + self.plate_w), tech.snap(bottom + self.plate_l))

    def capm(self, row, column):
        left, bottom, right, top = self.plate(row, column)
        return (tech.snap(left + M3_MARGIN), tech.snap(bottom + M3_MARGIN), tech.snap(right - M3_MARGIN), tech.snap(top - M3_MARGIN))

    def met4(self, row, column):
        return top_contact(self.capm(row, column))

    def active_rows(self, columns):
        """Lowest plate bottom and highest plate top of the units of some columns."""
        rows = [row for row in range(self.rows) for column in columns
                if 0 <= column < self.columns and self.grid[row][column] != DUMMY]
        return self.plate(max(rows), 0)[1], self.plate(min(rows), 0)[3]

    def edge(self, column, side):
        """x of the plate edge of a column on one side."""
        left, _, right, _ = self.plate(0, column)
        return right if side > 0 else left

    def met3_track(self, column):
        side = self.met3_side(column)
        near = tech.snap(self.edge(column, side) + side * TRACK_CLEAR)
        return tuple(sorted((near, tech.snap(near + side * TRACK))))

    def met4_tracks(self):
        """Top-plate tracks: {column: (left, right)} with one track per net in each met4 gap.

        A track that serves one column lies MET4_CHANNEL / 2 off its plate, as
        a shared track in a met4 gap does, so that every unit sees its track
        alike.
        """
        users = {}
        for column in range(self.columns):
            if self.letter(column):
                side = -self.met3_side(column)
                users.setdefault(column if side > 0 else column - 1, []).append(column)
        tracks = {}
        for gap, columns in users.items():
            if len(columns) == 1:
                column = columns[0]
                side = -self.met3_side(column)
                middle = tech.snap(self.edge(column, side) + side * MET4_CHANNEL / 2)
            else:
                middle = tech.snap(self.plate(0, gap)[2] + MET4_CHANNEL / 2)
            nets = {self.params.capacitor(self.letter(column)).top for column in columns}
            if len(nets) == 1:
                for column in columns:
                    tracks[column] = (tech.snap(middle - TRACK4 / 2), tech.snap(middle + TRACK4 / 2))
            else:
                tracks[gap] = (tech.snap(middle - TRACK_SPACE / 2 - TRACK4), tech.snap(middle - TRACK_SPACE / 2))
                tracks[gap + 1] = (tech.snap(middle + TRACK_SPACE / 2), tech.snap(middle + TRACK_SPACE / 2 + TRACK4))
        return tracks

    def draw(self):
        params = self.params
        canvas = self.canvas
        bottom_edge = self.plate(self.rows - 1, 0)[1]
        top_edge = self.plate(0, 0)[3]

        # units
        for row in range(self.rows):
            for column in range(self.columns):
                draw_unit(canvas, self.capm(row, column), self.plate(row, column))

        # tabs of every unit, ties of every dummy
        met4_tracks = self.met4_tracks()
        for row in range(self.rows):
            for column in range(self.columns):
                side = self.met3_side(column)
                plate = self.plate(row, column)
                capm = self.capm(row, column)
                middle = tech.snap((plate[1] + plate[3]) / 2)
                low, high = tech.snap(middle - TAB / 2), tech.snap(middle + TAB / 2)
                edge = self.edge(column, side)
                if self.grid[row][column] == DUMMY:
                    self.tie(edge, side, self.met4(row, column), low, high)
                    continue
                track = self.met3_track(column)
                far = track[1] if side > 0 else track[0]
                canvas.box("met3", edge - side * 0.1, low, far, high)
                track4 = met4_tracks[column]
                far4 = track4[0] if side > 0 else track4[1]
                plate4 = self.met4(row, column)
                inner4 = plate4[0] + 0.1 if side > 0 else plate4[2] - 0.1
                canvas.box("met4", inner4, low, far4, high)

        # shield extent from the plates, ties and met3 tracks
        bottoms = params.bottoms()
        tops = params.tops()
        lowest_bus = tech.snap(bottom_edge - BUS_CLEAR - (len(bottoms) - 1) * BUS_PITCH - BUS)
        drawn = canvas.region("met3").bbox()
        xs = [drawn.left * tech.DBU, drawn.right * tech.DBU]
        for column in range(self.columns):
            if self.letter(column):
                xs.extend(self.met3_track(column))
        margin = params.overhang
        capm_right = self.capm(0, self.columns - 1)[2]
        shield = (tech.snap(min(xs) - margin), tech.snap(lowest_bus - margin),
                  tech.snap(max(max(xs) + margin, capm_right + OUTLINE_CLEAR)), tech.snap(top_edge + margin))
        pad_right = tech.snap(shield[0] - PAD_CLEAR)
        pad_left = tech.snap(pad_right - PAD)

        # bottom-plate tracks down to their met4 buses below the array; a met3
        # bus would join the plates and have to stay over the shield with its pad
        bus_layer = "met4"
        for index, net in enumerate(bottoms):
            bus_top = tech.snap(bottom_edge - BUS_CLEAR - index * BUS_PITCH)
            bus_bottom = tech.snap(bus_top - BUS)
            reach = pad_right
            for column in range(self.columns):
                letter = self.letter(column)
                if not letter or params.capacitor(letter).bottom != net:
                    continue
                left, right = self.met3_track(column)
                canvas.box("met3", left, bus_bottom, right, top_edge)
                reach = max(reach, right)
                self.via3_at(tech.snap((left + right) / 2), tech.snap(bus_top - BUS / 2))
            canvas.box(bus_layer, pad_left, bus_bottom, reach, bus_top)
            self.pad(net, bus_layer, pad_left, tech.snap(bus_top - BUS / 2))

        # top-plate tracks from a row below their lowest unit up to their buses above the shield
        bus_layer = "met4" if len(tops) == 1 else "met3"
        users = {}
        for column, track in met4_tracks.items():
            users.setdefault(track, []).append(column)
        for index, net in enumerate(tops):
            bus_bottom = tech.snap(shield[3] + PAD_CLEAR + index * BUS_PITCH)
            bus_top = tech.snap(bus_bottom + BUS)
            mine = sorted(track for track, columns in users.items() if params.capacitor(self.letter(columns[0])).top == net)
            for left, right in mine:
                low, _ = self.active_rows(users[(left, right)])
                canvas.box("met4", left, max(tech.snap(low - TRACK_EXTENSION), bottom_edge), right, bus_top)
                if bus_layer == "met3":
                    self.via3_at(tech.snap((left + right) / 2), tech.snap(bus_bottom + BUS / 2))
            start = tech.snap(mine[0][0] - PAD)
            canvas.box(bus_layer, start, bus_bottom, mine[-1][1], bus_top)
            self.pad(net, bus_layer, start, tech.snap(bus_bottom + BUS / 2))

        # shield under every met3 plate and track
        canvas.rect("met2", shield)
        corner = (shield[0], shield[1], tech.snap(shield[0] + PAD), tech.snap(shield[1] + PAD))
        self.pin(params.shield, "met2", corner)
        self.shield = shield
        return canvas

    def tie(self, edge, side, plate4, low, high):
        """Ties a dummy's plates to each other and to the shield in a stub on its met3 side."""
        canvas = self.canvas
        canvas.box("met3", edge - side * 0.1, low, tech.snap(edge + side * STUB), high)
        inner4 = plate4[2] - 0.1 if side > 0 else plate4[0] + 0.1
        canvas.box("met4", inner4, low, tech.snap(edge + side * 0.50), high)
        middle = tech.snap((low + high) / 2)
        self.via3_at(tech.snap(edge + side * 0.25), middle)
        size = tech.rule("via2.1a")
        centre = tech.snap(edge + side * 0.65)
        canvas.box("via2", centre - size / 2, middle - size / 2, centre + size / 2, middle + size / 2)

    def via3_at(self, x, y):
        size = tech.rule("via3.1")
        self.canvas.box("via3", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pad(self, net, layer, left, middle):
        pad = (left, tech.snap(middle - PAD / 2), tech.snap(left + PAD), tech.snap(middle + PAD / 2))
        self.canvas.rect(layer, pad)
        self.pin(net, layer, pad)


def top_contact(capm):
    """The met4 on a capm: a square of at most TOP_CONTACT in its middle.

    The capm is the top plate, so the met4 only has to hold the via3. A
    met4 as large as the capm added 7 fF from the top plate of the 20:1
    array to the shield through its fringe.
    """
    left, bottom, right, top = capm
    half_w = min(TOP_CONTACT, right - left - 2 * M4_INSET) / 2
    half_l = min(TOP_CONTACT, top - bottom - 2 * M4_INSET) / 2
    centre_x, centre_y = (left + right) / 2, (bottom + top) / 2
    return (tech.snap_down(centre_x - half_w), tech.snap_down(centre_y - half_l), tech.snap_up(centre_x + half_w), tech.snap_up(centre_y + half_l))


def draw_unit(canvas, capm, plate):
    """A capm on its met3 plate, with the met4 square and via3 cuts of its top plate."""
    canvas.rect("capm", capm)
    canvas.rect("met3", plate)
    plate4 = top_contact(capm)
    canvas.rect("met4", plate4)
    enclosure = tech.rule("m4.3")
    inner = (max(capm[0] + VIA3_INSET, plate4[0] + enclosure), max(capm[1] + VIA3_INSET, plate4[1] + enclosure),
             min(capm[2] - VIA3_INSET, plate4[2] - enclosure), min(capm[3] - VIA3_INSET, plate4[3] - enclosure))
    draw.cuts(canvas, "via3", inner, tech.rule("via3.1"), VIA3_SPACE, 0.0)


class SingleDrawing(draw.Drawing):
    """One unit with no dummies, drawn without tracks.

    The bottom plate reaches its pad through a via3 beside the capm, and the
    top plate through a met4 strip from its contact straight up past the
    shield. Both pads lie left of the shield, the top one above it.
    """

    def __init__(self, params, canvas=None, labels=True):
        super().__init__(params.name, canvas, labels)
        self.params = params
        self.capm = (0.0, 0.0, params.unit_w, params.unit_l)

        # via3 of the bottom plate left of the capm, at capm.5 from it
        via3 = tech.rule("via3.1")
        self.via3_right = -tech.rule("capm.5")
        self.via3_left = tech.snap(self.via3_right - via3)
        self.via3_bottom = tech.snap(tech.rule("via3.5") - M3_MARGIN)
        self.plate = (tech.snap(self.via3_left - tech.rule("via3.4")), -M3_MARGIN,
                      tech.snap(params.unit_w + M3_MARGIN), tech.snap(params.unit_l + M3_MARGIN))
        margin = params.overhang
        self.shield = (tech.snap(min(self.plate[0] - margin, -OUTLINE_CLEAR)), tech.snap(min(self.plate[1] - margin, -OUTLINE_CLEAR)),
                       tech.snap(max(self.plate[2] + margin, params.unit_w + OUTLINE_CLEAR)), tech.snap(self.plate[3] + margin))

    def draw(self):
        params = self.params
        canvas = self.canvas
        capacitor = params.capacitors[0]
        shield = self.shield
        draw_unit(canvas, self.capm, self.plate)
        pad_right = tech.snap(shield[0] - PAD_CLEAR)
        pad_left = tech.snap(pad_right - PAD)

        # bottom plate: via3 beside the capm, met4 bus to its pad
        via3 = tech.rule("via3.1")
        enclosure = tech.rule("m4.3")
        via3_top = tech.snap(self.via3_bottom + via3)
        self.canvas.box("via3", self.via3_left, self.via3_bottom, self.via3_right, via3_top)
        middle = tech.snap((self.via3_bottom + via3_top) / 2)
        canvas.box("met4", pad_left, tech.snap(middle - BUS / 2), tech.snap(self.via3_right + enclosure), tech.snap(middle + BUS / 2))
        self.pad(capacitor.bottom, pad_left, middle)

        # top plate: strip up from its contact, bus above the shield to its pad
        contact = top_contact(self.capm)
        centre = tech.snap((contact[0] + contact[2]) / 2)
        strip = (tech.snap(centre - TRACK4 / 2), tech.snap(centre + TRACK4 / 2))
        bus_bottom = tech.snap(shield[3] + PAD_CLEAR)
        bus_top = tech.snap(bus_bottom + BUS)
        canvas.box("met4", strip[0], contact[1], strip[1], bus_top)
        canvas.box("met4", pad_left, bus_bottom, strip[1], bus_top)
        self.pad(capacitor.top, pad_left, tech.snap((bus_bottom + bus_top) / 2))

        # shield under the plate
        canvas.rect("met2", shield)
        corner = (shield[0], shield[1], tech.snap(shield[0] + PAD), tech.snap(shield[1] + PAD))
        self.pin(params.shield, "met2", corner)
        return canvas

    def pad(self, net, left, middle):
        pad = (left, tech.snap(middle - PAD / 2), tech.snap(left + PAD), tech.snap(middle + PAD / 2))
        self.canvas.rect("met4", pad)
        self.pin(net, "met4", pad)


def drawing(params):
    """The drawing of a MiM cell: a lone unit without tracks, or an array."""
    if len(params.grid()) == 1 and len(params.grid()[0]) == 1:
        return SingleDrawing(params)
    return MimDrawing(params)


def draw_mim(params):
    return drawing(params).draw()
