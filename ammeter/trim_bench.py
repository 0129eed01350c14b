# ============================================================================
# trim_bench.py   trim search from one known current, then +-20 nA
# ============================================================================

import os
import sys

from . import conversions, trim

KNOWN_NA = 20.0

# Cycles per current, the last one read. With 1 nF the double layer takes
# several cycles to reach its periodic state after a step of current.
REPEATS = {"20p": 2, "1n": 4}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    cel = os.environ.get("SIGNOFF_CEL", "20p")
    if cel not in REPEATS:
        print(f"trim: unknown electrode {cel!r}", file=sys.stderr)
        return 1
    repeats = REPEATS[cel]

    try:
        # search at the nominal code, from the known current and a zero
        search = conversions.run(folder, "search", cel, 32, [0.0, KNOWN_NA], repeats)
        gain = trim.gain_mohm(search[KNOWN_NA], search[0.0], KNOWN_NA)
        first, ideal = trim.pick_code(gain, 32)
        untrimmed = trim.gain_error_pct([(KNOWN_NA, search[KNOWN_NA])], search[0.0])

        # The drawn law misses by up to two codes at the cap corners, so a
        # second search at its code measures the step as built.
        code = first
        if first != 32:
            again = conversions.run(folder, "refine", cel, first, [0.0, KNOWN_NA], repeats)
            refined = trim.gain_mohm(again[KNOWN_NA], again[0.0], KNOWN_NA)
            code, ideal = trim.refine_code((32, gain), (first, refined))

        # check at the chosen code across full scale
        check = conversions.run(folder, "check", cel, code, [0.0, KNOWN_NA, -KNOWN_NA], repeats)
        trimmed = trim.gain_error_pct(
            [(KNOWN_NA, check[KNOWN_NA]), (-KNOWN_NA, check[-KNOWN_NA])], check[0.0]
        )
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"untrimmed_gain_mohm = {gain:.5f}")
    print(f"untrimmed_error_pct = {abs(untrimmed):.5f}")
    print(f"trim_code_first = {first}")
    print(f"trim_code = {code}")
    print(f"trim_code_ideal = {ideal:.3f}")
    print(f"trim_zero_mv = {check[0.0] * 1e3:.4f}")
    print(f"gain_error_signed_pct = {trimmed:.5f}")
    print(f"gain_error_pct = {abs(trimmed):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
