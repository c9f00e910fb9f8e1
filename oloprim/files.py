# Files written whole or not at all

import contextlib
import os
import shutil
import signal
import threading
import tomllib
from pathlib import Path

import klayout.db as kdb

MARKER = ".incomplete"
STAGING = ".staging."
SIGNALS = {signal.SIGINT, signal.SIGTERM}


def write_all(folder, files):
    """Writes and checks every file in a staging folder, then moves them all in.

    Each item is a path relative to folder, a writer that fills a given path and
    a check that raises ValueError on a wrong file. A failed writer, check or
    target leaves folder as it was, and so does an exception or signal during
    the moves. A kill during the moves leaves the marker, which names the files
    that may be mixed.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # drop the staging folders of killed writes
    for stale in folder.glob(STAGING + "*"):
        shutil.rmtree(stale)
    staging = folder / f"{STAGING}{os.getpid()}"
    names = [str(name) for name, _, _ in files]
    previous = terminate_as_exit()
    try:
        staging.mkdir()

        # write and check every file
        for name, writer, check in files:
            path = staging / "new" / name
            path.parent.mkdir(parents=True, exist_ok=True)
            try:
                writer(path)
            except OSError as error:
                raise ValueError(f"{folder / name}: the new file could not be written ({error.strerror or error}), so nothing was replaced") from None
            try:
                check(path)
            except ValueError as problem:
                raise ValueError(f"{folder / name}: the new file {problem}, so nothing was replaced") from None
            sync(path)

        # check every target and keep the old files aside
        for name in names:
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            if target.is_dir():
                raise ValueError(f"{target}: is a folder, so nothing was replaced")
            if not os.access(target.parent, os.W_OK):
                raise ValueError(f"{target.parent}: the folder cannot be written, so nothing was replaced")
            if target.exists():
                (staging / "old" / name).parent.mkdir(parents=True, exist_ok=True)
                os.link(target, staging / "old" / name)

        move_in(folder, staging, names)
    finally:
        with held(SIGNALS):
            shutil.rmtree(staging, ignore_errors=True)
            if previous is not None:
                signal.signal(signal.SIGTERM, previous)


def move_in(folder, staging, names):
    """Moves the staged files in under the marker, or puts the old ones back."""
    earlier = marked(folder)
    mark(folder, staging, sorted(set(earlier) | set(names)))
    moved = []
    try:
        for name in names:
            moved.append(name)
            os.replace(staging / "new" / name, folder / name)
    except BaseException:
        # Hold off a second signal until every old file is back
        with held(SIGNALS):
            for name in reversed(moved):
                if (staging / "old" / name).exists():
                    os.replace(staging / "old" / name, folder / name)
                else:
                    (folder / name).unlink(missing_ok=True)
            mark(folder, staging, earlier)
        raise
    for parent in {(folder / name).parent for name in names}:
        sync(parent)
    mark(folder, staging, [name for name in earlier if name not in names])


def marked(folder):
    """Paths, relative to folder, that a killed write may have left mixed."""
    path = Path(folder) / MARKER
    return path.read_text(encoding="utf-8").splitlines() if path.exists() else []


def mark(folder, staging, names):
    if not names:
        (folder / MARKER).unlink(missing_ok=True)
        return
    (staging / MARKER).write_text("".join(f"{name}\n" for name in names), encoding="utf-8")
    sync(staging / MARKER)
    os.replace(staging / MARKER, folder / MARKER)
    sync(folder)


def sync(path):
    """Flushes a file or a folder to the disk, so that a power loss keeps it."""
    handle = os.open(path, os.O_RDONLY)
    try:
        os.fsync(handle)
    finally:
        os.close(handle)


def terminate_as_exit():
    """Makes SIGTERM raise SystemExit, so that cleanup runs. Returns the old handler."""
    if threading.current_thread() is not threading.main_thread():
        return None

    # leave a SIGTERM that the caller ignores ignored
    if signal.getsignal(signal.SIGTERM) is signal.SIG_IGN:
        return None
    return signal.signal(signal.SIGTERM, terminated)


def terminated(number, frame):
    raise SystemExit(128 + number)


@contextlib.contextmanager
def held(signals):
    before = signal.pthread_sigmask(signal.SIG_BLOCK, signals)
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, before)


# Writers

def text(content):
    """A writer of text in UTF-8."""
    def write(path):
        with open(path, "w", encoding="utf-8") as out:
            out.write(content)
    return write


# Checks of written files

def present(path):
    if not path.is_file():
        raise ValueError("was not written")
    if path.stat().st_size == 0:
        raise ValueError("is empty")


def read(path):
    present(path)
    return path.read_text(encoding="utf-8", errors="replace")


def layout(name):
    """A check that a GDS file reads back with name as its one top cell."""
    def check(path):
        present(path)
        drawn = kdb.Layout()
        try:
            drawn.read(str(path))
        except RuntimeError as error:
            reason = str(error).partition(", in file:")[0].removesuffix(" in Layout.read")
            raise ValueError(f"does not read back as a layout ({reason})") from None
        tops = [cell.name for cell in drawn.top_cells()]
        if tops != [name]:
            raise ValueError(f"has the top cells {', '.join(tops) or 'none'} instead of {name}")
    return check


def subcircuit(name):
    """A check that a SPICE file holds .subckt name and ends with its .ends."""
    def check(path):
        lines = read(path).splitlines()
        if not any(line.split()[:2] == [".subckt", name] for line in lines):
            raise ValueError(f"has no .subckt {name} line")
        if lines[-1] != f".ends {name}":
            raise ValueError(f"does not end with .ends {name}")
    return check


def toml(tables):
    """A check that a TOML file parses and holds the given tables."""
    def check(path):
        try:
            record = tomllib.loads(read(path))
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"is not valid TOML ({error})") from None
        missing = [table for table in tables if not isinstance(record.get(table), dict)]
        if missing:
            raise ValueError(f"lacks the table {', '.join(missing)}")
    return check


def parameters(names):
    """A check that a SPICE file sets every given .param."""
    def check(path):
        found = {line.removeprefix(".param ").partition("=")[0].strip() for line in read(path).splitlines() if line.startswith(".param ")}
        missing = [name for name in names if name not in found]
        if missing:
            raise ValueError(f"lacks .param {', '.join(missing)}")
    return check
