# ============================================================================
# readings.py   tagged numeric lines from a simulator log
# ============================================================================

import math
from pathlib import Path


class ReadingError(ValueError):
    pass


def read_tagged(path, tag, columns):
    """Rows of `columns` floats from lines that start with `tag`."""
    path = Path(path)
    if not path.is_file():
        raise ReadingError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != columns + 1:
            raise ReadingError(f"{path}:{number}: expected {columns} values after {tag!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ReadingError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ReadingError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if not rows:
        raise ReadingError(f"{path}: no line starts with {tag!r}")
    return rows


def read_columns(path, columns):
    """Whitespace-separated numeric table, as written by ngspice's wrdata."""
    path = Path(path)
    if not path.is_file():
        raise ReadingError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise ReadingError(f"{path}:{number}: expected {columns} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ReadingError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ReadingError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if not rows:
        raise ReadingError(f"{path}: empty table")
    return rows
