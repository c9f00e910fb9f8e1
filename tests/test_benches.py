# Bench measurements against stand-ins whose response is known by hand

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# 23.03 mH with 1.1 pF rings at 1 MHz
INDUCTANCE = 23.03e-3
CAPACITANCE = 1.1e-12


def damping_resistance(zeta):
    return 2 * zeta * math.sqrt(INDUCTANCE / CAPACITANCE)


def run_bench(tmp_path, name, standin, **parameters):
    """Runs a bench deck on a stand-in cell, fed as signoff feeds it, and
    returns the figures it prints."""
    bench = (ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    values = " ".join(f"standin_{key}={value:.6g}" for key, value in parameters.items())
    header = [bench[0], ".param vdd=1.8", ".option gmin=1e-15", f".param {values}", f".include {standin}"]
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join(header + bench[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
    return {match.group(1): float(match.group(2)) for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)}


def run_settle(tmp_path, cases, gain, resistance):
    figures = run_bench(tmp_path, "settle", cases / "settle_second_order.spice", gain=gain, r=resistance)
    print(f"settle stand-in, gain {gain}, R {resistance:.4g}: reset {figures['overshoot_reset_pct']:.3f} %, integrating {figures['overshoot_integrating_pct']:.3f} %")
    return figures


# 0.452 overshoots by 20.4 %, just past the limit of integrator_overshoot
@pytest.mark.parametrize("zeta", [0.5, 0.452])
def test_second_order_overshoot(tmp_path, cases, zeta):
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    figures = run_settle(tmp_path, cases, 1, damping_resistance(zeta))
    assert figures["overshoot_reset_pct"] == pytest.approx(expected, abs=0.3)
    assert figures["overshoot_integrating_pct"] == pytest.approx(expected, abs=0.3)
    assert figures["overshoot_pct"] == max(figures["overshoot_reset_pct"], figures["overshoot_integrating_pct"])


def test_ringing_response_reads_large(tmp_path, cases):
    figures = run_settle(tmp_path, cases, 1, damping_resistance(0.002))
    assert figures["overshoot_pct"] > 100


def test_step_of_the_wrong_sign_reads_negative(tmp_path, cases):
    figures = run_settle(tmp_path, cases, -1, damping_resistance(1.0))
    assert figures["overshoot_pct"] < 0


# Ideal integrator: ramp, release and zero input
def design_cint():
    """C_INT in fF as the benches read it from the sizing record."""
    match = re.search(r"^\.param\s+cint_ff\s*=\s*([0-9.eE+-]+)\s*$", (ROOT / "design" / "sizing.spice").read_text(), re.MULTILINE)
    assert match, "design/sizing.spice has no .param cint_ff"
    return float(match.group(1))


def run_ideal(tmp_path, cases, name, cint=None, leak=0.0, kick=0.0):
    cint = design_cint() if cint is None else cint
    figures = run_bench(tmp_path, name, cases / "integrator_ideal.spice", cint=cint, leak=leak, kick=kick)
    print(f"{name} on the ideal stand-in, C_INT {cint} fF, leak {leak} fA, kick {kick} nA: " + ", ".join(f"{key} {value:.5g}" for key, value in figures.items() if key.startswith(("ramp_ratio", "release", "ieq"))))
    return figures


def test_ramp_ratio_of_the_design_capacitor(tmp_path, cases):
    figures = run_ideal(tmp_path, cases, "integrator_ramp")
    assert figures["ramp_ratio"] == pytest.approx(1, abs=0.002)
    assert figures["slope_mv_ms"] == pytest.approx(1e-12 / (design_cint() * 1e-15), rel=0.002)


def test_ramp_ratio_of_a_doubled_capacitor(tmp_path, cases):
    assert run_ideal(tmp_path, cases, "integrator_ramp", cint=2 * design_cint())["ramp_ratio"] == pytest.approx(0.5, abs=0.002)


def test_release_charge(tmp_path, cases):
    # 1 nA for 10 ns plus half of each 1 ns edge puts 11 aC onto iin
    figures = run_ideal(tmp_path, cases, "integrator_release", kick=1.0)
    assert figures["release_charge_fc"] == pytest.approx(0.011, rel=0.01)
    assert figures["release_step_mv"] == pytest.approx(-1000 * 0.011 / design_cint(), rel=0.01)


@pytest.mark.parametrize("leak", [10.0, -10.0])
def test_equivalent_input_current(tmp_path, cases, leak):
    figures = run_ideal(tmp_path, cases, "integrator_zero", leak=leak)
    assert figures["ieq_fa_g15"] == pytest.approx(leak, abs=0.05)
    assert figures["ieq_fa_g16"] == pytest.approx(leak, abs=0.05)
    assert abs(figures["ieq_gmin_fa"]) < 0.05


# Post-amplifier bench on an ideal amplifier
def run_postamp(tmp_path, cases, gain=20.0, step=0.03, tau=0.5e-6, reset=6e-6, amplifying=5e-6):
    figures = run_bench(tmp_path, "postamp", cases / "postamp_ideal.spice", gain=gain, step=step, tau=tau, reset=reset, amplifying=amplifying)
    print(f"postamp on the ideal stand-in, gain {gain}, step {step} V, tau {tau} s: " + ", ".join(f"{key} {value:.5g}" for key, value in figures.items() if not key.startswith(("out_", "vin_"))))
    return figures


def test_postamp_gain_and_step(tmp_path, cases):
    figures = run_postamp(tmp_path, cases, gain=20.0, step=0.03)
    assert figures["gain"] == pytest.approx(20.0, rel=1e-3)
    assert figures["s4_step_mv"] == pytest.approx(30.0, abs=0.05)
    assert figures["reset_start_v"] == pytest.approx(0.8 + 0.03 - 20.0 * 0.028, abs=1e-3)


def test_postamp_step_of_the_other_sign(tmp_path, cases):
    figures = run_postamp(tmp_path, cases, gain=10.0, step=-0.02)
    assert figures["gain"] == pytest.approx(10.0, rel=1e-3)
    assert figures["s4_step_mv"] == pytest.approx(-20.0, abs=0.05)


@pytest.mark.parametrize("tau", [0.5e-6, 1.5e-6])
def test_postamp_settling_by_hand(tmp_path, cases, tau):
    # first order from the start level back to vcm, to within 1 mV
    figures = run_postamp(tmp_path, cases, tau=tau)
    expected = 1e6 * tau * math.log((0.8 - figures["reset_start_v"]) / 1e-3)
    assert figures["settle_us"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("reset, amplifying", [(6e-6, 5e-6), (5e-6, 6e-6)])
def test_postamp_supply_takes_the_larger(tmp_path, cases, reset, amplifying):
    figures = run_postamp(tmp_path, cases, reset=reset, amplifying=amplifying)
    assert figures["idd_reset_ua"] == pytest.approx(1e6 * reset, rel=1e-3)
    assert figures["idd_amplifying_ua"] == pytest.approx(1e6 * amplifying, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(6.0, rel=1e-3)
