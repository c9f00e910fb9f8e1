# Post-amplifier cell: parameters, schematic, layout and its gain bench

import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from oloprim.blocks import block, postamp
from oloprim.blocks import layout as blocks_layout
from oloprim import cells, spice, tech
from oloprim.measure import postgain

from netlists import flatten

LABEL_TEXTS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]
LABEL_PINS = [(67, 16), (68, 16), (69, 16), (70, 16), (71, 16)]


@pytest.fixture(scope="module")
def params():
    return postamp.Postamp("postamp")


@pytest.fixture(scope="module")
def drawn(params):
    return blocks_layout.draw_postamp(params)


# Parameters
@pytest.mark.parametrize("option, value, message", [
    ("pair_l", 0.1, "pair_l"),
    ("load_w", 0.2, "load_w"),
    ("stage2_units", 0, "stage2_units"),
    ("bias_rows", 3, "bias_rows"),
    ("tail_units", 0, "tail_units"),
    ("cc_side", 0.5, "cc_side"),
    ("cc_reset_w", 0.5, "cc_reset_w"),
    ("sc_w", 0.2, "sc_w"),
    ("rz_length", 0.1, "rz_length"),
    ("gain", 1, "gain"),
    ("gain", 20.0, "gain"),
    ("gain", True, "gain"),
    ("unit", 0.5, "unit"),
    ("s4_w", 0.2, "s4_w"),
])
def test_bad_sizes_name_their_parameter(option, value, message):
    print(f"{option} = {value!r} refused")
    with pytest.raises(ValueError) as error:
        postamp.Postamp("postamp", **{option: value})
    named = str(error.value).split(": ")[0].split(", ")
    assert message in named


def test_wrong_kit_and_name():
    print("kit nokit and a bad name refused")
    with pytest.raises(ValueError, match="nokit"):
        postamp.Postamp("postamp", kit="nokit")
    with pytest.raises(ValueError, match="name"):
        postamp.Postamp("post amp")


def test_cell_list_entry_names_the_cell():
    print("a bad value in the cell list names the cell and the parameter")
    with pytest.raises(ValueError, match=r"^cell postamp: pair_w, pair_l: "):
        cells.make({"name": "postamp", "kind": "postamp", "pair_l": 0.1})
    with pytest.raises(ValueError, match=r"^cell postamp: open4_w is not a parameter of a postamp"):
        cells.make({"name": "postamp", "kind": "postamp", "open4_w": 1.0})


def test_project_cell_is_the_default(params):
    print("the cell list's postamp has the default sizes")
    assert cells.load()["postamp"] == params


# Ports and probes
def test_ports_in_order(params):
    print("ports in the order of the channel")
    assert params.ports == ("vin", "vcm", "out", "ibias", "open4", "vdd", "vss")
    assert re.search(r"^\.subckt postamp vin vcm out ibias open4 vdd vss$", spice.write(params), re.M)


def test_layout_labels_ports_and_probes(drawn):
    print("every port labelled with a pin box, every probe with a label")
    layout = drawn.layout
    texts = {}
    for layer, datatype in LABEL_TEXTS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in drawn.cell.shapes(index).each():
            if shape.is_text():
                texts[shape.text_string] = (layer, shape.text.trans.disp)
    assert set(postamp.PORTS) | set(postamp.PROBES) <= set(texts)
    assert {"sum", "stage1", "diode", "tail", "zero"} <= set(postamp.PROBES)
    pins = []
    for layer, datatype in LABEL_PINS:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            pins += [shape.box for shape in drawn.cell.shapes(index).each() if shape.is_box()]
    for port in postamp.PORTS:
        assert any(box.contains(texts[port][1]) for box in pins), port
    for probe in postamp.PROBES:
        assert not any(box.contains(texts[probe][1]) for box in pins), probe


def test_layout_builds_in_three_rows(params, drawn):
    print("three rows of parts, every MiM unit drawn once")
    assert [[part.name for part in row] for row in params.rows()] == [["bias", "rz"], ["s4", "pair", "load", "sc"], ["caps", "cc", "cc_reset"]]
    capm = drawn.layout.find_layer(*tech.LAYERS["capm"])
    units = sum(len(row) for row in params.rows()[2][0].params.grid()) + 2
    assert len(list(drawn.cell.each_shape(capm))) == units
    box = drawn.cell.dbbox()
    assert 50 < box.width() < 200 and 50 < box.height() < 200
    assert box.width() * box.height() < 14500


@pytest.fixture(scope="module")
def routed(params):
    rows = params.rows()
    drawings = {part.name: cells.layout(part.params) for row in rows for part in row}
    result = block.Block(params.name, rows, postamp.PORTS, postamp.PROBES, postamp.ORDER, postamp.PREFERRED, postamp.ALIGN)
    result.draw(drawings)
    return result


def test_outer_channels_hold_only_out(routed):
    print("every pin but the MiM bottom plates on out enters a channel between the rows")
    bottom, top = routed.row_boxes[0][1], routed.row_boxes[-1][3]
    outer = {net for net, boxes in routed.tracks.items() for box in boxes if box[3] < bottom or box[1] > top}
    assert outer == {"out"}


def test_sum_track_is_short_and_shielded(routed):
    print("sum runs from S4 to the top-plate pin, with vss between it and the array and zero furthest away")
    (track,) = routed.tracks["sum"]
    assert track[2] - track[0] < 20
    low, high = routed.row_boxes[1][3], routed.row_boxes[2][1]
    heights = {net: box[1] for net, boxes in routed.tracks.items() for box in boxes if low < box[1] < high}
    ranked = sorted(heights, key=heights.get)
    assert ranked[-2:] == ["sum", "vss"]
    assert ranked[0] == "zero"
    assert ranked.index("sum") - ranked.index("open4") == 2


# Schematic
def test_schematic_lists_every_device_once(params):
    print("every device once, on the nets of the design")
    text = spice.write(params)
    assert " m=" not in text
    devices = flatten(text, "postamp")
    names = Counter(name for name, _, _ in devices)
    assert max(names.values()) == 1
    for row in params.rows():
        for part in row:
            assert text.count(f".subckt {part.params.name} ") == 1
            assert len(re.findall(rf"^X{part.name} .* {part.params.name}$", text, re.M)) == 1

    mims = Counter(tuple(nodes) for _, nodes, model in devices if model == "sky130_fd_pr__cap_mim_m3_1")
    assert mims[("sum", "vin")] == 20
    assert mims[("sum", "out")] == 1
    assert mims[("zero", "out")] == 1
    assert mims[("zero_reset", "out")] == 1
    assert set(mims) == {("sum", "vin"), ("sum", "out"), ("zero", "out"), ("zero_reset", "out"), ("vss", "vss")}

    fets = [(name, nodes, model) for name, nodes, model in devices if "fet" in model]
    pair = {tuple(nodes) for name, nodes, model in fets if name.startswith("Xpair.") and nodes[1] in ("sum", "vcm")}
    assert pair == {("diode", "sum", "tail", "vss"), ("stage1", "vcm", "tail", "vss")}
    second = [nodes for name, nodes, model in fets if nodes[1] == "stage1" and "pfet" in model and nodes[0] != nodes[2]]
    assert len(second) == 8 and all(set((nodes[0], nodes[2])) == {"out", "vdd"} for nodes in second)
    sink = [nodes for name, nodes, model in fets if nodes[1] == "ibias" and "out" in (nodes[0], nodes[2])]
    assert len(sink) == 8
    s4 = [nodes for name, nodes, model in fets if {nodes[0], nodes[2]} == {"sum", "out"}]
    assert len(s4) == 1 and s4[0][3] == "vss"
    resistors = [nodes for name, nodes, model in devices if "res_xhigh_po" in model and nodes[0] != nodes[1]]
    assert resistors == [["stage1", "zero", "vss"]]


@pytest.mark.parametrize("part, ends", [("s4", {"sum", "out"}), ("sc", {"zero", "zero_reset"})])
def test_switches_are_driven_from_open4(params, part, ends):
    print(f"{part}'s gate comes from open4 through the switch's own drivers")
    devices = flatten(spice.write(params), "postamp")
    gates = {nodes[1] for name, nodes, model in devices if name.startswith(f"X{part}.") and "nfet" in model and {nodes[0], nodes[2]} == ends}
    drivers = [nodes for name, nodes, model in devices if name.startswith(f"X{part}.") and nodes[1] == "open4"]
    assert len(gates) == 1 and not gates & {"open4", "vdd", "vss"}
    assert drivers


def test_no_diffusion_of_the_pair_on_sum(params):
    print("only S4 has a drain or source on sum")
    devices = flatten(spice.write(params), "postamp")
    on_sum = [name for name, nodes, model in devices if "fet" in model and "sum" in (nodes[0], nodes[2])]
    assert on_sum and all(name.startswith("Xs4.") for name in on_sum)


# Gain bench: C1 and C_F of the extracted array
HEADER = "loopgain_header.spice"


def test_mim_units_of_a_small_cell(cases):
    print("MiM units between sum and vin or out, continuation lines joined")
    units = postgain.mim_units(cases / "postgain_small.spice")
    assert units == {"vin": [(5.0, 5.0)] * 4, "out": [(5.0, 5.0)]}


def test_no_cf_is_refused(cases):
    print("a cell without C_F fails")
    with pytest.raises(ValueError, match="no sky130_fd_pr__cap_mim_m3_1 between sum and out"):
        postgain.mim_units(cases / "postgain_no_cf.spice")


def test_ratio_adds_the_wiring():
    print("C1 / C_F with the wiring, by hand")
    assert postgain.ratio(200.0, 50.0, 2.0, 0.5) == pytest.approx((202.0, 50.5, 4.0))
    assert postgain.ratio(50.0, 200.0, 0.5, 2.0)[2] == pytest.approx(0.25)
    with pytest.raises(ValueError, match="must both be positive"):
        postgain.ratio(200.0, 0.0, 2.0, 0.0)


def test_measure_on_a_stand_in(cases, tmp_path):
    print("the whole bench on a stand-in model and deck: 4 units against 1")
    figures = postgain.measure(cases / "postgain_small.spice", (cases / HEADER).resolve(), tmp_path, cases / "postgain_deck.sp")
    assert figures["c1_ff"] == pytest.approx(202.0, rel=1e-4)
    assert figures["cf_ff"] == pytest.approx(50.5, rel=1e-4)
    assert figures["c_ratio"] == pytest.approx(4.0, rel=1e-4)
    assert figures["gain_ratio"] == pytest.approx(0.99, rel=1e-4)
    assert figures["idd_ua"] == pytest.approx(5.95)


def test_missing_figure_fails(cases, tmp_path):
    print("a deck that never prints its gain fails")
    with pytest.raises(ValueError, match="no figure gain"):
        postgain.measure(cases / "postgain_small.spice", (cases / HEADER).resolve(), tmp_path, cases / "postgain_no_gain.sp")


@pytest.mark.parametrize("text, message", [
    ("gain = 19.8\n", "no figure s4_step_mv"),
    ("gain = nan\ns4_step_mv = 1\n", "gain is nan"),
    ("gain = 1.2.3\ns4_step_mv = 1\n", "is not a number"),
])
def test_printed_refuses_garbled_output(text, message):
    print(f"garbled output refused: {message}")
    with pytest.raises(ValueError, match=message):
        postgain.printed(text, ("gain", "s4_step_mv"))


def test_transient_deck_keeps_the_title(cases, tmp_path):
    print("models and cell included right after the deck's title")
    text = postgain.transient_deck("/h.spice", "/n.spice", Path(__file__).resolve().parent.parent / "benches" / "postamp.sp")
    lines = text.splitlines()
    assert lines[0].startswith("* Post-amplifier")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    with pytest.raises(ValueError, match="cannot be read"):
        postgain.transient_deck("/h.spice", "/n.spice", tmp_path / "absent.sp")


def test_command_fails_without_inputs(cases, capsys, monkeypatch):
    print("no netlist, no header or a missing netlist fails")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert postgain.main(["--header", str(cases / HEADER)]) != 0
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err
    assert postgain.main(["--netlist", str(cases / "postgain_small.spice")]) != 0
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
    assert postgain.main(["--netlist", str(cases / "absent.spice"), "--header", str(cases / HEADER)]) != 0
    assert "does not exist" in capsys.readouterr().err


def test_command_prints_every_figure(cases, tmp_path, capsys):
    print("the command prints NAME = VALUE for every figure")
    code = postgain.main(["--netlist", str(cases / "postgain_small.spice"), "--header", str(cases / HEADER), "--dir", str(tmp_path), "--deck", str(cases / "postgain_deck.sp")])
    assert code == 0
    out = capsys.readouterr().out
    for name in postgain.FIGURES + ("c1_ff", "cf_ff", "c_ratio", "gain_ratio"):
        assert re.search(rf"^{name} = \S+$", out, re.M), name
