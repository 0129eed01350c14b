# ============================================================================
# memory_bench.py   conversions after a step, and we's phase levels
# ============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import conversions
from .readings import ReadingError, read_tagged

CODE = 32

# Each current of the chain's order held four cycles, so the conversions
# after each step show how much of the last result each electrode keeps.
STEP_CURRENTS = [20.0, -20.0, 0.0]
STEP_REPEATS  = 4

# The inl bench's order, one cycle each
INL_CURRENTS = [0.0, 20.0, -15.0, 6.0, -20.0, 11.0, -4.0, 15.0, -9.0]

# Averaging spans inside a cycle, in ticks: SW_XS holds we in autozero, the
# OTA holds it in reset, and C_F integrates in the window.
PHASES = {"autozero": (2, 30), "reset": (32, 38), "window": (44, 142)}


def every_conversion(count):
    lines = ["let vdiff_all = v(outp) - v(outn)"]
    for cycle in range(1, count + 1):
        lines += [
            "let t_valid = -1",
            f"meas tran t_valid when v(valid)=0.9 rise={cycle}",
            "if t_valid > 0",
            "  let t_read = t_valid + 0.7e-6",
            "  meas tran out_all find vdiff_all at=$&t_read",
            f'  echo "every {cycle} $&out_all"',
            "end",
        ]
    return lines


def phase_levels(cycles):
    lines = ["let dwe = v(we) - v(vref)"]
    for cycle in cycles:
        start = conversions.FIRST_TICK_US + conversions.CYCLE_US * (cycle - 1)
        names = []
        for phase, (first, last) in PHASES.items():
            lines.append(f"meas tran {phase}_{cycle} avg dwe from={start + first:.2f}u to={start + last:.2f}u")
            names.append(f"$&{phase}_{cycle}")
        lines.append(f'echo "level {cycle} {" ".join(names)}"')
    return lines


def conversions_by_cycle(log, count):
    rows = read_tagged(log, "every", 2)
    found = {int(cycle): volts for cycle, volts in rows}
    if sorted(found) != list(range(1, count + 1)):
        raise ReadingError(f"{log}: {len(found)} conversions read, {count} expected")
    return [found[cycle] for cycle in range(1, count + 1)]


def run_steps(folder, cel):
    count = len(STEP_CURRENTS) * STEP_REPEATS
    last = [STEP_REPEATS * (index + 1) for index in range(len(STEP_CURRENTS))]
    probes = "\n".join(every_conversion(count) + phase_levels(last))
    name = f"steps_{cel}"
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    conversions.run(place, name, cel, CODE, STEP_CURRENTS, STEP_REPEATS, probes)
    log = place / f"{name}.log"
    levels = {int(row[0]): row[1:] for row in read_tagged(log, "level", 4)}
    return conversions_by_cycle(log, count), levels


def run_inl(folder, cel):
    count = len(INL_CURRENTS)
    name = f"inl_{cel}"
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    conversions.run(place, name, cel, CODE, INL_CURRENTS, 1, "\n".join(every_conversion(count)))
    return conversions_by_cycle(place / f"{name}.log", count)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    cel = os.environ.get("SIGNOFF_CEL", "1n")
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            stepping = pool.submit(run_steps, folder, cel)
            ordering = pool.submit(run_inl, folder, cel) if cel == "1n" else None
            steps, levels = stepping.result()
            sequence = ordering.result() if ordering else []
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"memory: {error}", file=sys.stderr)
        return 1

    for index, volts in enumerate(steps):
        current = STEP_CURRENTS[index // STEP_REPEATS]
        print(f"step_{index + 1}_mv = {volts * 1e3:.4f}")
        print(f"step_{index + 1}_na = {current:g}")
    for cycle, values in sorted(levels.items()):
        tag = f"{STEP_CURRENTS[cycle // STEP_REPEATS - 1]:+g}".replace("+", "p").replace("-", "m")
        for phase, value in zip(PHASES, values):
            print(f"we_{phase}_{tag}_uv = {value * 1e6:.2f}")
    for index, volts in enumerate(sequence):
        print(f"inl_{index + 1}_mv = {volts * 1e3:.4f}")
    print(f"zero_mv = {steps[-1] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
