# ============================================================================
# test_trim.py   trim code search and gain error
# ============================================================================

import pytest

from ammeter import trim


def test_nominal_gain_keeps_code():
    assert trim.pick_code(20.0, 32) == (32, pytest.approx(32.0))


def test_high_capacitance_moves_code_down():
    # 12% more capacitance everywhere: 5.00 pF reads 20/1.12 MOhm
    code, ideal = trim.pick_code(20.0 / 1.12, 32)
    assert code < 32
    assert trim.feedback_pf(ideal) == pytest.approx(5.0 / 1.12)


def test_gain_sign_picks_direction():
    low, _ = trim.pick_code(19.0, 32)
    high, _ = trim.pick_code(21.0, 32)
    assert low < 32 < high


def test_codes_clamp_at_the_ends():
    assert trim.pick_code(10.0, 32)[0] == 0
    assert trim.pick_code(40.0, 32)[0] == 63


def test_gain_from_conversions():
    assert trim.gain_mohm(0.403, 0.003, 20.0) == pytest.approx(20.0)
    assert trim.gain_mohm(-0.397, 0.003, -20.0) == pytest.approx(20.0)


def test_worst_error_in_both_orders():
    readings = [(20.0, 0.402), (-20.0, -0.399)]
    assert trim.gain_error_pct(readings, 0.0) == pytest.approx(0.5)
    assert trim.gain_error_pct(readings[::-1], 0.0) == pytest.approx(0.5)
    negative = [(20.0, 0.398), (-20.0, -0.4004)]
    assert trim.gain_error_pct(negative, 0.0) == pytest.approx(-0.5)
    assert trim.gain_error_pct(negative[::-1], 0.0) == pytest.approx(-0.5)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        trim.pick_code(-20.0, 32)
    with pytest.raises(ValueError):
        trim.pick_code(20.0, 64)
    with pytest.raises(ValueError):
        trim.gain_mohm(0.4, 0.0, 0.0)
    with pytest.raises(ValueError):
        trim.gain_error_pct([], 0.0)


# Drawn law of the trim and a cap-high one: fixed part +12%, units +17%
def high_corner_gain(code):
    return 100.0 / (4.04 * 1.12 + 0.03 * 1.17 * code)


def test_refine_finds_the_code_that_the_law_misses():
    first, _ = trim.pick_code(high_corner_gain(32), 32)
    code, ideal = trim.refine_code((32, high_corner_gain(32)), (first, high_corner_gain(first)))
    # 5.00 pF needs (5.00 - 4.525) / 0.0351 = 13.5 units
    assert ideal == pytest.approx((5.0 - 4.04 * 1.12) / (0.03 * 1.17), abs=1e-6)
    assert first != code


def test_refine_in_both_orders():
    a = (32, high_corner_gain(32))
    b = (10, high_corner_gain(10))
    assert trim.refine_code(a, b) == trim.refine_code(b, a)


def test_refine_rejects_bad_pairs():
    with pytest.raises(ValueError):
        trim.refine_code((32, 20.0), (32, 19.0))
    with pytest.raises(ValueError):
        trim.refine_code((32, 20.0), (20, 19.0))
    with pytest.raises(ValueError):
        trim.refine_code((32, -20.0), (20, 21.0))
