# ============================================================================
# inl.py   integral nonlinearity of the transfer
# ============================================================================

import os
import sys

from .readings import ReadingError, read_tagged

FULL_SCALE_NA = 20.0


def fit_line(currents, outputs):
    count = len(currents)
    mean_i = sum(currents) / count
    mean_v = sum(outputs) / count
    spread = sum((i - mean_i) ** 2 for i in currents)
    if spread == 0:
        raise ValueError("all currents are equal")
    slope = sum((i - mean_i) * (v - mean_v) for i, v in zip(currents, outputs)) / spread
    return slope, mean_v - slope * mean_i


def inl_percent(currents_na, outputs_v, full_scale_na=FULL_SCALE_NA):
    """Largest distance from the least-squares line, in % of full scale.

    The residual is referred to the input through the fitted slope, so the
    figure does not depend on the gain.
    """
    if len(currents_na) != len(outputs_v):
        raise ValueError("currents and outputs differ in length")
    if len(currents_na) < 3:
        raise ValueError("at least three points are needed")

    slope, intercept = fit_line(currents_na, outputs_v)
    if slope == 0:
        raise ValueError("the output does not move with the current")

    worst = max(abs(v - (slope * i + intercept)) for i, v in zip(currents_na, outputs_v))
    return worst / abs(slope) / full_scale_na * 100.0, slope, intercept


# ----------------------------------------------------------------------------
# Post script of the inl bench
# ----------------------------------------------------------------------------

# the specification's nine currents of one cycle each
POINTS = 9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        rows = read_tagged(os.path.join(folder, "run.log"), "inl_point", 2)
        if len(rows) != POINTS:
            raise ReadingError(f"run.log: {len(rows)} conversions read, {POINTS} expected")
        currents = [row[0] for row in rows]
        outputs = [row[1] for row in rows]
        inl, slope, intercept = inl_percent(currents, outputs)
    except (ReadingError, ValueError) as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1

    print(f"inl_points = {len(rows)}")
    print(f"inl_pct = {inl:.5f}")
    print(f"inl_gain_mohm = {slope * 1e3:.5f}")
    print(f"inl_intercept_mv = {intercept * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
