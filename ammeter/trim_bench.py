# ============================================================================
# trim_bench.py   trim search from one known current, then +-20 nA
# ============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import ExitStack
from pathlib import Path

from . import trim
from .session import Session

KNOWN_NA = 20.0

# Cycles after a new current, the last one read. With 1 nF the double layer
# takes several cycles to reach its periodic state after a step of current.
# At zero current it still drifts after wake-up (3.2, 2.5 and 2.1 mV in
# conversions 2 to 4 at tt), so the zero run keeps step with the others.
SETTLE = {"20p": 2, "1n": 4}

# Cycles after a new code at full scale. C_F sets how far we falls in the
# window, so with 1 nF the first conversion after a change from code 32 to
# 12 read 0.18% from its settled value and the second 0.04% (ss_cold).
AFTER_CODE = {"20p": 1, "1n": 2}

# The nominal code, and one on each side near the codes that the cap corners
# need (14 and 56), so the step as built is taken close to the answer.
NOMINAL_CODE = 32
SIDE_CODES   = (12, 52)

# Each trim runs three ngspice sessions under one job of the sign-off, so
# the machine carries more runs than cores. At a lower priority the trims
# take the cores that the single-run benches running beside them leave idle.
NICENESS = 10


def side_by_side(jobs):
    """Runs each (callable, args) at once and returns their results in order."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job, *args) for job, *args in jobs]
        return [future.result() for future in futures]


def convert(session, cycles, code=None):
    """Reading after `cycles` more conversions, at a new code if one is given."""
    if code is not None and code != session.code:
        session.set_code(code)
    session.advance(cycles)
    return session.read()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    cel = os.environ.get("SIGNOFF_CEL", "20p")
    if cel not in SETTLE:
        print(f"trim: unknown electrode {cel!r}", file=sys.stderr)
        return 1
    settle, after = SETTLE[cel], AFTER_CODE[cel]
    os.nice(NICENESS)

    try:
        with ExitStack() as stack:
            zero, known, minus = (
                stack.enter_context(Session(folder / name, name, cel, NOMINAL_CODE, current))
                for name, current in (("zero", 0.0), ("known", KNOWN_NA), ("minus", -KNOWN_NA))
            )

            # nominal code; the minus run only settles
            zero_32, known_32, _ = side_by_side([
                (convert, zero, settle), (convert, known, settle), (minus.advance, settle),
            ])
            gain = trim.gain_mohm(known_32, zero_32, KNOWN_NA)
            first, _ = trim.pick_code(gain, NOMINAL_CODE)
            untrimmed = trim.gain_error_pct([(KNOWN_NA, known_32)], zero_32)

            # the drawn law says which side; that side's code gives the step as built
            side = SIDE_CODES[0] if first < NOMINAL_CODE else SIDE_CODES[1]
            zero_side, known_side = side_by_side([
                (convert, zero, after, side), (convert, known, after, side),
            ])
            code, ideal = trim.refine_code((NOMINAL_CODE, gain),
                                           (side, trim.gain_mohm(known_side, zero_side, KNOWN_NA)))

            # check at the chosen code across full scale
            readings = {zero: zero_side, known: known_side}
            runs = [run for run in (zero, known) if run.code != code] + [minus]
            values = side_by_side([(convert, run, after, code) for run in runs])
            readings.update(zip(runs, values))
            trimmed = trim.gain_error_pct(
                [(KNOWN_NA, readings[known]), (-KNOWN_NA, readings[minus])], readings[zero]
            )
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"untrimmed_gain_mohm = {gain:.5f}")
    print(f"untrimmed_error_pct = {abs(untrimmed):.5f}")
    print(f"trim_code_first = {first}")
    print(f"trim_code = {code}")
    print(f"trim_code_ideal = {ideal:.3f}")
    print(f"trim_zero_mv = {readings[zero] * 1e3:.4f}")
    print(f"gain_error_signed_pct = {trimmed:.5f}")
    print(f"gain_error_pct = {abs(trimmed):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
