# Channel controller: Verilator model in ngspice, lint and parameter limits

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "channel_ctrl.v"
HEADERS = ROOT / "build" / "model" / "channel_ctrl_obj_dir"
DECK = Path(__file__).resolve().parent / "cases" / "ctrl_cosim.cir"

# The deck's pulse and the clock period in us
WIDTH = 281
PERIOD_US = 0.02

# Ports of the d_cosim instance, grouped by width as Verilator's headers list them
INPUTS = ["clk", "reset", "out"]
OUTPUTS = ["open1", "open3", "open4", "open5", "close2", "sel_hi", "sel_lo",
           "ready", "valid", "overflow", "timeout", "overrange"] + [f"code{bit}" for bit in range(15, -1, -1)]


def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"the controller tests need {', '.join(missing)} on the PATH", pytrace=False)


@pytest.fixture(scope="module")
def model():
    require("make", "verilator", "ngspice")
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "channel_ctrl.so"


def run_deck(tmp_path, root):
    """Runs the check deck with its model under root and returns the log."""
    require("ngspice")
    deck = tmp_path / DECK.name
    deck.write_text(DECK.read_text().replace("$ROOT", str(root)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def conversion(log):
    """Figures of the one conversion that the deck's log reports."""
    figures = {match.group(1): match.group(2) for match in re.finditer(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE)}
    assert "ready_us" in figures, "no conversion completed (no ready pulse):\n" + log
    try:
        values = {name: float(figures[name]) for name in ("first_edge_us", "ready_us", "code", "valid", "overflow", "timeout", "overrange")}
    except (KeyError, ValueError) as error:
        raise AssertionError(f"no conversion completed (missing or garbled figure {error}):\n{log}") from None
    assert values["valid"] == 1, "no conversion completed (valid is 0):\n" + log
    return values


def test_conversion_code(tmp_path, model):
    values = conversion(run_deck(tmp_path, ROOT))
    print(f"d_cosim: code {values['code']:.0f}, first edge at {values['first_edge_us']:.4f} us, ready at {values['ready_us']:.4f} us")
    assert values["code"] == WIDTH
    assert (values["overflow"], values["timeout"], values["overrange"]) == (0, 0, 0)
    assert values["ready_us"] - values["first_edge_us"] == pytest.approx(WIDTH * PERIOD_US, abs=1e-4)


def test_wrong_model_path_fails(tmp_path, model):
    # ngspice exits 0 without the model, so only the missing conversion shows it
    log = run_deck(tmp_path, tmp_path / "nowhere")
    assert "d_cosim failed to load" in log
    with pytest.raises(AssertionError, match="no conversion completed"):
        conversion(log)


@pytest.mark.parametrize("log", [
    "",
    "first_edge_us = 20.0515\nready_us = 25.6715\nvalid = 1\noverflow = 0\ntimeout = 0\noverrange = 0\n",
    "first_edge_us = 20.0515\nready_us = 25.6715\ncode = 2x81\nvalid = 1\noverflow = 0\ntimeout = 0\noverrange = 0\n",
    "first_edge_us = 20.0515\nready_us = 25.6715\ncode = 281\nvalid = 0\noverflow = 0\ntimeout = 1\noverrange = 0\n",
], ids=["empty", "no_code", "garbled_code", "not_valid"])
def test_conversion_rejects_incomplete_logs(log):
    with pytest.raises(AssertionError, match="no conversion completed"):
        conversion(log)


def ports(header):
    """Port bits of a Verilator header written by vlnggen, MSB first."""
    names = []
    for name, msb, lsb in re.findall(r"VL_DATA\(\d+,(\w+),(\d+),(\d+)\)", header.read_text()):
        if int(msb) == int(lsb) == 0:
            names.append(name)
        else:
            names += [f"{name}{bit}" for bit in range(int(msb), int(lsb) - 1, -1)]
    return names


def test_port_order_follows_headers(model):
    assert ports(HEADERS / "inputs.h") == INPUTS
    assert ports(HEADERS / "outputs.h") == OUTPUTS

    # the deck's instance lists the same ports
    text = re.sub(r"\n\+", " ", DECK.read_text())
    match = re.search(r"^actrl\s+\[([^\]]*)\]\s*\[([^\]]*)\]\s*controller", text, re.MULTILINE)
    assert match, "the deck has no actrl instance"
    assert match.group(1).split() == INPUTS
    assert match.group(2).split() == OUTPUTS


def test_model_is_up_to_date_until_the_rtl_changes(model):
    assert subprocess.run(["make", "-q", "model"], cwd=ROOT).returncode == 0
    assert subprocess.run(["make", "-q", "-W", "rtl/channel_ctrl.v", "model"], cwd=ROOT).returncode != 0


def test_lint_clean():
    require("verilator", "iverilog")
    result = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr
    result = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", "/dev/null", str(RTL)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and not result.stderr, result.stderr


def elaborate(tmp_path, **parameters):
    """Output of the controller alone in Icarus with the given parameters."""
    require("iverilog", "vvp")
    image = tmp_path / "channel_ctrl.vvp"
    settings = [f"-Pchannel_ctrl.{name}={value}" for name, value in parameters.items()]
    result = subprocess.run(["iverilog", "-g2005", "-s", "channel_ctrl", *settings, "-o", str(image), str(RTL)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


# Each limit just past and just met; the blanking of 10 and 2 low cycles make 12
LIMITS = [
    ("RESET_CYCLES", {"RESET_CYCLES": 0}, {"RESET_CYCLES": 1}),
    ("S1_CYCLES", {"S1_CYCLES": 0}, {"S1_CYCLES": 1}),
    ("S3_CYCLES", {"S3_CYCLES": 0}, {"S3_CYCLES": 1}),
    ("S2_CYCLES", {"S2_CYCLES": 0}, {"S2_CYCLES": 1}),
    ("S4_CYCLES", {"S4_CYCLES": 0}, {"S4_CYCLES": 1}),
    ("S5_CYCLES", {"S5_CYCLES": 0}, {"S5_CYCLES": 1}),
    ("BLANK_CYCLES", {"BLANK_CYCLES": -1}, {"BLANK_CYCLES": 0}),
    ("LOW_CYCLES", {"LOW_CYCLES": 0}, {"LOW_CYCLES": 1}),
    ("WATCHDOG_CYCLES", {"WATCHDOG_CYCLES": 12}, {"WATCHDOG_CYCLES": 13}),
    ("CHECK_CYCLES", {"CHECK_CYCLES": 12}, {"CHECK_CYCLES": 13}),
]


@pytest.mark.parametrize("name, past, met", LIMITS, ids=[limit[0] for limit in LIMITS])
def test_parameter_limits(tmp_path, name, past, met):
    output = elaborate(tmp_path, **past)
    print(output.strip())
    assert output.startswith(f"channel_ctrl: {name} must ")
    assert elaborate(tmp_path, **met) == ""
