# ============================================================================
# test_trim_bench.py   trim procedure against a stand-in simulator
# ============================================================================

import json
import re

import pytest

from stand_in import figures
import stand_in

from ammeter import conversions, session, trim_bench

# A stand-in for ngspice in pipe mode: a readout whose capacitors are all 8%
# high and whose buffer adds 3 mV. It keeps the code of every cycle from the
# alter lines and writes them to codes.json when it quits.
FAKE = r'''#!PYTHON
import json, re, sys
deck = open(sys.argv[-1]).read()
current = float(re.search(r"isig we el pwl\(.* (\S+)n\)", deck).group(1))
code = int(re.search(r"\.param trim\s+=\s+(\d+)", deck).group(1))
cycle, stop, codes = 0, 0, {}
def reading(number):
    used = codes[number]
    feedback = (4.04 + 0.03 * used) * 1.08
    return current * 1e-9 * 100e-6 / (feedback * 1e-12) + 0.003
def say(text):
    print(text, flush=True)
for line in sys.stdin:
    line = line.strip()
    found = re.match(r"stop when time > (\S+)u", line)
    if found:
        stop = round((float(found.group(1)) + 0.15 - 15.25) / 150)
    elif line.startswith("tran") or line == "resume":
        for number in range(cycle + 1, stop + 1):
            codes[number] = code
        cycle = stop
    elif line.startswith("print time"):
        say(f"time[length(time)-1] = {(15.25 + 150 * cycle - 0.15) * 1e-6:.10e}")
    elif line.startswith("alter vt"):
        bit = int(line[8])
        code = code | (1 << bit) if "vhigh" in line else code & ~(1 << bit)
    elif line.startswith("echo conversion") or line.startswith('echo "conversion'):
        number = int(re.search(r"conversion (\d+)", line).group(1))
        say(f"conversion {number} {reading(number):.9e}")
    elif line.startswith("echo "):
        say(line[5:])
    elif line == "quit":
        break
json.dump({str(number): used for number, used in codes.items()}, open("codes.json", "w"))
'''


@pytest.fixture
def simulator(tmp_path, monkeypatch):
    return stand_in.install(FAKE, tmp_path, monkeypatch)


def codes_of(folder):
    return [code for _, code in sorted((int(cycle), code) for cycle, code in
                                       json.loads((folder / "codes.json").read_text()).items())]


def patch(simulator, old, new):
    tool = simulator / "bin" / "ngspice"
    text = tool.read_text()
    assert old in text
    tool.write_text(text.replace(old, new))


def test_staircase_steps_inside_autozero():
    text = conversions.staircase([0.0, 20.0, -20.0], 2)
    # each new current starts at tick 5 of cycles 3 and 5, 15.25 + 300 + 5 us
    assert "320.25u 0.0n 320.35u 20.0n" in text
    assert "620.25u 20.0n 620.35u -20.0n" in text


def test_runs_stop_in_the_reset_after_the_result_is_read():
    # tick 149 of cycle 1 starts at 164.25 us, the result is read 0.7 us later
    # and cycle 2 starts at 165.25 us
    assert 164.95 < session.stop_us(1) < 165.25
    assert 164.95 + 150 * 6 < session.stop_us(7) < 165.25 + 150 * 6


def test_trim_recovers_eight_percent(simulator, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    values = figures(capsys.readouterr().out)
    # 5.00 pF / 1.08 is 4.63 pF, code 19.6
    assert values["trim_code"] == 20
    assert values["untrimmed_error_pct"] == pytest.approx(100 * (1 / 1.08 - 1) * -1, rel=1e-3)
    assert values["gain_error_pct"] < 0.35
    assert values["trim_zero_mv"] == pytest.approx(3.0)


def test_untrimmed_gain_comes_from_the_known_current(simulator, monkeypatch, capsys):
    # capacitors 8% high give 20 MOhm / 1.08; the 3 mV zero is taken out first
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["untrimmed_gain_mohm"] == pytest.approx(20.0 / 1.08, rel=1e-4)


def test_codes_change_only_between_conversions(simulator, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    assert codes_of(simulator / "zero") == [32, 32, 12, 20]
    assert codes_of(simulator / "known") == [32, 32, 12, 20]
    assert codes_of(simulator / "minus") == [32, 32, 20]


def test_one_nanofarad_holds_each_current_and_code_longer(simulator, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CEL", "1n")
    assert trim_bench.main() == 0
    assert codes_of(simulator / "zero") == [32] * 4 + [12] * 2 + [20] * 2
    assert codes_of(simulator / "known") == [32] * 4 + [12] * 2 + [20] * 2
    assert codes_of(simulator / "minus") == [32] * 4 + [20] * 2


def test_each_run_holds_one_current(simulator, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    for name, current in (("zero", "0.0"), ("known", "20.0"), ("minus", "-20.0")):
        deck = (simulator / name / f"{name}.sp").read_text()
        assert re.search(rf"isig we el pwl\(0 0 10u 0 10.1u {current}n\)", deck)
        assert (simulator / name / f"{name}.log").is_file()


def test_low_side_code_corrects_the_law_at_cap_high(simulator, monkeypatch, capsys):
    # fixed part 12% high, units 17% high: 5.00 pF lies at code 13.54, the drawn law says 12.88
    patch(simulator, "(4.04 + 0.03 * used) * 1.08", "4.04 * 1.12 + 0.03 * 1.17 * used")
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["trim_code_first"] == 13
    assert values["trim_code"] == 14
    assert values["trim_code_ideal"] == pytest.approx(13.54, abs=0.01)
    assert abs(values["gain_error_pct"]) < 0.4


def test_high_side_code_at_cap_low(simulator, monkeypatch, capsys):
    # fixed part 11.4% low, units 15.3% low: 5.00 pF lies at code 58.3
    patch(simulator, "(4.04 + 0.03 * used) * 1.08", "4.04 * 0.886 + 0.03 * 0.847 * used")
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    values = figures(capsys.readouterr().out)
    ideal = (5.0 - 4.04 * 0.886) / (0.03 * 0.847)
    assert values["trim_code_ideal"] == pytest.approx(ideal, abs=0.01)
    assert values["trim_code"] == round(ideal)
    assert codes_of(simulator / "known") == [32, 32, 52, round(ideal)]
    assert abs(values["gain_error_pct"]) < 0.4


def test_side_code_reading_is_kept_when_it_is_chosen(simulator, monkeypatch, capsys):
    # capacitors 13.64% high put 5.00 pF exactly at code 12
    patch(simulator, "(4.04 + 0.03 * used) * 1.08", "(4.04 + 0.03 * used) * 5.0 / 4.4")
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["trim_code"] == 12
    assert codes_of(simulator / "known") == [32, 32, 12]
    assert codes_of(simulator / "minus") == [32, 32, 12]
    assert values["gain_error_pct"] < 0.01


def test_unknown_electrode_fails(simulator, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CEL", "5n")
    assert trim_bench.main() == 1


def test_simulator_failure_fails(simulator, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    (simulator / "bin" / "ngspice").write_text("#!/bin/sh\nexit 3\n")
    assert trim_bench.main() == 1


def test_missing_conversion_fails(simulator, monkeypatch):
    patch(simulator, 'say(f"conversion {number} {reading(number):.9e}")', 'say(f"conversion {number} ")')
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 1


def test_run_that_ends_early_fails(simulator, monkeypatch):
    # the minus run dies when it is resumed for the check
    patch(simulator, 'elif line.startswith("tran") or line == "resume":',
          'elif line == "resume" and current < 0:\n        sys.exit(2)\n'
          '    elif line.startswith("tran") or line == "resume":')
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 1


def test_run_short_of_its_stop_fails(simulator, monkeypatch):
    patch(simulator, "(15.25 + 150 * cycle - 0.15) * 1e-6", "(15.25 + 150 * cycle - 0.15) * 1e-6 - 1e-6")
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 1


def test_time_reversal_of_the_sequencer_fails(simulator, monkeypatch):
    patch(simulator, '    elif line.startswith("print time"):',
          '        say("Error: time reversal (4.6e-05->4.5e-05) in Icarus Shim VPI!")\n'
          '    elif line.startswith("print time"):')
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 1
