# Switch parameters, netlist and layout

import re

import klayout.db as kdb
import pytest

from oloprim.primitives import fets, route, switch
from oloprim import spice
from oloprim.__main__ import build, layout


def make(**values):
    return switch.Switch("sw", **values)


# Bad input
@pytest.mark.parametrize("ratio", [0.49, 0.51, 1.0, 0.25])
def test_dummy_ratio_other_than_half(ratio):
    with pytest.raises(ValueError, match="^dummy_ratio: .* must be 0.5"):
        make(dummy_ratio=ratio)


def test_dummy_ratio_half_passes():
    assert make(dummy_ratio=0.5).dummy_ratio == 0.5


def test_dummy_ratio_ignored_without_dummy():
    assert not make(dummy=False, body="substrate", dummy_ratio=1.0).dummy


def test_length_just_under_minimum():
    with pytest.raises(ValueError, match="^l: 0.145 um is under the minimum of 0.15 um"):
        make(l=0.145)
    assert make(l=0.15).l == 0.15


def test_width_just_under_two_fingers():
    with pytest.raises(ValueError, match="^w: 0.835 um is under the minimum of 0.84 um"):
        make(w=0.835)
    assert make(w=0.84).w == 0.84


def test_width_whose_half_is_off_grid():
    with pytest.raises(ValueError, match="^w / 2: .* not on the 5 nm grid"):
        make(w=0.845)


def test_plain_width_just_under_minimum():
    with pytest.raises(ValueError, match="^w: 0.415 um is under the minimum of 0.42 um"):
        make(dummy=False, body="substrate", w=0.415)


def test_isolated_well_without_its_port():
    with pytest.raises(ValueError, match="^body_net: an isolated p-well needs"):
        make(body="isolated", body_net="")


@pytest.mark.parametrize("net", ["vdd", "vss", "a", "vref"])
def test_well_net_on_another_pin(net):
    with pytest.raises(ValueError, match=f"^well_net: '{net}' is already a pin of the switch; the n-well ring needs a pin of its own"):
        make(well_net=net)


def test_well_net_must_be_a_name():
    with pytest.raises(ValueError, match="^well_net:"):
        make(well_net="Well")


def test_body_net_on_another_pin():
    with pytest.raises(ValueError, match="^body_net: 'vss' is already a pin"):
        make(body_net="vss")


@pytest.mark.parametrize("body", ["bulk", "pwell", "", "Isolated"])
def test_body_that_does_not_exist(body):
    with pytest.raises(ValueError, match="^body: .* is not a body option"):
        make(body=body)


def test_unknown_kit():
    with pytest.raises(ValueError, match="^kit: 'nokit'"):
        make(kit="nokit")


def test_driver_sizes_checked():
    with pytest.raises(ValueError, match="^driver_wn:"):
        make(driver_wn=0.4)
    with pytest.raises(ValueError, match="^driver_l:"):
        make(driver_l=0.1)


def test_bad_switch_writes_nothing(tmp_path, cases):
    with pytest.raises(ValueError, match="^cell sw_bad: dummy_ratio"):
        build(["sw_good", "sw_bad"], tmp_path / "out", cases / "switch_bad.toml")
    assert not any(tmp_path.rglob("*"))


# Isolated p-well of a FET array
def test_isolated_pfet_refused():
    with pytest.raises(ValueError, match="^isolated: only an nfet array"):
        fets.FetArray("x", "pfet_01v8", 1.0, 0.15, "DAD", (fets.Terminal("A", "d", "g", "s"),), "vdd", ("vdd", "d", "g", "s", "w"), isolated=True, well_net="w")


def test_isolated_without_well_net():
    with pytest.raises(ValueError, match="^well_net: an isolated p-well needs"):
        fets.FetArray("x", "nfet_01v8", 1.0, 0.15, "DAD", (fets.Terminal("A", "d", "g", "s"),), "vref", ("vref", "d", "g", "s"), isolated=True)


def test_well_net_without_isolation():
    with pytest.raises(ValueError, match="^well_net: only an isolated p-well"):
        fets.FetArray("x", "nfet_01v8", 1.0, 0.15, "DAD", (fets.Terminal("A", "d", "g", "s"),), "vss", ("vss", "d", "g", "s", "w"), well_net="w")


# Netlist
def devices(params):
    return [line.split() for line in spice.write(params).splitlines() if line.startswith("X")]


def test_compensated_devices():
    lines = devices(make())
    main = [line for line in lines if line[2] == "gs" and line[5] == "sky130_fd_pr__nfet_01v8" and line[4] == "vref"]
    dummy = [line for line in lines if line[2] == "gd" and line[4] == "vref"]
    assert len(main) == 2 and all(line[6] == "w=0.5" for line in main)
    assert len(dummy) == 1 and dummy[0][1] == dummy[0][3] == "a" and dummy[0][6] == "w=0.5"
    assert not any(re.search(r"\bm(ult)?=", " ".join(line)) for line in lines)


def test_drivers_are_listed():
    lines = devices(make())
    inverters = [(line[2], line[1]) for line in lines if line[5] == "sky130_fd_pr__pfet_01v8" and line[2] != "vdd"]
    assert sorted(set(inverters)) == sorted({("ctl", "gs"), ("gs", "n2"), ("n2", "n3"), ("n3", "gd")})
    nfets = [(line[2], line[1]) for line in lines if line[4] == "vss" and line[2] != "vss"]
    assert sorted(set(nfets)) == sorted(set(inverters))


def test_dummy_gate_is_the_complement():
    # three inverters from gs to gd: an odd count, so gd is the complement of gs
    stages = switch.chain(make())
    signal = "gs"
    count = 0
    while signal != "gd":
        signal = next(out for into, out in stages if into == signal)
        count += 1
    assert count % 2 == 1
    assert stages[0] == ("ctl", "gs")


def test_port_order():
    text = spice.write(make())
    assert ".subckt sw a b ctl vdd vss vref well\n" in text
    text = spice.write(make(well_net="nwell_s1"))
    assert ".subckt sw a b ctl vdd vss vref nwell_s1\n" in text
    text = spice.write(make(dummy=False, body="substrate"))
    assert ".subckt sw a b ctl vdd vss\n" in text


# Layout
def test_layout_labels_ports_and_probes(tmp_path):
    params = make()
    path = tmp_path / "sw.gds"
    layout(params).write(path)
    loaded = kdb.Layout()
    loaded.read(str(path))
    top = loaded.top_cell()
    texts = set()
    for layer, purpose in [(68, 5), (69, 5), (70, 5), (71, 5)]:
        index = loaded.find_layer(layer, purpose)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text_string)
    assert set(params.ports) | {"gs", "gd"} <= texts
    assert loaded.find_layer(64, 18) is not None


# Node a: its own track on top, the rail between it and b, a rail shield under the gates
def net_shapes(path):
    """Shapes of every labelled net of a layout, by layer, from KLayout's connectivity."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    names = ["poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
    numbers = [(66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)]
    layers = {name: extractor.make_layer(layout.layer(*number), name) for name, number in zip(names, numbers)}
    for layer in layers.values():
        extractor.connect(layer)
    for lower, upper in zip(names, names[1:]):
        extractor.connect(layers[lower], layers[upper])
    for metal, number in (("met2", 69), ("met3", 70)):
        text = extractor.make_text_layer(layout.layer(number, 5), f"{metal}_text")
        extractor.connect(layers[metal], text)
    extractor.extract_netlist()
    circuit = next(extractor.netlist().each_circuit_top_down())
    shapes = {}
    for net in circuit.each_net():
        if net.name:
            shapes[net.name] = {name: extractor.shapes_of_net(net, layer, True) for name, layer in layers.items()}
    return shapes


@pytest.fixture(scope="module")
def compensated(tmp_path_factory):
    path = tmp_path_factory.mktemp("switch") / "sw.gds"
    layout(make()).write(path)
    return net_shapes(path)


def test_core_order_and_shield():
    array = switch.core(make())
    assert array.channel_nets()[0] == "a"
    assert array.channel_nets()[1] == "vref"
    assert array.gate_shield
    assert switch.core(make(dummy=False, body="substrate")).channel_nets()[:2] == ["a", "vss"]


def test_a_keeps_away_from_b(compensated):
    a = compensated["a"]
    b = compensated["b"]

    # routing of a: nothing of b within 0.5 um
    for metal in ("met2", "met3"):
        grown = a[metal].sized(500)
        for other in ("met2", "met3"):
            assert (grown & b[other]).is_empty(), (metal, other)

    # one strap of b passes under the track of a, and nothing more
    assert (a["met2"] & b["met1"]).area() <= 260 * 300


def test_a_met1_stays_on_its_diffusions(compensated):
    a = compensated["a"]["met1"].bbox()
    diffusion_top = compensated["a"]["li"].bbox().top
    assert a.top <= diffusion_top + 100


def test_shield_lies_between_a_and_the_gate_contacts(compensated):
    a = compensated["a"]["met1"].bbox()
    column = kdb.Region(kdb.Box(a.left, a.top, a.right, a.top + 5000))
    gates = (compensated["gs"]["met1"] + compensated["gd"]["met1"] + compensated["gs"]["li"] + compensated["gd"]["li"]) & column
    band = kdb.Region(kdb.Box(a.left, a.top, a.right, gates.bbox().bottom))
    shield = (compensated["vref"]["met1"] & band).merged()
    assert shield.count() == 1
    assert shield.bbox().left <= a.left and shield.bbox().right >= a.right


def test_well_ring_has_its_own_pin(compensated):
    assert not compensated["well"]["met3"].is_empty()
    assert "well" in make().ports and "vdd" in make().ports


def test_drivers_keep_their_distance():
    params = make()
    stack = route.Stack(params.name, switch.arrays(params), params.ports, switch.probes(params), first_gap=switch.CORE_GAP)
    stack.draw()
    (_, _, core_top), (_, driver_bottom, _) = stack.placed[:2]
    assert driver_bottom - core_top >= switch.CORE_GAP - 1e-9


# Switch closed by ctl = 1
@pytest.mark.parametrize("level", [2, -1, 0.5, "1", True, None])
def test_closing_level_must_be_0_or_1(level):
    with pytest.raises(ValueError, match="^closes_at: .* must be 0"):
        make(dummy=False, body="substrate", closes_at=level)


def test_default_closes_at_zero_with_one_inverter():
    print("the default driver is one inverter from ctl to gs")
    params = make(dummy=False, body="substrate")
    assert params.closes_at == 0
    assert switch.inverters(params) == [("ctl", "gs")]
    assert "ctl_n" not in spice.write(params)


@pytest.mark.parametrize("dummy, body", [(False, "substrate"), (True, "isolated")])
def test_closes_at_one_adds_an_inverter(dummy, body):
    print(f"closes_at = 1, dummy {dummy}: ctl, ctl_n, then gs")
    params = make(dummy=dummy, body=body, closes_at=1)
    stages = switch.inverters(params)
    assert stages[:2] == [("ctl", "ctl_n"), ("ctl_n", "gs")]
    assert len(stages) == (5 if dummy else 2)
    text = spice.write(params)
    assert re.search(r"^XNA1 ctl_n ctl vss vss ", text, re.M)
    assert re.search(r"^XPB1 gs ctl_n vdd vdd ", text, re.M)
    assert "closed by ctl = 1" in text


def test_switch_closed_at_one_draws(tmp_path):
    print("a plain switch closed by ctl = 1 is drawn with its pins")
    canvas = layout(make(dummy=False, body="substrate", closes_at=1))
    assert canvas.cell.bbox().width() > 0
