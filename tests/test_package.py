# Installed package and builds from other folders

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(command, folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=300)


def test_build_from_another_folder(tmp_path):
    print("a parameter file of small cells, built from an empty folder")
    done = run([sys.executable, "-m", "oloprim", "build", "--params", str(CASES / "small.toml"), "--out", "out"], tmp_path)
    assert done.returncode == 0, done.stderr
    for name in ("nfet_pair_min", "pfet_mirror_1_2"):
        assert (tmp_path / "out" / "gds" / f"{name}.gds").stat().st_size > 0
        assert f".subckt {name} " in (tmp_path / "out" / "spice" / f"{name}.spice").read_text()


def test_default_cell_list_from_another_folder(tmp_path):
    print("the integrator of the package's cell list finds its sizing record from an empty folder")
    done = run([sys.executable, "-m", "oloprim", "build", "integrator", "--out", "out"], tmp_path)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out" / "spice" / "integrator.spice").read_text() == run_in_root_netlist("integrator", tmp_path)


def run_in_root_netlist(name, tmp_path):
    done = run([sys.executable, "-m", "oloprim", "build", name, "--out", str(tmp_path / "root")], ROOT)
    assert done.returncode == 0, done.stderr
    return (tmp_path / "root" / "spice" / f"{name}.spice").read_text()


def test_file_named_from_the_parameter_file(tmp_path):
    print("a sizing record named in a parameter file is taken from that file's folder")
    done = run([sys.executable, "-m", "oloprim", "build", "--params", str(CASES / "relative_sizing.toml"), "--out", "out"], tmp_path)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out" / "spice" / "integrator.spice").read_text() == run_in_root_netlist("integrator", tmp_path)


def test_console_command(tmp_path):
    print("the oloprim command lists the cells from an empty folder (make installs it)")
    command = shutil.which("oloprim")
    assert command, "no oloprim command on PATH: run make, which installs the package"
    done = run([command, "list", "--params", str(CASES / "small.toml")], tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["nfet_pair_min", "pfet_mirror_1_2"]
    done = run([command, "build", "--params", str(CASES / "no_name.toml")], tmp_path)
    assert done.returncode == 2
    assert done.stderr.startswith("oloprim: ")


def test_package_carries_the_cell_list(tmp_path):
    print("setuptools, reading pyproject.toml, puts the cell list into the package and declares the command")
    source = tmp_path / "source"
    source.mkdir()
    for name in ("pyproject.toml", "README.md"):
        shutil.copy(ROOT / name, source)
    shutil.copytree(ROOT / "oloprim", source / "oloprim", ignore=shutil.ignore_patterns("__pycache__"))
    command = [sys.executable, "-c", "from setuptools import setup; setup()", "egg_info", "--egg-base", str(tmp_path), "build_py", "--build-lib", str(tmp_path / "lib")]
    done = subprocess.run(command, cwd=source, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "lib" / "oloprim" / "cells.toml").read_bytes() == (ROOT / "oloprim" / "cells.toml").read_bytes()
    assert "oloprim = oloprim.__main__:main" in (tmp_path / "oloprim.egg-info" / "entry_points.txt").read_text()
