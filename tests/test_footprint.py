# Footprint of the FET arrays against Magic's device generator

from pathlib import Path

import pytest

from oloprim.measure import footprint
from oloprim.primitives import draw

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


# junctions read from an extracted netlist
def test_junction_sums_drains_and_sources_on_the_net():
    print("junction: d over a drain and a turned finger's source")
    assert footprint.junction(text("footprint_wired.spice"), ["d"]) == pytest.approx(1.25)
    assert footprint.junction(text("footprint_wired.spice"), ["s"]) == pytest.approx(2.5)


def test_junction_of_magic_drains_between_the_gates():
    spice = text("footprint_unwired.spice")
    drains = footprint.inner_regions(spice)
    assert drains == ["dev/a_n187_n666#", "dev/a_129_n666#"]
    assert footprint.junction(spice, drains) == pytest.approx(3.8628)


def test_line_without_drain_area_fails():
    with pytest.raises(ValueError, match="gives no ad"):
        footprint.junction(text("footprint_no_ad.spice"), ["d"])


def test_netlist_without_fets_fails():
    with pytest.raises(ValueError, match="holds no nfet_01v8 or pfet_01v8 line"):
        footprint.junction(text("footprint_no_fet.spice"), ["d"])


def test_named_net_is_no_region_of_an_unwired_device():
    with pytest.raises(ValueError, match="is not a diffusion region"):
        footprint.inner_regions(text("footprint_bad_region.spice"))


# drawn figures
def test_garbled_layout_fails():
    with pytest.raises(ValueError, match="cannot be read as GDS"):
        footprint.measure(CASES / "footprint_garbled.txt")


def test_layout_without_gates_fails(tmp_path):
    path = tmp_path / "tap.gds"
    canvas = draw.Canvas("tap")
    canvas.box("tap", 0, 0, 1, 1)
    canvas.write(path)
    with pytest.raises(ValueError, match="holds no gate"):
        footprint.measure(path)


def test_gates_counted_with_the_dummies(tmp_path):
    path, _ = footprint.oloprim_device(tmp_path, True)
    drawn = footprint.measure(path)
    assert drawn.gates == 6
    assert drawn.cell_um2 > drawn.core_um2


def test_missing_magic_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(footprint.shutil, "which", lambda name: None)
    with pytest.raises(ValueError, match="magic is not installed"):
        footprint.magic_device(tmp_path, False)


# the bounds against Magic's own device, both drawn and extracted here
def test_bounds_against_magic(tmp_path):
    rows = {figure: (magic, ours) for figure, magic, ours in footprint.compare(tmp_path)}
    for figure, (magic, ours) in rows.items():
        print(f"footprint: {figure} Magic {magic:.2f} oloprim {ours:.2f}")
        assert ours <= footprint.LIMITS[figure] * magic, figure

    # Magic's figures as issue 19 gives them
    assert rows["gate_um2"][0] == pytest.approx(6.5, abs=0.01)
    assert rows["guarded_um2"][0] == pytest.approx(40.8, abs=0.1)
    assert rows["drain_um2"][0] == pytest.approx(3.86, abs=0.01)


def test_bound_just_past_fails(monkeypatch, capsys):
    rows = [("gate_um2", 6.5, 6.5 * 1.2501), ("guarded_um2", 40.0, 80.0), ("drain_um2", 4.0, 4.0)]
    monkeypatch.setattr(footprint, "compare", lambda folder: rows)
    assert footprint.main([]) == 1
    assert "over" in capsys.readouterr().out
    rows[0] = ("gate_um2", 6.5, 6.5 * 1.2499)
    assert footprint.main([]) == 0
