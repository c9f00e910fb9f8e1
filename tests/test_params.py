# Names, nets, bounds and types of every kind's parameters

import dataclasses
import inspect
import math
import re

import pytest

from oloprim import cells, params
from oloprim.blocks import comparator, integrator, postamp
from oloprim.primitives import fets, mim, pnp, resistor, switch
from oloprim.__main__ import main

BAD_NAMES = ["Vss", "1abc", "a-b", "", "abc\n", "ab\nc", " abc", "abc ", "a b", "_abc", 5, True, ("abc",)]


def make(kind, record=None, **values):
    entry = {"name": "probe", "kind": kind, **values}
    if kind == "integrator" and "sizing" not in values:
        entry["sizing"] = str(record)
    return cells.make(entry)


# Parameter files the build command refuses
FILES = [
    ("name_newline.toml", r"cell: name: 'nfet_pair\\n' must start with a lower-case letter"),
    ("top_newline.toml", r"cell mim_top: top: 'top\\n' must start with a lower-case letter"),
    ("shield_newline.toml", r"cell mim_shield: shield: 'vss\\n' must start with a lower-case letter"),
    ("rail_newline.toml", r"cell res_rail: rail: 'vss\\n' must start with a lower-case letter"),
    ("res_rail_on_end.toml", r"cell res_rail_on_a: rail: 'a' is already a node of the string"),
    ("switch_body_on_gate.toml", r"cell sw_body_on_gs: body_net: 'gs' is a net inside the switch"),
    ("mim_names_twice.toml", r"cell mim_one_bottom: names: 'c1' is given twice"),
    ("kit_device_name.toml", r"cell: name: 'sky130_fd_pr__nfet_01v8' starts with sky130_, the prefix of the kit's own devices"),
    ("huge_units.toml", r"cell mirror_huge_units: units\[1\]: 100000 is over the maximum of 64"),
    ("huge_fingers.toml", r"cell mirror_huge_fingers: fingers: 100000 is over the maximum of 16"),
    ("huge_segments.toml", r"cell res_huge_segments: segments: 1000000 is over the maximum of 100"),
    ("huge_mim_unit.toml", r"cell mim_huge_unit: unit_w: 1000000.0 um is over the maximum of 100.0 um"),
    ("huge_w.toml", r"cell pair_w_1e9: w: 1000000000.0 um is over the maximum of 100.0 um \(the model's largest W\)"),
    ("inf_w.toml", r"cell pair_w_inf: w: inf is not a length in um"),
    ("nan_w.toml", r"cell pair_w_nan: w: nan is not a length in um"),
    ("kind_list.toml", r"cell pair_kind_list: kind \['pair'\] is not one of pair, mirror"),
    ("ratio_number.toml", r"cell mim_ratio_number: ratio: 20 must be a list of unit counts"),
    ("separate_number.toml", r"cell mirror_separate_number: separate: 1 must be a list of device letters"),
]


@pytest.mark.parametrize("case, message", FILES)
def test_file_refused_by_the_build(tmp_path, cases, capsys, case, message):
    print(f"build --params {case}")
    out = tmp_path / "build"
    assert main(["build", "--out", str(out), "--params", str(cases / case)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert re.match(f"^oloprim: {message}", error), error
    assert not any(tmp_path.rglob("*"))


# Names and nets
@pytest.mark.parametrize("value", BAD_NAMES)
def test_check_name_takes_the_whole_string(value):
    print(f"{value!r} is no name")
    with pytest.raises(ValueError, match=r"^net: .* must start with a lower-case letter and hold only a-z, 0-9 and _$"):
        params.check_name("net", value)


@pytest.mark.parametrize("value", ["a", "vss", "c1", "t10", "a_b_", "well9"])
def test_well_formed_names_pass_with_the_bad_ones(value):
    print(f"{value!r} passes, 'abc\\n' does not")
    params.check_name("net", value)
    with pytest.raises(ValueError, match="^net: "):
        params.check_name("net", value + "\n")


@pytest.mark.parametrize("kind", list(cells.KINDS))
@pytest.mark.parametrize("value", [name for name in BAD_NAMES if name != ""])
def test_bad_cell_name_in_the_file(kind, value, record):
    print(f"a {kind} named {value!r}")
    with pytest.raises(ValueError, match=r"^cell: name: .* must start with a lower-case letter"):
        cells.make({"name": value, "kind": kind, **({"sizing": str(record)} if kind == "integrator" else {})})


GENERATORS = {
    "pair": lambda name, record: fets.pair(name),
    "mirror": lambda name, record: fets.mirror(name),
    "array": lambda name, record: fets.FetArray(name, "nfet_01v8", 1.0, 0.15, "DAD", (fets.Terminal("A", "d", "g", "vss"),), "vss", ("vss", "d", "g")),
    "switch": lambda name, record: switch.Switch(name),
    "reset_switch": lambda name, record: switch.ResetSwitch(name),
    "mim_ratio": lambda name, record: mim.ratio_array(name),
    "mim_single": lambda name, record: mim.single(name),
    "resistor": lambda name, record: resistor.ResistorString(name),
    "pnp": lambda name, record: pnp.PnpArray(name),
    "integrator": lambda name, record: integrator.integrator(name, sizing=str(record)),
    "postamp": lambda name, record: postamp.Postamp(name),
    "comparator": lambda name, record: comparator.Comparator(name),
}


@pytest.mark.parametrize("generator", list(GENERATORS))
@pytest.mark.parametrize("value", BAD_NAMES)
def test_generator_refuses_a_bad_name(generator, value, record):
    print(f"{generator} named {value!r}")
    with pytest.raises(ValueError, match=r"^name: .* must start with a lower-case letter"):
        GENERATORS[generator](value, record)


# Nets a user can name, by kind. A pair, a mirror and the blocks have none.
NETS = [
    ("switch", "body_net"), ("switch", "well_net"),
    ("reset_switch", "body_net"), ("reset_switch", "well_net"),
    ("mim_ratio", "top"), ("mim_ratio", "shield"), ("mim_ratio", "names"),
    ("mim_single", "top"), ("mim_single", "bottom"), ("mim_single", "shield"),
    ("resistor", "rail"), ("pnp", "rail"),
]


@pytest.mark.parametrize("kind, parameter", NETS)
@pytest.mark.parametrize("value", BAD_NAMES)
def test_bad_net_name(kind, parameter, value):
    print(f"{kind} with {parameter} = {value!r}")
    label = parameter
    if parameter == "names":
        value, label = ["c1", value], r"names\[1\]"
    with pytest.raises(ValueError, match=rf"^cell probe: {label}: "):
        make(kind, **{parameter: value})


@pytest.mark.parametrize("body, parameter", [("substrate", "body_net"), ("substrate", "well_net"), ("isolated", "well_net")])
def test_switch_well_nets_are_names_with_either_body(body, parameter):
    print(f"{parameter} = 'Vss\\n' with the body on the {body}")
    with pytest.raises(ValueError, match=f"^{parameter}: 'Vss\\\\n' must start"):
        switch.Switch("s", dummy=False, body=body, **{parameter: "Vss\n"})


@pytest.mark.parametrize("generator", list(GENERATORS))
@pytest.mark.parametrize("value", ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_sc_hd__inv_1", "sky130_x"])
def test_kit_device_name_refused(generator, value, record):
    with pytest.raises(ValueError, match=rf"^name: '{value}' starts with sky130_, the prefix of the kit's own devices and cells"):
        GENERATORS[generator](value, record)


@pytest.mark.parametrize("kind", list(cells.KINDS))
def test_kit_device_name_refused_in_the_file(kind, record):
    print(f"a {kind} named sky130_fd_pr__nfet_01v8 is refused, sky130x and nfet_sky130_x are not")
    with pytest.raises(ValueError, match=r"^cell: name: 'sky130_fd_pr__nfet_01v8' starts with sky130_"):
        make(kind, record, name="sky130_fd_pr__nfet_01v8")
    for name in ("sky130x", "nfet_sky130_x"):
        assert make(kind, record, name=name).name == name


@pytest.mark.parametrize("kind", ["switch", "reset_switch", "integrator", "postamp", "comparator"])
def test_cell_whose_parts_would_take_the_kit_prefix(kind, record):
    print(f"a {kind} named sky130 would name its parts sky130_core or sky130_pair")
    with pytest.raises(ValueError, match=r"^cell sky130: name: 'sky130' would give its parts names that start with sky130_"):
        make(kind, record, name="sky130")
    assert make("pair", name="sky130").name == "sky130"


# Nets that would join what the circuit keeps apart
@pytest.mark.parametrize("rail, segments", [("a", 5), ("b", 5), ("t1", 5), ("t4", 5), ("b", 1)])
def test_resistor_rail_on_a_node(rail, segments):
    with pytest.raises(ValueError, match=f"^rail: '{rail}' is already a node of the string"):
        resistor.ResistorString("r", rail=rail, segments=segments)
    print(f"rail {rail} beyond the last tap passes")
    assert resistor.ResistorString("r", rail="t9", segments=segments).rail == "t9"


@pytest.mark.parametrize(
    "options, net",
    [
        ({}, "gs"), ({}, "gd"), ({}, "n2"), ({}, "n3"),
        ({"closes_at": 1}, "ctl_n"), ({"dummy": False}, "gs"), ({"dummy": False, "closes_at": 1}, "ctl_n"),
    ],
)
@pytest.mark.parametrize("parameter", ["body_net", "well_net"])
def test_switch_well_net_on_an_inner_net(options, net, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}: '{net}' is a net inside the switch"):
        switch.Switch("s", **options, **{parameter: net})


def test_switch_without_dummy_has_no_gd():
    print("gd is a net of the compensated switch only, so the plain isolated switch may name its well gd")
    with pytest.raises(ValueError, match="^well_net: 'gd' is a net inside the switch"):
        switch.Switch("s", well_net="gd")
    assert switch.Switch("s", dummy=False, well_net="gd").well_net == "gd"


@pytest.mark.parametrize("names, message", [
    (("c1", "c1"), r"^names: 'c1' is given twice"),
    (("top", "cf"), r"^names\[0\]: 'top' is already the shared top plate"),
    (("c1", "vss"), r"^names\[1\]: 'vss' is already the shield"),
])
def test_ratio_bottom_plates_of_their_own(names, message):
    with pytest.raises(ValueError, match=message):
        mim.ratio_array("m", ratio=(7, 2), names=names)


def test_capacitors_on_the_same_plates():
    capacitors = (mim.Capacitor("A", "top", "bot"), mim.Capacitor("B", "top", "bot"))
    with pytest.raises(ValueError, match="^capacitors: A and B both lie from 'top' to 'bot'"):
        mim.MimArray("m", 5.0, 5.0, "ABBA", capacitors)
    print("sharing the top plate alone is the ratio array's own design")
    assert mim.MimArray("m", 5.0, 5.0, "ABBA", (capacitors[0], mim.Capacitor("B", "top", "bot2"))).ports == ("top", "bot", "bot2", "vss")


@pytest.mark.parametrize("net", ["vref", "d", "g"])
def test_well_net_on_an_array_net(net):
    terminals = (fets.Terminal("A", "d", "g", "vref"),)
    with pytest.raises(ValueError, match=f"^well_net: '{net}' is already a net of the array"):
        fets.FetArray("x", "nfet_01v8", 1.0, 0.15, "DAD", terminals, "vref", ("vref", "d", "g"), isolated=True, well_net=net)


# Bounds: the largest value passes, the next one on the grid or count is refused
BOUNDS = [
    ("pair", {"w": 100.0}, {"w": 100.005}, r"w: 100.005 um is over the maximum of 100.0 um \(the model's largest W\)"),
    ("pair", {"l": 100.0}, {"l": 100.005}, r"l: 100.005 um is over the maximum of 100.0 um \(the model's largest L\)"),
    ("mirror", {"device": "pfet_01v8", "w": 100.0}, {"device": "pfet_01v8", "w": 100.005}, r"w: 100.005 um is over the maximum"),
    ("pair", {"pattern": "DD" + "ABBA" * 49 + "DD"}, {"pattern": "DD" + "ABBA" * 49 + "DDD"}, r"pattern: 201 fingers is over the maximum of 200"),
    ("pair", {"pattern": "DD" + "ABBA" * 24 + "DD/DD" + "BAAB" * 24 + "DD"}, {"pattern": "DD" + "ABBA" * 24 + "DDD/DDD" + "BAAB" * 24 + "DD"},
     r"pattern: 202 fingers is over the maximum of 200"),
    ("mirror", {"units": [64, 1]}, {"units": [65, 1]}, r"units\[0\]: 65 is over the maximum of 64 \(units of one device\)"),
    ("mirror", {"units": [1, 1], "fingers": 16}, {"units": [1, 1], "fingers": 17}, r"fingers: 17 is over the maximum of 16 \(fingers of one unit\)"),
    ("mirror", {"units": [50, 49], "fingers": 2}, {"units": [50, 50], "fingers": 2}, r"units, fingers: the mirror would hold 202 fingers, over the maximum of 200"),
    ("switch", {"w": 200.0, "l": 100.0}, {"w": 200.01}, r"w: 200.01 um is over the maximum of 200.0 um \(two fingers of w/2"),
    ("switch", {"w": 100.0, "dummy": False, "body": "substrate"}, {"w": 100.005, "dummy": False, "body": "substrate"}, r"w: 100.005 um is over the maximum of 100.0"),
    ("switch", {"l": 100.0}, {"l": 100.005}, r"l: 100.005 um is over"),
    ("switch", {"driver_wn": 100.0}, {"driver_wn": 100.005}, r"driver_wn: 100.005 um is over"),
    ("switch", {"driver_wp": 100.0}, {"driver_wp": 100.005}, r"driver_wp: 100.005 um is over"),
    ("switch", {"driver_l": 100.0}, {"driver_l": 100.005}, r"driver_l: 100.005 um is over"),
    ("reset_switch", {"w": 200.0}, {"w": 200.01}, r"w: 200.01 um is over the maximum of 200.0 um"),
    ("reset_switch", {"w2": 100.0}, {"w2": 100.005}, r"w2: 100.005 um is over the maximum of 100.0 um"),
    ("reset_switch", {"l": 100.0}, {"l": 100.005}, r"l: 100.005 um is over"),
    ("reset_switch", {"driver_l": 100.0}, {"driver_l": 100.005}, r"driver_l: 100.005 um is over"),
    ("mim_ratio", {"unit": 100.0}, {"unit": 100.005}, r"unit: 100.005 um is over the maximum of 100.0 um \(20 pF in one unit\)"),
    ("mim_ratio", {"ratio": [300, 1]}, {"ratio": [401, 1]}, r"ratio: 401 units is over the maximum of 400 units in an array"),
    ("mim_ratio", {"ratio": [300, 1]}, {"ratio": [380, 1]}, r"ratio: the array would hold 437 units, over the maximum of 400"),
    ("mim_ratio", {"overhang": 10.0}, {"overhang": 10.005}, r"overhang: 10.005 um is over the maximum of 10.0 um"),
    ("mim_single", {"unit_w": 100.0}, {"unit_w": 100.005}, r"unit_w: 100.005 um is over the maximum of 100.0 um"),
    ("mim_single", {"unit_l": 100.0}, {"unit_l": 100.005}, r"unit_l: 100.005 um is over the maximum of 100.0 um"),
    ("mim_single", {"overhang": 10.0}, {"overhang": 10.005}, r"overhang: 10.005 um is over"),
    ("resistor", {"length": 1000.0}, {"length": 1000.005}, r"length: 1000.005 um is over the maximum of 1000.0 um"),
    ("resistor", {"segments": 100}, {"segments": 101}, r"segments: 101 is over the maximum of 100 \(segments in one string\)"),
    ("pnp", {"rows": 15, "columns": 15, "ratio": [1, 224]}, {"rows": 16, "columns": 15, "ratio": [1, 224]}, r"rows: 16 is over the maximum of 15"),
    ("pnp", {"rows": 15, "columns": 15, "ratio": [1, 224]}, {"rows": 15, "columns": 16, "ratio": [1, 224]}, r"columns: 16 is over the maximum of 15"),
    ("pnp", {"rows": 15, "columns": 15, "ratio": [1, 224]}, {"rows": 15, "columns": 15, "ratio": [1, 225]}, r"ratio\[1\]: 225 is over the maximum of 224"),
    ("postamp", {"gain": 300}, {"gain": 401}, r"gain, unit: ratio: 401 units is over the maximum of 400"),
    ("postamp", {"load_fingers": 16}, {"load_fingers": 17}, r"load_w, load_l, load_fingers, load_rows, stage2_units: fingers: 17 is over"),
    ("postamp", {"sink_units": 64}, {"sink_units": 65}, r"bias_w, .*sink_units: units\[2\]: 65 is over the maximum of 64"),
    ("comparator", {"rz_length": 1000.0}, {"rz_length": 1000.005}, r"rz_length: length: 1000.005 um is over"),
    ("comparator", {"inverter_ln": 100.0}, {"inverter_ln": 100.005}, r"inverter_wn, inverter_ln, inverter_wp, inverter_lp: l: 100.005 um is over"),
]


@pytest.mark.parametrize("kind, largest, past, message", BOUNDS)
def test_bound(kind, largest, past, message):
    print(f"{kind}: {largest} passes, {past} does not")
    assert make(kind, **largest).name == "probe"
    with pytest.raises(ValueError, match=f"^cell probe: {message}"):
        make(kind, **past)


@pytest.mark.parametrize("option, largest, past", [("s3_w", 100.0, 100.005), ("cc_side", 100.0, 100.005), ("tail_units", 64, 65), ("load_fingers", 16, 17)])
def test_integrator_sizes_bounded(record, option, largest, past):
    assert integrator.integrator("probe", sizing=str(record), **{option: largest}).name == "probe"
    with pytest.raises(ValueError, match=rf"^[^:]*\b{option}\b.* is over the maximum"):
        integrator.integrator("probe", sizing=str(record), **{option: past})


# Probe: every kind and parameter with a value of the wrong type, out of range or not finite
NAN = math.nan
INF = math.inf
LENGTHS = [(1.0, 2.0), "2", True, False, NAN, INF, -INF, -1.0, 0, 0.0, 1e6, 1e9, 1e300, {"a": 1}]
COUNTS = [(1, 2), "2", True, False, NAN, INF, -1, 0, 2.5, 2.0, 10**6, 10**18, {"a": 1}]
SWITCHES = [(1, 2), "true", 1, 0, NAN, {"a": 1}]
CHOICES = ["unknown", "abc\n", "", 5, True, NAN, ("x",), {"a": 1}]
NAMES = BAD_NAMES + [NAN, {"a": 1}]
PATTERNS = [5, True, ("DABBAD",), {"a": 1}, "", "DABBAD\n", "dabbad", "DABBAD/", "D" + "ABBA" * 60 + "D", "DAABD"]

SPECIAL = {
    "device": CHOICES, "body": CHOICES, "link": CHOICES, "kit": CHOICES + ["nokit", "sky130A\n"],
    "guard": SWITCHES, "dummy": SWITCHES, "dummies": SWITCHES,
    "body_net": NAMES, "well_net": NAMES, "top": NAMES, "bottom": NAMES, "shield": NAMES, "rail": NAMES,
    "pattern": PATTERNS,
    "closes_at": [2, -1, 0.0, 1.0, True, "1", NAN, (0,)],
    "sizing": [5, True, NAN, ("design/sizing.toml",), {"a": 1}, "", "absent.toml", "design"],
}
BY_KIND = {
    ("mirror", "rows"): [0, 3, 1.0, 2.0, True, "2", NAN, (1,)],
    ("mirror", "units"): [20, "1, 2", True, NAN, {"a": 1}, (), (1,), (1, "2"), (1, True), (1, 2.5), (1, NAN), (1, INF), (1, -1), (1, 0), (1, 10**6), ((1,), 2)],
    ("mirror", "separate"): [1, "B", True, NAN, {"a": 1}, ("Z",), ("D",), (1,), ("a",), (("B",),)],
    ("mim_ratio", "ratio"): [20, "20", True, NAN, {"a": 1}, (), (1, "2"), (1, True), (1, 2.5), (1, NAN), (1, INF), (1, -1), (1, 0), (1, 10**6)],
    ("mim_ratio", "names"): ["c1", 5, True, {"a": 1}, (), ("c1",), ("c1", "c1"), ("c1", "Cf"), ("c1", "cf\n"), ("c1", 5), ("top", "cf"), ("c1", "vss")],
    ("resistor", "width"): [0.5, 0.0, -0.69, 1e9, NAN, INF, True, "0.69", (0.69,)],
    ("pnp", "unit"): CHOICES,
    ("pnp", "ratio"): [8, "1:8", True, NAN, {"a": 1}, (), (1,), (2, 8), (True, 8), (1.0, 8), (1, "8"), (1, True), (1, 2.5), (1, NAN), (1, INF), (1, -1), (1, 0), (1, 10**6), (1, 8, 1)],
    ("switch", "dummy_ratio"): [(0.5,), "0.5", True, NAN, INF, -1.0, 0, 0.49, 1e6],
}


def defaults(kind):
    factory = cells.KINDS[kind]
    if dataclasses.is_dataclass(factory):
        return {field.name: field.default for field in dataclasses.fields(factory)}
    return {name: parameter.default for name, parameter in inspect.signature(factory).parameters.items()}


def probe_cases():
    for kind in cells.KINDS:
        for parameter, default in defaults(kind).items():
            if parameter == "name":
                continue
            values = BY_KIND.get((kind, parameter)) or SPECIAL.get(parameter)
            if values is None:
                values = COUNTS if isinstance(default, int) else LENGTHS
            for value in values:
                yield pytest.param(kind, parameter, value, id=f"{kind}-{parameter}-{value!r}")


@pytest.mark.parametrize("kind, parameter, value", list(probe_cases()))
def test_probe(kind, parameter, value, record, tmp_path, monkeypatch):
    print(f"{kind} with {parameter} = {value!r}")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "design").mkdir()
    with pytest.raises(ValueError, match=rf"^cell probe: [^:]*\b{parameter}\b"):
        make(kind, record, **{parameter: list(value) if isinstance(value, tuple) else value})


def integrator_cases():
    """The integrator's sizes other than those of the sizing record, which only Python can set."""
    for field in dataclasses.fields(integrator.Integrator):
        if field.name in ("name", "pair_w", "pair_l", "cint_side"):
            continue
        values = CHOICES if field.name == "kit" else COUNTS if isinstance(field.default, int) else LENGTHS
        for value in values:
            yield pytest.param(field.name, value, id=f"{field.name}-{value!r}")


@pytest.mark.parametrize("parameter, value", list(integrator_cases()))
def test_probe_integrator_sizes(record, parameter, value):
    print(f"integrator with {parameter} = {value!r}")
    with pytest.raises(ValueError, match=rf"^[^:]*\b{parameter}\b"):
        integrator.integrator("probe", sizing=str(record), **{parameter: value})


@pytest.mark.parametrize("key", ["finger_w_um", "l_um", "side_um"])
@pytest.mark.parametrize("value, message", [
    ("nan", r"sizing: [a-z_.]+ = nan in .* is not a length in um"),
    ("inf", r"sizing: [a-z_.]+ = inf in .* is not a length in um"),
    ('"4"', r"sizing: [a-z_.]+ = '4' in .* is not a length in um"),
    ("true", r"sizing: [a-z_.]+ = True in .* is not a length in um"),
    ("[4.5]", r"sizing: [a-z_.]+ = \[4.5\] in .* is not a length in um"),
    ("1e6", r"(pair_w, pair_l|cint_side): \w+: 1000000.0 um is over the maximum"),
    ("0.0", r"(pair_w, pair_l|cint_side): \w+: 0.0 um is under the minimum"),
])
def test_probe_sizing_record(tmp_path, key, value, message):
    print(f"sizing record with {key} = {value}")
    sizes = {"finger_w_um": "3.5", "l_um": "1.0", "side_um": "4.5"} | {key: value}
    path = tmp_path / "sizing.toml"
    path.write_text(f"[pair]\nfinger_w_um = {sizes['finger_w_um']}\nl_um = {sizes['l_um']}\n\n[cint]\nside_um = {sizes['side_um']}\n")
    with pytest.raises(ValueError, match=f"^cell probe: {message}"):
        cells.make({"name": "probe", "kind": "integrator", "sizing": str(path)})


def test_integrator_file_entry_takes_the_sizing_record_only(record):
    with pytest.raises(ValueError, match=r"^cell probe: sizes is not a parameter of a integrator \(known: sizing\)$"):
        cells.make({"name": "probe", "kind": "integrator", "sizing": str(record), "sizes": 1})


def test_check_types_of_a_block():
    print("a block's numbers are checked by their own names before its parts are made")
    with pytest.raises(ValueError, match=r"^cc_side: nan is not a length in um$"):
        postamp.Postamp("p", cc_side=math.nan)
    with pytest.raises(ValueError, match=r"^stage2_units: 2.0 is not a whole number$"):
        comparator.Comparator("c", stage2_units=2.0)
