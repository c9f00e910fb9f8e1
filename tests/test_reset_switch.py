# Reset switch parameters, netlist and layout

import re

import klayout.db as kdb
import pytest

from oloprim import cells, spice, tech
from oloprim.primitives import fets, route, switch
from oloprim.__main__ import build, layout
from test_switch import net_shapes

PINS = ["a", "b", "ctl", "close", "vdd", "vss"]
METAL = ["li", "met1", "met2", "met3", "met4"]


def make(**values):
    return switch.ResetSwitch("rs", **values)


# Bad input
def test_defaults_pass():
    params = make()
    assert (params.w, params.l, params.w2, params.body_net, params.well_net) == (1.0, 0.15, 1.0, "vref", "well")


def test_w2_just_under_minimum():
    with pytest.raises(ValueError, match="^w2: 0.415 um is under the minimum of 0.42 um"):
        make(w2=0.415)
    assert make(w2=0.42).w2 == 0.42


def test_w2_off_grid():
    with pytest.raises(ValueError, match="^w2: .* not on the 5 nm grid"):
        make(w2=1.002)


@pytest.mark.parametrize("w2", ["1", None, True])
def test_w2_not_a_length(w2):
    with pytest.raises(ValueError, match="^w2: .* is not a length in um"):
        make(w2=w2)


def test_w_just_under_two_fingers():
    with pytest.raises(ValueError, match="^w: 0.835 um is under the minimum of 0.84 um"):
        make(w=0.835)
    assert make(w=0.84).w == 0.84


def test_w_whose_half_is_off_grid():
    with pytest.raises(ValueError, match="^w / 2: .* not on the 5 nm grid"):
        make(w=0.845)


def test_length_just_under_minimum():
    with pytest.raises(ValueError, match="^l: 0.145 um is under the minimum of 0.15 um"):
        make(l=0.145)


@pytest.mark.parametrize("net", PINS)
def test_body_net_on_a_pin(net):
    with pytest.raises(ValueError, match=f"^body_net: '{net}' is already a pin of the reset switch"):
        make(body_net=net)


def test_body_net_missing():
    with pytest.raises(ValueError, match="^body_net: the isolated p-well needs"):
        make(body_net="")


@pytest.mark.parametrize("net", ["gs", "g2", "close_n"])
def test_body_net_on_an_inner_net(net):
    with pytest.raises(ValueError, match=f"^body_net: '{net}' is a net inside the reset switch"):
        make(body_net=net)


@pytest.mark.parametrize("net", PINS + ["vref"])
def test_well_net_on_a_pin(net):
    with pytest.raises(ValueError, match=f"^well_net: '{net}' is already a pin of the reset switch; the n-well ring needs a pin of its own"):
        make(well_net=net)


def test_well_net_on_the_body_net_given():
    with pytest.raises(ValueError, match="^well_net: 'vbody' is already a pin"):
        make(body_net="vbody", well_net="vbody")


def test_well_net_on_an_inner_net():
    with pytest.raises(ValueError, match="^well_net: 'gd' is a net inside the reset switch"):
        make(well_net="gd")


def test_names_must_be_names():
    with pytest.raises(ValueError, match="^body_net:"):
        make(body_net="Vref")
    with pytest.raises(ValueError, match="^well_net:"):
        make(well_net="n well")


def test_unknown_kit():
    with pytest.raises(ValueError, match="^kit: 'nokit'"):
        make(kit="nokit")


def test_driver_sizes_checked():
    with pytest.raises(ValueError, match="^driver_wn:"):
        make(driver_wn=0.4)
    with pytest.raises(ValueError, match="^driver_wp:"):
        make(driver_wp=0.4)
    with pytest.raises(ValueError, match="^driver_l:"):
        make(driver_l=0.1)


def test_no_switch_options_in_a_cell_entry():
    with pytest.raises(ValueError, match="^cell rs: dummy is not a parameter of a reset_switch"):
        cells.make({"name": "rs", "kind": "reset_switch", "dummy": False})


def test_bad_reset_switch_writes_nothing(tmp_path, cases):
    with pytest.raises(ValueError, match="^cell rs_bad: w2: 0.4 um is under the minimum"):
        build(["rs_good", "rs_bad"], tmp_path / "out", cases / "reset_bad.toml")
    assert not any(tmp_path.rglob("*"))


def test_project_cells():
    loaded = cells.load()
    reset = loaded["switch_reset_w1"]
    assert isinstance(reset, switch.ResetSwitch)
    assert (reset.w, reset.l, reset.w2, reset.body_net) == (1.0, 0.15, 1.0, "vref")
    plain = loaded["switch_plain_w4"]
    assert isinstance(plain, switch.Switch)
    assert (plain.w, plain.dummy, plain.body) == (4.0, False, "substrate")


# Netlist
def devices(params):
    return [line.split() for line in spice.write(params).splitlines() if line.startswith("X")]


def test_port_order():
    assert ".subckt rs a b ctl close vdd vss vref well\n" in spice.write(make())
    assert ".subckt rs a b ctl close vdd vss vbody nwell_s1\n" in spice.write(make(body_net="vbody", well_net="nwell_s1"))


def test_s1_devices():
    lines = devices(make())
    main = [line for line in lines if line[2] == "gs" and line[5] == "sky130_fd_pr__nfet_01v8" and line[4] == "vref"]
    dummy = [line for line in lines if line[2] == "gd" and line[4] == "vref"]
    assert len(main) == 2 and all({line[1], line[3]} == {"a", "b"} and line[6] == "w=0.5" for line in main)
    assert len(dummy) == 1 and dummy[0][1] == dummy[0][3] == "a" and dummy[0][6] == "w=0.5"
    assert not any(re.search(r"\bm(ult)?=", " ".join(line)) for line in lines)


@pytest.mark.parametrize("w2, text", [(1.0, "w=1"), (2.5, "w=2.5")])
def test_s2_from_b_to_the_body_net(w2, text):
    lines = devices(make(w2=w2, body_net="vbody"))
    s2 = [line for line in lines if line[2] == "g2"]
    assert [line[:8] for line in s2] == [[s2[0][0], "b", "g2", "vbody", "vbody", "sky130_fd_pr__nfet_01v8", text, "l=0.15"]]


def test_nothing_else_on_a():
    lines = devices(make())
    on_a = sorted(line[2] for line in lines if "a" in (line[1], line[3]))
    assert on_a == ["gd", "gs", "gs"]


def follows(stages, start, end):
    """Inverters from start to end along the chain, or None where end is not reached."""
    signal = start
    count = 0
    while signal != end:
        outputs = [out for into, out in stages if into == signal]
        if len(outputs) != 1:
            return None
        signal = outputs[0]
        count += 1
    return count


def test_s2_gate_follows_close_through_two_inverters():
    lines = devices(make())
    for model, rail in (("sky130_fd_pr__nfet_01v8", "vss"), ("sky130_fd_pr__pfet_01v8", "vdd")):
        stages = sorted({(line[2], line[1]) for line in lines if line[5] == model and line[3] == rail and line[2] != rail})
        assert follows(stages, "close", "g2") == 2
        assert follows(stages, "ctl", "gs") == 1
        assert follows(stages, "gs", "gd") == 3


def test_arrays_list_every_device():
    params = make()
    listed = []
    for array in switch.arrays(params):
        listed.extend(spice.fet_lines(array, "XR1_"))
    written = [line for line in spice.write(params).splitlines() if line.startswith("X")]
    assert len(listed) == len(written) == 8 + 14 + 14
    assert sorted(line.split(" ", 1)[1] for line in listed) == sorted(line.split(" ", 1)[1] for line in written)
    assert all(line.startswith("XR1_") for line in listed)


def test_compensated_switch_keeps_its_netlist():
    text = spice.write(switch.Switch("sw"))
    assert "g2" not in text and "close" not in text
    assert ".subckt sw a b ctl vdd vss vref well\n" in text


# Layout
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The default reset switch with the driver net close_n labelled as well."""
    params = make()
    stack = route.Stack(params.name, switch.arrays(params), params.ports, switch.probes(params), first_gap=switch.CORE_GAP)
    canvas = stack.draw()
    box = stack.spines[("met3", "close_n")]
    canvas.label("met3", "close_n", tech.snap((box[0] + box[2]) / 2), tech.snap((box[1] + box[3]) / 2))
    path = tmp_path_factory.mktemp("reset") / "rs.gds"
    canvas.write(path)
    loaded = kdb.Layout()
    loaded.read(str(path))
    top = loaded.top_cell()

    def plain(layer, datatype):
        index = loaded.find_layer(layer, datatype)
        return kdb.Region(top.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()

    layers = {"diff": plain(65, 20), "tap": plain(65, 44), "poly": plain(66, 20), "dnwell": plain(64, 18)}
    return net_shapes(path), layers


def region(shapes, net, names):
    found = kdb.Region()
    for name in names:
        found += shapes[net][name]
    return found.merged()


def source_drain(shapes, layers, net):
    """Diffusions of a net: pieces of diffusion off the gates under its contacts."""
    pieces = (layers["diff"] - layers["poly"]).merged()
    return pieces.interacting(shapes[net]["licon"])


def gap(first, second, limit=20000):
    """Smallest distance between two regions in nm, by bisection."""
    assert not first.is_empty() and not second.is_empty()
    if not (first & second).is_empty() or first.interacting(second).count():
        return 0
    low, high = 0, limit
    assert not (first.sized(high) & second).is_empty()
    while high - low > 5:
        middle = (low + high) // 2
        if (first.sized(middle) & second).is_empty():
            low = middle
        else:
            high = middle
    return high


def ring_holes(ring):
    holes = kdb.Region()
    for polygon in ring.each():
        for index in range(polygon.holes()):
            holes.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return holes


def test_every_diffusion_on_a_inside_the_body_ring(drawn):
    shapes, layers = drawn
    on_a = source_drain(shapes, layers, "a")
    assert on_a.count() == 2
    ring = layers["tap"].interacting(shapes["vref"]["licon"])
    holes = ring_holes(ring)
    assert holes.count() == 1
    assert (on_a - holes).is_empty()


def test_one_isolated_well_holds_s1_and_s2(drawn):
    shapes, layers = drawn
    assert layers["dnwell"].count() == 1
    core = source_drain(shapes, layers, "a") + source_drain(shapes, layers, "b")
    s2 = layers["diff"].interacting(shapes["g2"]["poly"])
    assert s2.count() == 1
    assert ((core + s2) - layers["dnwell"]).is_empty()


def test_s2_and_its_drivers_keep_further_from_a_than_gs(drawn):
    shapes, layers = drawn
    a = region(shapes, "a", METAL) + source_drain(shapes, layers, "a")
    reference = gap(a, region(shapes, "gs", METAL))
    s2 = (layers["diff"] - layers["poly"]).interacting(shapes["g2"]["poly"])
    assert gap(a, s2) > reference
    for net in ("g2", "close", "close_n"):
        assert gap(a, region(shapes, net, ["poly"] + METAL)) > reference, net


def test_gap_picks_the_nearest_shape():
    first = kdb.Region(kdb.Box(0, 0, 100, 100))
    near = kdb.Region(kdb.Box(400, 0, 500, 100))
    far = kdb.Region(kdb.Box(1400, 0, 1500, 100))
    assert gap(first, near + far) == gap(first, far + near) == pytest.approx(300, abs=5)
    assert gap(first, kdb.Region(kdb.Box(100, 0, 200, 100))) == 0


def test_s1_row_drawn_as_in_the_compensated_switch():
    reset = fets.FetDrawing(switch.arrays(make())[0]).rows[0]
    compensated = fets.FetDrawing(switch.arrays(switch.Switch("sw"))[0]).rows[0]
    assert reset == compensated


def test_s2_row_keeps_its_rail_track_towards_a():
    core = switch.arrays(make())[0]
    row_s1, row_s2 = fets.FetDrawing(core).rows
    assert row_s1.tracks["a"][0] > row_s1.tracks["vref"][0] > row_s1.tracks["b"][0]
    assert row_s2.tracks["b"][0] > row_s2.tracks["vref"][0]
    assert row_s2.base > max(row_s1.levels.values())
    assert set(row_s1.levels) == {"gs", "gd"} and set(row_s2.levels) == {"g2"}


def test_reset_core_row_widths():
    core = switch.arrays(make(w=1.2, w2=2.0))[0]
    assert core.pattern == "DABAD/DCD"
    assert (core.width(0), core.width(1)) == (0.6, 2.0)
    rows = fets.FetDrawing(core).rows
    assert (rows[0].w, rows[1].w) == (0.6, 2.0)


def test_layout_labels_pins_and_probes(tmp_path):
    params = make()
    path = tmp_path / "rs.gds"
    layout(params).write(path)
    shapes = net_shapes(path)
    assert set(params.ports) | {"gs", "gd", "g2"} <= set(shapes)


# FET arrays with rows of their own
def core_array(**values):
    settings = dict(
        name="x", device="nfet_01v8", w=0.5, l=0.15, pattern="DAD/DCD",
        terminals=(fets.Terminal("A", "b", "g", "a"), fets.Terminal("C", "b", "g2", "vref")),
        rail="vref", ports=("vref", "a", "b", "g", "g2"), matched=False,
    )
    settings.update(values)
    return fets.FetArray(**settings)


def test_rows_of_different_length_when_unmatched():
    assert core_array(pattern="DAD/DCCD").rows == ["DAD", "DCCD"]
    with pytest.raises(ValueError, match="^pattern: every row must hold the same number"):
        core_array(pattern="DAD/DCCD", matched=True)


def test_widths_one_for_each_row():
    with pytest.raises(ValueError, match="^widths: .* must give one finger width for each of the 2 rows"):
        core_array(widths=(0.5,))
    with pytest.raises(ValueError, match="^widths: .* must give one finger width for each of the 2 rows"):
        core_array(widths=(0.5, 1.0, 1.0))
    with pytest.raises(ValueError, match=r"^widths\[1\]: 0.415 um is under the minimum of 0.42 um"):
        core_array(widths=(0.5, 0.415))
    assert core_array(widths=(0.5, 0.42)).width(1) == 0.42
    assert core_array().width(1) == 0.5


def test_track_orders_one_for_each_row():
    with pytest.raises(ValueError, match="^track_orders: .* must give one track order for each of the 2 rows"):
        core_array(track_orders=(("a", "vref", "b"),))
    with pytest.raises(ValueError, match=r"^track_orders\[1\]: .* must list each of the row's nets vref b once"):
        core_array(track_orders=(("a", "vref", "b"), ("b",)))
    with pytest.raises(ValueError, match=r"^track_orders\[0\]: .* must list each of the row's nets vref b a once"):
        core_array(track_orders=(("a", "vref", "b", "b"), ("b", "vref")))
    array = core_array(track_orders=(("a", "vref", "b"), ("b", "vref")))
    assert array.track_order(0) == ["a", "vref", "b"] and array.track_order(1) == ["b", "vref"]


def test_width_of_each_row_in_the_netlist():
    lines = spice.fet_lines(core_array(widths=(0.5, 1.5)))
    assert [line.split()[6] for line in lines] == ["w=0.5"] * 3 + ["w=1.5"] * 3


def test_dummies_take_their_row_first_level():
    drawing = fets.FetDrawing(core_array(widths=(0.5, 1.0)))
    first, second = drawing.rows
    assert set(first.levels) == {"g"} and set(second.levels) == {"g2"}
    assert second.levels["g2"] - (second.base + second.w) == pytest.approx(first.levels["g"] - (first.base + first.w))
