# Loop gain broken at C_INT's bottom plate

import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

from oloprim.measure import loopgain

ROOT = Path(__file__).resolve().parent.parent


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

def two_pole(frequency):
    """The two-pole case by hand: 1 uS into 1 GOhm || 1.59 pF, then 100 uS into
    100 kOhm with 1.1 pF of load and the 50 fF MiM in series with 50 fF at iin."""
    s = 2j * math.pi * frequency
    cint, cp = 50e-15, 50e-15
    first = 1e-6 * 1e9 / (1 + s * 1e9 * 1.59e-12)
    second = 100e-6 / (1 / 100e3 + s * (1.1e-12 + cint * cp / (cint + cp)))
    return first * second * cint / (cint + cp)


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


def test_simulation_failure_exits_non_zero(cases, tmp_path, capsys):
    status = loopgain.main(["--netlist", str(cases / "loopgain_bad_model.spice"), "--header", str(cases / "loopgain_header.spice"), "--dir", str(tmp_path)])
    assert status != 0
    assert "ngspice failed" in capsys.readouterr().err


# Post-amplifier: the break at the gates on sum
def broken_postamp(cases, name):
    lines, start, end = loopgain.read_cell(cases / name, "postamp")
    return loopgain.break_gates(lines, start, end, "postamp")


def test_gates_on_sum_move_to_the_break(cases):
    lines, moved = broken_postamp(cases, "loopgain_postamp_small.spice")
    assert lines[0] == ".subckt postamp_loop_break vin vcm out ibias open4 vdd vss sum loop_break"
    assert "X0 stage1 loop_break tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1" in lines
    assert "X1 tail loop_break stage1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1" in lines
    assert "X3 sum open4 out vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15" in lines
    assert "X5 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in lines
    assert "Cw0 sum out 3.1e-16" in lines
    assert moved == ["X0", "X1"]


def test_no_gate_on_sum(cases):
    with pytest.raises(ValueError, match="has no transistor gate on sum"):
        broken_postamp(cases, "loopgain_postamp_no_gate.spice")


def test_no_net_sum(cases, tmp_path):
    path = tmp_path / "renamed.spice"
    path.write_text((cases / "loopgain_postamp_small.spice").read_text().replace("sum", "summing"))
    with pytest.raises(ValueError, match="has no net sum"):
        broken_postamp(tmp_path, "renamed.spice")


def test_sum_as_port_is_refused(cases, tmp_path):
    path = tmp_path / "port.spice"
    path.write_text((cases / "loopgain_postamp_small.spice").read_text().replace("open4 vdd vss\n", "open4 vdd vss sum\n", 1))
    with pytest.raises(ValueError, match="ports sum that the bench cannot drive"):
        broken_postamp(tmp_path, "port.spice")


def test_postamp_missing_port(cases, tmp_path):
    path = tmp_path / "missing.spice"
    path.write_text((cases / "loopgain_postamp_small.spice").read_text().replace(" open4 vdd vss\n", " vdd vss\n", 1))
    with pytest.raises(ValueError, match="has no port open4"):
        broken_postamp(tmp_path, "missing.spice")


# Output levels
def test_levels_read_from_the_log():
    log = "Circuit: x\nlevel_l350 = 3.512e-01\nlevel_follower = 8.0e-01\n"
    assert loopgain.read_levels(log, ["l350", "follower"]) == {"l350": pytest.approx(0.3512), "follower": pytest.approx(0.8)}


def test_missing_level_fails():
    with pytest.raises(ValueError, match="no output level for follower"):
        loopgain.read_levels("level_l350 = 0.35\n", ["l350", "follower"])


def test_garbled_level_fails():
    with pytest.raises(ValueError, match=r"output level of l350 reads 'nan\?'"):
        loopgain.read_levels("level_l350 = nan?\n", ["l350"])


def test_level_just_past_the_tolerance_fails():
    loopgain.check_levels([0.35], {"l350": 0.35 + 0.0099})
    with pytest.raises(ValueError, match="out sits at 0.3601 V instead of 0.35 V"):
        loopgain.check_levels([0.35], {"l350": 0.35 + 0.0101})
    with pytest.raises(ValueError, match="instead of 0.35 V"):
        loopgain.check_levels([0.35], {"l350": 0.35 - 0.0101})


# Least loop gain and margin over the levels
@pytest.mark.parametrize("order", [(0.35, 0.8), (0.8, 0.35)])
def test_least_gain_and_margin_in_both_orders(order):
    results = {"l350": (61.0, 2e6, 70.0), "l800": (75.0, 3e6, 65.0), "follower": (80.0, 5e6, 55.0)}
    figures = dict(loopgain.postamp_figures(results, order))
    assert figures["loop_gain_min_db"] == 61.0
    assert figures["loop_gain_min_level_v"] == 0.35
    assert figures["phase_margin_deg"] == 65.0
    assert figures["phase_margin_level_v"] == 0.8
    assert figures["ugf_mhz"] == pytest.approx(3.0)
    assert figures["loop_gain_350mv_db"] == 61.0 and figures["loop_gain_800mv_db"] == 75.0
    assert figures["follower_phase_margin_deg"] == 55.0
    assert figures["follower_ugf_mhz"] == pytest.approx(5.0)


def test_least_of_nothing_fails():
    with pytest.raises(ValueError, match="no output level"):
        loopgain.least({})


# Against a hand calculation, with ngspice
def postamp_standin(frequency, follower=False):
    """The stand-in post-amplifier by hand: 20 uS into 100 MOhm || 80 pF, then
    1 mS into 50 kOhm with 0.5 pF of load; C1 of 1 pF and C_F of 50 fF, 20 fF
    of gate on sum, and with S4 closed 100 kOhm across C_F."""
    s = 2j * math.pi * frequency
    c1, cf, cgate = 20 * 50e-15, 50e-15, 20e-15
    feedback = s * cf + (1 / 100e3 if follower else 0)
    ground = s * (c1 + cgate)
    beta = feedback / (feedback + ground)
    first = 20e-6 / (1 / 100e6 + s * 80e-12)
    second = 1e-3 / (1 / 50e3 + s * 0.5e-12 + feedback * ground / (feedback + ground))
    return first * second * beta


def hand_margins(follower):
    """Gain at 1 Hz, and the unity-gain frequency by bisection with its phase
    margin unwrapped along a fine sweep from 1 Hz."""
    low, high = 1e3, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(postamp_standin(middle, follower)) > 1 else (low, middle)
    phase = 0.0
    last = postamp_standin(1.0, follower)
    for index in range(1, 4001):
        frequency = min(10 ** (index / 400), low)
        value = postamp_standin(frequency, follower)
        phase += math.degrees(cmath.phase(value / last))
        last = value
    return 20 * math.log10(abs(postamp_standin(1.0, follower))), low, 180 + math.degrees(cmath.phase(postamp_standin(1.0, follower))) + phase


def test_postamp_standin_against_hand_calculation(cases, tmp_path):
    results = loopgain.simulate_postamp(cases / "loopgain_postamp.spice", (cases / "loopgain_header.spice").resolve(), tmp_path, levels=(0.35, 0.8))
    for name, follower in (("l350", False), ("l800", False), ("follower", True)):
        gain_db, ugf, margin = results[name]
        hand_gain, hand_ugf, hand_margin = hand_margins(follower)
        print(f"stand-in {name}: {gain_db:.2f} dB, {ugf / 1e6:.3f} MHz, {margin:.1f} deg simulated; {hand_gain:.2f} dB, {hand_ugf / 1e6:.3f} MHz, {hand_margin:.1f} deg by hand")
        assert gain_db == pytest.approx(hand_gain, abs=0.05)
        assert ugf == pytest.approx(hand_ugf, rel=0.02)
        assert margin == pytest.approx(hand_margin, abs=2)


# The command as signoff runs it for the post-amplifier
def test_postamp_command_against_hand_calculation(cases, tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "oloprim.measure.loopgain", "--cell", "postamp", "--netlist", str(cases / "loopgain_postamp.spice"),
         "--header", str(cases / "loopgain_header.spice"), "--dir", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    print(done.stderr)
    assert done.returncode == 0
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    for prefix, follower in (("", False), ("follower_", True)):
        hand_gain, hand_ugf, hand_margin = hand_margins(follower)
        assert figures[f"{prefix}ugf_mhz"] == pytest.approx(hand_ugf / 1e6, rel=0.02)
        assert figures[f"{prefix}phase_margin_deg"] == pytest.approx(hand_margin, abs=2)
    assert figures["loop_gain_min_db"] == pytest.approx(hand_margins(False)[0], abs=0.05)


def test_postamp_command_fails_without_its_cell(cases, tmp_path):
    status = loopgain.main(["--cell", "postamp", "--netlist", str(cases / "loopgain_two_pole.spice"),
                            "--header", str(cases / "loopgain_header.spice"), "--dir", str(tmp_path)])
    assert status != 0
