# PNP arrays: parameters, netlist and layout

import re

import klayout.db as kdb
import pytest

from oloprim.primitives import pnp
from oloprim import spice
from oloprim.__main__ import build, layout


# Bad input
@pytest.mark.parametrize("unit", ["W3p40L3p41", "W1p00L1p00", "3p40", ""])
def test_unit_without_a_model(unit):
    with pytest.raises(ValueError, match="^unit: .* no pnp_05v5 the kit has a model for"):
        pnp.PnpArray("q", unit=unit)


@pytest.mark.parametrize("unit", ["W3p40L3p40", "W0p68L0p68"])
def test_kit_units(unit):
    assert pnp.PnpArray("q", unit=unit).model == f"sky130_fd_pr__pnp_05v5_{unit}"


@pytest.mark.parametrize("rows, columns", [(3, 5), (5, 3), (1, 9), (9, 1), (2, 4), (4, 2)])
def test_one_to_eight_needs_three_by_three(rows, columns):
    with pytest.raises(ValueError, match="^rows, columns: a 1:8 ratio needs a 3 x 3 array"):
        pnp.PnpArray("q", rows=rows, columns=columns)


def test_one_to_twenty_four_is_five_by_five():
    assert pnp.PnpArray("q", rows=5, columns=5, ratio=(1, 24)).rows == 5
    with pytest.raises(ValueError, match="^rows, columns: a 1:24 ratio needs a 5 x 5 array"):
        pnp.PnpArray("q", rows=3, columns=3, ratio=(1, 24))


@pytest.mark.parametrize("ratio", [(2, 8), (1,), (1, 0), "1:8"])
def test_bad_ratio(ratio):
    with pytest.raises(ValueError, match="^ratio"):
        pnp.PnpArray("q", ratio=ratio)


def test_rail_on_a_pin():
    with pytest.raises(ValueError, match="^rail: 'b'"):
        pnp.PnpArray("q", rail="b")


def test_unknown_kit():
    with pytest.raises(ValueError, match="^kit: 'nokit'"):
        pnp.PnpArray("q", kit="nokit")


def test_bad_array_writes_nothing(tmp_path, cases):
    with pytest.raises(ValueError, match="^cell pnp_bad: rows, columns"):
        build(["pnp_good", "pnp_bad"], tmp_path / "out", cases / "pnp_bad.toml")
    assert not any(tmp_path.rglob("*"))


# Netlist
def test_one_line_for_each_unit():
    params = pnp.PnpArray("q")
    lines = [line.split() for line in spice.write(params).splitlines() if line.startswith("X")]
    assert len(lines) == 25
    emitters = sorted(line[3] for line in lines)
    assert emitters.count("e1") == 1 and emitters.count("en") == 8 and emitters.count("b") == 16
    assert all(line[1] == "vss" and line[2] == "b" and line[4] == "sky130_fd_pr__pnp_05v5_W3p40L3p40" for line in lines)
    assert not re.search(r"\bm(ult)?=", spice.write(params))
    assert ".subckt q e1 en b vss\n" in spice.write(params)


def test_one_to_twenty_four_netlist():
    params = pnp.PnpArray("q", rows=5, columns=5, ratio=(1, 24))
    emitters = [line.split()[3] for line in spice.write(params).splitlines() if line.startswith("X")]
    assert (emitters.count("e1"), emitters.count("en"), emitters.count("b")) == (1, 24, 24)


def test_centre_is_the_unit():
    grid = pnp.PnpArray("q").grid()
    assert grid[2][2] == "e1"
    assert sum(row.count("en") for row in grid) == 8
    assert all(net == "b" for net in grid[0] + grid[-1])


# Layout
@pytest.mark.parametrize("unit", ["W3p40L3p40", "W0p68L0p68"])
def test_one_mark_for_each_emitter(tmp_path, unit):
    params = pnp.PnpArray("q", unit=unit)
    path = tmp_path / "q.gds"
    layout(params).write(path)
    loaded = kdb.Layout()
    loaded.read(str(path))
    top = loaded.top_cell()
    marks = kdb.Region(top.begin_shapes_rec(loaded.find_layer(82, 44))).merged()
    assert marks.count() == 25
    emitters = kdb.Region(top.begin_shapes_rec(loaded.find_layer(65, 20))).merged()
    side = pnp.UNITS[unit]
    assert emitters.count() == 25 and all(abs(polygon.area() * 1e-6 - side * side) < 1e-6 for polygon in emitters.each())


def loaded(tmp_path, params):
    path = tmp_path / f"{params.name}.gds"
    layout(params).write(path)
    result = kdb.Layout()
    result.read(str(path))
    return result


def layer(gds, number, datatype):
    return kdb.Region(gds.top_cell().begin_shapes_rec(gds.find_layer(number, datatype))).merged()


def net_polygon(gds, region, text_layer, text):
    """The polygon of a merged region under a net's label."""
    for shape in gds.top_cell().shapes(gds.find_layer(*text_layer)).each():
        if shape.is_text() and shape.text_string == text:
            spot = kdb.Region(kdb.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            found = region.interacting(spot)
            assert found.count() == 1
            return found
    raise AssertionError(f"no label {text}")


ARRAYS = [
    (unit, side, ratio, dummies)
    for unit in ("W3p40L3p40", "W0p68L0p68")
    for side, ratio in ((3, 8), (5, 24), (7, 48))
    for dummies in (True, False)
]


@pytest.mark.parametrize("unit, side, ratio, dummies", ARRAYS)
def test_every_en_emitter_reaches_the_pin(tmp_path, unit, side, ratio, dummies):
    params = pnp.PnpArray("q", unit=unit, rows=side, columns=side, ratio=(1, ratio), dummies=dummies)
    print(f"{unit} {side} x {side}, dummies {dummies}")
    gds = loaded(tmp_path, params)
    en = net_polygon(gds, layer(gds, 69, 20), (69, 5), "en")
    vias = layer(gds, 68, 44)
    drawing = pnp.PnpDrawing(params)
    drawing.grid = params.grid()

    # check every unit: a via onto the en metal exactly where the unit is on en
    for row, line in enumerate(drawing.grid):
        for column, net in enumerate(line):
            box = kdb.Region(kdb.Box(*(round(value * 1000) for value in drawing.emitter(row, column))))
            landed = (vias & box & en).count() > 0
            assert landed == (net == "en"), (row, column, net)


@pytest.mark.parametrize("unit", ["W3p40L3p40", "W0p68L0p68"])
def test_en_wiring_centred_on_e1(tmp_path, unit):
    params = pnp.PnpArray("q", unit=unit, rows=7, columns=7, ratio=(1, 48))
    gds = loaded(tmp_path, params)
    en = net_polygon(gds, layer(gds, 69, 20), (69, 5), "en")
    drawing = pnp.PnpDrawing(params)
    drawing.grid = params.grid()
    centre = drawing.emitter(4, 4)
    x = round((centre[0] + centre[2]) / 2 * 1000)
    y = round((centre[1] + centre[3]) / 2 * 1000)

    # compare the wiring of the group with its mirror images about e1, pad lead left out
    reach = round((3 * drawing.pitch + pnp.STRAP / 2) * 1000)
    inside = en & kdb.Region(kdb.Box(x - reach, y - reach, x + reach, y + reach))
    assert inside.area() > 0
    for mirror in (kdb.Trans(kdb.Trans.M0, kdb.Vector(0, 2 * y)), kdb.Trans(kdb.Trans.M90, kdb.Vector(2 * x, 0))):
        assert (inside ^ inside.transformed(mirror)).is_empty()
