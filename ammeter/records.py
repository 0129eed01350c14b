# ============================================================================
# records.py   tables of runs recorded outside CI
# ============================================================================

import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class RecordError(ValueError):
    pass


def read_figures(path):
    """{name: value} from a bench's own 'name = value' lines."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {match.group(1)} is not finite")
        values[match.group(1)] = value
    if not values:
        raise RecordError(f"{path}: no figures")
    return values


def figures_table(paths, names):
    """Markdown table, a row per figure and a column per log, named by its stem."""
    columns = {Path(path).stem: read_figures(path) for path in paths}
    lines = ["| Figure | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for name in names:
        cells = []
        for stem, values in columns.items():
            if name not in values:
                raise RecordError(f"{stem}: no figure {name}")
            cells.append(f"{values[name]:.4g}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def rows_table(paths):
    """signoff's own row tables of several runs, merged under one header."""
    header, body = None, []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise RecordError(f"{path}: no such file")
        lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
        if len(lines) < 3:
            raise RecordError(f"{path}: no rows")
        if header is None:
            header = lines[:2]
        elif lines[:2] != header:
            raise RecordError(f"{path}: its columns differ from the first table's")
        body += lines[2:]
    if header is None:
        raise RecordError("no tables given")
    return "\n".join(header + body) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: records.py rows|figures:NAME,NAME OUTPUT FILE...", file=sys.stderr)
        return 2
    kind, output, paths = argv[0], Path(argv[1]), argv[2:]
    try:
        if kind == "rows":
            body = rows_table(paths)
        elif kind.startswith("figures:"):
            body = figures_table(paths, kind.split(":", 1)[1].split(","))
        else:
            raise RecordError(f"unknown table kind {kind!r}")
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    target = output.stem.split("_")[0]
    output.write_text(f"<!-- written by ammeter/records.py; remake with make {target} -->\n\n{body}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
