# MiM arrays: parameters, grid, netlist and shield

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from oloprim import cells, spice
from oloprim.primitives import fets, mim
from oloprim.measure import layout_checks, sizing
from oloprim.__main__ import build, layout

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PAIR = (mim.Capacitor("A", "top", "ba"), mim.Capacitor("B", "top", "bb"))


def array(**values):
    settings = dict(name="m", unit_w=5.0, unit_l=5.0, pattern="DDA/ADA/ABA/ADA/ADD", capacitors=PAIR)
    settings.update(values)
    return mim.MimArray(**settings)


# Bad input
def test_pattern_without_common_centroid():
    with pytest.raises(ValueError, match="^pattern: devices A and B do not share a centroid"):
        array(pattern="AAB")


@pytest.mark.parametrize("pattern", ["AAB/AAB", "AB/AB", "BAA/BAA"])
def test_two_row_patterns_off_centre(pattern):
    with pytest.raises(ValueError, match="do not share a centroid"):
        array(pattern=pattern)


def test_one_row_pattern_in_centroid():
    assert array(pattern="ABBA").counts() == [2, 2]


@pytest.mark.parametrize("pattern, column", [("AB/BA", 1), ("BAAB/ABBA", 1), ("AAA/ABA/AAA", 2)])
def test_column_with_two_capacitors(pattern, column):
    with pytest.raises(ValueError, match=rf"^pattern: column {column} holds units of A and B; each column must hold"):
        array(pattern=pattern)


@pytest.mark.parametrize("name", ["unit_w", "unit_l"])
def test_unit_just_under_capm_minimum(name):
    with pytest.raises(ValueError, match=rf"^{name}: 0.995 um is under the minimum of 1.0 um \(capm.1"):
        array(**{name: 0.995})
    assert getattr(array(**{name: 1.0}), name) == 1.0


def test_unit_off_grid():
    with pytest.raises(ValueError, match="^unit_w: 5.002 um is not on the 5 nm grid"):
        array(unit_w=5.002)


def test_overhang_just_under_one_micron():
    with pytest.raises(ValueError, match="^overhang: 0.995 um is under the minimum of 1.0 um"):
        array(overhang=0.995)
    assert array(overhang=1.0).overhang == 1.0


@pytest.mark.parametrize("ratio", [(9, 1), (7, 1), (1, 8)])
def test_ratio_the_units_cannot_make(ratio):
    with pytest.raises(ValueError, match="^ratio: the unit counts \\[8, 1\\] cannot make"):
        array(ratio=ratio)


def test_ratio_the_units_make():
    assert array(ratio=(8, 1)).ratio == (8, 1)


def test_split_capacitor_is_joined_below(tmp_path):
    params = array(pattern="ABA")
    drawing = mim.MimDrawing(params)
    drawing.draw()
    assert [layer for layer, _ in drawing.pins["ba"]] == ["met4"]
    path = tmp_path / "m.gds"
    drawing.canvas.write(path)
    assert layout_checks.check_shield(path, "vss") == []


@pytest.mark.parametrize("ratio", [(20, 1.5), (20, 0), (-1, 1), (True, 1)])
def test_ratio_not_whole_units(ratio):
    with pytest.raises(ValueError, match="^ratio: .* not a whole number of units"):
        mim.ratio_array("m", ratio=ratio)


def test_ratio_count_mismatch():
    with pytest.raises(ValueError, match="^ratio: .* one unit count for each capacitor"):
        array(ratio=(2, 1, 1))


def test_shield_on_a_plate():
    with pytest.raises(ValueError, match="^shield: 'top' is also a plate"):
        array(shield="top")


def test_dummy_letter_names_no_capacitor():
    with pytest.raises(ValueError, match="^capacitors: 'D' marks a dummy"):
        array(pattern="ADA", capacitors=(mim.Capacitor("A", "top", "ba"), mim.Capacitor("D", "top", "bd")))


def test_dummies_inside_the_pattern():
    params = array(pattern="ADA", capacitors=PAIR[:1])
    assert params.counts() == [2]
    assert params.grid()[1] == "DADAD"


def test_pattern_of_dummies_only():
    with pytest.raises(ValueError, match="^pattern: 'DD' holds dummies only"):
        array(pattern="DD", capacitors=())


def test_unknown_kit():
    with pytest.raises(ValueError, match="^kit: 'nokit'"):
        array(kit="nokit")


def test_names_must_match_ratio():
    with pytest.raises(ValueError, match="^names:"):
        mim.ratio_array("m", ratio=(20, 1), names=("c1",))


def test_bad_mim_writes_nothing(tmp_path, cases):
    with pytest.raises(ValueError, match="^cell mim_bad: overhang"):
        build(["mim_good", "mim_bad"], tmp_path / "out", cases / "mim_bad.toml")
    assert not any(tmp_path.rglob("*"))


# Common-centroid grid
@pytest.mark.parametrize("ratio", [(20, 1), (1, 20), (1, 1), (2, 3), (3, 2), (1, 1, 2), (4, 1), (5, 1, 3)])
def test_centroid_grid(ratio):
    pattern = mim.centroid_grid(ratio)
    fets.check_centroid(pattern)
    counts = [sum(row.count(letter) for row in pattern.split("/")) for letter in fets.LETTERS[: len(ratio)]]
    for count, value in zip(counts[1:], ratio[1:]):
        assert count * ratio[0] == counts[0] * value
    assert len({len(row) for row in pattern.split("/")}) == 1


def test_twenty_to_one_puts_the_unit_in_the_centre():
    assert mim.centroid_grid((20, 1), *mim.plate_pitches(5.0, 5.0)) == "AADAA/AADAA/AABAA/AADAA/AADAA"


def test_two_odd_counts_are_doubled():
    assert mim.centroid_grid((1, 1)) == "BAAB"
    assert mim.ratio_array("m", ratio=(7, 3)).counts() == [14, 6]


# Netlist
def test_netlist_top_plate_first():
    params = mim.ratio_array("m", ratio=(20, 1))
    lines = [line.split() for line in spice.write(params).splitlines() if line.startswith("X")]
    assert len(lines) == 7 * 7
    active = [line for line in lines if line[1] == "top"]
    assert sorted(line[2] for line in active) == ["c1"] * 20 + ["cf"]
    dummies = [line for line in lines if line[0].startswith("XD")]
    assert len(dummies) == 24 + 4 and all(line[1] == line[2] == "vss" for line in dummies)
    assert all(line[3] == "sky130_fd_pr__cap_mim_m3_1" and line[4:] == ["w=5", "l=5"] for line in lines)
    assert not re.search(r"\bm(ult)?=", spice.write(params))
    assert ".subckt m top c1 cf vss\n" in spice.write(params)


def test_single_has_no_dummies():
    params = mim.single("s")
    lines = [line for line in spice.write(params).splitlines() if line.startswith("X")]
    assert lines == ["XA1 top bot sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5"]


# Shield
@pytest.mark.parametrize("name", ["mim_ratio_20_1", "mim_single_45f", "mim_ratio_1_1", "mim_ratio_7_2"])
def test_project_cells_pass_the_shield_check(tmp_path, name):
    params = cells.load()[name]
    path = tmp_path / f"{name}.gds"
    layout(params).write(path)
    assert layout_checks.check_shield(path, params.shield) == []


def test_overhang_of_one_micron_passes(tmp_path):
    params = array(overhang=1.0)
    path = tmp_path / "m.gds"
    layout(params).write(path)
    assert layout_checks.check_shield(path, "vss") == []


def test_fault_script_deletes_the_shield(tmp_path):
    path = tmp_path / "m.gds"
    layout(array()).write(path)
    subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "delete_shield.py"), str(path)], check=True)
    failures = layout_checks.check_shield(path, "vss")
    assert any("no met2 shield labelled 'vss'" in failure for failure in failures)


# Whole-unit ratios
SWEEP = [(a, b) for a in range(1, 25) for b in range(1, 5)]


@pytest.mark.parametrize("unit", [1.0, 2.5, 5.0])
def test_every_whole_unit_ratio_is_accepted(unit):
    for ratio in SWEEP:
        params = mim.ratio_array("m", ratio=ratio, unit=unit)
        counts = params.counts()
        assert counts[0] * ratio[1] == counts[1] * ratio[0], ratio


def test_every_whole_unit_ratio_is_drawn():
    print(f"drawing {len(SWEEP)} ratios of 5 um units")
    for ratio in SWEEP:
        drawing = mim.MimDrawing(mim.ratio_array("m", ratio=ratio))
        drawing.draw()
        assert sorted(drawing.pins) == ["c1", "cf", "top", "vss"], ratio


@pytest.mark.parametrize("ratio", [(1, 1), (1, 4), (7, 2), (15, 2), (3, 4), (24, 1)])
@pytest.mark.parametrize("unit", [1.0, 2.5])
def test_small_units_are_drawn_and_shielded(tmp_path, ratio, unit):
    path = tmp_path / "m.gds"
    layout(mim.ratio_array("m", ratio=ratio, unit=unit)).write(path)
    assert layout_checks.check_shield(path, "vss") == []


@pytest.mark.parametrize("ratio", [(20, 1), (7, 2), (1, 1), (3, 4), (5, 1, 3)])
def test_capacitors_share_a_drawn_centroid(ratio):
    names = tuple(f"c{index}" for index in range(len(ratio)))
    drawing = mim.MimDrawing(mim.ratio_array("m", ratio=ratio, names=names))
    drawing.draw()
    sums = {}
    for row, letters in enumerate(drawing.grid):
        for column, letter in enumerate(letters):
            if letter == mim.DUMMY:
                continue
            left, bottom, right, top = drawing.capm(row, column)
            count, x, y = sums.get(letter, (0, 0.0, 0.0))
            sums[letter] = (count + 1, x + (left + right) / 2, y + (bottom + top) / 2)
    centres = [(x / count, y / count) for count, x, y in sums.values()]
    for centre in centres[1:]:
        assert centre == pytest.approx(centres[0], abs=1e-6)


def test_every_unit_has_the_same_tabs():
    drawing = mim.MimDrawing(mim.ratio_array("m", ratio=(20, 1)))
    drawing.draw()
    tracks = drawing.met4_tracks()
    reaches = set()
    for row, letters in enumerate(drawing.grid):
        for column, letter in enumerate(letters):
            if letter == mim.DUMMY:
                continue
            side = drawing.met3_side(column)
            edge = drawing.edge(column, side)
            met3 = drawing.met3_track(column)
            met4 = tracks[column]
            reaches.add((round(side * ((met3[0] + met3[1]) / 2 - edge), 6),
                         round(-side * ((met4[0] + met4[1]) / 2 - drawing.edge(column, -side)), 6)))
    assert reaches == {(mim.TRACK_CLEAR + mim.TRACK / 2, mim.MET4_CHANNEL / 2)}


def test_ratio_error_names_the_ratio():
    with pytest.raises(ValueError, match="^ratio: "):
        mim.ratio_array("m", ratio=(20, 0))


# Pins of the single capacitor
def test_single_pins_apart():
    drawing = mim.drawing(mim.single("s"))
    drawing.draw()
    (top_layer, top), = drawing.pins["top"]
    (bottom_layer, bottom), = drawing.pins["bot"]
    apart = max(bottom[0] - top[2], top[0] - bottom[2], bottom[1] - top[3], top[1] - bottom[3])
    assert apart >= 1.0
    assert (top_layer, bottom_layer) == ("met4", "met4")


# Top-plate met4: a small square in the middle of each capm, holding its via3
@pytest.mark.parametrize("unit", [1.0, 2.5, 5.0])
def test_top_plate_met4_holds_the_via3(tmp_path, unit):
    params = mim.ratio_array("m", ratio=(3, 1), unit=unit)
    path = tmp_path / "m.gds"
    layout(params).write(path)
    loaded = kdb.Layout()
    loaded.read(str(path))
    top = loaded.top_cell()
    region = {name: kdb.Region(top.begin_shapes_rec(loaded.find_layer(*number))) for name, number in (("capm", (89, 44)), ("via3", (70, 44)), ("met4", (71, 20)))}
    via3_on_capm = region["via3"] & region["capm"]
    assert (via3_on_capm - region["met4"].sized(-65)).is_empty()
    drawing = mim.MimDrawing(params)
    for row in range(drawing.rows):
        for column in range(drawing.columns):
            capm = kdb.Region(kdb.Box(*(round(value * 1000) for value in drawing.capm(row, column))))
            assert not (via3_on_capm & capm).is_empty()
            left, bottom, right, upper = drawing.met4(row, column)
            assert right - left <= mim.TOP_CONTACT + 1e-9 and upper - bottom <= mim.TOP_CONTACT + 1e-9


# Capacitance by area and perimeter
def test_unit_capacitance_of_the_45_um_cell():
    print("4.5 um unit: 2.00 fF/um2 over 4.475 um squared, 0.19 fF/um over 4 x 4.475 um")
    assert mim.unit_capacitance_ff(4.5, 4.5) == pytest.approx(2.00 * 4.475 * 4.475 + 0.19 * 4 * 4.475)
    assert round(mim.unit_capacitance_ff(4.5, 4.5), 2) == 43.45


@pytest.mark.parametrize("width, length", [(2.0, 7.5), (7.5, 2.0)])
def test_unit_capacitance_of_a_long_unit(width, length):
    assert mim.unit_capacitance_ff(width, length) == pytest.approx(2.00 * 1.975 * 7.475 + 0.38 * (1.975 + 7.475))


def test_unit_capacitance_follows_the_kit_model_card():
    typical = sizing.read_mim_high(PDK_ROOT).typical
    assert typical is not None
    print(f"kit tt: {typical.area_ff_um2} fF/um2, {typical.perimeter_ff_um} fF/um, growth {typical.offset_um} um")
    assert (typical.area_ff_um2, typical.perimeter_ff_um, typical.offset_um) == pytest.approx(
        (mim.CA_FF_PER_UM2, mim.CP_FF_PER_UM, mim.DW_UM))
    for side in (1.0, 4.5, 5.0, 20.0):
        assert mim.unit_capacitance_ff(side, side) == pytest.approx(typical.capacitance_ff(side))


@pytest.mark.parametrize("name", ["unit_w", "unit_l"])
def test_unit_capacitance_just_under_capm_minimum(name):
    sides = {"unit_w": 5.0, "unit_l": 5.0, name: 0.995}
    with pytest.raises(ValueError, match=rf"^{name}: 0.995 um is under the minimum of 1.0 um \(capm.1"):
        mim.unit_capacitance_ff(**sides)
    sides[name] = 1.0
    assert mim.unit_capacitance_ff(**sides) > 0


@pytest.mark.parametrize("value", [None, "4.5", float("nan"), True])
def test_unit_capacitance_of_no_length(value):
    with pytest.raises(ValueError, match="^unit_w: .* is not a length in um"):
        mim.unit_capacitance_ff(value, 4.5)


# Compact single cell
def box_of(params):
    canvas = layout(params)
    return canvas.bbox()


def test_single_cell_within_twice_its_shield_outline():
    params = cells.load()["mim_single_45f"]
    left, bottom, right, top = box_of(params)
    area = (right - left) * (top - bottom)
    outline = (params.unit_w + 2) * (params.unit_l + 2)
    print(f"mim_single_45f: {right - left:.2f} x {top - bottom:.2f} um = {area:.2f} um2 against 2 x {outline:.2f} um2")
    assert isinstance(mim.drawing(params), mim.SingleDrawing)
    assert area <= 2 * outline


@pytest.mark.parametrize("sides", [(1.0, 1.0), (4.5, 4.5), (14.0, 14.0), (18.5, 48.0), (48.0, 18.5)])
def test_single_sizes_pass_the_shield_check(tmp_path, sides):
    path = tmp_path / "s.gds"
    layout(mim.single("s", *sides)).write(path)
    assert layout_checks.check_shield(path, "vss") == []


def test_single_with_dummies_is_an_array():
    assert isinstance(mim.drawing(mim.single("s", dummies=True)), mim.MimDrawing)


def test_single_bottom_via_clears_the_capm():
    drawing = mim.drawing(mim.single("s"))
    drawing.draw()
    via3 = drawing.canvas.region("via3") - drawing.canvas.region("capm")
    assert via3.count() == 1
    space = via3.separation_check(drawing.canvas.region("capm"), round(mim.tech.rule("capm.5") * 1000))
    assert space.count() == 0
    assert via3.bbox().right == -round(mim.tech.rule("capm.5") * 1000)


# Edge of every cell clear of its capm
def capm_to_edge(params):
    canvas = layout(params)
    left, bottom, right, top = canvas.bbox()
    capm = canvas.region("capm").bbox()
    return min(capm.left / 1000 - left, capm.bottom / 1000 - bottom, right - capm.right / 1000, top - capm.top / 1000)


@pytest.mark.parametrize("params", [mim.single("s"), mim.single("s", 18.5, 48.0), mim.ratio_array("m", (20, 1)),
                                    mim.ratio_array("m", (1, 1)), mim.ratio_array("m", (7, 2)), mim.ratio_array("m", (3, 4), unit=1.0)],
                         ids=["single", "single_long", "20_1", "1_1", "7_2", "3_4_small"])
def test_capm_clears_the_cell_edge(params):
    assert capm_to_edge(params) >= mim.OUTLINE_CLEAR - 1e-9


# Tighter pitch of the arrays
@pytest.mark.parametrize("name", ["mim_ratio_20_1", "mim_ratio_1_1", "mim_ratio_7_2"])
def test_array_gaps(name):
    drawing = mim.MimDrawing(cells.load()[name])
    gaps = [round(drawing.plate(0, column + 1)[0] - drawing.plate(0, column)[2], 6) for column in range(drawing.columns - 1)]
    rows = [round(drawing.plate(row, 0)[1] - drawing.plate(row + 1, 0)[3], 6) for row in range(drawing.rows - 1)]
    print(f"{name}: column gaps {gaps}, row gap {rows[0]} um")
    assert gaps == gaps[::-1]
    assert set(gaps) <= {mim.MET3_CHANNEL, mim.MET4_CHANNEL, mim.MIXED_CHANNEL} and mim.MET4_CHANNEL in gaps
    assert (mim.MIXED_CHANNEL in gaps) == (drawing.columns % 2 == 1)
    assert set(rows) == {mim.GAP}
    assert drawing.plate_w == pytest.approx(drawing.params.unit_w + 2 * mim.tech.rule("capm.3"))


@pytest.mark.parametrize("columns", [5, 6, 7, 8])
def test_met4_gaps_mirror_about_the_middle(columns):
    pattern = "A" * columns
    drawing = mim.MimDrawing(mim.MimArray("m", 5.0, 5.0, pattern, (mim.Capacitor("A", "top", "bot"),), dummies=False))
    gaps = [round(drawing.plate(0, column + 1)[0] - drawing.plate(0, column)[2], 6) for column in range(columns - 1)]
    assert gaps == gaps[::-1]
    sides = [drawing.met3_side(column) for column in range(columns)]
    mixed = [column for column in range(columns - 1) if sides[column] == sides[column + 1]]
    assert mixed == ([columns // 2] if columns % 2 else [])


@pytest.mark.parametrize("ratio", [(20, 1), (7, 2), (1, 1), (3, 4), (5, 1, 3)])
def test_top_tracks_keep_off_bottom_tracks(ratio):
    names = tuple(f"c{index}" for index in range(len(ratio)))
    drawing = mim.MimDrawing(mim.ratio_array("m", ratio=ratio, names=names))
    met3 = [drawing.met3_track(column) for column in range(drawing.columns) if drawing.letter(column)]
    met4 = set(drawing.met4_tracks().values())
    apart = min(max(low4 - high3, low3 - high4) for low3, high3 in met3 for low4, high4 in met4)
    print(f"{ratio}: top tracks at least {apart:.2f} um from bottom tracks")
    assert apart >= mim.MIXED_CHANNEL - mim.TRACK_CLEAR - mim.TRACK - mim.MET4_CHANNEL / 2 - mim.TRACK4 / 2 - 1e-9
