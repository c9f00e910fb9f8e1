# Wiring capacitance reader

import pytest

from oloprim.measure import wiring


def run(cases, *requests):
    capacitors, nets = wiring.read(cases / "wiring_switch.spice")
    return dict(wiring.figures(capacitors, nets, requests))


# Numbers
@pytest.mark.parametrize("text, farad", [("1.21126e-15", 1.21126e-15), ("53.1a", 53.1e-18), ("2f", 2e-15), ("1meg", 1e6), ("3m", 3e-3), ("4pF", 4e-12), (".5e-15", 0.5e-15)])
def test_values(text, farad):
    assert wiring.value(text) == pytest.approx(farad)


@pytest.mark.parametrize("text", ["", "e-15", "1.2x", "1.2e-15.3", "--1"])
def test_bad_values(text):
    with pytest.raises(ValueError):
        wiring.value(text)


# Figures
def test_between_two_nets_either_order(cases):
    figures = run(cases, "a_gs_af=a:gs", "gs_a_af=gs:a")
    assert figures["a_gs_af"] == pytest.approx(53.1)
    assert figures["gs_a_af"] == pytest.approx(53.1)


def test_parallel_capacitors_add(cases):
    assert run(cases, "a_gd_af=a:gd")["a_gd_af"] == pytest.approx(11.4 + 2600)


def test_continuation_line(cases):
    assert run(cases, "gs_gd_af=gs:gd")["gs_gd_af"] == pytest.approx(40)


def test_total_on_a_net(cases):
    expected = 1.21126 + 0.0114 + 0.0531 + 0.80692 + 2.6
    assert run(cases, "a_ff=a")["a_ff"] == pytest.approx(expected)


def test_nets_without_a_capacitor_between_them(cases):
    assert run(cases, "b_gd_af=b:gd")["b_gd_af"] == 0.0


def test_unknown_net_fails(cases):
    with pytest.raises(ValueError, match="^figure a_x_af: net x is not in the netlist"):
        run(cases, "a_x_af=a:x")


@pytest.mark.parametrize("request_text", ["a_gs=a:gs", "a_gs_pf=a:gs", "a_gs_af=", "a_gs_af=a:gs:b", "a_a_af=a:a", "a_gs_af=a:", "A_af=a"])
def test_malformed_requests_fail(cases, request_text):
    with pytest.raises(ValueError, match="^figure"):
        run(cases, request_text)


@pytest.mark.parametrize("request_text", ["a_gs_af\n=a:gs", "a_ff\n=a"])
def test_figure_name_must_end_in_its_unit(cases, request_text):
    print(f"{request_text!r}: nothing may follow the unit of the name")
    with pytest.raises(ValueError, match="(?s)^figure: .* must read NAME_af=NET"):
        run(cases, request_text)


# Files
def test_missing_file(cases):
    with pytest.raises(ValueError, match="does not exist"):
        wiring.read(cases / "absent.spice")


def test_garbled_value(cases):
    with pytest.raises(ValueError, match="line 2: '1.2x-15' is not a number"):
        wiring.read(cases / "wiring_garbled.spice")


def test_unknown_line(cases):
    with pytest.raises(ValueError, match="line 3: 'L0' is not a line this reader knows"):
        wiring.read(cases / "wiring_unknown_line.spice")


def test_second_subcircuit(cases):
    with pytest.raises(ValueError, match="a second subcircuit"):
        wiring.read(cases / "wiring_two_cells.spice")


def test_no_subcircuit(cases):
    with pytest.raises(ValueError, match="holds no subcircuit"):
        wiring.read(cases / "wiring_no_cell.spice")


# Command line
def test_command_prints_figures(cases, capsys):
    assert wiring.main(["--netlist", str(cases / "wiring_switch.spice"), "a_gs_af=a:gs", "a_b_ff=a:b"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["a_gs_af = 53.1", "a_b_ff = 1.21126"]


def test_command_without_netlist(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert wiring.main(["a_gs_af=a:gs"]) == 2
    assert "no netlist given" in capsys.readouterr().err


def test_command_with_bad_netlist(cases, capsys):
    assert wiring.main(["--netlist", str(cases / "wiring_garbled.spice"), "a_b_af=a:b"]) == 2
    assert "is not a number" in capsys.readouterr().err


def test_resistor_lines_name_their_nets(cases):
    assert run(cases, "substrate_ff=untied_substrate")["substrate_ff"] == 0.0


# Junctions
def junction_figures(cases, *requests):
    junction = {}
    capacitors, nets = wiring.read(cases / "wiring_switch.spice", junction)
    return dict(wiring.figures(capacitors, nets, requests, junction))


def test_junction_area_and_perimeter(cases):
    figures = junction_figures(cases, "a_area_um2=area:a", "a_perimeter_um=perimeter:a", "b_area_um2=area:b")
    assert figures == pytest.approx({"a_area_um2": 0.75, "a_perimeter_um": 6.0, "b_area_um2": 0.25})


@pytest.mark.parametrize("request_text, message", [
    ("a_area_af=area:a", "must read NAME_um2=area:NET"),
    ("a_area_um=area:a", "must read NAME_um2=area:NET"),
    ("a_area_um2=area:", "must read NAME_um2=area:NET"),
    ("a_area_um2=a", "gives a capacitance"),
    ("a_area_um2=area:x", "net x is not in the netlist"),
    ("gd_area_um2=area:gd", "net gd has no transistor drain or source"),
])
def test_bad_junction_requests(cases, request_text, message):
    with pytest.raises(ValueError, match=message):
        junction_figures(cases, request_text)


def test_garbled_device_parameter(cases, tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt sw a b g\nX0 a g b b sky130_fd_pr__nfet_01v8 ad=0.1x w=1 l=0.15\n.ends sw\n")
    with pytest.raises(ValueError, match="line 2: '0.1x' has an unknown scale"):
        wiring.read(path, {})
