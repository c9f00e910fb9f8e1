# Comparator cell: parameters, ports, schematic, layout and its benches on a stand-in

import math
import re

import klayout.db as kdb
import pytest

from oloprim.blocks import comparator
from oloprim import spice, tech
from oloprim.__main__ import build
from netlists import flatten
from test_benches import run_bench

SLOW = 0.44   # mV/us at V_N, 1 pA
FAST = 44.0   # mV/us at V_N, 100 pA


# Bad input
@pytest.mark.parametrize(
    "values, parameter",
    [
        ({"pair_w": 0.4}, "pair_w"),
        ({"pair_l": 0.1}, "pair_l"),
        ({"stage2_units": 0}, "stage2_units"),
        ({"tail_units": 1.5}, "tail_units"),
        ({"sink_l": 0.1}, "sink_l"),
        ({"steer_w": 0.3}, "steer_w"),
        ({"inverter_ln": 0.1}, "inverter_ln"),
        ({"c2_side": 0.5}, "c2_side"),
        ({"cc_side": -1.0}, "cc_side"),
        ({"rz_length": 0.1}, "rz_length"),
        ({"s5_w": 0.2}, "s5_w"),
        ({"s6_w": 0.41}, "s6_w"),
        ({"select_w": 0.001}, "select_w"),
    ],
)
def test_bad_sizes_name_their_parameter(values, parameter):
    print(f"bad {values} names {parameter}")
    with pytest.raises(ValueError, match=rf"^[a-z_0-9, ]*\b{parameter}\b"):
        comparator.Comparator("comparator", **values)


def test_bad_name_and_kit():
    print("bad name and unknown kit")
    with pytest.raises(ValueError, match="^name: "):
        comparator.Comparator("Comparator")
    with pytest.raises(ValueError, match="nokit"):
        comparator.Comparator("comparator", kit="nokit")


def test_bad_comparator_writes_nothing(tmp_path):
    print("a bad comparator in the cell list leaves no file behind")
    params = tmp_path / "cells.toml"
    params.write_text('[[cell]]\nname = "comparator"\nkind = "comparator"\nc2_side = 0.5\n')
    with pytest.raises(ValueError, match="c2_side"):
        build(["comparator"], tmp_path / "out", params)
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").rglob("*.*"))


# Schematic
@pytest.fixture(scope="module")
def params():
    return comparator.Comparator("comparator")


@pytest.fixture(scope="module")
def devices(params):
    return flatten(spice.write(params), "comparator")


def test_ports_in_order(params):
    print("ports in the order of the channel")
    text = spice.write(params)
    assert params.ports == ("vin", "vcmp", "vth_hi", "vth_lo", "sel_hi", "sel_lo", "open5", "ibias", "out", "vdd", "vss")
    assert re.search(r"^\.subckt comparator vin vcmp vth_hi vth_lo sel_hi sel_lo open5 ibias out vdd vss$", text, re.M)
    assert " m=" not in text


def test_every_device_once(params, devices):
    print("every part's devices appear once, each subcircuit is written once")
    text = spice.write(params)
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(names) == len(set(names))
    paths = [path for path, _, _ in devices]
    assert len(paths) == len(set(paths))
    expected = 0
    for row in params.rows():
        for part in row:
            expected += len(flatten(spice.write(part.params), part.params.name))
    assert len(devices) == expected
    instances = re.findall(r"^X(\S+) .* comparator_\S+$", text.split(".subckt comparator ")[1], re.M)
    assert sorted(instances) == sorted(part.name for row in params.rows() for part in row)


def test_signal_path(devices):
    print("pair, C2, S5, S6 and the multiplexer on their nets")
    fets = {(tuple(nodes), path) for path, nodes, model in devices if "fet" in model}
    gates = {(nodes[0], nodes[1], nodes[2]) for (nodes, path) in fets if path.startswith("Xpair.") and nodes[1] in ("vn", "vp")}
    assert gates == {("diode", "vn", "tail"), ("stage1", "vp", "tail")}
    mims = sorted(tuple(nodes) for path, nodes, model in devices if model == "sky130_fd_pr__cap_mim_m3_1")
    assert mims == [("vn", "vin"), ("zero", "stage2")]
    switched = {path.split(".")[0]: {nodes[0], nodes[2]} for path, nodes, model in devices if ".XSA" in path}
    assert switched == {
        "Xs5": {"vn", "stage2"}, "Xs6": {"stage1", "comp"}, "Xscmp_hi": {"vcmp", "vmid"},
        "Xscmp_lo": {"vp", "vmid"}, "Xshi": {"vp", "vth_hi"}, "Xslo": {"vp", "vth_lo"},
    }
    steering = {(nodes[0], nodes[1]) for path, nodes, model in devices if path.startswith("Xsteer.X") and nodes[2] == "hsink"}
    assert steering == {("diode", "outb"), ("stage1", "out")}


def test_threshold_switches_close_at_one(devices):
    print("vth_hi and vth_lo pass through a second inverter, vcmp's switches do not")
    for part, control in (("Xshi", "sel_hi"), ("Xslo", "sel_lo")):
        first = {nodes[0] for path, nodes, model in devices if path.startswith(f"{part}.XN") and nodes[1] == control}
        assert first == {f"{part}.ctl_n"}
    for part in ("Xscmp_hi", "Xscmp_lo", "Xs5", "Xs6"):
        assert not [path for path, nodes, model in devices if path.startswith(part) and "ctl_n" in " ".join(nodes)]


# Layout
def test_layout_labels_ports_and_probes(tmp_path):
    print("build the comparator and read its labels")
    build(["comparator"], tmp_path)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "comparator.gds"))
    top = layout.top_cell()
    texts = set()
    pins = set()
    text_layer = layout.find_layer(*tech.LABELS["met4"][0])
    pin_layer = layout.find_layer(*tech.LABELS["met4"][1])
    for shape in top.each_shape(text_layer):
        if shape.is_text():
            texts.add(shape.text.string)
            if any(box.contains(shape.text.trans.disp) for box in (pin.box for pin in top.each_shape(pin_layer))):
                pins.add(shape.text.string)
    assert set(comparator.PORTS) <= pins
    assert {"vn", "vp", "stage1", "stage2"} <= texts
    assert (tmp_path / "spice" / "comparator.spice").read_text() == spice.write(comparator.Comparator("comparator"))


# Benches on a stand-in whose trip is known by hand
def trips(tmp_path, cases, delay=2e-6, offset=1e-3, hysteresis=1e-3, stuck=0, ratio=20.0, shift=0.0):
    figures = run_bench(tmp_path, "comparator_trips", cases / "comparator_standin.spice", delay=delay, offset=offset, hyst=hysteresis, stuck=stuck, ratio=ratio, shift=shift)
    print(f"trips stand-in delay {delay:g}, offset {offset:g}, stuck {stuck}: trips {figures.get('trips')}, offset {figures.get('offset_mv')} mV")
    return figures


def test_trip_delay_and_offset_on_a_known_comparator(tmp_path, cases):
    figures = trips(tmp_path, cases)
    slope = SLOW / 0.957 * 20.0 / 21.0

    # trip 1.5 mV past V_P, then 2 us of ramp; the stand-in's soft edge adds about 0.1 mV
    assert figures["trips"] == 1
    assert figures["vn_slope_mv_us"] == pytest.approx(slope, rel=0.01)
    assert figures["c2_ratio"] == pytest.approx(20.0, rel=0.01)
    assert figures["delay_us"] == pytest.approx(2.0 + 1.5 / slope, abs=0.4)
    assert figures["offset_mv"] == pytest.approx(-1.5 - 2.0 * slope, abs=0.2)
    assert figures["idd_az_ua"] == pytest.approx(5.0, rel=0.01)
    assert figures["idd_cmp_ua"] == pytest.approx(5.0, rel=0.01)
    assert figures["step_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("stuck", [1, -1])
def test_stuck_comparator_does_not_trip(tmp_path, cases, stuck):
    assert trips(tmp_path, cases, stuck=stuck)["trips"] == 0


# trip at V_P - (offset + 0.5 mV), less about 0.1 mV of the stand-in's soft edge:
# 4.8 mV passes, 5.2 mV fails
@pytest.mark.parametrize("offset, expected", [(4.3e-3, 1), (4.7e-3, 0)])
def test_late_trip_just_inside_and_past_the_margin(tmp_path, cases, offset, expected):
    assert trips(tmp_path, cases, delay=10e-9, offset=offset)["trips"] == expected


# out low during auto-zero, then an offset that moves the trip 8.5 mV above V_P
def test_early_trip_fails(tmp_path, cases):
    assert trips(tmp_path, cases, delay=10e-9, shift=-10e-3)["trips"] == 0


def test_fast_ramp_delays_and_window(tmp_path, cases):
    figures = run_bench(tmp_path, "comparator_fast", cases / "comparator_standin.spice", delay=100e-9, offset=1e-3, hyst=1e-3, stuck=0, ratio=20.0, shift=0.0)
    print(f"fast stand-in: {figures}")
    slope = FAST / 0.957 * 20.0 / 21.0
    assert figures["delay_ns"] == pytest.approx(100 + 1.5 / slope * 1000, abs=10)
    assert figures["delay_lo_ns"] == pytest.approx(figures["delay_ns"], rel=0.02)
    assert figures["window_error_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures["trip_lo_mv"] < 0 and figures["trip_hi_mv"] < 0


@pytest.mark.parametrize("hysteresis", [2e-3, 5e-3])
def test_hysteresis_on_a_known_comparator(tmp_path, cases, hysteresis):
    figures = run_bench(tmp_path, "comparator_hysteresis", cases / "comparator_standin.spice", delay=1e-6, offset=1e-3, hyst=hysteresis, stuck=0, ratio=20.0, shift=0.0)
    print(f"hysteresis stand-in {hysteresis:g}: {figures['hysteresis_mv']} mV")
    # the hysteresis plus the ramp during both delays, less the stand-in's soft edges
    assert figures["hysteresis_mv"] == pytest.approx(1000 * hysteresis + 2 * 0.044 * 1.0, abs=0.4)


@pytest.mark.parametrize("second_pole", [2e6, 0.5e6])
def test_loop_margin_on_a_known_two_pole_loop(tmp_path, cases, second_pole):
    # DC loop gain 1000, first pole 1 kHz, second pole as given
    gm1, r1, gm2, r2 = 1e-4, 1e6, 1e-5, 1e6
    c1 = 1 / (2 * math.pi * 1e3 * r1)
    c2 = 1 / (2 * math.pi * second_pole * r2)
    figures = run_bench(tmp_path, "comparator_loop", cases / "comparator_loop_standin.spice", gm1=gm1, r1=r1, c1=c1, gm2=gm2, r2=r2, c2=c2)
    print(f"loop stand-in, second pole {second_pole:g} Hz: {figures}")

    # unity gain and margin of the same loop by hand
    def magnitude(f):
        return 1000 / abs((1 + 1j * f / 1e3) * (1 + 1j * f / second_pole))

    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / second_pole))
    assert figures["ugf_mhz"] == pytest.approx(low / 1e6, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(magnitude(1e3)), abs=0.1)
