# Resistor strings: parameters, netlist and layout

import re

import klayout.db as kdb
import pytest

from oloprim.primitives import resistor
from oloprim import spice, tech
from oloprim.__main__ import build, layout


# Bad input
@pytest.mark.parametrize("width", [0.34, 0.36, 0.5, 1.0, 0.7])
def test_width_the_kit_does_not_offer(width):
    with pytest.raises(ValueError, match="^width: .* is not a width of res_xhigh_po"):
        resistor.ResistorString("r", width=width)


@pytest.mark.parametrize("width, model", [(0.35, "0p35"), (0.69, "0p69"), (1.41, "1p41"), (2.85, "2p85"), (5.73, "5p73")])
def test_kit_widths(width, model):
    assert resistor.ResistorString("r", width=width).model == f"sky130_fd_pr__res_xhigh_po_{model}"


@pytest.mark.parametrize("segments", [0, -1, 1.5, True])
def test_segment_count_under_one(segments):
    with pytest.raises(ValueError, match="^segments: .* whole number of at least 1"):
        resistor.ResistorString("r", segments=segments)


def test_one_segment_passes():
    assert resistor.ResistorString("r", segments=1).nodes == ["a", "b"]


def test_length_just_under_minimum():
    with pytest.raises(ValueError, match="^length: 0.495 um is under the minimum of 0.5 um"):
        resistor.ResistorString("r", length=0.495)
    assert resistor.ResistorString("r", length=0.5).length == 0.5


def test_unknown_link_layer():
    with pytest.raises(ValueError, match="^link: 'met2'"):
        resistor.ResistorString("r", link="met2")


def test_unknown_kit():
    with pytest.raises(ValueError, match="^kit: 'nokit'"):
        resistor.ResistorString("r", kit="nokit")


def test_bad_string_writes_nothing(tmp_path, cases):
    with pytest.raises(ValueError, match="^cell res_bad: width"):
        build(["res_good", "res_bad"], tmp_path / "out", cases / "res_bad.toml")
    assert not any(tmp_path.rglob("*"))


# Netlist
def test_one_line_for_each_segment():
    params = resistor.ResistorString("r", segments=5)
    lines = [line.split() for line in spice.write(params).splitlines() if line.startswith("X")]
    assert len(lines) == 5 + 2
    chain = [line[1:3] for line in lines if not line[0].startswith("XRD")]
    assert chain == [["a", "t1"], ["t1", "t2"], ["t2", "t3"], ["t3", "t4"], ["t4", "b"]]
    dummies = [line for line in lines if line[0].startswith("XRD")]
    assert all(line[1:4] == ["vss", "vss", "vss"] for line in dummies)
    assert all(line[4] == "sky130_fd_pr__res_xhigh_po_0p69" and line[5] == "l=63.4" for line in lines)
    assert not re.search(r"\bm(ult)?=", spice.write(params))
    assert ".subckt r a t1 t2 t3 t4 b vss\n" in spice.write(params)


def test_hand_figure_of_a_segment():
    assert resistor.segment_ohm(0.69, 63.4) == pytest.approx(2000 * 63.4 / 0.69)


# Layout
@pytest.mark.parametrize("link, segments", [("li", 5), ("met1", 4), ("li", 1)])
def test_ports_are_labelled(tmp_path, link, segments):
    params = resistor.ResistorString("r", segments=segments, link=link, length=10.0)
    path = tmp_path / "r.gds"
    layout(params).write(path)
    loaded = kdb.Layout()
    loaded.read(str(path))
    texts = set()
    for shape in loaded.top_cell().shapes(loaded.find_layer(68, 5)).each():
        texts.add(shape.text_string)
    assert texts == set(params.ports)


# Met1 spacing of the links
def met1_spaces(top, layer, space):
    return kdb.Region(top.begin_shapes_rec(layer)).space_check(round(space * 1000)).count()


def test_narrow_met1_links_meet_m1_2(tmp_path, cases):
    build(["res_narrow_met1"], tmp_path, cases / "res_narrow_met1.toml")
    loaded = kdb.Layout()
    loaded.read(str(tmp_path / "gds" / "res_narrow_met1.gds"))
    met1 = loaded.find_layer(68, 20)
    rule = tech.rule("m1.2")
    print(f"res_narrow_met1: met1 spacing against m1.2 = {rule} um")
    assert met1_spaces(loaded.top_cell(), met1, rule) == 0

    # check one grid step over the rule finds the four notches at each tap, so the pads are no narrower than they must be
    assert met1_spaces(loaded.top_cell(), met1, rule + tech.GRID) == 3 * 4


@pytest.mark.parametrize("width", list(resistor.WIDTHS))
@pytest.mark.parametrize("link", resistor.LINKS)
def test_met1_spacing_at_every_width(width, link):
    params = resistor.ResistorString("r", width=width, length=4.0, segments=4, link=link)
    canvas = layout(params)
    print(f"width {width} um, links on {link}")
    assert met1_spaces(canvas.cell, canvas.layer("met1"), tech.rule("m1.2")) == 0


@pytest.mark.parametrize("width, across", [(0.35, 0.38), (0.69, resistor.PAD)])
def test_tap_pad_across(width, across):
    drawing = resistor.ResistorDrawing(resistor.ResistorString("r", width=width, length=4.0, segments=2, link="met1"))
    drawing.draw()
    [(layer, box)] = drawing.pins["t1"]
    assert layer == "met1"
    assert box[2] - box[0] == pytest.approx(across)
    assert box[3] - box[1] == pytest.approx(resistor.PAD)
