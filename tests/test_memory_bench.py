# ============================================================================
# test_memory_bench.py   step record against a stand-in simulator
# ============================================================================

import pytest

from stand_in import figures
import stand_in

from ammeter import memory_bench

# A stand-in for ngspice: conversion n reads n mV plus 100 mV per nA of the
# current held in its cycle, and each level line reads its cycle in uV.
FAKE = r'''#!PYTHON
import re, sys
deck = open(sys.argv[-1]).read()
currents = [float(value) for value in re.findall(r'echo "conversion (\S+) ', deck)]
repeats = int(re.search(r"t_valid0 when v\(valid\)=0.9 rise=(\d+)", deck).group(1))
cycles = sorted(int(n) for n in re.findall(r'echo "every (\d+) ', deck))
for cycle in cycles:
    current = currents[(cycle - 1) // repeats]
    print(f"every {cycle} {(cycle + 100 * current) * 1e-3:.9e}")
for cycle in re.findall(r'echo "level (\d+) ', deck):
    print(f"level {cycle} {1e-6 * int(cycle)} {2e-6 * int(cycle)} {-3e-6 * int(cycle)}")
for current in currents:
    print(f"conversion {current} 0")
'''


@pytest.fixture
def simulator(tmp_path, monkeypatch):
    return stand_in.install(FAKE, tmp_path, monkeypatch)


def test_staircase_readings_follow_each_current(simulator, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert memory_bench.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["step_1_mv"] == pytest.approx(1 + 2000)
    assert values["step_5_mv"] == pytest.approx(5 - 2000)
    assert values["step_12_mv"] == pytest.approx(12)
    assert values["zero_mv"] == pytest.approx(12)
    assert "inl_1_mv" not in values


def test_levels_are_named_by_their_current(simulator, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert memory_bench.main() == 0
    values = figures(capsys.readouterr().out)
    # cycle 4 holds +20 nA, cycle 8 holds -20 nA
    assert values["we_autozero_p20_uv"] == pytest.approx(4)
    assert values["we_reset_m20_uv"] == pytest.approx(16)
    assert values["we_window_p0_uv"] == pytest.approx(-36)


def test_one_nanofarad_adds_the_inl_order(simulator, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CEL", "1n")
    assert memory_bench.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["inl_2_mv"] == pytest.approx(2 + 2000)
    assert values["inl_3_mv"] == pytest.approx(3 - 1500)
    assert len([name for name in values if name.startswith("inl_")]) == 9


def test_missing_conversion_fails(simulator, monkeypatch):
    tool = simulator / "bin" / "ngspice"
    tool.write_text(tool.read_text().replace("for cycle in cycles:", "for cycle in cycles[:-1]:"))
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert memory_bench.main() == 1


def test_garbled_level_fails(simulator, monkeypatch):
    tool = simulator / "bin" / "ngspice"
    tool.write_text(tool.read_text().replace("{-3e-6 * int(cycle)}", "nan"))
    monkeypatch.setenv("SIGNOFF_CEL", "20p")
    assert memory_bench.main() == 1


def test_phase_spans_sit_inside_their_ticks():
    lines = "\n".join(memory_bench.phase_levels([4]))
    # cycle 4 starts at 15.25 + 450 us
    assert "autozero_4 avg dwe from=467.25u to=495.25u" in lines
    assert "window_4 avg dwe from=509.25u to=607.25u" in lines
