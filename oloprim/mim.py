# MiM capacitor arrays with a grounded shield

import re
from dataclasses import dataclass

from . import draw, fets, tech
from .params import check_length, check_name

DUMMY = "D"
ROW = re.compile(r"^[A-Z]+$")

# Drawn sizes in um
M3_MARGIN = 0.30       # met3 plate around capm, capm.3 with margin
GAP = 1.20             # between met3 plates of different nets, capm.2b; Magic's capm.11 (1.34 um to capm) then holds too
STRAP = 0.30           # met3 or met4 strap in a gap
WIDE_GAP = 2.70        # a met3 strap with capm.2b on both sides
VIA3_INSET = 0.40      # via3 inside capm, well clear of capm.4 in both decks
VIA3_SPACE = 0.40
PAD = 1.00             # port pads above the array
PAD_CLEAR = 1.50
OVERHANG_MIN = 1.0     # shield past every met3 plate
UNIT_MIN = tech.rule("capm.1")

# MiM model: C = CA (w + DW) (l + DW)
CA_FF_PER_UM2 = 2.0
DW_UM = 0.15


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
    overhang: float = 1.5
    ratio: tuple = ()
    kit: str = tech.KIT

    def __post_init__(self):
        check_name("name", self.name)
        tech.check_kit(self.kit)
        check_length("unit_w", self.unit_w, UNIT_MIN, "capm.1, the smallest capm")
        check_length("unit_l", self.unit_l, UNIT_MIN, "capm.1, the smallest capm")
        check_length("overhang", self.overhang, OVERHANG_MIN, "the shield must overhang every met3 plate by 1 um")
        check_name("shield", self.shield)
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies: {self.dummies!r} must be true or false")
        if not isinstance(self.pattern, str) or not self.pattern:
            raise ValueError("pattern: empty")
        rows = self.pattern.split("/")
        for row in rows:
            if not ROW.match(row) or DUMMY in row:
                raise ValueError(f"pattern: row '{row}' must hold only capacitor letters A to Z without D")
        if len({len(row) for row in rows}) != 1:
            raise ValueError("pattern: every row must hold the same number of units")
        given = [capacitor.letter for capacitor in self.capacitors]
        if len(set(given)) != len(given):
            raise ValueError("capacitors: a letter is given twice")
        letters = set(self.pattern) - {"/"}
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
        fets.check_centroid(self.pattern)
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

    @property
    def ports(self):
        ports = []
        for capacitor in self.capacitors:
            if capacitor.top not in ports:
                ports.append(capacitor.top)
        for capacitor in self.capacitors:
            if capacitor.bottom not in ports:
                ports.append(capacitor.bottom)
        return tuple(ports + [self.shield])


def check_ratio(ratio, counts):
    if not isinstance(ratio, (tuple, list)) or len(ratio) != len(counts):
        raise ValueError(f"ratio: {ratio!r} must give one unit count for each capacitor")
    for value in ratio:
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"ratio: {value!r} is not a whole number of units, so the unit count cannot make it")
    for count, value in zip(counts[1:], ratio[1:]):
        if count * ratio[0] != counts[0] * value:
            raise ValueError(f"ratio: the unit counts {counts} cannot make {':'.join(map(str, ratio))}")


def centroid_grid(counts):
    """A rectangular common-centroid assignment of whole units to capacitors.

    The grid is the most nearly square one whose cells are all used. The odd
    unit, if there is one, takes the centre cell, and point-symmetric pairs of
    cells go to the capacitors in turn, each by its share of the pairs.
    """
    counts = list(counts)
    if sum(count % 2 for count in counts) > 1:
        counts = [2 * count for count in counts]
    total = sum(counts)
    rows = max(divisor for divisor in range(1, int(total**0.5) + 1) if total % divisor == 0)
    columns = total // rows
    if sum(count % 2 for count in counts) == 1 and (rows % 2 == 0 or columns % 2 == 0):
        raise ValueError(f"ratio: {total} units give no grid with a centre cell for the odd unit")
    letters = fets.LETTERS[: len(counts)]
    cells = sorted(((row, column) for row in range(rows) for column in range(columns)),
                   key=lambda cell: ((2 * cell[0] - rows + 1) ** 2 + (2 * cell[1] - columns + 1) ** 2, cell))
    grid = [[None] * columns for _ in range(rows)]
    remaining = dict(zip(letters, counts))
    odd = [letter for letter, count in zip(letters, counts) if count % 2]
    pairs_total = {letter: count // 2 for letter, count in zip(letters, counts)}
    placed = {letter: 0 for letter in letters}
    done = 0
    for row, column in cells:
        if grid[row][column] is not None:
            continue
        mirror = (rows - 1 - row, columns - 1 - column)
        if mirror == (row, column):
            letter = odd[0]
            grid[row][column] = letter
            remaining[letter] -= 1
            continue
        done += 1
        candidates = [letter for letter in letters if placed[letter] < pairs_total[letter]]
        letter = max(candidates, key=lambda item: (done * pairs_total[item] / sum(pairs_total.values()) - placed[item], -letters.index(item)))
        placed[letter] += 1
        grid[row][column] = letter
        grid[mirror[0]][mirror[1]] = letter
    return "/".join("".join(row) for row in grid)


def ratio_array(name, ratio=(20, 1), unit=5.0, names=("c1", "cf"), top="top", shield="vss", dummies=True, overhang=1.5, kit=tech.KIT):
    """Capacitors in a whole-unit ratio that share their top plate."""
    if not isinstance(names, (tuple, list)) or len(names) != len(ratio):
        raise ValueError("names: give one bottom-plate name for each capacitor of the ratio")
    check_ratio(tuple(ratio), list(ratio))
    letters = fets.LETTERS[: len(ratio)]
    capacitors = tuple(Capacitor(letter, top, bottom) for letter, bottom in zip(letters, names))
    pattern = centroid_grid(ratio)
    return MimArray(name, unit, unit, pattern, capacitors, shield, dummies, overhang, tuple(ratio), kit)


def single(name, unit_w=4.5, unit_l=4.5, top="top", bottom="bot", shield="vss", dummies=False, overhang=1.5, kit=tech.KIT):
    """One capacitor of one unit."""
    return MimArray(name, unit_w, unit_l, "A", (Capacitor("A", top, bottom),), shield, dummies, overhang, (), kit)


def unit_capacitance_ff(unit_w, unit_l):
    return CA_FF_PER_UM2 * (unit_w + DW_UM) * (unit_l + DW_UM)


# Layout


class MimDrawing(draw.Drawing):
    def __init__(self, params, canvas=None, labels=True):
        super().__init__(params.name, canvas, labels)
        self.params = params
        self.grid = params.grid()
        self.rows = len(self.grid)
        self.columns = len(self.grid[0])
        self.plate_w = tech.snap(params.unit_w + 2 * M3_MARGIN)
        self.plate_l = tech.snap(params.unit_l + 2 * M3_MARGIN)

    def net(self, row, column, layer):
        top, bottom = self.params.nets(self.grid[row][column])
        return top if layer == "met4" else bottom

    def components(self, layer, blocked=()):
        """Groups of units joined by same-net bridges on one layer."""
        seen = {}
        groups = []
        for row in range(self.rows):
            for column in range(self.columns):
                if (row, column) in seen:
                    continue
                net = self.net(row, column, layer)
                group = []
                stack = [(row, column)]
                seen[(row, column)] = True
                while stack:
                    cell = stack.pop()
                    group.append(cell)
                    for other in self.neighbours(cell):
                        if other in seen or self.net(*other, layer) != net:
                            continue
                        if self.bridge_blocked(cell, other, blocked):
                            continue
                        seen[other] = True
                        stack.append(other)
                groups.append((net, sorted(group)))
        return groups

    def neighbours(self, cell):
        row, column = cell
        for other in ((row - 1, column), (row + 1, column), (row, column - 1), (row, column + 1)):
            if 0 <= other[0] < self.rows and 0 <= other[1] < self.columns:
                yield other

    @staticmethod
    def bridge_blocked(cell, other, blocked):
        """A strap in gap column g from row r up blocks the bridges across g in rows 0 to r."""
        if cell[0] != other[0]:
            return False
        gap = min(cell[1], other[1])
        return any(gap == strap_gap and cell[0] <= strap_row for strap_gap, strap_row in blocked)

    def plan_straps(self):
        """One strap up to a port pad for each net of each plate layer."""
        straps = {"met3": [], "met4": []}
        used = set()
        for layer in ("met3", "met4"):
            for net, group in self.components(layer):
                if net == self.params.shield:
                    continue
                start = min(group)
                if start[0] == 0:
                    straps[layer].append((net, None, start))
                    continue
                row = start[0]
                cells = [cell for cell in group if cell[0] == row]
                cell = max(cells, key=lambda item: item[1]) if layer == "met3" else min(cells, key=lambda item: item[1])
                gap = cell[1] if layer == "met3" else cell[1] - 1
                if gap < 0 or gap >= self.columns - 1 or gap in used:
                    raise ValueError(f"pattern: the {layer} plates of '{net}' cannot be brought out of the array")
                used.add(gap)
                straps[layer].append((net, gap, cell))

        # every net must end in one group once the straps block their bridges
        blocked = [(gap, cell[0]) for layer in straps for _, gap, cell in straps[layer] if gap is not None]
        for layer in ("met3", "met4"):
            nets = {}
            for net, group in self.components(layer, blocked):
                nets.setdefault(net, []).append(group)
            for net, groups in nets.items():
                if net != self.params.shield and len(groups) > 1:
                    raise ValueError(f"pattern: the {layer} plates of '{net}' fall apart into {len(groups)} groups")
        return straps

    def draw(self):
        params = self.params
        canvas = self.canvas
        straps = self.plan_straps()
        wide = {gap for _, gap, _ in straps["met3"] if gap is not None}

        # unit origins: capm lower left of each cell, top row first
        x = 0.0
        lefts = []
        for column in range(self.columns):
            lefts.append(tech.snap(x + M3_MARGIN))
            x = tech.snap(x + self.plate_w + (WIDE_GAP if column in wide else GAP))
        self.x = lefts
        self.y = [tech.snap((self.rows - 1 - row) * (self.plate_l + GAP) + M3_MARGIN) for row in range(self.rows)]

        # units
        via3 = tech.rule("via3.1")
        for row in range(self.rows):
            for column in range(self.columns):
                capm = self.capm(row, column)
                canvas.rect("capm", capm)
                canvas.rect("met3", self.plate(row, column))
                canvas.rect("met4", capm)
                inner = (capm[0] + VIA3_INSET, capm[1] + VIA3_INSET, capm[2] - VIA3_INSET, capm[3] - VIA3_INSET)
                draw.cuts(canvas, "via3", inner, via3, VIA3_SPACE, 0.0)

        # bridges between units of one net on each layer, none across a strap of either layer
        blocked = [(gap, cell[0]) for layer in straps for _, gap, cell in straps[layer] if gap is not None]
        for layer in ("met3", "met4"):
            for row in range(self.rows):
                for column in range(self.columns):
                    for other in ((row, column + 1), (row + 1, column)):
                        if other[0] >= self.rows or other[1] >= self.columns:
                            continue
                        if self.net(row, column, layer) != self.net(*other, layer):
                            continue
                        if self.bridge_blocked((row, column), other, blocked):
                            continue
                        canvas.rect(layer, self.bridge((row, column), other, layer))
                        if self.grid[row][column] == DUMMY and self.grid[other[0]][other[1]] == DUMMY and layer == "met4":
                            self.tie_dummies((row, column), other, straps)

        # straps and port pads above the array
        top_edge = tech.snap(self.y[0] + params.unit_l + M3_MARGIN)
        pad_bottom = tech.snap(top_edge + PAD_CLEAR)
        for layer in ("met3", "met4"):
            for net, gap, cell in straps[layer]:
                row, column = cell
                plate = self.plate(row, column) if layer == "met3" else self.capm(row, column)
                if gap is None:
                    centre = tech.snap((plate[0] + plate[2]) / 2)
                    canvas.box(layer, centre - STRAP / 2, plate[3] - 0.1, centre + STRAP / 2, pad_bottom)
                else:
                    gap_left = tech.snap(self.x[gap] + params.unit_w + M3_MARGIN)
                    gap_right = tech.snap(self.x[gap + 1] - M3_MARGIN)
                    centre = tech.snap((gap_left + gap_right) / 2)
                    mid_y = tech.snap((plate[1] + plate[3]) / 2)
                    if layer == "met3":
                        canvas.box(layer, plate[2] - 0.1, mid_y - STRAP / 2, centre + STRAP / 2, mid_y + STRAP / 2)
                    else:
                        canvas.box(layer, centre - STRAP / 2, mid_y - STRAP / 2, plate[0] + 0.1, mid_y + STRAP / 2)
                    canvas.box(layer, centre - STRAP / 2, mid_y - STRAP / 2, centre + STRAP / 2, pad_bottom)
                pad = (tech.snap(centre - PAD / 2), pad_bottom, tech.snap(centre + PAD / 2), tech.snap(pad_bottom + PAD))
                canvas.rect(layer, pad)
                self.pin(net, layer, pad)

        # shield under every met3 plate
        met3 = canvas.region("met3").bbox()
        margin = params.overhang
        shield = (
            tech.snap(met3.left * tech.DBU - margin),
            tech.snap(met3.bottom * tech.DBU - margin),
            tech.snap(met3.right * tech.DBU + margin),
            tech.snap(met3.top * tech.DBU + margin),
        )
        canvas.rect("met2", shield)
        corner = (shield[0], shield[1], tech.snap(shield[0] + PAD), tech.snap(shield[1] + PAD))
        self.pin(params.shield, "met2", corner)
        self.shield = shield
        return canvas

    def capm(self, row, column):
        left, bottom = self.x[column], self.y[row]
        return (left, bottom, tech.snap(left + self.params.unit_w), tech.snap(bottom + self.params.unit_l))

    def plate(self, row, column):
        left, bottom, right, top = self.capm(row, column)
        return (tech.snap(left - M3_MARGIN), tech.snap(bottom - M3_MARGIN), tech.snap(right + M3_MARGIN), tech.snap(top + M3_MARGIN))

    def bridge(self, cell, other, layer):
        first = self.plate(*cell) if layer == "met3" else self.capm(*cell)
        second = self.plate(*other) if layer == "met3" else self.capm(*other)
        if cell[0] == other[0]:
            return (first[2], first[1], second[0], first[3])
        return (first[0], second[3], first[2], first[1])

    def tie_dummies(self, cell, other, straps):
        """Joins two dummies' plates to each other and to the shield where both bridges overlap."""
        blocked = [(gap, strap_cell[0]) for layer in straps for _, gap, strap_cell in straps[layer] if gap is not None]
        if self.bridge_blocked(cell, other, blocked):
            return
        lower = self.bridge(cell, other, "met3")
        upper = self.bridge(cell, other, "met4")
        left, bottom = max(lower[0], upper[0]), max(lower[1], upper[1])
        right, top = min(lower[2], upper[2]), min(lower[3], upper[3])
        inner = (left + 0.15, bottom + 0.15, right - 0.15, top - 0.15)
        draw.cuts(self.canvas, "via3", inner, tech.rule("via3.1"), VIA3_SPACE, 0.0)
        draw.cuts(self.canvas, "via2", inner, tech.rule("via2.1a"), 0.6, 0.0)



def draw_mim(params):
    return MimDrawing(params).draw()
