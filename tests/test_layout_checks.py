# MiM shield check

import random

import klayout.db as kdb
import pytest

from oloprim.measure.layout_checks import check_shield, main

PLATE = (0.0, 0.0, 10.0, 10.0)
CAPM_MARGIN = 0.3
SIDES = ("left", "bottom", "right", "top")


def dbu(value):
    return int(round(value * 1000))


class Sketch:
    """A small GDS drawn in microns."""

    def __init__(self, top="top"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        index = self.layout.layer(*layer)
        cell.shapes(index).insert(kdb.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))

    def text(self, layer, string, x, y, cell=None):
        cell = cell or self.top
        index = self.layout.layer(*layer)
        cell.shapes(index).insert(kdb.Text(string, kdb.Trans(dbu(x), dbu(y))))

    def place(self, child, x, y):
        self.top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(dbu(x), dbu(y))))

    def capacitor(self, x=0.0, y=0.0, cell=None):
        left, bottom, right, top = PLATE
        self.box((70, 20), left + x, bottom + y, right + x, top + y, cell)
        self.box((89, 44), left + x + CAPM_MARGIN, bottom + y + CAPM_MARGIN,
                 right + x - CAPM_MARGIN, top + y - CAPM_MARGIN, cell)

    def shield(self, overhang=None, x=0.0, y=0.0, label="vss", layer=(69, 5)):
        overhang = {side: 1.0 for side in SIDES} | (overhang or {})
        left, bottom, right, top = PLATE
        left, bottom = left + x - overhang["left"], bottom + y - overhang["bottom"]
        right, top = right + x + overhang["right"], top + y + overhang["top"]
        self.box((69, 20), left, bottom, right, top)
        if label is not None:
            self.text(layer, label, left + 0.1, bottom + 0.1)

    def write(self, path):
        self.layout.write(str(path))
        print(f"wrote {path.name}", flush=True)
        return path


def good(tmp_path, name="good.gds"):
    sketch = Sketch()
    sketch.capacitor()
    sketch.shield()
    return sketch.write(tmp_path / name)


# Passing layouts
def test_good_layout_passes(tmp_path, capsys):
    path = good(tmp_path)
    assert check_shield(path, "vss") == []
    assert main([str(path)]) == 0
    assert f"check-layout: {path}: shield check passed" in capsys.readouterr().out


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("overhang, passes", [(1.0, True), (1.005, True), (0.995, False)])
def test_overhang_on_each_side(tmp_path, side, overhang, passes):
    sketch = Sketch()
    sketch.capacitor()
    sketch.shield({side: overhang})
    failures = check_shield(sketch.write(tmp_path / f"{side}.gds"), "vss")
    print(f"{side} overhang {overhang} um: {failures}", flush=True)
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1
        assert failures[0].startswith("shield overhang of the met3 plate under capm at (5, 5) is under 1 um")


def test_label_on_pin_layer_counts(tmp_path):
    sketch = Sketch()
    sketch.capacitor()
    sketch.shield(layer=(69, 16))
    assert check_shield(sketch.write(tmp_path / "pin.gds"), "vss") == []


def test_other_shield_name(tmp_path, capsys):
    sketch = Sketch()
    sketch.capacitor()
    sketch.shield(label="agnd")
    path = sketch.write(tmp_path / "agnd.gds")
    assert main([str(path), "--shield", "agnd"]) == 0
    assert main([str(path)]) == 1
    assert "no met2 shield labelled 'vss' in the layout" in capsys.readouterr().out


def test_capm_in_subcell_is_found(tmp_path):
    sketch = Sketch()
    child = sketch.cell("mim")
    sketch.capacitor(cell=child)
    sketch.place(child, 40.0, 20.0)
    sketch.shield(x=40.0, y=20.0)
    assert check_shield(sketch.write(tmp_path / "nested.gds"), "vss") == []


def test_capm_in_subcell_off_the_shield(tmp_path):
    sketch = Sketch()
    child = sketch.cell("mim")
    sketch.capacitor(cell=child)
    sketch.place(child, 40.0, 20.0)
    sketch.shield()
    failures = check_shield(sketch.write(tmp_path / "nested_off.gds"), "vss")
    assert failures == ["capm at (45, 25) is not over the met2 shield labelled 'vss'"]


# Missing or wrong shield
def test_shield_deleted(tmp_path):
    sketch = Sketch()
    sketch.capacitor()
    sketch.text((69, 5), "vss", -0.9, -0.9)
    failures = check_shield(sketch.write(tmp_path / "no_shield.gds"), "vss")
    assert failures == ["no met2 shield labelled 'vss' in the layout"]


def test_label_missing(tmp_path):
    sketch = Sketch()
    sketch.capacitor()
    sketch.shield(label=None)
    failures = check_shield(sketch.write(tmp_path / "no_label.gds"), "vss")
    assert failures == ["no met2 shield labelled 'vss' in the layout"]


def test_label_of_another_net(tmp_path, capsys):
    sketch = Sketch()
    sketch.capacitor()
    sketch.shield(label="vdd")
    path = sketch.write(tmp_path / "vdd.gds")
    assert check_shield(path, "vss") == ["no met2 shield labelled 'vss' in the layout"]
    assert main([str(path)]) == 1
    output = capsys.readouterr().out
    assert "no met2 shield labelled 'vss' in the layout" in output
    assert "shield check failed (1 failure)" in output


def test_label_on_separate_met2(tmp_path):
    sketch = Sketch()
    sketch.capacitor()
    sketch.shield(label=None)
    sketch.box((69, 20), 30.0, 0.0, 32.0, 2.0)
    sketch.text((69, 5), "vss", 31.0, 1.0)
    failures = check_shield(sketch.write(tmp_path / "separate.gds"), "vss")
    assert failures == ["capm at (5, 5) is not over the met2 shield labelled 'vss'"]


def test_shield_under_half_the_capm(tmp_path):
    sketch = Sketch()
    sketch.capacitor()
    sketch.shield({"right": -5.0})
    failures = check_shield(sketch.write(tmp_path / "half.gds"), "vss")
    assert failures == ["capm at (5, 5) is not wholly over the met2 shield labelled 'vss'"]


def test_shield_corner_cut_away(tmp_path):
    sketch = Sketch()
    sketch.capacitor()
    sketch.box((69, 20), -0.5, -1.0, 11.0, 11.0)
    sketch.box((69, 20), -1.0, -0.5, -0.5, 11.0)
    sketch.text((69, 5), "vss", 5.0, 10.5)
    failures = check_shield(sketch.write(tmp_path / "corner.gds"), "vss")
    assert failures == [
        "shield overhang of the met3 plate under capm at (5, 5) is under 1 um "
        "between (-1, -1) and (-0.5, -0.5)"]


def test_two_plates_one_shield(tmp_path, capsys):
    sketch = Sketch()
    sketch.capacitor()
    sketch.capacitor(x=20.0)
    sketch.shield()
    path = sketch.write(tmp_path / "two.gds")
    failures = check_shield(path, "vss")
    assert failures == ["capm at (25, 5) is not over the met2 shield labelled 'vss'"]
    assert main([str(path)]) == 1
    assert "capm at (25, 5)" in capsys.readouterr().out


def test_two_plates_one_short(tmp_path):
    sketch = Sketch()
    sketch.capacitor()
    sketch.capacitor(x=20.0)
    sketch.shield()
    sketch.shield({"top": 0.995}, x=20.0)
    failures = check_shield(sketch.write(tmp_path / "two_short.gds"), "vss")
    assert failures == [
        "shield overhang of the met3 plate under capm at (25, 5) is under 1 um "
        "between (19, 10.995) and (31, 11)"]


def test_capm_without_met3(tmp_path):
    sketch = Sketch()
    sketch.shield()
    sketch.box((89, 44), 1.0, 1.0, 4.0, 4.0)
    failures = check_shield(sketch.write(tmp_path / "no_met3.gds"), "vss")
    assert failures == ["capm at (2.5, 2.5) has no met3 bottom plate"]


# Layouts the check cannot judge
def test_no_capm(tmp_path, capsys):
    sketch = Sketch()
    sketch.shield()
    sketch.box((70, 20), *PLATE)
    path = sketch.write(tmp_path / "no_capm.gds")
    assert check_shield(path, "vss") == ["no capm shape in the layout, so nothing shows a shield"]
    assert main([str(path)]) == 1
    assert "no capm shape in the layout" in capsys.readouterr().out


def test_two_top_cells(tmp_path, capsys):
    sketch = Sketch()
    sketch.capacitor()
    sketch.shield()
    sketch.cell("stray")
    path = sketch.write(tmp_path / "two_tops.gds")
    assert check_shield(path, "vss") == ["2 top cells in the layout (stray, top), the check needs exactly one"]
    assert main([str(path)]) == 1
    assert "2 top cells" in capsys.readouterr().out


def test_no_top_cell(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert check_shield(path, "vss") == ["no top cell in the layout"]


# Unreadable input
def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(512))
    with pytest.raises(ValueError, match="garbled.gds: not a GDS file"):
        check_shield(path, "vss")
    assert main([str(path)]) == 2
    assert capsys.readouterr().err.startswith(f"check-layout: {path}: not a GDS file")


def test_truncated_file(tmp_path, capsys):
    whole = good(tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(ValueError, match="truncated.gds: not a readable GDS file"):
        check_shield(path, "vss")
    assert main([str(path)]) == 2


def test_missing_file(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(ValueError, match="absent.gds: no such file"):
        check_shield(path, "vss")
    assert main([str(path)]) == 2
    assert capsys.readouterr().err.startswith(f"check-layout: {path}: no such file")


def test_bad_command_line(tmp_path, capsys):
    assert main([]) == 2
    assert capsys.readouterr().err.startswith("check-layout: ")
    assert main([str(good(tmp_path)), "--shield", ""]) == 2
    assert "shield net name is empty" in capsys.readouterr().err
