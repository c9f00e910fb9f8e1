# Staged writing of the build and sizing files

import os
import re
import signal
import subprocess
import sys
import time

import klayout.db as kdb
import pytest

from oloprim.primitives import draw
from oloprim import files
from oloprim import __main__ as cli
from oloprim.__main__ import build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["pair_a", "pair_b"]

# A build that moves its first file in and then gets the signal given as argv[1]
SIGNALLED = """
import os, signal, sys
from oloprim.__main__ import main
number, out, params, *cells = sys.argv[1:]

# A job that a non-interactive shell starts in the background inherits SIGINT
# as ignored, so restore Python's own handler, as an interactive shell gives it
signal.signal(signal.SIGINT, signal.default_int_handler)
real = os.replace
moved = []

def replace(source, target):
    real(source, target)
    if str(target).endswith((".gds", ".spice")) and not moved:
        moved.append(target)
        os.kill(os.getpid(), int(number))

os.replace = replace
sys.exit(main(["build", "--out", out, "--params", params, *cells]))
"""


def snapshot(folder):
    """Every file under folder, hidden ones included, with its bytes."""
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def staging_left(folder):
    return list(folder.glob(files.STAGING + "*"))


@pytest.fixture
def before(cases):
    return cases / "files_before.toml"


@pytest.fixture
def after(cases):
    return cases / "files_after.toml"


@pytest.fixture
def out(tmp_path, before):
    folder = tmp_path / "out"
    build(CELLS, folder, before)
    return folder


def signalled(number, out, params, *cells):
    return subprocess.run([sys.executable, "-c", SIGNALLED, str(number), str(out), str(params), *cells],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# Written files checked before the move
def write_nothing(canvas, path):
    pass


def write_empty(canvas, path):
    open(path, "wb").close()


def write_truncated(canvas, path):
    # Cut the end off as a full disk did
    canvas.layout.write(str(path))
    os.truncate(path, os.path.getsize(path) - 2500)


def write_renamed(canvas, path):
    canvas.cell.name = "other"
    canvas.layout.write(str(path))


@pytest.mark.parametrize("writer, problem", [
    (write_nothing, "was not written"),
    (write_empty, "is empty"),
    (write_truncated, r"does not read back as a layout \(Unexpected end-of-file"),
    (write_renamed, "has the top cells other instead of pair_a"),
])
def test_bad_gds_replaces_nothing(out, after, monkeypatch, writer, problem):
    installed = snapshot(out)
    monkeypatch.setattr(draw.Canvas, "write", writer)
    with pytest.raises(ValueError, match=rf"^{re.escape(str(out / 'gds' / 'pair_a.gds'))}: the new file {problem}.*, so nothing was replaced$"):
        build(CELLS, out, after)
    assert snapshot(out) == installed
    assert not staging_left(out)


@pytest.mark.parametrize("change, problem", [
    (lambda text: "", "is empty"),
    (lambda text: text[: len(text) // 2], "does not end with .ends pair_a"),
    (lambda text: text.replace(".subckt pair_a", ".subckt other"), "has no .subckt pair_a line"),
])
def test_bad_spice_replaces_nothing(out, after, monkeypatch, change, problem):
    installed = snapshot(out)
    plain = files.text
    monkeypatch.setattr(files, "text", lambda content: plain(change(content)))
    with pytest.raises(ValueError, match=rf"^{re.escape(str(out / 'spice' / 'pair_a.spice'))}: the new file {problem}, so nothing was replaced$"):
        build(CELLS, out, after)
    assert snapshot(out) == installed
    assert not staging_left(out)


def test_bad_gds_through_command(out, after, monkeypatch, capsys):
    installed = snapshot(out)
    monkeypatch.setattr(draw.Canvas, "write", write_empty)
    assert cli.main(["build", "--out", str(out), "--params", str(after), *CELLS]) == 2
    assert capsys.readouterr().err == f"oloprim: {out / 'gds' / 'pair_a.gds'}: the new file is empty, so nothing was replaced\n"
    assert snapshot(out) == installed


def test_full_disk_through_command(out, after, monkeypatch, capsys):
    print("klayout's write error on a full disk ends in a clear error, and the installed files stay")
    installed = snapshot(out)

    def full(layout, path, options):
        raise RuntimeError(f"Write error on file: {path} (errno=28), writing layer 67/44, writing cell 'pair_a' in Layout.write")

    monkeypatch.setattr(draw.kdb.Layout, "write", full)
    assert cli.main(["build", "--out", str(out), "--params", str(after), *CELLS]) == 2
    assert capsys.readouterr().err == f"oloprim: {out / 'gds' / 'pair_a.gds'}: the new file could not be written (No space left on device), so nothing was replaced\n"
    assert snapshot(out) == installed


def test_full_disk_on_a_netlist(out, after, monkeypatch, capsys):
    print("a netlist that cannot be written ends in a clear error, and the installed files stay")
    installed = snapshot(out)

    def full(content):
        def write(path):
            raise OSError(28, "No space left on device", str(path))
        return write

    monkeypatch.setattr(files, "text", full)
    assert cli.main(["build", "--out", str(out), "--params", str(after), *CELLS]) == 2
    assert capsys.readouterr().err == f"oloprim: {out / 'spice' / 'pair_a.spice'}: the new file could not be written (No space left on device), so nothing was replaced\n"
    assert snapshot(out) == installed


def sized(cases, out):
    return cli.main(["size", "--recorded", str(cases / "sizing_fets.out"), str(cases / "sizing_switch.out"), "--out", str(out)])


@pytest.mark.parametrize("name, change, problem", [
    ("sizing.toml", lambda text: "", "is empty"),
    ("sizing.toml", lambda text: text[: text.index("[pair]")], "lacks the table pair"),
    ("sizing.toml", lambda text: text + "[cint]\n", "is not valid TOML"),
    ("sizing.spice", lambda text: text.replace(".param pair_l_um", "* pair_l_um"), "lacks .param pair_l_um"),
    ("sizing.spice", lambda text: "", "is empty"),
])
def test_bad_sizing_record_replaces_nothing(cases, tmp_path, monkeypatch, capsys, name, change, problem):
    out = tmp_path / "design"
    assert sized(cases, out) == 0
    installed = snapshot(out)
    plain = files.text
    comment = "#" if name.endswith(".toml") else "*"
    monkeypatch.setattr(files, "text", lambda content: plain(change(content) if content.startswith(comment) else content))
    assert sized(cases, out) == 2
    assert capsys.readouterr().err.startswith(f"oloprim: {out / name}: the new file {problem}")
    assert snapshot(out) == installed
    assert not staging_left(out)


# Interrupted moves
def test_ignored_sigterm_stays_ignored(tmp_path):
    print("a build run with SIGTERM ignored leaves it ignored, during the write and after")
    seen = []

    def write(path):
        seen.append(signal.getsignal(signal.SIGTERM))
        path.write_text("* x\n.subckt x a\n.ends x\n")

    before = signal.signal(signal.SIGTERM, signal.SIG_IGN)
    try:
        files.write_all(tmp_path, [("x.spice", write, files.subcircuit("x"))])
        assert seen == [signal.SIG_IGN]
        assert signal.getsignal(signal.SIGTERM) is signal.SIG_IGN
    finally:
        signal.signal(signal.SIGTERM, before)


def test_exception_during_moves_puts_old_files_back(out, after, monkeypatch):
    installed = snapshot(out)
    handler = signal.getsignal(signal.SIGTERM)
    real = os.replace
    moves = []

    def replace(source, target):
        if str(target).endswith((".gds", ".spice")):
            moves.append(target)
            if len(moves) == 2:
                raise OSError(28, "No space left on device", str(target))
        real(source, target)

    monkeypatch.setattr(files.os, "replace", replace)
    with pytest.raises(OSError, match="No space left"):
        build(CELLS, out, after)
    print(f"moves tried: {len(moves)}")
    assert snapshot(out) == installed
    assert not staging_left(out)
    assert signal.getsignal(signal.SIGTERM) is handler


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_signal_during_moves_puts_old_files_back(out, before, after, number):
    installed = snapshot(out)
    run = signalled(number, out, after, *CELLS)
    print(f"signal {number}: exit {run.returncode}")
    assert snapshot(out) == installed
    assert not staging_left(out)
    assert run.returncode != 0


def test_folder_as_target_replaces_nothing(out, after):
    target = out / "spice" / "pair_b.spice"
    target.unlink()
    target.mkdir()
    installed = snapshot(out)
    with pytest.raises(ValueError, match=rf"^{re.escape(str(target))}: is a folder, so nothing was replaced$"):
        build(CELLS, out, after)
    assert snapshot(out) == installed
    assert target.is_dir()
    assert not staging_left(out)


def test_killed_build_is_redone(out, tmp_path, after, capsys):
    run = signalled(signal.SIGKILL, out, after, *CELLS)
    assert run.returncode == -signal.SIGKILL
    killed = snapshot(out)
    capsys.readouterr()

    # build another cell, which must also redo the marked ones
    build(["mirror_c"], out, after)
    fresh = tmp_path / "fresh"
    build(["mirror_c", *CELLS], fresh, after)
    assert snapshot(out) == snapshot(fresh)
    assert not staging_left(out)
    assert killed[".incomplete"] == b"gds/pair_a.gds\ngds/pair_b.gds\nspice/pair_a.spice\nspice/pair_b.spice\n"
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == f"{out / '.incomplete'}: left by an interrupted build, building pair_a, pair_b again"
    assert [line.split(":")[0] for line in printed[1:4]] == ["built mirror_c", "built pair_a", "built pair_b"]


def test_marker_with_unknown_cell(out, before):
    (out / ".incomplete").write_text("gds/ghost.gds\n")
    with pytest.raises(ValueError, match="^cells: ghost not in"):
        build(CELLS, out, before)


# File modes
@pytest.mark.parametrize("umask, mode", [(0o022, 0o644), (0o077, 0o600)])
def test_files_follow_umask(tmp_path, cases, before, umask, mode):
    earlier = os.umask(umask)
    try:
        build(["pair_a"], tmp_path / "out", before)
        assert sized(cases, tmp_path / "design") == 0
    finally:
        os.umask(earlier)
    for path in ("out/gds/pair_a.gds", "out/spice/pair_a.spice", "design/sizing.toml", "design/sizing.spice"):
        assert oct(os.stat(tmp_path / path).st_mode & 0o777) == oct(mode), path


# Same bytes on a rebuild
def test_rebuild_is_byte_identical(tmp_path):
    names = ["nfet_pair_w2_l1", "mim_single_45f", "switch_plain_w1"]
    build(names, tmp_path / "one")

    # wait into another second, which a GDS timestamp would show
    time.sleep(1.1)
    build(names, tmp_path / "two")
    assert snapshot(tmp_path / "one") == snapshot(tmp_path / "two")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "two" / "gds" / "mim_single_45f.gds"))
    assert layout.top_cell().name == "mim_single_45f"


def test_cell_named_twice_is_built_once(tmp_path, before, capsys):
    build(["pair_a", "pair_a"], tmp_path, before)
    assert [line.split(":")[0] for line in capsys.readouterr().out.splitlines()] == ["built pair_a"]
    assert sorted(snapshot(tmp_path)) == ["gds/pair_a.gds", "spice/pair_a.spice"]
