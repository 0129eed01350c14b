# ============================================================================
# session.py   one readout run held open between conversions
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

from .conversions import CYCLE_US, FIRST_TICK_US, ROOT

# Runs stop 150 ns before the end of a cycle, inside the reset of ticks 144
# to 149, after the result is valid and before the next autozero, so a new
# trim code first acts on the next cycle.
STOP_BEFORE_END_US = 0.15
LONGEST_CYCLES     = 24
BITS               = 6


def stop_us(cycle):
    return FIRST_TICK_US + CYCLE_US * cycle - STOP_BEFORE_END_US


class Session:
    """The readout fixture in ngspice's pipe mode at one constant current.

    The electrode keeps its state while the trim code changes between
    conversions, so only the current's own settling is simulated once.
    """

    def __init__(self, folder, name, cel, code, current_na):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.code = code
        self.cycle = 0
        self.started = False
        self.marks = 0
        self.log_path = self.folder / f"{name}.log"
        deck = self.folder / f"{name}.sp"
        deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  cel, code, current_na))
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=self.folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        )
        self.command()

    def command(self, *lines):
        """Sends lines and returns what ngspice printed for them."""
        self.marks += 1
        mark = f"@@done{self.marks}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in (*lines, f"echo {mark}")))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise RuntimeError(f"ngspice stopped early, see {self.log_path}") from None
        reply = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                self.log.flush()
                return reply
            reply.append(line.rstrip("\n"))
        self.log.flush()
        raise RuntimeError(f"ngspice stopped early, see {self.log_path}")

    def advance(self, cycles):
        """Simulates `cycles` more conversions."""
        if cycles < 1:
            raise ValueError("advance by at least one cycle")
        target = self.cycle + cycles
        if target > LONGEST_CYCLES:
            raise ValueError(f"{target} cycles is more than the run's {LONGEST_CYCLES}")
        stop = stop_us(target)
        if self.started:
            reply = self.command("delete all", f"stop when time > {stop:.3f}u", "resume",
                                 "print time[length(time)-1]")
        else:
            reply = self.command(f"stop when time > {stop:.3f}u",
                                 f"tran 0.2u {stop_us(LONGEST_CYCLES + 1):.3f}u",
                                 "print time[length(time)-1]")
            self.started = True
        reached = last_time(reply)
        if reached is None or reached < stop * 1e-6:
            raise RuntimeError(f"{self.log_path}: the run stopped before cycle {target}")
        self.cycle = target
        self.check(reply)

    def read(self):
        """V1 - V0 of the last simulated conversion, in volts."""
        cycle = self.cycle
        reply = self.command(
            "let vdiff = v(outp) - v(outn)",
            f"meas tran t_valid{cycle} when v(valid)=0.9 rise={cycle}",
            f"let t_read{cycle} = t_valid{cycle} + 0.7e-6",
            f"meas tran out{cycle} find vdiff at=$&t_read{cycle}",
            f'echo "conversion {cycle} $&out{cycle}"',
        )
        for line in reply:
            found = re.fullmatch(rf"conversion {cycle} (\S+)", line.strip())
            if found:
                try:
                    return float(found.group(1))
                except ValueError:
                    break
        raise RuntimeError(f"{self.log_path}: conversion {cycle} was not read")

    def set_code(self, code):
        """Takes a new trim code from the next cycle on."""
        if not 0 <= code < 2 ** BITS:
            raise ValueError(f"code {code} outside 0..{2 ** BITS - 1}")
        if not self.started:
            raise RuntimeError("the code changes between conversions")
        lines = ["let vhigh = v(vdd)[0]"]
        lines += [f"alter vt{bit} dc = {'$&vhigh' if code >> bit & 1 else '0'}" for bit in range(BITS)]
        self.check(self.command(*lines))
        self.code = code

    def check(self, reply):
        for line in reply:
            if "time reversal" in line:
                raise RuntimeError(f"{self.log_path}: the co-simulated sequencer was sent back in time")
            if re.match(r"\s*(Error|Fatal)\b", line) or "simulation(s) aborted" in line:
                raise RuntimeError(f"{self.log_path}: {line.strip()}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            for line in self.process.stdout:
                self.log.write(line)
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def last_time(reply):
    for line in reversed(reply):
        found = re.search(r"time\[length\(time\)-1\] = (\S+)", line)
        if found:
            return float(found.group(1))
    return None


def deck_text(header, netlist, cel, code, current_na):
    fixture = (ROOT / "benches" / "fixture.spice").read_text().replace("$ROOT", str(ROOT))
    end_us = stop_us(LONGEST_CYCLES + 1)
    return f"""session at code {code}, C_dl {cel}, {current_na} nA
.include {header}
.include {netlist}
.param cel    = {cel}
.param trim   = {code}
.param en_off = {end_us + 100.0}u
{fixture}
isig we el pwl(0 0 10u 0 10.1u {current_na}n)
.control
save v(outp) v(outn) v(valid) v(vdd)
* ngspice cuts trtol to 1 when XSPICE devices are present, which more than
* doubles the run time. At 5, V1 - V0 moved by less than 0.05 mV against 3.
set xtrtol=5
.endc
.end
"""
