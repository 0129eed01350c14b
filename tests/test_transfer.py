# ============================================================================
# test_transfer.py   transfer and trim record from sign-off logs
# ============================================================================

import pytest

from ammeter import transfer
from ammeter.readings import ReadingError

CURRENTS = [0, 20, -15, 6, -20, 11, -4, 15, -9]


def inl_log(path, gain_mohm=20.0, count=9):
    path.mkdir(parents=True, exist_ok=True)
    lines = [f"inl_point {current} {current * gain_mohm * 1e-3:.6f}" for current in CURRENTS[:count]]
    (path / "run.log").write_text("noise\n" + "\n".join(lines) + "\n")


def session(path, name, current, readings):
    """readings: (cycle, code or None, volts); a code sends its six alters first."""
    folder = path / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(f"session at code 32, C_dl 20p, {current} nA\n.end\n")
    lines = []
    for cycle, code, volts in readings:
        if code is not None:
            lines += [f"ngspice 9 -> alter vt{bit} dc = {'$&vhigh' if code >> bit & 1 else '0'}"
                      for bit in range(6)]
        lines.append(f"conversion {cycle} {volts}")
    (folder / f"{name}.log").write_text("\n".join(lines) + "\n")


def trim_run(path, known_codes=(None, 12, 30), zero_codes=(None, 12, 30)):
    session(path, "zero", 0.0, [(2, zero_codes[0], -0.001), (3, zero_codes[1], 0.0),
                                (4, zero_codes[2], 0.001)])
    session(path, "known", 20.0, [(2, known_codes[0], 0.399), (3, known_codes[1], 0.45),
                                  (4, known_codes[2], 0.401)])
    (path / "command.log").write_text("trim_code = 30\n")


def test_gain_and_code_of_each_conversion(tmp_path):
    trim_run(tmp_path)
    points = transfer.trim_points(tmp_path)
    assert [point[0] for point in points] == [32, 12, 30]
    assert points[0][3] == pytest.approx(20.0)
    assert points[1][3] == pytest.approx(22.5)


def test_codes_that_differ_between_runs_fail(tmp_path):
    trim_run(tmp_path, zero_codes=(None, 52, 30))
    with pytest.raises(ReadingError):
        transfer.trim_points(tmp_path)


def test_inl_of_a_straight_line_is_zero(tmp_path):
    for corner in ("ff_hot", "tt"):
        inl_log(tmp_path / "inl" / corner)
        trim_run(tmp_path / "trim" / f"{corner}_cel_20p")
    text = transfer.record(tmp_path)
    assert text.index("| tt (mV) | ff_hot (mV) |") > 0
    assert "| tt | 20.0000 | 0.000 | 0.0000 |" in text
    assert "| tt_cel_20p | 30 | 1.000 | 401.000 | 20.0000 | yes |" in text


def test_short_inl_run_fails(tmp_path):
    inl_log(tmp_path / "inl" / "tt", count=8)
    trim_run(tmp_path / "trim" / "tt_cel_20p")
    assert transfer.main([str(tmp_path), str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_garbled_conversion_fails(tmp_path):
    session(tmp_path, "known", 20.0, [(2, None, "0.3.9")])
    with pytest.raises(ReadingError):
        transfer.session_readings(tmp_path / "known" / "known.log")
