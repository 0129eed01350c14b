# ============================================================================
# trim.py   trim code from one known current, gain error
# ============================================================================

TARGET_MOHM  = 20.0
FIXED_PF     = 4.04
STEP_PF      = 0.03
CODES        = 64


def feedback_pf(code):
    return FIXED_PF + STEP_PF * code


def pick_code(gain_mohm, code, target_mohm=TARGET_MOHM):
    """Code that brings a gain measured at `code` to the target.

    The gain is T / C_F, so the capacitance needed is C_F(code) times the
    measured over the target gain. The kit moves the fixed part and the
    branches alike to first order, so their ratio is taken as drawn.
    """
    if not gain_mohm > 0 or not target_mohm > 0:
        raise ValueError("gains must be positive")
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")

    needed = feedback_pf(code) * gain_mohm / target_mohm
    ideal = (needed - FIXED_PF) / STEP_PF
    chosen = min(CODES - 1, max(0, round(ideal)))
    return chosen, ideal


def refine_code(first, second, target_mohm=TARGET_MOHM):
    """Code from gains measured at two codes, each a (code, gain_mohm) pair.

    C_F is linear in the code, so 1/gain is too. Two codes give the fixed
    part and the step as built, which the kit moves by different amounts
    because its MIM corners shift area and edge together.
    """
    (code_a, gain_a), (code_b, gain_b) = first, second
    if not gain_a > 0 or not gain_b > 0 or not target_mohm > 0:
        raise ValueError("gains must be positive")
    if code_a == code_b:
        raise ValueError("the two codes must differ")
    step = (1.0 / gain_b - 1.0 / gain_a) / (code_b - code_a)
    if not step > 0:
        raise ValueError("the gain must fall as the code rises")
    ideal = code_a + (1.0 / target_mohm - 1.0 / gain_a) / step
    chosen = min(CODES - 1, max(0, round(ideal)))
    return chosen, ideal


def gain_mohm(output_v, zero_v, current_na):
    """Transimpedance from one conversion less a zero-current one."""
    if current_na == 0:
        raise ValueError("the known current must not be zero")
    return (output_v - zero_v) / current_na * 1e3


def gain_error_pct(readings, zero_v, target_mohm=TARGET_MOHM):
    """Worst gain error over (current_na, output_v) pairs, in %, with its sign.

    Returns the signed error of largest magnitude.
    """
    if not readings:
        raise ValueError("no readings")
    worst = None
    for current_na, output_v in readings:
        error = (gain_mohm(output_v, zero_v, current_na) / target_mohm - 1.0) * 100.0
        if worst is None or abs(error) > abs(worst):
            worst = error
    return worst
