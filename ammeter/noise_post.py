# ============================================================================
# noise_post.py   input-referred noise per sample from two .noise runs
# ============================================================================

import math
import os
import sys

from . import noise
from .readings import ReadingError, read_columns, read_tagged

WINDOW_S = 100e-6


def input_referred(folder):
    """Input-referred rms noise per sample, in A, and its parts.

    The integrator output is sampled twice, T apart, so its density is
    weighted by 4 sin^2(pi f T). The buffer output in hold is read once, so
    its density is integrated plainly. Each capacitor that the deck lists as
    sampled adds kT/C, divided by its gain ratio to the output. All of it is
    referred to the input by the transimpedance T / C_F, with C_F taken from
    the same run's AC transfer.
    """
    integrator = read_columns(os.path.join(folder, "noise_integrator.txt"), 2)
    buffer = read_columns(os.path.join(folder, "noise_buffer.txt"), 2)
    transfer = read_tagged(os.path.join(folder, "run.log"), "noise_transfer", 2)
    if len(transfer) != 1:
        raise ReadingError("run.log: one noise_transfer line expected")
    sampled = read_tagged(os.path.join(folder, "run.log"), "noise_sampled", 2)
    temperature = float(os.environ["SIGNOFF_TEMP"])

    frequency, ohms = transfer[0]
    if not frequency > 0 or not ohms > 0:
        raise ValueError("the transfer must be positive")
    feedback = 1.0 / (2.0 * math.pi * frequency * ohms)
    to_input = feedback / WINDOW_S

    integrator_variance = noise.difference_variance(
        [row[0] for row in integrator], [row[1] ** 2 for row in integrator], WINDOW_S
    )
    buffer_variance = noise.band_variance(
        [row[0] for row in buffer], [row[1] ** 2 for row in buffer]
    )
    sampled_variance = 0.0
    for capacitance, ratio in sampled:
        if not capacitance > 0 or not ratio >= 1:
            raise ValueError("a sampled capacitor needs C > 0 and a ratio of at least 1")
        sampled_variance += noise.sampled_ktc(capacitance, temperature) / ratio**2

    parts = {
        "integrator": math.sqrt(integrator_variance) * to_input,
        "buffer": math.sqrt(buffer_variance) * to_input,
        "sampled": math.sqrt(sampled_variance) * to_input,
    }
    total = math.sqrt(sum(value**2 for value in parts.values()))
    return total, parts, feedback


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        total, parts, feedback = input_referred(folder)
    except KeyError as error:
        print(f"noise: {error} is not set", file=sys.stderr)
        return 1
    except (ReadingError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"noise_pa = {total * 1e12:.4f}")
    print(f"noise_integrator_pa = {parts['integrator'] * 1e12:.4f}")
    print(f"noise_buffer_pa = {parts['buffer'] * 1e12:.4f}")
    print(f"noise_sampled_pa = {parts['sampled'] * 1e12:.4f}")
    print(f"noise_cf_pf = {feedback * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
