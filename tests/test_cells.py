# Parameter file and build command checks

import klayout.db as kdb
import pytest

from oloprim import cells
from oloprim.primitives import fets, switch
from oloprim.__main__ import build, main

PROJECT_CELLS = ["nfet_pair_w2_l1", "pfet_pair_w2_l1", "nfet_mirror_1_1_2", "pfet_mirror_1_1_2", "pfet_pair_w2_l1_body_s", "nfet_mirror_1_1_2_rows2"]
PROJECT_SWITCHES = ["switch_compensated_w1", "switch_plain_w1", "switch_plain_w4", "switch_reset_w1"]
PROJECT_MIMS = ["mim_ratio_20_1", "mim_single_45f", "mim_ratio_1_1", "mim_ratio_7_2", "res_string_1meg", "pnp_1_8", "pnp_1_24"]
PROJECT_BLOCKS = ["integrator", "postamp", "comparator"]
PROJECT_SCHEMATICS = ["channel"]
LABEL_LAYERS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def expected(names):
    return sorted([f"gds/{name}.gds" for name in names] + [f"spice/{name}.spice" for name in names])


def labels(layout):
    top = layout.top_cell()
    found = set()
    for layer, datatype in LABEL_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    return found


# Parameter file
def test_project_file_loads():
    loaded = cells.load()
    assert list(loaded) == PROJECT_CELLS + PROJECT_SWITCHES + PROJECT_MIMS + PROJECT_BLOCKS + PROJECT_SCHEMATICS
    assert all(isinstance(loaded[name], fets.FetArray) for name in PROJECT_CELLS)
    assert all(isinstance(loaded[name], (switch.Switch, switch.ResetSwitch)) for name in PROJECT_SWITCHES)


def test_small_file_loads(cases):
    loaded = cells.load(cases / "small.toml")
    assert loaded["nfet_pair_min"].pattern == "DABBAD"
    assert loaded["pfet_mirror_1_2"].ports == ("da", "db", "g", "gb", "vdd")


def test_missing_file(cases):
    with pytest.raises(ValueError, match=r"^params: .*absent\.toml does not exist"):
        cells.load(cases / "absent.toml")


def test_folder_instead_of_file(cases):
    with pytest.raises(ValueError, match=r"^params: .* cannot be read"):
        cells.load(cases)


def test_garbled_file(cases):
    with pytest.raises(ValueError, match=r"^params: .*garbled\.toml is not valid TOML"):
        cells.load(cases / "garbled.toml")


def test_file_not_utf8(cases):
    with pytest.raises(ValueError, match=r"^params: .*latin1\.toml"):
        cells.load(cases / "latin1.toml")


def test_file_without_cells(cases):
    with pytest.raises(ValueError, match=r"^cells: .*no_cells\.toml lists no \[\[cell\]\]"):
        cells.load(cases / "no_cells.toml")


@pytest.mark.parametrize(
    "case, message",
    [
        ("unknown_kind.toml", r"^cell res_w1: kind 'inductor' is not one of"),
        ("unknown_key.toml", r"^cell nfet_pair_w2: width is not a parameter of a pair"),
        ("no_name.toml", r"^cell: an entry has no name"),
        ("twice.toml", r"^cell nfet_pair_w2_l1: listed twice"),
    ],
)
def test_bad_entry(cases, case, message):
    with pytest.raises(ValueError, match=message):
        cells.load(cases / case)


def test_bad_value_in_file(cases):
    with pytest.raises(ValueError, match=r"^cell nfet_pair_w03: w: 0\.3 um is under the minimum"):
        cells.load(cases / "narrow.toml")


def test_make_turns_lists_into_tuples():
    params = cells.make({"name": "m", "kind": "mirror", "units": [1, 2], "separate": ["A"]})
    assert params.ports == ("da", "db", "ga", "g", "vss")


def test_make_rejects_non_table():
    with pytest.raises(ValueError, match=r"^cell: every \[\[cell\]\] entry must be a table"):
        cells.make(["nfet_pair_w2_l1"])


# Build into a fresh folder
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(PROJECT_CELLS, out)
    return out


def test_build_writes_gds_and_spice(built):
    assert files(built) == expected(PROJECT_CELLS)


@pytest.mark.parametrize("name", PROJECT_CELLS)
def test_gds_reads_back(built, name):
    layout = kdb.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    assert [cell.name for cell in layout.top_cells()] == [name]


@pytest.mark.parametrize("name", PROJECT_CELLS)
def test_gds_labels_every_port(built, name):
    layout = kdb.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    ports = cells.load()[name].ports
    assert set(ports) <= labels(layout)


@pytest.mark.parametrize("name", PROJECT_CELLS)
def test_spice_matches_cell(built, name):
    text = (built / "spice" / f"{name}.spice").read_text()
    params = cells.load()[name]
    assert f".subckt {name} {' '.join(params.ports)}" in text.splitlines()
    assert text.splitlines()[-1] == f".ends {name}"


def test_build_from_small_file(tmp_path, cases):
    names = ["pfet_mirror_1_2", "nfet_pair_min"]
    build(names, tmp_path, cases / "small.toml")
    assert files(tmp_path) == expected(names)


def test_build_subset(tmp_path):
    build(["pfet_pair_w2_l1"], tmp_path)
    assert files(tmp_path) == expected(["pfet_pair_w2_l1"])


# Build failures leave nothing behind
def test_build_empty_list(tmp_path):
    out = tmp_path / "build"
    with pytest.raises(ValueError, match=r"^cells: the cell list is empty"):
        build([], out)
    assert not any(tmp_path.rglob("*"))


def test_build_unknown_cell(tmp_path):
    out = tmp_path / "build"
    with pytest.raises(ValueError, match=r"^cells: nfet_pair_w3 not in"):
        build(["nfet_pair_w2_l1", "nfet_pair_w3"], out)
    assert not any(tmp_path.rglob("*"))


def test_build_second_cell_bad(tmp_path, cases):
    out = tmp_path / "build"
    with pytest.raises(ValueError, match=r"^cell nfet_mirror_w03: w: 0\.3 um"):
        build(["nfet_pair_w2_l1", "nfet_mirror_w03"], out, cases / "second_bad.toml")
    assert not any(tmp_path.rglob("*"))


def test_build_first_cell_of_bad_file(tmp_path, cases):
    out = tmp_path / "build"
    with pytest.raises(ValueError, match=r"^cell nfet_mirror_w03: w: 0\.3 um"):
        build(["nfet_pair_w2_l1"], out, cases / "second_bad.toml")
    assert not any(tmp_path.rglob("*"))


# Command line
def test_main_bad_file(tmp_path, cases, capsys):
    out = tmp_path / "build"
    assert main(["build", "--out", str(out), "--params", str(cases / "second_bad.toml")]) == 2
    assert capsys.readouterr().err.startswith("oloprim: cell nfet_mirror_w03: w: 0.3 um")
    assert not any(tmp_path.rglob("*"))


def test_main_unknown_cell(tmp_path, capsys):
    out = tmp_path / "build"
    assert main(["build", "--out", str(out), "nfet_pair_w3"]) == 2
    assert capsys.readouterr().err.startswith("oloprim: cells:")
    assert not any(tmp_path.rglob("*"))


def test_main_builds_named_cell(tmp_path, capsys):
    out = tmp_path / "build"
    assert main(["build", "--out", str(out), "nfet_mirror_1_1_2"]) == 0
    assert files(out) == expected(["nfet_mirror_1_1_2"])
    assert capsys.readouterr().out.startswith("built nfet_mirror_1_1_2:")


def test_main_lists_cells(capsys, cases):
    assert main(["list", "--params", str(cases / "small.toml")]) == 0
    assert capsys.readouterr().out.split() == ["nfet_pair_min", "pfet_mirror_1_2"]


def test_drawing_error_names_the_cell(tmp_path, cases, monkeypatch):
    import oloprim.__main__ as command

    def refuse(params):
        raise ValueError("pattern: the plates cannot be joined")

    monkeypatch.setattr(command, "layout", refuse)
    with pytest.raises(ValueError, match="^cell nfet_pair_min: pattern: the plates cannot be joined$"):
        build(["nfet_pair_min"], tmp_path / "out", cases / "small.toml")
    assert not any(tmp_path.rglob("*"))
