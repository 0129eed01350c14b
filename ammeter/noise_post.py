# ============================================================================
# noise_post.py   input-referred noise per sample from two .noise runs
# ============================================================================

import math
import os
import sys

from . import noise
from .readings import ReadingError, read_columns, read_tagged

WINDOW_S = 100e-6


def _spectrum(path):
    rows = read_columns(path, 2)
    return [row[0] for row in rows], [row[1] ** 2 for row in rows]


def _sampled(rows, temperature, tag):
    variance = 0.0
    for capacitance, ratio in rows:
        if not capacitance > 0 or not ratio >= 1:
            raise ValueError(f"{tag}: a sampled capacitor needs C > 0 and a ratio of at least 1")
        variance += noise.sampled_ktc(capacitance, temperature) / ratio**2
    return variance


def input_referred(folder):
    """Input-referred rms noise per sample, in A, its parts and C_F.

    The integrator output is sampled twice, T apart, so its density is
    weighted by 4 sin^2(pi f T); the electrode's own share of it is written
    apart and split off. The buffer output in hold is read once, so its
    density is integrated plainly. Each sampled capacitor adds kT/C divided
    by its gain ratio to the output, and the CMFB lines bound the switched
    capacitors of the common-mode loop the same way. All of it is referred to
    the input by T / C_F, with C_F taken from the same run's AC transfer.
    """
    log = os.path.join(folder, "run.log")
    frequency, total_density = _spectrum(os.path.join(folder, "noise_integrator.txt"))
    electrode_frequency, electrode_density = _spectrum(os.path.join(folder, "noise_electrode.txt"))
    buffer_frequency, buffer_density = _spectrum(os.path.join(folder, "noise_buffer.txt"))
    transfer = read_tagged(log, "noise_transfer", 2)
    if len(transfer) != 1:
        raise ReadingError(f"{log}: one noise_transfer line expected")
    sampled = read_tagged(log, "noise_sampled", 2)
    cmfb = read_tagged(log, "noise_cmfb", 2)
    temperature = float(os.environ["SIGNOFF_TEMP"])

    if electrode_frequency != frequency:
        raise ValueError("the electrode and integrator spectra differ in frequency")
    transfer_frequency, ohms = transfer[0]
    if not transfer_frequency > 0 or not ohms > 0:
        raise ValueError("the transfer must be positive")
    feedback = 1.0 / (2.0 * math.pi * transfer_frequency * ohms)
    to_input = feedback / WINDOW_S

    # integrate phase, electrode split off
    total_variance = noise.difference_variance(frequency, total_density, WINDOW_S)
    electrode_variance = noise.difference_variance(frequency, electrode_density, WINDOW_S)
    if electrode_variance > total_variance * (1.0 + 1e-6):
        raise ValueError("the electrode's noise exceeds the integrator's total")
    circuit_variance = max(total_variance - electrode_variance, 0.0)

    # hold phase and sampled charges
    buffer_variance = noise.band_variance(buffer_frequency, buffer_density)
    sampled_variance = _sampled(sampled, temperature, "noise_sampled")
    cmfb_variance = _sampled(cmfb, temperature, "noise_cmfb")

    parts = {
        "electrode": math.sqrt(electrode_variance) * to_input,
        "integrator": math.sqrt(circuit_variance) * to_input,
        "buffer": math.sqrt(buffer_variance) * to_input,
        "sampled": math.sqrt(sampled_variance) * to_input,
        "cmfb": math.sqrt(cmfb_variance) * to_input,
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
    for name, value in parts.items():
        print(f"noise_{name}_pa = {value * 1e12:.4f}")
    print(f"noise_cf_pf = {feedback * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
