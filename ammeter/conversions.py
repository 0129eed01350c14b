# ============================================================================
# conversions.py   runs the readout fixture through a staircase of currents
# ============================================================================

import os
import subprocess
from pathlib import Path

from .readings import read_tagged

ROOT = Path(__file__).resolve().parent.parent

# tick 0 of cycle c starts at 15.25 + 150 (c - 1) us, see benches/fixture.spice
FIRST_TICK_US = 15.25
CYCLE_US      = 150.0
STEP_TICK     = 5


def staircase(currents_na, repeats):
    """PWL of the signal current: each value held for `repeats` cycles."""
    points = ["0 0", "10u 0", f"10.1u {currents_na[0]}n"]
    for index in range(1, len(currents_na)):
        start = FIRST_TICK_US + CYCLE_US * index * repeats + STEP_TICK
        points.append(f"{start:.2f}u {currents_na[index - 1]}n")
        points.append(f"{start + 0.1:.2f}u {currents_na[index]}n")
    return " ".join(points)


def deck_text(header, netlist, cel, code, currents_na, repeats, probes=""):
    cycles = len(currents_na) * repeats
    stop_us = FIRST_TICK_US + CYCLE_US * cycles + 5.0
    fixture = (ROOT / "benches" / "fixture.spice").read_text().replace("$ROOT", str(ROOT))
    reads = "let vdiff = v(outp) - v(outn)\n" + "\n".join(
        f"meas tran t_valid{index} when v(valid)=0.9 rise={(index + 1) * repeats}\n"
        f"let t_read{index} = t_valid{index} + 0.7e-6\n"
        f"meas tran out{index} find vdiff at=$&t_read{index}\n"
        f'echo "conversion {current} $&out{index}"'
        for index, current in enumerate(currents_na)
    )
    return f"""conversions at code {code}, C_dl {cel}
.include {header}
.include {netlist}
.param cel    = {cel}
.param trim   = {code}
.param en_off = {stop_us + 100.0}u
{fixture}
isig we el pwl({staircase(currents_na, repeats)})
.control
save v(outp) v(outn) v(valid){" v(we) v(vref)" if probes else ""}
* ngspice cuts trtol to 1 when XSPICE devices are present, which more than
* doubles the run time. At 5, V1 - V0 moved by less than 0.05 mV against 3.
* At 7, rejected steps sent the Icarus shim back in time at ff_hot.
set xtrtol=5
tran 0.2u {stop_us}u
{reads}
{probes}
.endc
.end
"""


def run(folder, name, cel, code, currents_na, repeats, probes=""):
    """Simulates the staircase and returns {current: output volts}."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(
        deck_text(
            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cel, code, currents_na, repeats,
            probes,
        )
    )
    with open(log, "w") as output:
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT
        )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    if "time reversal" in log.read_text(errors="replace"):
        raise RuntimeError(f"{log}: the co-simulated sequencer was sent back in time")

    rows = read_tagged(log, "conversion", 2)
    if len(rows) != len(currents_na):
        raise RuntimeError(f"{log}: {len(rows)} conversions read, {len(currents_na)} expected")
    return {current: output for current, output in rows}
