# MiM arrays: parameters, grid, netlist and shield

import re
import subprocess
import sys
from pathlib import Path

import pytest

from oloprim import cells, fets, layout_checks, mim, spice
from oloprim.__main__ import build, layout

ROOT = Path(__file__).resolve().parent.parent
PAIR = (mim.Capacitor("A", "top", "ba"), mim.Capacitor("B", "top", "bb"))


def array(**values):
    settings = dict(name="m", unit_w=5.0, unit_l=5.0, pattern="AAA/ABA/AAA", capacitors=PAIR)
    settings.update(values)
    return mim.MimArray(**settings)


# Bad input
def test_pattern_without_common_centroid():
    with pytest.raises(ValueError, match="^pattern: devices A and B do not share a centroid"):
        array(pattern="AAB")


@pytest.mark.parametrize("pattern", ["AAB/AAB", "AB/AB", "BAA/BAA"])
def test_two_row_patterns_off_centre(pattern):
    with pytest.raises(ValueError, match="do not share a centroid"):
        array(pattern=pattern)


def test_two_row_pattern_in_centroid():
    assert array(pattern="AB/BA").counts() == [2, 2]


@pytest.mark.parametrize("name", ["unit_w", "unit_l"])
def test_unit_just_under_capm_minimum(name):
    with pytest.raises(ValueError, match=rf"^{name}: 0.995 um is under the minimum of 1.0 um \(capm.1"):
        array(**{name: 0.995})
    assert getattr(array(**{name: 1.0}), name) == 1.0


def test_unit_off_grid():
    with pytest.raises(ValueError, match="^unit_w: 5.002 um is not on the 5 nm grid"):
        array(unit_w=5.002)


def test_overhang_just_under_one_micron():
    with pytest.raises(ValueError, match="^overhang: 0.995 um is under the minimum of 1.0 um"):
        array(overhang=0.995)
    assert array(overhang=1.0).overhang == 1.0


@pytest.mark.parametrize("ratio", [(9, 1), (7, 1), (1, 8)])
def test_ratio_the_units_cannot_make(ratio):
    with pytest.raises(ValueError, match="^ratio: the unit counts \\[8, 1\\] cannot make"):
        array(ratio=ratio)


def test_ratio_the_units_make():
    assert array(ratio=(8, 1)).ratio == (8, 1)


def test_split_capacitor_cannot_be_joined():
    with pytest.raises(ValueError, match="^pattern: the met3 plates of 'ba' fall apart into 2 groups"):
        layout(array(pattern="ABA"))


@pytest.mark.parametrize("ratio", [(20, 1.5), (20, 0), (-1, 1), (True, 1)])
def test_ratio_not_whole_units(ratio):
    with pytest.raises(ValueError, match="^ratio: .* not a whole number of units"):
        mim.ratio_array("m", ratio=ratio)


def test_ratio_count_mismatch():
    with pytest.raises(ValueError, match="^ratio: .* one unit count for each capacitor"):
        array(ratio=(2, 1, 1))


def test_shield_on_a_plate():
    with pytest.raises(ValueError, match="^shield: 'top' is also a plate"):
        array(shield="top")


def test_dummy_letter_in_pattern():
    with pytest.raises(ValueError, match="^pattern: row 'ADA'"):
        array(pattern="ADA")


def test_unknown_kit():
    with pytest.raises(ValueError, match="^kit: 'nokit'"):
        array(kit="nokit")


def test_names_must_match_ratio():
    with pytest.raises(ValueError, match="^names:"):
        mim.ratio_array("m", ratio=(20, 1), names=("c1",))


def test_bad_mim_writes_nothing(tmp_path, cases):
    with pytest.raises(ValueError, match="^cell mim_bad: overhang"):
        build(["mim_good", "mim_bad"], tmp_path / "out", cases / "mim_bad.toml")
    assert not any(tmp_path.rglob("*"))


# Common-centroid grid
@pytest.mark.parametrize("ratio", [(20, 1), (1, 20), (1, 1), (2, 3), (3, 2), (1, 1, 2), (4, 1), (5, 1, 3)])
def test_centroid_grid(ratio):
    pattern = mim.centroid_grid(ratio)
    fets.check_centroid(pattern)
    counts = [sum(row.count(letter) for row in pattern.split("/")) for letter in fets.LETTERS[: len(ratio)]]
    for count, value in zip(counts[1:], ratio[1:]):
        assert count * ratio[0] == counts[0] * value
    assert len({len(row) for row in pattern.split("/")}) == 1


def test_twenty_to_one_puts_the_unit_in_the_centre():
    assert mim.centroid_grid((20, 1)) == "AAAAAAA/AAABAAA/AAAAAAA"


# Netlist
def test_netlist_top_plate_first():
    params = mim.ratio_array("m", ratio=(20, 1))
    lines = [line.split() for line in spice.write(params).splitlines() if line.startswith("X")]
    assert len(lines) == 5 * 9
    active = [line for line in lines if line[1] == "top"]
    assert sorted(line[2] for line in active) == ["c1"] * 20 + ["cf"]
    dummies = [line for line in lines if line[0].startswith("XD")]
    assert len(dummies) == 24 and all(line[1] == line[2] == "vss" for line in dummies)
    assert all(line[3] == "sky130_fd_pr__cap_mim_m3_1" and line[4:] == ["w=5", "l=5"] for line in lines)
    assert not re.search(r"\bm(ult)?=", spice.write(params))
    assert ".subckt m top c1 cf vss\n" in spice.write(params)


def test_single_has_no_dummies():
    params = mim.single("s")
    lines = [line for line in spice.write(params).splitlines() if line.startswith("X")]
    assert lines == ["XA1 top bot sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5"]


# Shield
@pytest.mark.parametrize("name", ["mim_ratio_20_1", "mim_single_45f"])
def test_project_cells_pass_the_shield_check(tmp_path, name):
    params = cells.load()[name]
    path = tmp_path / f"{name}.gds"
    layout(params).write(path)
    assert layout_checks.check_shield(path, params.shield) == []


def test_overhang_of_one_micron_passes(tmp_path):
    params = array(overhang=1.0)
    path = tmp_path / "m.gds"
    layout(params).write(path)
    assert layout_checks.check_shield(path, "vss") == []


def test_fault_script_deletes_the_shield(tmp_path):
    path = tmp_path / "m.gds"
    layout(array()).write(path)
    subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "delete_shield.py"), str(path)], check=True)
    failures = layout_checks.check_shield(path, "vss")
    assert any("no met2 shield labelled 'vss'" in failure for failure in failures)
