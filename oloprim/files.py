# Files written whole or not at all

import os
import tempfile


def write_all(files):
    """Writes every file beside its place first, then moves them all in.

    Each item is a path and a writer that fills a given temporary path. Where a
    writer fails, every temporary file is removed and nothing is moved.
    """
    staged = []
    try:
        for path, writer in files:
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=path.suffix, dir=path.parent)
            os.close(handle)
            staged.append((temporary, path))
            writer(temporary)
    except BaseException:
        for temporary, _ in staged:
            os.unlink(temporary)
        raise
    for temporary, path in staged:
        os.replace(temporary, path)


def text(content):
    """A writer of text in UTF-8."""
    def write(path):
        with open(path, "w", encoding="utf-8") as out:
            out.write(content)
    return write
