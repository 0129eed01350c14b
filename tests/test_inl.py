# ============================================================================
# test_inl.py   integral nonlinearity measurement
# ============================================================================

import pytest

from ammeter import inl
from ammeter.readings import ReadingError

CURRENTS = [0.0, 20.0, -15.0, 5.0, -20.0, 10.0, -5.0, 15.0, -10.0]


def test_straight_line_has_no_inl():
    outputs = [0.02 * i + 0.003 for i in CURRENTS]
    value, slope, intercept = inl.inl_percent(CURRENTS, outputs)
    assert value == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(0.02)
    assert intercept == pytest.approx(0.003)


def test_one_bent_point_gives_its_share_of_full_scale():
    # 40 uV off a 20 MOhm line is 2 pA, 0.01% of 20 nA; the fit keeps
    # (1 - leverage) of it at that point
    outputs = [0.02 * i for i in CURRENTS]
    outputs[3] += 40e-6
    leverage = 1 / 9 + 5.0**2 / sum(i * i for i in CURRENTS)
    value = inl.inl_percent(CURRENTS, outputs)[0]
    assert value == pytest.approx(0.01 * (1 - leverage), rel=1e-3)

    doubled = [0.02 * i for i in CURRENTS]
    doubled[3] += 80e-6
    assert inl.inl_percent(CURRENTS, doubled)[0] == pytest.approx(2 * value, rel=1e-3)


def test_bow_is_independent_of_gain_and_sign():
    # 2e-6 i^2 lifts the fitted line by its mean, 0.333 mV, and leaves
    # 0.467 mV at +-20 nA, which is 0.1167% of full scale
    bow = [0.02 * i + 2e-6 * i * i for i in CURRENTS]
    inverted = [-0.04 * i - 4e-6 * i * i for i in CURRENTS]
    first = inl.inl_percent(CURRENTS, bow)[0]
    assert first == pytest.approx(0.11667, rel=1e-3)
    assert inl.inl_percent(CURRENTS, inverted)[0] == pytest.approx(first, rel=1e-9)


def test_order_of_points_does_not_matter():
    bow = [0.02 * i + 2e-6 * i * i for i in CURRENTS]
    forward = inl.inl_percent(CURRENTS, bow)[0]
    backward = inl.inl_percent(CURRENTS[::-1], bow[::-1])[0]
    assert forward == pytest.approx(backward)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        inl.inl_percent([1.0, 1.0, 1.0], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError):
        inl.inl_percent([1.0, 2.0], [0.1, 0.2])
    with pytest.raises(ValueError):
        inl.inl_percent([1.0, 2.0, 3.0], [0.1, 0.2])


def test_post_script_reads_its_log(tmp_path, monkeypatch, capsys):
    log = tmp_path / "run.log"
    log.write_text("".join(f"inl_point {i} {0.02 * i}\n" for i in CURRENTS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert inl.main() == 0
    printed = capsys.readouterr().out
    assert "inl_pct = 0.00000" in printed
    assert "inl_gain_mohm = 20.00000" in printed


@pytest.mark.parametrize(
    "text",
    ["", "inl_point 1.0\n", "inl_point 1.0 abc\n", "inl_point 1.0 nan\n"],
)
def test_post_script_fails_on_garbled_log(tmp_path, monkeypatch, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert inl.main() == 1


def test_post_script_fails_without_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert inl.main() == 1
    with pytest.raises(ReadingError):
        from ammeter.readings import read_tagged

        read_tagged(tmp_path / "run.log", "inl_point", 2)


def test_post_script_fails_on_a_missing_conversion(tmp_path, monkeypatch):
    # a cycle whose valid edge was not found leaves eight points, which must not pass
    (tmp_path / "run.log").write_text("".join(f"inl_point {i} {0.02 * i}\n" for i in CURRENTS[:-1]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert inl.main() == 1
