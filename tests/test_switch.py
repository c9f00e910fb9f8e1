# Switch parameters, netlist and layout

import re

import klayout.db as kdb
import pytest

from oloprim import fets, spice, switch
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
    assert ".subckt sw a b ctl vdd vss vref" in text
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
