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

# The nominal code, and one on each side near the codes that the cap corners
# need (14 and 56), so the step as built is taken close to the answer.
NOMINAL_CODE = 32
SIDE_CODES   = (12, 52)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    cel = os.environ.get("SIGNOFF_CEL", "20p")
    if cel not in REPEATS:
        print(f"trim: unknown electrode {cel!r}", file=sys.stderr)
        return 1
    repeats = REPEATS[cel]

    try:
        # search: zero and the known current at three codes, side by side
        codes = (NOMINAL_CODE, *SIDE_CODES)
        runs = [(f"search{code}_{tag}", code, current)
                for code in codes for tag, current in (("zero", 0.0), ("known", KNOWN_NA))]
        search = conversions.run_apart(folder, runs, cel, repeats)
        zero = {code: search[f"search{code}_zero"] for code in codes}
        gains = {code: trim.gain_mohm(search[f"search{code}_known"], zero[code], KNOWN_NA)
                 for code in codes}

        gain = gains[NOMINAL_CODE]
        first, _ = trim.pick_code(gain, NOMINAL_CODE)
        untrimmed = trim.gain_error_pct([(KNOWN_NA, search[f"search{NOMINAL_CODE}_known"])],
                                        zero[NOMINAL_CODE])

        # the drawn law says which side; that side's code gives the step as built
        side = SIDE_CODES[0] if first < NOMINAL_CODE else SIDE_CODES[1]
        code, ideal = trim.refine_code((NOMINAL_CODE, gain), (side, gains[side]))

        # check at the chosen code across full scale; a search run at the
        # same code and current is the same deck, so it is not run again
        known = {(code, current): search[name] for name, code, current in runs}
        wanted = [(f"check_{tag}", code, current)
                  for tag, current in (("zero", 0.0), ("plus", KNOWN_NA), ("minus", -KNOWN_NA))]
        check = conversions.run_apart(
            folder, [run for run in wanted if (run[1], run[2]) not in known], cel, repeats
        )
        check.update({name: known[(code, current)] for name, code, current in wanted
                      if (code, current) in known})
        trimmed = trim.gain_error_pct(
            [(KNOWN_NA, check["check_plus"]), (-KNOWN_NA, check["check_minus"])], check["check_zero"]
        )
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"untrimmed_gain_mohm = {gain:.5f}")
    print(f"untrimmed_error_pct = {abs(untrimmed):.5f}")
    print(f"trim_code_first = {first}")
    print(f"trim_code = {code}")
    print(f"trim_code_ideal = {ideal:.3f}")
    print(f"trim_zero_mv = {check['check_zero'] * 1e3:.4f}")
    print(f"gain_error_signed_pct = {trimmed:.5f}")
    print(f"gain_error_pct = {abs(trimmed):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
