# ============================================================================
# transfer.py   transfer and trim record from a sign-off's logs
# ============================================================================

import re
import sys
from pathlib import Path

from .inl import POINTS, inl_percent
from .readings import ReadingError, read_tagged

CORNERS  = ("tt", "ss_cold", "ff_hot")
KNOWN_NA = 20.0
BITS     = 6

SESSION = re.compile(r"session at code (\d+), C_dl (\S+), (\S+) nA")
ALTER   = re.compile(r"alter vt(\d) dc = (\S+)")
READING = re.compile(r"^conversion (\d+) (\S+)\s*$")


def corner_order(name):
    corner = next((corner for corner in CORNERS if name.startswith(corner)), None)
    return (CORNERS.index(corner) if corner else len(CORNERS), name)


# ----------------------------------------------------------------------------
# inl runs
# ----------------------------------------------------------------------------

def inl_points(log):
    """(current_na, output_v) of the inl bench, in the order it ran them."""
    rows = read_tagged(log, "inl_point", 2)
    if len(rows) != POINTS:
        raise ReadingError(f"{log}: {len(rows)} conversions read, {POINTS} expected")
    return [(row[0], row[1]) for row in rows]


def transfer_table(runs):
    """Markdown tables of the nine points of each corner, and their fit."""
    corners = list(runs)
    currents = [current for current, _ in runs[corners[0]]]
    for corner in corners:
        if [current for current, _ in runs[corner]] != currents:
            raise ReadingError(f"{corner}: its currents differ from {corners[0]}'s")

    lines = ["| Current (nA) | " + " | ".join(f"{corner} (mV)" for corner in corners) + " |",
             "|---" * (len(corners) + 1) + "|"]
    for index, current in enumerate(currents):
        cells = [f"{runs[corner][index][1] * 1e3:.3f}" for corner in corners]
        lines.append(f"| {current:g} | " + " | ".join(cells) + " |")

    lines += ["", "| Corner | Gain (MOhm) | Intercept (mV) | INL (% of full scale) |",
              "|---|---|---|---|"]
    for corner in corners:
        inl, slope, intercept = inl_percent(*zip(*runs[corner]))
        lines.append(f"| {corner} | {slope * 1e3:.4f} | {intercept * 1e3:.3f} | {inl:.4f} |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# trim runs
# ----------------------------------------------------------------------------

def session_readings(log):
    """{cycle: (code, current_na, output_v)} from one trim session's log.

    The code is followed through the alter commands that the session sent
    before each conversion.
    """
    log = Path(log)
    if not log.is_file():
        raise ReadingError(f"{log}: no such file")
    deck = log.with_suffix(".sp")
    if not deck.is_file():
        raise ReadingError(f"{deck}: no such file")
    title = SESSION.match(deck.read_text().splitlines()[0])
    if not title:
        raise ReadingError(f"{deck}: not a trim session")
    code, current = int(title.group(1)), float(title.group(3))

    bits = [code >> bit & 1 for bit in range(BITS)]
    readings = {}
    for line in log.read_text(errors="replace").splitlines():
        altered = ALTER.search(line)
        if altered:
            bits[int(altered.group(1))] = 0 if altered.group(2) == "0" else 1
            continue
        found = READING.match(line.strip())
        if found:
            try:
                volts = float(found.group(2))
            except ValueError:
                raise ReadingError(f"{log}: not a number in {line.strip()!r}") from None
            code = sum(bit << index for index, bit in enumerate(bits))
            readings[int(found.group(1))] = (code, current, volts)
    if not readings:
        raise ReadingError(f"{log}: no conversion read")
    return readings


def chosen_code(log):
    found = re.search(r"^trim_code = (\d+)\s*$", Path(log).read_text(errors="replace"), re.M)
    if not found:
        raise ReadingError(f"{log}: no trim_code")
    return int(found.group(1))


def trim_points(folder):
    """(code, zero_v, known_v, gain_mohm) at every code that one trim run read."""
    folder = Path(folder)
    zero = session_readings(folder / "zero" / "zero.log")
    known = session_readings(folder / "known" / "known.log")
    points = []
    for cycle in sorted(known):
        if cycle not in zero:
            continue
        code, _, known_v = known[cycle]
        zero_code, _, zero_v = zero[cycle]
        if zero_code != code:
            raise ReadingError(f"{folder}: conversion {cycle} at code {code} and {zero_code}")
        points.append((code, zero_v, known_v, (known_v - zero_v) / KNOWN_NA * 1e3))
    if not points:
        raise ReadingError(f"{folder}: no conversion of the known and zero runs matches")
    return points


def trim_table(runs):
    lines = ["| Run | Code | Zero (mV) | +20 nA (mV) | Gain (MOhm) | Picked |",
             "|---|---|---|---|---|---|"]
    for name, (points, picked) in runs.items():
        for code, zero_v, known_v, gain in points:
            mark = "yes" if code == picked else ""
            lines.append(f"| {name} | {code} | {zero_v * 1e3:.3f} | {known_v * 1e3:.3f} "
                         f"| {gain:.4f} | {mark} |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def record(spec):
    spec = Path(spec)
    inl_runs = sorted((path.parent.name for path in spec.glob("inl/*/run.log")), key=corner_order)
    trim_runs = sorted((path.parent.name for path in spec.glob("trim/*/command.log")),
                       key=corner_order)
    if not inl_runs:
        raise ReadingError(f"{spec}: no inl run")
    if not trim_runs:
        raise ReadingError(f"{spec}: no trim run")

    transfer = transfer_table({name: inl_points(spec / "inl" / name / "run.log")
                               for name in inl_runs})
    trim = trim_table({name: (trim_points(spec / "trim" / name),
                              chosen_code(spec / "trim" / name / "command.log"))
                       for name in trim_runs})
    return ("<!-- written by ammeter/transfer.py from the inl and trim logs of one sign-off;"
            " remake with make transfer -->\n\n"
            "Nine conversions of the inl bench at each corner, code 32, 20 pF electrode:\n\n"
            f"{transfer}\n"
            "Conversions of the trim bench at each code it read, zero current and +20 nA:\n\n"
            f"{trim}")


def main(argv):
    if len(argv) != 2:
        print("usage: transfer.py SIGNOFF_SPEC_FOLDER OUTPUT", file=sys.stderr)
        return 2
    try:
        text = record(argv[0])
    except (ReadingError, ValueError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    output = Path(argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
