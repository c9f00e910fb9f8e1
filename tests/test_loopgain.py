# Loop gain broken at C_INT's bottom plate

import cmath
import math
import shutil

import pytest

from oloprim import loopgain


def broken(cases, name):
    lines, start, end = loopgain.read_cell(cases / name, "integrator")
    return loopgain.break_cell(lines, start, end, "integrator")


# Finding the break
def test_break_on_small_netlist(cases):
    lines, moved = broken(cases, "loopgain_small.spice")
    assert lines[0] == ".subckt integrator_loop_break vdd vss iin out vref ibias open1 open3 close2 vwell loop_break"
    assert "X1 iin loop_break sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5" in lines
    assert "Cw0 loop_break iin 8.3e-16" in lines
    assert "X0 zero out sky130_fd_pr__cap_mim_m3_1 l=15 w=15" in lines
    assert "Cw1 out vss 2.1e-15" in lines
    assert lines[-1] == ".ends integrator_loop_break"
    assert moved == ["X1", "Cw0"]


def test_mim_written_bottom_plate_first(cases):
    lines, moved = broken(cases, "loopgain_two_pole.spice")
    assert moved == ["X0"]
    assert "X0 iin loop_break sky130_fd_pr__cap_mim_m3_1 w=5 l=5" in lines


def test_no_mim_between_iin_and_out(cases):
    with pytest.raises(ValueError, match="has no sky130_fd_pr__cap_mim_m3_1 between iin and out"):
        broken(cases, "loopgain_no_mim.spice")


def test_two_mims_are_ambiguous(cases):
    with pytest.raises(ValueError, match=r"has 2 MiM lines between iin and out \(X0, X1\), so the break is ambiguous"):
        broken(cases, "loopgain_two_mims.spice")


def test_missing_port(cases):
    with pytest.raises(ValueError, match="has no port vwell"):
        broken(cases, "loopgain_missing_port.spice")


# Bad netlists
def test_missing_netlist(cases):
    with pytest.raises(ValueError, match="does not exist"):
        loopgain.read_cell(cases / "absent.spice", "integrator")


def test_garbled_netlist_without_ends(cases):
    with pytest.raises(ValueError, match="has no .ends for integrator"):
        loopgain.read_cell(cases / "loopgain_garbled.spice", "integrator")


def test_mim_line_with_one_plate(cases):
    with pytest.raises(ValueError, match="is not a MiM line with two plates"):
        broken(cases, "loopgain_one_plate.spice")


def test_other_cell_name(cases):
    with pytest.raises(ValueError, match="has no subcircuit channel"):
        loopgain.read_cell(cases / "loopgain_small.spice", "channel")


def test_command_fails_on_missing_netlist(cases, capsys):
    assert loopgain.main(["--netlist", str(cases / "absent.spice"), "--header", str(cases / "loopgain_header.spice")]) != 0
    assert "does not exist" in capsys.readouterr().err


def test_command_fails_without_header(cases, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert loopgain.main(["--netlist", str(cases / "loopgain_two_pole.spice")]) != 0
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# Loop gain from the two runs
@pytest.mark.parametrize("gm, load_a, load_b", [(1e-4, 1e-6 + 2e-6j, 3e-7 + 5e-6j), (2e-5 - 1e-5j, 4e-6 + 1e-6j, 1e-6 + 0j)])
def test_two_runs_give_the_unilateral_loop_gain(gm, load_a, load_b):
    # driver side: current -gm v_b into out with admittance Ya; load side Yb
    out_voltage = -(gm + load_b) / load_a
    probe_current = -load_b / (load_a + load_b + gm)
    assert loopgain.loop_gain(out_voltage, 1.0, probe_current) == pytest.approx(gm / (load_a + load_b))


def one_pole(gain, pole, frequencies):
    return [gain / (1 + 1j * frequency / pole) for frequency in frequencies]


def test_margins_of_one_pole():
    frequencies = [10 * 10 ** (index / 100) for index in range(700)]
    gain_db, ugf, margin = loopgain.margins(frequencies, one_pole(1000, 100, frequencies))
    assert gain_db == pytest.approx(20 * math.log10(1000 / abs(1 + 0.1j)), abs=1e-9)
    assert ugf == pytest.approx(100 * math.sqrt(1000**2 - 1), rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(ugf / 100)), abs=0.1)


def test_margins_past_180_degrees():
    frequencies = [10 * 10 ** (index / 100) for index in range(700)]
    gains = [value * cmath.exp(-1j * 2 * math.pi * frequency * 4e-6) for value, frequency in zip(one_pole(1000, 100, frequencies), frequencies)]
    _, ugf, margin = loopgain.margins(frequencies, gains)
    assert margin == pytest.approx(180 - math.degrees(math.atan(ugf / 100)) - 360 * ugf * 4e-6, abs=0.2)
    assert margin < 0


def test_margins_refuse_positive_feedback():
    frequencies = [10, 100, 1000]
    with pytest.raises(ValueError, match="not negative feedback"):
        loopgain.margins(frequencies, [-100, -10, -0.1])


def test_margins_refuse_gain_under_one():
    with pytest.raises(ValueError, match="under 1"):
        loopgain.margins([10, 100], [1.0, 0.1])


def test_margins_of_a_gain_just_over_one():
    gain_db, ugf, _ = loopgain.margins([10, 100], [1.001, 0.1])
    assert gain_db == pytest.approx(20 * math.log10(1.001))
    assert 10 < ugf < 11


def test_margins_refuse_no_crossing():
    with pytest.raises(ValueError, match="stays above 1"):
        loopgain.margins([10, 100], [100, 10])


@pytest.mark.parametrize("gains", [[100, 0.5, 2, 0.1], [100, 2, 0.5, 1.5, 0.1]])
def test_margins_refuse_several_crossings(gains):
    frequencies = [10 ** index for index in range(len(gains))]
    with pytest.raises(ValueError, match="crosses 1"):
        loopgain.margins(frequencies, gains)


# ngspice data
def test_missing_data(tmp_path):
    with pytest.raises(ValueError, match="wrote no data"):
        loopgain.read_data(tmp_path / "loopgain.txt")


def test_garbled_data(tmp_path):
    path = tmp_path / "loopgain.txt"
    path.write_text(" 1e1 1 0 1e1 1 0 1e1 1 0\n 1e2 1 0 1e2 nan? 0 1e2 1 0\n")
    with pytest.raises(ValueError, match="line 2 is not numbers"):
        loopgain.read_data(path)


def test_short_data_row(tmp_path):
    path = tmp_path / "loopgain.txt"
    path.write_text(" 1e1 1 0 1e1 1 0\n")
    with pytest.raises(ValueError, match="line 1 has 6 columns, not 9"):
        loopgain.read_data(path)


# Against a hand calculation, with ngspice
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def two_pole(frequency):
    """The two-pole case by hand: 1 uS into 1 GOhm || 1.59 pF, then 100 uS into
    100 kOhm with 1.1 pF of load and the 50 fF MiM in series with 50 fF at iin."""
    s = 2j * math.pi * frequency
    cint, cp = 50e-15, 50e-15
    first = 1e-6 * 1e9 / (1 + s * 1e9 * 1.59e-12)
    second = 100e-6 / (1 / 100e3 + s * (1.1e-12 + cint * cp / (cint + cp)))
    return first * second * cint / (cint + cp)


@needs_ngspice
def test_two_pole_against_hand_calculation(cases, tmp_path):
    gain_db, ugf, margin = loopgain.simulate(cases / "loopgain_two_pole.spice", (cases / "loopgain_header.spice").resolve(), tmp_path)
    low, high = 1e3, 1e8
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    print(f"two-pole loop: {ugf / 1e6:.4f} MHz and {margin:.2f} deg simulated, {low / 1e6:.4f} MHz and {180 + math.degrees(cmath.phase(two_pole(low))):.2f} deg by hand")
    assert gain_db == pytest.approx(20 * math.log10(abs(two_pole(10))), abs=0.05)
    assert ugf == pytest.approx(low, rel=0.02)
    assert margin == pytest.approx(180 + math.degrees(cmath.phase(two_pole(low))), abs=2)


@needs_ngspice
def test_simulation_failure_exits_non_zero(cases, tmp_path, capsys):
    status = loopgain.main(["--netlist", str(cases / "loopgain_bad_model.spice"), "--header", str(cases / "loopgain_header.spice"), "--dir", str(tmp_path)])
    assert status != 0
    assert "ngspice failed" in capsys.readouterr().err
