# ============================================================================
# model_bench.py   model parameters from block runs, model against transistors
# ============================================================================

import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import conversions, noise
from .model import Model, ModelError, Parameters
from .readings import ReadingError, read_columns, read_tagged

ROOT = Path(__file__).resolve().parent.parent

CURRENT_NA    = 10.0
NOMINAL_CODE  = 32
BITS          = 6

# electrode and pad of the fixture, ideal parts
ELECTRODE_OHM = 100e3
DOUBLE_LAYER  = {"20p": 20e-12, "1n": 1e-9}
PAD_F         = 2e-12
WINDOW_S      = 100e-6

# The first conversion after wake-up still carries the bias cell's wake-up
# (about 0.2 mV at ff_hot), so the transistor run reads the second.
REPEATS = 2

# Below 300 Hz the referral to the input is shaped by the 1 GOhm DC path,
# and above 300 kHz by the loop's roll-off, so the OTA is fitted between.
FIT_LOW_HZ  = 300.0
FIT_HIGH_HZ = 300e3

# the noise gain's plateau starts well above the 30 Hz pole of the 1 GOhm DC
# path across C_F
PLATEAU_LOW_HZ = 1e3

# we and the result kept for a look at the phase edges
PROBES = "let dwe = v(we) - v(vref)\nwrdata readout_waves.txt dwe vdiff"


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def code_lines(code, supply):
    return "\n".join(
        f"alter vt{bit} dc = {supply if code >> bit & 1 else 0}" for bit in range(BITS)
    )


def blocks_deck(header, netlist, code, supply):
    body = (ROOT / "benches" / "model_blocks.spice").read_text().replace("$ROOT", str(ROOT))
    body = (body.replace("@CODE0@", code_lines(0, supply))
                .replace("@CODE63@", code_lines(63, supply))
                .replace("@CODE@", code_lines(code, supply))
                .replace("@NUMBER@", str(code)))
    return f"model blocks at code {code}\n.include {header}\n.include {netlist}\n{body}"


def levels_deck(header, netlist, code):
    body = (ROOT / "benches" / "model_levels.spice").read_text().replace("$ROOT", str(ROOT))
    return f"model levels at code {code}\n.include {header}\n.include {netlist}\n.param trim = {code}\n{body}"


def simulate(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck}, see {log}")
    return log


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def fit_voltage_noise(frequency, density, low=FIT_LOW_HZ, high=FIT_HIGH_HZ):
    """White and flicker terms W + K/f, least squares in relative error."""
    rows = [(f, s) for f, s in zip(frequency, density) if low <= f <= high]
    if len(rows) < 4:
        raise BenchError("too few noise points in the fitting band")
    if any(not s > 0 for _, s in rows):
        raise BenchError("the input-referred density is not positive")

    # normal equations of (W / s + K / (f s) - 1)
    a11 = sum(1 / s**2 for f, s in rows)
    a12 = sum(1 / (f * s**2) for f, s in rows)
    a22 = sum(1 / (f * s) ** 2 for f, s in rows)
    b1 = sum(1 / s for f, s in rows)
    b2 = sum(1 / (f * s) for f, s in rows)
    determinant = a11 * a22 - a12**2
    white = (b1 * a22 - b2 * a12) / determinant
    flicker = (a11 * b2 - a12 * b1) / determinant

    # a negative term means that the band holds only one of them
    if white < 0:
        white, flicker = 0.0, b2 / a22
    if flicker < 0:
        white, flicker = b1 / a11, 0.0
    return white, flicker


def fit_noise_gain(frequency, transfer, feedback_f, double_layer_f):
    """Input capacitance and loop bandwidth from the noise gain to C_H1.

    The ideal noise gain is |Y_we| / (w C_F), with Y_we the electrode, pad,
    input and feedback capacitance at we. The input capacitance is solved
    from the plateau below the electrode's corner, and the bandwidth is the
    noise-equivalent bandwidth of the measured gain over the ideal one,
    which the model's single pole stands for. The loop peaks and rolls off
    faster than one pole, so no 3 dB point would give the same noise.
    """
    corner = 1.0 / (2 * math.pi * ELECTRODE_OHM * double_layer_f)

    def electrode(f):
        return 1.0 / complex(ELECTRODE_OHM, -1.0 / (2 * math.pi * f * double_layer_f))

    plateau = []
    for f, h in zip(frequency, transfer):
        if PLATEAU_LOW_HZ <= f <= corner / 10:
            omega = 2 * math.pi * f
            admittance = electrode(f)
            needed = (h * omega * feedback_f) ** 2 - admittance.real**2
            if needed > 0:
                plateau.append((math.sqrt(needed) - admittance.imag) / omega - PAD_F - feedback_f)
    if len(plateau) < 3:
        raise BenchError("the noise gain has no plateau below the electrode's corner")
    input_f = sorted(plateau)[len(plateau) // 2]
    if input_f < 0:
        raise BenchError(f"the noise gain gives a negative input capacitance ({input_f:.3g} F)")

    def ideal(f):
        omega = 2 * math.pi * f
        return abs(electrode(f) + 1j * omega * (PAD_F + input_f + feedback_f)) / (omega * feedback_f)

    points = [(f, (h / ideal(f)) ** 2) for f, h in zip(frequency, transfer) if f >= PLATEAU_LOW_HZ]
    if len(points) < 2 or points[-1][1] > 0.01:
        raise BenchError("the noise gain does not roll off inside the sweep")
    area = sum(0.5 * (r1 + r2) * (f2 - f1) for (f1, r1), (f2, r2) in zip(points, points[1:]))
    return input_f, area * 2 / math.pi


# ----------------------------------------------------------------------------
# Block runs into parameters
# ----------------------------------------------------------------------------

def block_parameters(folder, code, temperature):
    log = Path(folder) / "blocks.log"
    values = {}
    capacitance = {int(c): f for c, f in read_tagged(log, "model_cf", 2)}
    if set(capacitance) != {0, 63, code}:
        raise BenchError(f"{log}: C_F read at codes {sorted(capacitance)}, expected 0, 63 and {code}")
    unit = (capacitance[63] - capacitance[0]) / 63
    values["feedback_fixed_f"] = capacitance[0]
    values["feedback_unit_f"] = unit

    for tag, name in (("model_hold_f", "hold_f"), ("model_offset_f", "offset_f"),
                      ("model_aux_ratio", "aux_ratio"), ("model_buffer_gain", "buffer_gain")):
        rows = read_tagged(log, tag, 1)
        if len(rows) != 1:
            raise BenchError(f"{log}: one {tag} line expected")
        values[name] = rows[0][0]

    noise_rows = read_columns(Path(folder) / "model_inoise.txt", 2)
    white, flicker = fit_voltage_noise([row[0] for row in noise_rows],
                                       [row[1] ** 2 for row in noise_rows])
    transfer_rows = read_columns(Path(folder) / "model_transfer.txt", 4)
    input_f, bandwidth = fit_noise_gain([row[1] for row in transfer_rows],
                                        [row[3] for row in transfer_rows],
                                        capacitance[0] + unit * code, DOUBLE_LAYER["20p"])
    plate_rows = read_columns(Path(folder) / "model_plate.txt", 2)
    plate = noise.difference_variance([row[0] for row in plate_rows],
                                      [row[1] ** 2 for row in plate_rows], WINDOW_S)
    values.update(white_v2=white, flicker_v2=flicker, input_f=input_f, bandwidth_hz=bandwidth,
                  plate_v2=plate)
    return values, capacitance


def level_parameters(folder):
    log = Path(folder) / "levels.log"
    levels = {}
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "model_level":
            try:
                levels[words[1]] = float(words[2])
            except ValueError:
                raise BenchError(f"{log}: not a number in {line.strip()!r}") from None
    missing = {"offset", "window", "autozero", "reset"} - set(levels)
    if missing:
        raise BenchError(f"{log}: no level of we in " + ", ".join(sorted(missing)))
    current = CURRENT_NA * 1e-9
    return {
        "offset_v": levels["offset"],
        "autozero_ohm": levels["autozero"] / current,
        "reset_ohm": (levels["reset"] - levels["offset"]) / current,
        "window_ohm": (levels["window"] - levels["offset"]) / current,
    }


def parameters(folder, code, temperature, cel="20p"):
    blocks, capacitance = block_parameters(folder, code, temperature)
    values = dict(blocks)
    values.update(level_parameters(folder))
    values.update(
        temperature_c=temperature, window_s=WINDOW_S, electrode_ohm=ELECTRODE_OHM,
        double_layer_f=DOUBLE_LAYER[cel], pad_f=PAD_F, current_noise_a2=0.0,
    )
    return Parameters.from_mapping(values), capacitance


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def block_jobs(folder, header, netlist, code, supply):
    return [
        (simulate, folder, "blocks", blocks_deck(header, netlist, code, supply)),
        (simulate, folder, "levels", levels_deck(header, netlist, code)),
    ]


def side_by_side(jobs):
    """Runs each (callable, args...) at once and returns the results in order."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job, *args) for job, *args in jobs]
        return [future.result() for future in futures]


def environment():
    """Folder, header, netlist, temperature, supply and code of this run."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        supply = float(os.environ["SIGNOFF_VDD"])
        code = float(os.environ.get("SIGNOFF_CODE", NOMINAL_CODE))
    except KeyError as error:
        raise BenchError(f"{error} is not set") from None
    except ValueError as error:
        raise BenchError(str(error)) from None

    # signoff passes a parameter of --at as a float (32.0)
    if code != int(code):
        raise BenchError(f"code {code} is not a whole number")
    code = int(code)
    if not 0 <= code < 2 ** BITS:
        raise BenchError(f"code {code} outside 0..{2 ** BITS - 1}")
    return folder, header, netlist, temperature, supply, code


def main():
    try:
        folder, header, netlist, temperature, supply, code = environment()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # block runs and the transistor conversion side by side
    (folder / "readout").mkdir(parents=True, exist_ok=True)
    jobs = block_jobs(folder, header, netlist, code, supply) + [
        (conversions.run, folder / "readout", "readout", "20p", code, [CURRENT_NA], REPEATS, PROBES),
    ]
    try:
        results = side_by_side(jobs)
        transistor = results[-1][CURRENT_NA]
        fitted, capacitance = parameters(folder, code, temperature)
        model = Model(fitted)
        values, _ = model.conversions([CURRENT_NA * 1e-9] * REPEATS, code)
        predicted = values[-1]
        noise_a = model.noise_a(code)
    except (BenchError, ReadingError, ModelError, RuntimeError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if not transistor > 0:
        print(f"model: the transistor conversion read {transistor} V at +{CURRENT_NA} nA", file=sys.stderr)
        return 1

    (folder / "parameters.json").write_text(json.dumps(fitted.to_mapping(), indent=2) + "\n")
    parts = model.noise_parts(code)
    law = fitted.feedback_fixed_f + fitted.feedback_unit_f * code

    print(f"model_code = {code}")
    print(f"cf_fixed_pf = {fitted.feedback_fixed_f * 1e12:.5f}")
    print(f"cf_unit_ff = {fitted.feedback_unit_f * 1e15:.4f}")
    print(f"cf_law_error_pct = {(law / capacitance[code] - 1) * 100:.4f}")
    print(f"buffer_gain = {fitted.buffer_gain:.6f}")
    print(f"aux_ratio = {fitted.aux_ratio:.3f}")
    print(f"hold_pf = {fitted.hold_f * 1e12:.4f}")
    print(f"offset_cap_pf = {fitted.offset_f * 1e12:.4f}")
    print(f"ota_white_nv = {math.sqrt(fitted.white_v2) * 1e9:.3f}")
    print(f"ota_flicker_1hz_nv = {math.sqrt(fitted.flicker_v2) * 1e9:.2f}")
    print(f"input_cap_pf = {fitted.input_f * 1e12:.4f}")
    print(f"noise_bandwidth_mhz = {fitted.bandwidth_hz * 1e-6:.4f}")
    print(f"plate_uv = {math.sqrt(fitted.plate_v2) * 1e6:.3f}")
    print(f"offset_uv = {fitted.offset_v * 1e6:.3f}")
    for name in ("autozero", "reset", "window"):
        level = model.levels(CURRENT_NA * 1e-9)[name]
        print(f"we_{name}_10na_uv = {level * 1e6:.3f}")
    for name, variance in parts.items():
        print(f"noise_{name}_pa = {math.sqrt(variance) * 1e12:.4f}")
    print(f"noise_pa = {noise_a * 1e12:.4f}")
    print(f"v1_minus_v0_ideal_mv = {model.ideal_gain_ohm(code) * CURRENT_NA * 1e-9 * 1e3:.5f}")
    print(f"v1_minus_v0_model_mv = {predicted * 1e3:.5f}")
    print(f"v1_minus_v0_transistor_mv = {transistor * 1e3:.5f}")
    print(f"agreement_pct = {abs(predicted / transistor - 1) * 100:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
