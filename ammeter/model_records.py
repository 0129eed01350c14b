# ============================================================================
# model_records.py   records from the model alone
# ============================================================================

import json
import math
import random
import sys
from pathlib import Path

from . import trim
from .inl import inl_percent
from .model import Model, ModelError, Parameters

DOUBLE_LAYER_SWEEP = [10e-12 * 10 ** (step / 4) for step in range(13)]
ELECTRODES         = {"20 pF": 20e-12, "1 nF": 1e-9}
NOMINAL_CODE       = 32

# 41 currents of one cycle each, 1 nA apart, in a fixed shuffled order so
# that the steps between them are unequal
INL_CURRENTS_NA = list(range(-20, 21))
INL_SEED        = 1

# a local slope below this is a plateau
PLATEAU_SLOPE = 0.3


def regimes(capacitances, sigmas):
    """Slope of log sigma against log C_dl at each step, and its regime."""
    slopes = [math.log(sigmas[i + 1] / sigmas[i]) / math.log(capacitances[i + 1] / capacitances[i])
              for i in range(len(capacitances) - 1)]
    steepest = slopes.index(max(slopes))
    names = []
    for index, slope in enumerate(slopes):
        if slope >= PLATEAU_SLOPE:
            names.append("double-layer kT/C")
        elif index < steepest:
            names.append("amplifier and hold floor")
        else:
            names.append("electrode resistance")
    return slopes, names


def sweep_section(parameters):
    sigmas, rows = [], []
    for capacitance in DOUBLE_LAYER_SWEEP:
        model = Model(parameters.replace(double_layer_f=capacitance))
        parts = model.noise_parts(NOMINAL_CODE)
        sigmas.append(math.sqrt(sum(parts.values())))
        rows.append(parts)
    slopes, names = regimes(DOUBLE_LAYER_SWEEP, sigmas)

    lines = [
        "The input-referred noise per sample at code 32 is listed below for C_dl from 10 pF to 10 nF. "
        "The slope is that of log sigma against log C_dl up to the next row. Below about 20 pF the "
        "capacitance fixed at we (pad, OTA input and C_F), the sampled capacitors and the plate node "
        "set a floor. Up to a few hundred pF the double layer's kT/C rises as the root of C_dl. Once "
        "R C_dl passes the window, the electrode looks like R alone in the kernel's band, both its "
        "thermal noise and the OTA's noise across it level off, and the slope falls again.",
        "",
        "| C_dl | Total | Electrode | Amplifier | Plate node | Sampled | Slope | Regime |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for index, (capacitance, parts) in enumerate(zip(DOUBLE_LAYER_SWEEP, rows)):
        slope = f"{slopes[index]:.3f}" if index < len(slopes) else ""
        name = names[index] if index < len(names) else names[-1]
        sampled = math.sqrt(parts["hold"] + parts["offset"])
        lines.append(
            f"| {capacitance * 1e12:.1f} pF | {sigmas[index] * 1e12:.2f} pA "
            f"| {math.sqrt(parts['electrode']) * 1e12:.2f} pA "
            f"| {math.sqrt(parts['amplifier']) * 1e12:.2f} pA | {math.sqrt(parts['plate']) * 1e12:.2f} pA "
            f"| {sampled * 1e12:.2f} pA | {slope} | {name} |"
        )
    return lines


def inl_section(parameters):
    order = [current * 1e-9 for current in INL_CURRENTS_NA]
    random.Random(INL_SEED).shuffle(order)
    lines = [
        f"The INL below is over {len(order)} currents from -20 nA to +20 nA, 1 nA apart, one cycle each "
        f"in a shuffled order (seed {INL_SEED}), fitted by least squares and given in % of 20 nA. The "
        "settled column holds each current until the double layer has settled. The model holds no "
        "nonlinear term, so its INL is the memory of the last cycle that the double layer carries.",
        "",
        "| Electrode | Code | INL, one cycle each | INL, settled |",
        "|---|---|---|---|",
    ]
    for name, capacitance in ELECTRODES.items():
        model = Model(parameters.replace(double_layer_f=capacitance))
        for code in sorted({NOMINAL_CODE, model.trim_code()}):
            settled = [model.settled_output(current, code) for current in order]
            settled_inl = inl_percent([current * 1e9 for current in order], settled)[0]
            lines.append(f"| {name} | {code} | {model.inl_percent(order, code):.4f}% | {settled_inl:.5f}% |")
    return lines


def trim_section(parameters):
    models = {name: Model(parameters.replace(double_layer_f=c)) for name, c in ELECTRODES.items()}
    target = trim.TARGET_MOHM * 1e6
    picked = {name: model.trim_code() for name, model in models.items()}
    lines = [
        "The settled gain of every trim code is listed below, with its error against 20.0 MOhm. "
        f"The model picks code {picked['20 pF']} with 20 pF and code {picked['1 nF']} with 1 nF.",
        "",
        "| Code | C_F | Gain, 20 pF | Error, 20 pF | Gain, 1 nF | Error, 1 nF |",
        "|---|---|---|---|---|---|",
    ]
    reference = models["20 pF"]
    for code in range(trim.CODES):
        cells = []
        for model in models.values():
            gain = model.settled_gain_ohm(code)
            cells += [f"{gain * 1e-6:.4f} MOhm", f"{(gain / target - 1) * 100:+.3f}%"]
        lines.append(f"| {code} | {reference.feedback_f(code) * 1e12:.4f} pF | " + " | ".join(cells) + " |")
    return lines


def parameter_section(parameters, source):
    lines = [
        f"The parameters come from {source}.",
        "",
        "| Parameter | Value |",
        "|---|---|",
    ]
    for name, value in parameters.to_mapping().items():
        lines.append(f"| {name} | {value:.6g} |")
    return lines


def record(parameters, command, source):
    lines = [f"<!-- written by ammeter/model_records.py; remake with {command} -->", "",
             "# Model records", "", "## 1. Parameters", ""]
    lines += parameter_section(parameters, source)
    lines += ["", "## 2. Noise against the double layer", ""] + sweep_section(parameters)
    lines += ["", "## 3. INL", ""] + inl_section(parameters)
    lines += ["", "## 4. Gain of every trim code", ""] + trim_section(parameters)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: model_records.py PARAMETERS.json OUTPUT.md", file=sys.stderr)
        return 2
    source_path, output = Path(argv[0]), Path(argv[1])
    try:
        values = json.loads(source_path.read_text())
        parameters = Parameters.from_mapping(values)
        text = record(parameters, "make model-records",
                      "the model bench at tt (`signoff sim signoff/ammeter.toml model --corner tt`, "
                      "extracted integrator core, other blocks from their schematics)")
    except (OSError, ValueError, ModelError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
