# ============================================================================
# model_kernel.py   spread of V1 - V0 under a known white current noise
# ============================================================================

import math
import sys

from .memory_bench import conversions_by_cycle, every_conversion
from .conversions import deck_text
from .model import Model, ModelError
from .model_bench import BenchError, block_jobs, environment, parameters, side_by_side, simulate
from .readings import ReadingError

# Three runs of eleven cycles at zero current; the first conversion after
# wake-up of each is dropped, which leaves 30.
SEEDS  = (1, 2, 3)
CYCLES = 11

# trrandom holds each gaussian value for one step, which gives a one-sided
# density of 2 sigma^2 step below 1 / step. 1.414 nA every 0.5 us is
# 2e-24 A^2/Hz, so sqrt(S / 2T) is 100 pA, far above what the transient
# carries of its own.
STEP_S  = 0.5e-6
SIGMA_A = 1.41421356e-9


def density_a2():
    return 2.0 * SIGMA_A**2 * STEP_S


def noisy_deck(header, netlist, code, seed):
    text = deck_text(header, netlist, "20p", code, [0.0], CYCLES, "\n".join(every_conversion(CYCLES)))
    source = f"irandom we el trrandom(2 {STEP_S * 1e6:g}u 0 {SIGMA_A:.6e} 0)"
    if "\n.control\n" not in text:
        raise BenchError("the conversion deck has no control section")
    return text.replace("\n.control\n", f"\n{source}\n.control\nsetseed {seed}\n", 1)


def run(folder, header, netlist, code, seed):
    name = f"noise_{seed}"
    place = folder / name
    log = simulate(place, name, noisy_deck(header, netlist, code, seed))
    if "time reversal" in log.read_text(errors="replace"):
        raise BenchError(f"{log}: the co-simulated sequencer was sent back in time")
    return conversions_by_cycle(log, CYCLES)[1:]


def spread(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main():
    try:
        folder, header, netlist, temperature, supply, code = environment()
    except BenchError as error:
        print(f"kernel: {error}", file=sys.stderr)
        return 1

    try:
        side_by_side(block_jobs(folder, header, netlist, code, supply))
        fitted, _ = parameters(folder, code, temperature)
        model = Model(fitted.replace(current_noise_a2=density_a2()))
        runs = side_by_side([(run, folder, header, netlist, code, seed) for seed in SEEDS])
    except (BenchError, ReadingError, ModelError, RuntimeError, OSError) as error:
        print(f"kernel: {error}", file=sys.stderr)
        return 1

    values = [value for conversions in runs for value in conversions]
    mean, sigma = spread(values)
    expected = math.sqrt(model.noise_parts(code)["current"]) * model.settled_gain_ohm(code)
    for index, value in enumerate(values, 1):
        print(f"kernel_{index}_mv = {value * 1e3:.4f}")
    print(f"kernel_count = {len(values)}")
    print(f"kernel_density_a2 = {density_a2():.4e}")
    print(f"kernel_mean_mv = {mean * 1e3:.4f}")
    print(f"kernel_spread_mv = {sigma * 1e3:.4f}")
    print(f"kernel_model_mv = {expected * 1e3:.4f}")
    print(f"kernel_ratio = {sigma / expected:.4f}")
    print(f"kernel_ratio_sampling_pct = {100 / math.sqrt(2 * (len(values) - 1)):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
