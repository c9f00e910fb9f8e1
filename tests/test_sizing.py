# Input pair sizing

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from oloprim import __main__ as cli
from oloprim.primitives import mim
from oloprim.measure import sizing

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# Grids of the recorded run (tests/cases/sizing_*.out, default grids)
WIDTHS = sizing.grid(sizing.W_GRID, "--w-grid", 0.42, count=2)
LENGTHS = sizing.grid(sizing.L_GRID, "--l-grid", 0.15)
SIDES = sizing.grid(sizing.SIDE_GRID, "--side-grid", 1.0)
PLAN = sizing.MimHigh(note="not read in this test")


def synthetic(lengths=(500, 1000, 2000), widths=(1000, 2000, 4000, 8000), gm=None):
    """Devices whose gate capacitance grows as W L and whose gm is given per l."""
    gm = gm or {}
    devices = {}
    for l_nm in lengths:
        for w_nm in widths:
            area = 4 * w_nm * l_nm * 1e-6
            cgg = 4e-15 * area
            devices[(w_nm, l_nm)] = sizing.Device(cgg, -0.75 * cgg, 0.0, 0.0, 0.0, 0.0, gm.get(l_nm, 20e-6) * (1 + w_nm * 1e-6))
    return devices


def printed(devices):
    lines = ["Circuit: * recorded by hand", sizing.BEGIN]
    for (w_nm, l_nm), device in devices.items():
        for quantity in sizing.QUANTITIES:
            lines.append(f"{quantity}_{sizing.device_name(w_nm, l_nm)} = {getattr(device, quantity):.8e}")
    lines.append(sizing.END)
    return "\n".join(lines) + "\n"


# Conversion time
def test_plan_point():
    print("45 fF at +11.5 % and a chain gain of 18")
    assert sizing.T_FIXED_US == pytest.approx(15.44)
    assert sizing.conversion_us(45.0, 1.115) == pytest.approx(851, abs=1)


def test_unit_just_inside_and_just_past_the_limit():
    inside, past = sizing.candidate(4575, PLAN), sizing.candidate(4580, PLAN)
    print(f"4.575 um: {inside.t_us:.2f} us, 4.58 um: {past.t_us:.2f} us")
    assert sizing.LIMIT_US - 2 < inside.t_us <= sizing.LIMIT_US < past.t_us < sizing.LIMIT_US + 1
    chosen, larger = sizing.choose_cint((4575, 4580), PLAN)
    assert (chosen.side_nm, larger.side_nm) == (4575, 4580)


def test_unit_just_past_the_limit_alone_fails():
    with pytest.raises(ValueError, match=r"^--side-grid: no unit converts 1 pA within 850 us"):
        sizing.choose_cint((4580,), PLAN)


def test_grid_entirely_under_the_limit_fails():
    with pytest.raises(ValueError, match=r"^--side-grid: even the largest side, 4.575 um, converts"):
        sizing.choose_cint((4000, 4575), PLAN)


@pytest.mark.parametrize("text", ["3.0:6.0:0.05", "6.0:3.0:0.05"])
def test_largest_unit_in_either_order(text):
    sides = sizing.grid(text, "--side-grid", 1.0)
    for given in (sides, tuple(reversed(sides))):
        chosen, larger = sizing.choose_cint(given, PLAN)
        assert (chosen.side_nm, larger.side_nm) == (4550, 4600)
        assert chosen.t_us <= sizing.LIMIT_US < larger.t_us


def test_largest_unit_with_the_kit_factor():
    high = sizing.read_mim_high(PDK_ROOT)
    chosen, larger = sizing.choose_cint(SIDES, high)
    print(f"kit: {chosen.side_nm} nm at {chosen.t_us:.1f} us, {larger.side_nm} nm at {larger.t_us:.1f} us")
    assert (chosen.side_nm, larger.side_nm) == (4500, 4550)


# Kit MiM corner
def test_kit_corner_factor():
    high = sizing.read_mim_high(PDK_ROOT)
    assert high.high is not None, high.note
    # camimc of 2.231 fF/um2 in hh against 2.00 in tt, the plan's +11.5 %
    assert high.high.area_ff_um2 / high.typical.area_ff_um2 == pytest.approx(1.1155)
    # the perimeter term (cpmimc 0.35 against 0.19 fF/um) lifts a 4.5 um unit to about +15 %
    assert high.factor(4.5) == pytest.approx(1.150, abs=0.002)
    assert high.typical.capacitance_ff(4.5) == pytest.approx(mim.unit_capacitance_ff(4.5, 4.5), rel=0.03)


@pytest.mark.parametrize("root", ["", "nokit"])
def test_kit_not_readable_takes_the_plan_factor(tmp_path, root):
    high = sizing.read_mim_high(str(tmp_path / root) if root else "")
    assert high.high is None
    assert high.factor(4.5) == sizing.K_HIGH_PLAN
    assert high.source.startswith("1.115 from oloprim architecture")


# Grids
@pytest.mark.parametrize("text, values", [("1.0:2.0:0.5", (1000, 1500, 2000)), ("2:1:0.5", (2000, 1500, 1000)), ("1.5,1.0", (1500, 1000)),
                                          ("1.0:2.2:0.5", (1000, 1500, 2000))])
def test_grids(text, values):
    assert sizing.grid(text, "--w-grid", 0.42) == values


@pytest.mark.parametrize("text, message", [("1.0:2.0:0", "step"), ("1.0:2.0", "neither"), ("1.0,1.002", "grid"), ("1.0,x", "not a length"),
                                           ("1.0,1.0", "twice"), ("0.4,1.0", "minimum"), ("nan,1.0", "not a length"), ("1.0,inf", "not a length"),
                                           ("1.0", "at least 2")])
def test_bad_grids_fail(text, message):
    with pytest.raises(ValueError, match=rf"^--w-grid: .*{message}"):
        sizing.grid(text, "--w-grid", 0.42, count=2)


# Solve
def test_solution_on_the_grid_and_equal_to_cint():
    devices = synthetic()
    table, best = sizing.solve(devices, (1000, 2000, 4000, 8000), (500, 1000, 2000), 3.0, 25.0)
    for row in table:
        print(f"l={row.l_nm} nm: w={row.w_nm} nm, C_P {row.cp_ff:.3f} fF")
        assert row.cp_ff == pytest.approx(25.0, abs=0.05)
    # C_P = 3 fF + 0.625 x 4 fF/um2 x 4 w l, so w l = 2.2 um2
    assert [row.w_nm for row in table] == [4400, 2200, 1100]


def test_solution_snaps_to_the_grid():
    table, _ = sizing.solve(synthetic(), (1000, 2000, 4000, 8000), (500, 1000, 2000), 3.0, 25.0123)
    # w l = 2.20123 um2: 4.40246, 2.20123 and 1.100615 um
    assert [row.w_nm for row in table] == [4400, 2200, 1100]
    table, _ = sizing.solve(synthetic(), (1000, 2000, 4000, 8000), (500, 1000, 2000), 3.0, 25.0130)
    assert [row.w_nm for row in table] == [4405, 2200, 1100]


def test_greatest_gm_in_either_order():
    gm = {500: 21e-6, 1000: 23e-6, 2000: 22e-6}
    devices = synthetic(gm=gm)
    widths, lengths = (1000, 2000, 4000, 8000), (500, 1000, 2000)
    picks = set()
    for given_w in (widths, tuple(reversed(widths))):
        for given_l in (lengths, tuple(reversed(lengths))):
            table, best = sizing.solve(devices, given_w, given_l, 3.0, 25.0)
            assert [row.l_nm for row in table] == [500, 1000, 2000]
            picks.add((best.l_nm, best.w_nm))
    assert picks == {(1000, 2200)}


def test_length_outside_the_w_grid_is_dropped():
    devices = synthetic()
    table, best = sizing.solve(devices, (1000, 2000, 4000, 8000), (500, 1000, 2000), 3.0, 70.0)
    dropped = {row.l_nm: row.reason for row in table if row.w_nm is None}
    print(dropped)
    assert set(dropped) == {500}
    assert dropped[500].startswith("C_P is only")
    table, best = sizing.solve(devices, (1000, 2000, 4000, 8000), (500, 1000, 2000), 3.0, 15.0)
    dropped = {row.l_nm: row.reason for row in table if row.w_nm is None}
    assert set(dropped) == {2000}
    assert dropped[2000].startswith("C_P is 23 fF already")


def test_no_length_with_a_solution_fails():
    with pytest.raises(ValueError, match=r"^--w-grid, --l-grid: no l has a finger w inside the w grid"):
        sizing.solve(synthetic(), (1000, 2000, 4000, 8000), (500, 1000, 2000), 3.0, 500.0)


def test_capacitance_that_does_not_grow_fails():
    devices = synthetic()
    devices[(4000, 1000)] = devices[(1000, 1000)]
    with pytest.raises(ValueError, match=r"^C_P does not grow with w at l=1.0 um"):
        sizing.solve(devices, (1000, 2000, 4000, 8000), (500, 1000, 2000), 3.0, 25.0)


# ngspice outputs
def test_synthetic_output_reads_back():
    devices = synthetic()
    found = sizing.read_devices(printed(devices), (1000, 2000, 4000, 8000), (500, 1000, 2000), "synthetic")
    assert found[(2000, 1000)].cgg == pytest.approx(devices[(2000, 1000)].cgg)


def test_empty_output_fails():
    with pytest.raises(ValueError, match=r"^fets.out: the ngspice output is empty"):
        sizing.read_devices(" \n", WIDTHS, LENGTHS, "fets.out")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("cgg_w1000l500 = 8.55232425e-15", "cgg_w1000l500 = 8.55232425e-1x"), r"line \d+: '8.55232425e-1x' is not a number"),
    (lambda text: text.replace("cgg_w1000l500 = 8.55232425e-15", "cgg_w1000l500 8.55232425e-15"), r"line \d+: .* is not a 'name = value' line"),
    (lambda text: text.replace("gm_w2000l1000 = ", "gm_w2000l1000 = nan\nignored = "), r"line \d+: gm_w2000l1000 is nan"),
    (lambda text: text.replace("cgs_w8000l2000 = ", "cgs_w8000l2000x = "), r"device w=8.0 l=2.0 has no cgs in the output"),
    (lambda text: text.replace("gm_w1500l750 = ", "gm_w1000l500 = "), r"gm_w1000l500 is printed twice"),
    (lambda text: text.split(sizing.END)[0], r"no 'sizing end' line"),
    (lambda text: text.split(sizing.BEGIN)[0], r"no 'sizing begin' line"),
    (lambda text: text.replace("No. of Data Rows", "Error: no such device\nNo. of Data Rows"), r"line \d+: ngspice reports 'Error: no such device'"),
])
def test_garbled_fet_output_fails(cases, change, message):
    text = change((cases / "sizing_fets.out").read_text())
    with pytest.raises(ValueError, match=rf"^fets.out.*{message}"):
        sizing.read_devices(text, WIDTHS, LENGTHS, "fets.out")


@pytest.mark.parametrize("text, message", [
    ("", "the ngspice output is empty"),
    ("sizing begin\nsizing end\n", "no capacitance"),
    ("sizing begin\ncapacitance = -1e-15\nsizing end\n", "not positive"),
    ("sizing begin\ncapacitance = 4.38e-15 F\nsizing end\n", "not a 'name = value' line"),
])
def test_garbled_switch_output_fails(text, message):
    with pytest.raises(ValueError, match=rf"^switch.out.*{message}"):
        sizing.read_switch(text, "switch.out")


def test_recorded_switch_output(cases):
    farad = sizing.read_switch((cases / "sizing_switch.out").read_text(), "switch.out")
    assert 3.0 < farad < 6.0


# Hand comparison
def test_gate_part_against_hand(cases):
    """C_P's gate part against C'ox W L / 3 plus the overlap one input sees.

    The figures come from the recorded output of a real run (sizing_fets.out,
    default grids, tt, 27 C). The nfet_01v8 model card of the kit (every bin of
    sky130_fd_pr__nfet_01v8__tt.pm3.spice) gives toxe = 4.148 nm, epsrox = 3.9
    and cgso = cgdo = 2.449068e-10 F/m.
    """
    cox_ff_um2 = 3.9 * 8.8541878e-12 / 4.148e-9 * 1e3
    overlap_ff_um = 2.449068e-10 * 1e9
    devices = sizing.read_devices((cases / "sizing_fets.out").read_text(), WIDTHS, LENGTHS, "sizing_fets.out")
    switch_ff = sizing.read_switch((cases / "sizing_switch.out").read_text(), "sizing_switch.out")
    chosen, _ = sizing.choose_cint(SIDES, sizing.read_mim_high(PDK_ROOT))
    _, best = sizing.solve(devices, WIDTHS, LENGTHS, switch_ff, chosen.cint_ff)
    w, l = 4 * best.w_nm / 1000, best.l_nm / 1000
    hand = cox_ff_um2 * w * l / 3 + overlap_ff_um * w * (0.5 + 1)
    print(f"W={w} um L={l} um: gate part {best.device.gate_ff:.2f} fF, by hand {hand:.2f} fF, ratio {best.device.gate_ff / hand:.3f}")
    assert best.device.gate_ff == pytest.approx(hand, rel=0.30)


# Command
def recorded(cases, out, *extra):
    args = ["size", "--recorded", str(cases / "sizing_fets.out"), str(cases / "sizing_switch.out"), "--out", str(out), *extra]
    return cli.main(args)


def test_recorded_outputs_write_the_same_files_twice(cases, tmp_path):
    assert recorded(cases, tmp_path / "one") == 0
    assert recorded(cases, tmp_path / "two") == 0
    for name in ("sizing.toml", "sizing.spice"):
        one = (tmp_path / "one" / name).read_text().split("\n", 1)[1]
        two = (tmp_path / "two" / name).read_text().split("\n", 1)[1]
        assert one == two
    record = tomllib.loads((tmp_path / "one" / "sizing.toml").read_text())
    assert record["cint"]["side_um"] == 4.5
    assert record["cp"]["total_ff"] == pytest.approx(record["cint"]["cint_ff"], rel=0.002)
    assert record["pair"]["w_um"] == pytest.approx(4 * record["pair"]["finger_w_um"])
    spice = (tmp_path / "one" / "sizing.spice").read_text()
    assert spice.startswith("* Generated by oloprim.measure.sizing with: python3 -m oloprim size --recorded")
    assert f".param pair_l_um={record['pair']['l_um']}" in spice


def test_garbled_recorded_output_writes_nothing(cases, tmp_path, capsys):
    bad = tmp_path / "switch.out"
    bad.write_text("sizing begin\ncapacitance = oops\nsizing end\n")
    code = cli.main(["size", "--recorded", str(cases / "sizing_fets.out"), str(bad), "--out", str(tmp_path / "design")])
    assert code == 2
    assert "'oops' is not a number" in capsys.readouterr().err
    assert not (tmp_path / "design").exists() or not any((tmp_path / "design").iterdir())


def test_missing_recorded_output_fails(cases, tmp_path, capsys):
    code = cli.main(["size", "--recorded", str(tmp_path / "none.out"), str(cases / "sizing_switch.out"), "--out", str(tmp_path)])
    assert code == 2
    assert f"--recorded: {tmp_path / 'none.out'} cannot be read" in capsys.readouterr().err


def test_missing_ngspice_fails(tmp_path, capsys):
    netlist = tmp_path / "switch.spice"
    netlist.write_text(".subckt switch_compensated_w1 a b ctl vdd vss vref well\n.ends\n")
    code = cli.main(["size", "--switch-netlist", str(netlist), "--ngspice", str(tmp_path / "ngspice"), "--out", str(tmp_path / "design")])
    assert code == 2
    assert "--ngspice: " in capsys.readouterr().err
    assert not (tmp_path / "design").exists()


def test_missing_netlist_fails(tmp_path, capsys):
    code = cli.main(["size", "--switch-netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "design")])
    assert code == 2
    assert f"switch netlist: {tmp_path / 'none.spice'} does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("netlist, extra, message", [
    (".subckt other a b\n.ends\n", [], "holds no .subckt switch_compensated_w1"),
    (".subckt switch_compensated_w1 a b ctl vdd vss vref well extra\n.ends\n", [], "port extra of the cell"),
    (".subckt switch_compensated_w1 a b ctl vdd vss vref well\n.ends\n", ["--switch-bias", "x=1"], "x is not a port"),
    (".subckt switch_compensated_w1 a b ctl vdd vss vref well\n.ends\n", ["--switch-bias", "b:1"], "'b:1' is not PORT=VOLTS"),
    (".subckt switch_compensated_w1 a b ctl vdd vss vref well\n.ends\n", ["--switch-node", "iin"], "iin is not a port"),
])
def test_switch_ports_fail(tmp_path, capsys, netlist, extra, message):
    path = tmp_path / "switch.spice"
    path.write_text(netlist)
    code = cli.main(["size", "--switch-netlist", str(path), "--out", str(tmp_path / "design"), *extra])
    assert code == 2
    assert message in capsys.readouterr().err


def test_switch_deck_levels(tmp_path):
    ports = ["a", "b", "ctl", "vdd", "vss", "vref", "well"]
    levels = sizing.switch_biases(ports, "a", {"well": 1.5}, "switch.spice")
    assert levels == {"a": 0.8, "b": 0.8, "ctl": 1.8, "vdd": 1.8, "vss": 0.0, "vref": 0.8, "well": 1.5}
    deck = sizing.switch_deck(tmp_path / "switch.spice", "switch_compensated_w1", ports, "a", levels, PDK_ROOT)
    assert "v_a a 0 0.8 ac 1" in deck and "v_ctl ctl 0 1.8\n" in deck


def test_whole_command_with_ngspice(tmp_path):
    """Build and extract the switch, then size with ngspice (two runs at once, about 20 s here)."""
    for command in ([sys.executable, "-m", "oloprim", "build", sizing.SWITCH_CELL],
                    ["signoff", "extract", "signoff/oloprim.toml", sizing.SWITCH_CELL],
                    [sys.executable, "-m", "oloprim", "size", "--out", str(tmp_path / "design"), "--work", str(tmp_path / "work")]):
        print(" ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(done.stdout, done.stderr)
        assert done.returncode == 0
    record = tomllib.loads((tmp_path / "design" / "sizing.toml").read_text())
    assert record["cint"]["t_high_us"] <= sizing.LIMIT_US < record["cint"]["next_t_high_us"]
    assert record["cp"]["total_ff"] == pytest.approx(record["cint"]["cint_ff"], rel=0.002)
    assert 2.0 < record["cp"]["switch_ff"] < 8.0
    assert math.isclose(record["pair"]["w_um"], 4 * record["pair"]["finger_w_um"])


def test_header_leaves_out_the_folders():
    print("the record's command line without --out and --work")
    line = sizing.recorded_command(["size", "--out", "build/design", "--switch-cell", "s", "--work=build/x"])
    assert line == "python3 -m oloprim size --switch-cell s"


# Fingers of the deck
def test_deck_reads_back_every_finger_it_draws():
    deck = sizing.fet_deck((1000, 6660), (500,), "/pdk")
    for name in ("w1000l500", "w6660l500"):
        drawn = [line.split()[0] for line in deck.splitlines() if line.startswith(f"x{name}f")]
        assert len(drawn) == sizing.FINGERS
        for quantity in sizing.QUANTITIES:
            read = [line for line in deck.splitlines() if line.startswith(f"let {quantity}_{name} = ")]
            assert len(read) == 1
            terms = [term.strip() for term in read[0].split("=", 1)[1].split("+")]
            assert [term.split(".")[1] for term in terms] == drawn


# A flat step of C_P between neighbouring widths
def test_capacitance_that_stays_flat_fails():
    devices = synthetic()
    devices[(4000, 1000)] = devices[(2000, 1000)]
    with pytest.raises(ValueError, match=r"^C_P does not grow with w at l=1.0 um \(w=4.0 um\)"):
        sizing.solve(devices, (1000, 2000, 4000, 8000), (500, 1000, 2000), 3.0, 25.0)


# Kit sections without a MiM parameter
def kit_library(tmp_path, high_params):
    folder = tmp_path / "models"
    folder.mkdir()
    (folder / "typical.spice").write_text(".param camimc=2e-15 cpmimc=0.1e-15\n.param m3_dw=0 tol_m3=0\n")
    (folder / "high.spice").write_text(high_params)
    library = folder / "sky130.lib.spice"
    library.write_text(".lib tt\n.include typical.spice\n.endl\n.lib hh\n.include high.spice\n.endl\n")
    return library


@pytest.mark.parametrize("missing", ["camimc", "cpmimc", "m3_dw", "tol_m3"])
def test_section_without_a_mim_parameter_names_it(tmp_path, missing):
    values = {"camimc": "2.2e-15", "cpmimc": "0.11e-15", "m3_dw": "0", "tol_m3": "0.01e-6"}
    del values[missing]
    library = kit_library(tmp_path, ".param " + " ".join(f"{key}={value}" for key, value in values.items()) + "\n")
    assert sizing.mim_corner(library, "tt").area_ff_um2 == pytest.approx(2.0)
    with pytest.raises(ValueError, match=rf"^section hh sets no {missing}$"):
        sizing.mim_corner(library, "hh")


def test_kit_without_a_mim_parameter_takes_the_plan_factor(tmp_path):
    library = kit_library(tmp_path, ".param camimc=2.2e-15 m3_dw=0 tol_m3=0\n")
    model = tmp_path / sizing.MIM_MODEL
    model.parent.mkdir(parents=True)
    model.write_text(" ".join(sizing.MIM_FORM) + "'\n")
    kit = tmp_path / sizing.LIBRARY
    kit.parent.mkdir(parents=True)
    for path in library.parent.iterdir():
        (kit.parent / path.name).write_text(path.read_text())
    high = sizing.read_mim_high(str(tmp_path))
    assert high.high is None
    assert "section hh sets no cpmimc" in high.source


# Quotes and backslashes in a recorded path
@pytest.mark.parametrize("text", ['build/"quoted"/switch.spice', "build\\\\share\\switch.spice", 'a"b\\"c'])
def test_quoted_text_reads_back_from_toml(text):
    assert tomllib.loads(f"path = {sizing.quoted(text)}\n")["path"] == text


def test_record_with_a_quote_in_a_recorded_path_reads_back(cases, tmp_path):
    netlist = 'build/run "one"/switch\\a.spice'
    args = ["size", "--recorded", str(cases / "sizing_fets.out"), str(cases / "sizing_switch.out"),
            "--switch-netlist", netlist, "--out", str(tmp_path / "design")]
    assert cli.main(args) == 0
    record = tomllib.loads((tmp_path / "design" / "sizing.toml").read_text())
    assert record["inputs"]["switch_netlist"] == netlist
