# ============================================================================
# model_step.py   model against transistors with the 1 nF electrode
# ============================================================================

import sys

from . import conversions
from .memory_bench import conversions_by_cycle, every_conversion
from .model import Model, ModelError
from .model_bench import BenchError, block_jobs, environment, parameters, side_by_side
from .readings import ReadingError

# zero from wake-up, then 10 nA, each held four cycles
CURRENTS_NA = [0.0, 10.0]
REPEATS     = 4


def main():
    try:
        folder, header, netlist, temperature, supply, code = environment()
    except BenchError as error:
        print(f"model_1n: {error}", file=sys.stderr)
        return 1

    count = len(CURRENTS_NA) * REPEATS
    place = folder / "readout"
    place.mkdir(parents=True, exist_ok=True)
    jobs = block_jobs(folder, header, netlist, code, supply) + [
        (conversions.run, place, "readout", "1n", code, CURRENTS_NA, REPEATS,
         "\n".join(every_conversion(count))),
    ]
    try:
        side_by_side(jobs)
        transistor = conversions_by_cycle(place / "readout.log", count)
        fitted, _ = parameters(folder, code, temperature, cel="1n")
        model = Model(fitted)
        currents = [current * 1e-9 for current in CURRENTS_NA for _ in range(REPEATS)]
        predicted, _ = model.conversions(currents, code)
        settled = model.settled_output(CURRENTS_NA[-1] * 1e-9, code)
    except (BenchError, ReadingError, ModelError, RuntimeError, OSError) as error:
        print(f"model_1n: {error}", file=sys.stderr)
        return 1

    for index, (model_v, transistor_v) in enumerate(zip(predicted, transistor), 1):
        print(f"conversion_{index}_model_mv = {model_v * 1e3:.4f}")
        print(f"conversion_{index}_transistor_mv = {transistor_v * 1e3:.4f}")
        print(f"conversion_{index}_difference_mv = {(model_v - transistor_v) * 1e3:.4f}")
    print(f"settled_model_mv = {settled * 1e3:.4f}")
    print(f"last_transistor_mv = {transistor[-1] * 1e3:.4f}")
    print(f"agreement_pct = {abs(predicted[-1] / transistor[-1] - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
