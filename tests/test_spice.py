# SPICE writer checks

import re

import pytest

from oloprim.primitives import fets, netlist
from oloprim import spice

ARRAYS = [
    pytest.param(lambda: fets.pair("nfet_pair_w2_l1"), id="nfet_pair"),
    pytest.param(lambda: fets.pair("pfet_pair_w2_l1", device="pfet_01v8"), id="pfet_pair"),
    pytest.param(lambda: fets.pair("nfet_pair_row", w=0.42, l=0.15, pattern="DABBAD"), id="nfet_pair_row"),
    pytest.param(lambda: fets.mirror("nfet_mirror_1_1_2"), id="nfet_mirror"),
    pytest.param(lambda: fets.mirror("pfet_mirror_1_2", device="pfet_01v8", w=1.5, l=0.5, units=(1, 2)), id="pfet_mirror"),
    pytest.param(lambda: fets.mirror("nfet_mirror_split", units=(1, 1), separate=("B",), pattern="DABBAD/DBAABD"), id="nfet_mirror_split"),
]


def parse(text):
    lines = text.splitlines()
    devices = [line.split() for line in lines if line and line[0] not in "*."]
    return lines, devices


def settings(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


@pytest.fixture(params=ARRAYS)
def array(request):
    return request.param()


def test_one_line_per_finger(array):
    _, devices = parse(spice.write(array))
    fingers = array.pattern.replace("/", "")
    assert len(devices) == len(fingers)
    assert [device[0][1] for device in devices] == list(fingers)


def test_device_names_unique(array):
    _, devices = parse(spice.write(array))
    names = [device[0] for device in devices]
    assert len(set(names)) == len(names)


def test_terminals_and_body(array):
    _, devices = parse(spice.write(array))
    fingers = array.pattern.replace("/", "")
    for letter, device in zip(fingers, devices):
        drain, gate, source, body = device[1:5]
        if letter == fets.DUMMY:
            assert (drain, gate, source, body) == (array.rail,) * 4
        else:
            assert (drain, gate, source) == array.terminal(letter)
            assert body == array.rail


def test_port_order(array):
    lines, _ = parse(spice.write(array))
    subckt = [line.split() for line in lines if line.startswith(".subckt")]
    assert len(subckt) == 1
    assert subckt[0][1] == array.name
    assert tuple(subckt[0][2:]) == array.ports


def test_ends_names_cell(array):
    lines, _ = parse(spice.write(array))
    assert lines[-1] == f".ends {array.name}"
    assert sum(line.startswith(".ends") for line in lines) == 1


def test_no_multiplier(array):
    for line in spice.write(array).splitlines():
        assert not re.search(r"\b(m|mult)\s*=", line, re.IGNORECASE), line


def test_w_and_l_on_every_line(array):
    _, devices = parse(spice.write(array))
    for device in devices:
        values = settings(device)
        assert float(values["w"]) == array.w
        assert float(values["l"]) == array.l


def test_junctions_on_every_line(array):
    _, devices = parse(spice.write(array))
    for device in devices:
        values = settings(device)
        assert all(float(values[key]) > 0 for key in ("ad", "as", "pd", "ps")), device


@pytest.mark.parametrize("value, text", [(0.0693, "0.0693"), (0.13860000000000003, "0.1386"), (0.0000005, "0.0000005"), (4.48, "4.48"), (0.0, "0")])
def test_areas_keep_half_a_square_nanometre_step(value, text):
    print(f"{value} um2 is written as {text}")
    assert netlist.area(value) == text


def test_model_name(array):
    _, devices = parse(spice.write(array))
    model = f"sky130_fd_pr__{array.device}"
    assert array.model == model
    assert all(device[5] == model for device in devices)


def test_unknown_object():
    with pytest.raises(ValueError, match=r"^cell: no SPICE writer"):
        spice.write(object())


# Wide and long devices
PAST_THE_MODEL = pytest.mark.xfail(
    strict=True, raises=ValueError,
    reason="fets.pair now refuses W and L over 100 um, where the model bins of nfet_01v8 and pfet_01v8 end",
)


@pytest.mark.parametrize("w, l", [pytest.param(100.005, 0.15, marks=PAST_THE_MODEL), pytest.param(2.0, 123.455, marks=PAST_THE_MODEL)])
def test_six_digit_sizes(w, l):
    _, devices = parse(spice.write(fets.pair("x", w=w, l=l)))
    values = settings(devices[0])
    assert (float(values["w"]), float(values["l"])) == (w, l)


@pytest.mark.parametrize("w, l", [pytest.param(1000.005, 0.15, marks=PAST_THE_MODEL), pytest.param(2.0, 1234.565, marks=PAST_THE_MODEL)])
def test_seven_digit_sizes(w, l):
    _, devices = parse(spice.write(fets.pair("x", w=w, l=l)))
    values = settings(devices[0])
    assert (float(values["w"]), float(values["l"])) == (w, l)


@pytest.mark.parametrize("value, text", [(100.005, "100.005"), (123.455, "123.455"), (1000.005, "1000.005"), (1234.565, "1234.565"), (0.15, "0.15"), (2.0, "2")])
def test_numbers_keep_every_nanometre(value, text):
    print(f"{value} um is written as {text}")
    assert spice.number(value) == text


@pytest.mark.parametrize("w, l, past", [(100.0, 0.15, {"w": 100.005}), (2.0, 100.0, {"l": 100.005}), (99.995, 99.995, {"w": 100.005, "l": 100.005})])
def test_largest_sizes(w, l, past):
    _, devices = parse(spice.write(fets.pair("x", w=w, l=l)))
    values = settings(devices[0])
    assert (float(values["w"]), float(values["l"])) == (w, l)
    print(f"{past} is past the model")
    with pytest.raises(ValueError, match="^[wl]: 100.005 um is over the maximum of 100.0 um"):
        fets.pair("x", **past)
