# ============================================================================
# test_trim_bench.py   trim procedure against a stand-in simulator
# ============================================================================

import re

import pytest

from stand_in import figures
import stand_in

from ammeter import conversions, trim_bench

# A stand-in for ngspice: a readout whose capacitors are all 8% high and
# whose buffer adds 3 mV, read from the deck's own parameters and currents.
FAKE = r'''#!PYTHON
import re, sys
deck = open(sys.argv[-1]).read()
code = int(re.search(r"\.param trim\s+=\s+(\d+)", deck).group(1))
feedback = (4.04 + 0.03 * code) * 1.08
for current in re.findall(r'echo "conversion (\S+) ', deck):
    volts = float(current) * 1e-9 * 100e-6 / (feedback * 1e-12) + 0.003
    print(f"conversion {current} {volts:.9e}")
'''


@pytest.fixture
def simulator(tmp_path, monkeypatch):
    return stand_in.install(FAKE, tmp_path, monkeypatch)


def test_staircase_steps_inside_autozero():
    text = conversions.staircase([0.0, 20.0, -20.0], 2)
    # each new current starts at tick 5 of cycles 3 and 5, 15.25 + 300 + 5 us
    assert "320.25u 0.0n 320.35u 20.0n" in text
    assert "620.25u 20.0n 620.35u -20.0n" in text


def test_trim_recovers_eight_percent(simulator, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    values = figures(capsys.readouterr().out)
    # 5.00 pF / 1.08 is 4.63 pF, code 19.6
    assert values["trim_code"] == 20
    assert values["untrimmed_error_pct"] == pytest.approx(100 * (1 / 1.08 - 1) * -1, rel=1e-3)
    assert values["gain_error_pct"] < 0.35
    assert values["trim_zero_mv"] == pytest.approx(3.0)


def test_one_nanofarad_holds_each_current_longer(simulator, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CEL", "1n")
    assert trim_bench.main() == 0
    deck = (simulator / "check_plus" / "check_plus.sp").read_text()
    assert "rise=4" in deck and "rise=2" not in deck
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    deck = (simulator / "check_plus" / "check_plus.sp").read_text()
    assert "rise=2" in deck and "rise=4" not in deck


def test_unknown_electrode_fails(simulator, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CEL", "5n")
    assert trim_bench.main() == 1


def test_simulator_failure_fails(simulator, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    (simulator / "bin" / "ngspice").write_text("#!/bin/sh\nexit 3\n")
    assert trim_bench.main() == 1


def test_missing_conversion_fails(simulator, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    (simulator / "bin" / "ngspice").write_text("#!/bin/sh\necho 'conversion 0.0 0.001'\n")
    assert trim_bench.main() == 1


def currents_in(folder):
    deck = (folder / f"{folder.name}.sp").read_text()
    return [float(value) for value in re.findall(r'echo "conversion (\S+) ', deck)]


def test_search_uses_one_known_current_and_check_both_signs(simulator, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    for code in (32, 12, 52):
        assert currents_in(simulator / f"search{code}_zero") == [0.0]
        assert currents_in(simulator / f"search{code}_known") == [20.0]
    assert currents_in(simulator / "check_zero") == [0.0]
    assert currents_in(simulator / "check_plus") == [20.0]
    assert currents_in(simulator / "check_minus") == [-20.0]


def test_each_run_has_its_own_folder_and_code(simulator, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    for code in (32, 12, 52):
        deck = (simulator / f"search{code}_known" / f"search{code}_known.sp").read_text()
        assert re.search(rf"\.param trim\s+=\s+{code}\b", deck)
        assert (simulator / f"search{code}_known" / f"search{code}_known.log").is_file()


def test_untrimmed_gain_comes_from_the_known_current(simulator, monkeypatch, capsys):
    # capacitors 8% high give 20 MOhm / 1.08; the 3 mV zero is taken out first
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["untrimmed_gain_mohm"] == pytest.approx(20.0 / 1.08, rel=1e-4)


def test_time_reversal_of_the_sequencer_fails(simulator, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    fake = (simulator / "bin" / "ngspice").read_text()
    fake += 'print("Error: time reversal (4.6e-05->4.5e-05) in Icarus Shim VPI!")\n'
    (simulator / "bin" / "ngspice").write_text(fake)
    assert trim_bench.main() == 1


def test_low_side_code_corrects_the_law_at_cap_high(simulator, monkeypatch, capsys):
    # fixed part 12% high, units 17% high: 5.00 pF lies at code 13.54, the drawn law says 12.88
    tool = simulator / "bin" / "ngspice"
    tool.write_text(tool.read_text().replace("(4.04 + 0.03 * code) * 1.08", "4.04 * 1.12 + 0.03 * 1.17 * code"))
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["trim_code_first"] == 13
    assert values["trim_code"] == 14
    assert values["trim_code_ideal"] == pytest.approx(13.54, abs=0.01)
    assert abs(values["gain_error_pct"]) < 0.4


def test_high_side_code_at_cap_low(simulator, monkeypatch, capsys):
    # fixed part 11.4% low, units 15.3% low: 5.00 pF lies at code 58.3
    tool = simulator / "bin" / "ngspice"
    tool.write_text(tool.read_text().replace("(4.04 + 0.03 * code) * 1.08", "4.04 * 0.886 + 0.03 * 0.847 * code"))
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    values = figures(capsys.readouterr().out)
    ideal = (5.0 - 4.04 * 0.886) / (0.03 * 0.847)
    assert values["trim_code_ideal"] == pytest.approx(ideal, abs=0.01)
    assert values["trim_code"] == round(ideal)
    assert abs(values["gain_error_pct"]) < 0.4


def test_failure_of_one_side_run_fails(simulator, monkeypatch):
    tool = simulator / "bin" / "ngspice"
    tool.write_text(tool.read_text() + 'if code == 52:\n    sys.exit(2)\n')
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 1


def test_search_run_at_the_chosen_code_is_not_repeated(simulator, monkeypatch, capsys):
    tool = simulator / "bin" / "ngspice"
    tool.write_text(tool.read_text().replace("(4.04 + 0.03 * code) * 1.08", "(4.04 + 0.03 * code)"))
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert trim_bench.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["trim_code"] == 32
    assert not (simulator / "check_plus").exists() and not (simulator / "check_zero").exists()
    assert currents_in(simulator / "check_minus") == [-20.0]
    assert values["trim_zero_mv"] == pytest.approx(3.0)
    assert values["gain_error_pct"] < 0.01
