# ============================================================================
# test_model.py   behavioural model of the readout
# ============================================================================

import math

import pytest

from ammeter import model_bench
from ammeter.model import Model, ModelError, Parameters, white_sample_a
from ammeter.model_records import regimes

# typical figures of the extracted core, rounded
TYPICAL = {
    "temperature_c":    27.0,
    "window_s":         100e-6,
    "electrode_ohm":    100e3,
    "double_layer_f":   20e-12,
    "pad_f":            2e-12,
    "input_f":          2e-12,
    "feedback_fixed_f": 4.07e-12,
    "feedback_unit_f":  31e-15,
    "buffer_gain":      0.999,
    "hold_f":           4e-12,
    "offset_f":         0.5e-12,
    "aux_ratio":        52.8,
    "white_v2":         1e-16,
    "flicker_v2":       2e-13,
    "bandwidth_hz":     4.5e6,
    "current_noise_a2": 0.0,
    "plate_v2":         4e-10,
    "offset_v":         -5e-6,
    "autozero_ohm":     -1e3,
    "reset_ohm":        -5.9e3,
    "window_ohm":       -10.75e3,
}


def model(**changes):
    values = dict(TYPICAL)
    values.update(changes)
    return Model(Parameters.from_mapping(values))


# ----------------------------------------------------------------------------
# Sampling kernel
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("density, window", [(1e-24, 100e-6), (2e-24, 100e-6), (1e-24, 200e-6)])
def test_white_density_gives_root_of_s_over_2t(density, window):
    part = model(current_noise_a2=density, window_s=window).noise_parts(32)["current"]
    assert math.sqrt(part) == pytest.approx(math.sqrt(density / (2 * window)), rel=5e-3)


def test_factor_of_two_in_density_or_window_is_caught():
    reference = math.sqrt(model(current_noise_a2=1e-24).noise_parts(32)["current"])
    doubled_density = math.sqrt(model(current_noise_a2=2e-24).noise_parts(32)["current"])
    doubled_window = math.sqrt(model(current_noise_a2=1e-24, window_s=200e-6).noise_parts(32)["current"])

    assert reference != pytest.approx(white_sample_a(2e-24, 100e-6), rel=5e-3)
    assert reference != pytest.approx(white_sample_a(1e-24, 200e-6), rel=5e-3)
    assert doubled_density / reference == pytest.approx(math.sqrt(2), rel=5e-3)
    assert doubled_window / reference == pytest.approx(1 / math.sqrt(2), rel=5e-3)


def test_electrode_floor_at_small_double_layer():
    # with R C << T the electrode gives sqrt(2 kT C) / T
    small = model(double_layer_f=2e-12)
    part = math.sqrt(small.noise_parts(32)["electrode"])
    kelvin = TYPICAL["temperature_c"] + 273.15
    expected = math.sqrt(2 * 1.380649e-23 * kelvin * 2e-12) / 100e-6
    assert part == pytest.approx(expected, rel=0.02)


def test_electrode_resistance_at_large_double_layer():
    # with R C >> T the electrode is its resistance alone, 4kT/R white
    large = model(double_layer_f=1e-6)
    part = math.sqrt(large.noise_parts(32)["electrode"])
    kelvin = TYPICAL["temperature_c"] + 273.15
    assert part == pytest.approx(white_sample_a(4 * 1.380649e-23 * kelvin / 100e3, 100e-6), rel=0.02)


# ----------------------------------------------------------------------------
# Three noise regimes over C_dl
# ----------------------------------------------------------------------------

def slopes():
    steps = [10e-12 * 10 ** (step / 4) for step in range(13)]
    sigma = [model(double_layer_f=c).noise_a(32) for c in steps]
    return [
        math.log(sigma[i + 1] / sigma[i]) / math.log(steps[i + 1] / steps[i])
        for i in range(len(steps) - 1)
    ], sigma


def test_sweep_shows_three_regimes():
    values, sigma = slopes()

    # amplifier floor, then the double layer's kT/C, then the electrode's R
    assert values[0] < 0.3
    assert max(values) > 0.4
    assert 0.3 < values[len(values) // 2] < 0.5
    assert values[-1] < 0.1
    assert values.index(max(values)) not in (0, len(values) - 1)
    assert sigma[-1] > 4 * sigma[0]


# ----------------------------------------------------------------------------
# Gain, trim law and memory
# ----------------------------------------------------------------------------

def test_gain_is_window_over_feedback_through_buffer():
    ideal = model().ideal_gain_ohm(32)
    assert ideal == pytest.approx(100e-6 / (4.07e-12 + 32 * 31e-15) * 0.999)


def test_trim_code_follows_fixed_part():
    assert model().trim_code() in (29, 30)
    assert model(feedback_fixed_f=3.6e-12).trim_code() > 40
    assert model(feedback_fixed_f=4.5e-12).trim_code() < 20


def test_small_double_layer_leaves_gain_alone():
    small = model()
    assert small.settled_gain_ohm(32) == pytest.approx(small.ideal_gain_ohm(32), rel=1e-3)


def test_large_double_layer_lowers_gain_and_remembers_steps():
    large = model(double_layer_f=1e-9)
    loss = large.settled_gain_ohm(32) / model().settled_gain_ohm(32) - 1
    assert -0.04 < loss < -0.015

    values = large.step_response(0.0, 20e-9, 5, 32)
    settled = large.settled_output(20e-9, 32)
    assert values[0] < values[1] < values[2] < settled
    assert values[-1] == pytest.approx(settled, rel=2e-3)

    # the memory reverses with the sign of the window level
    flipped = model(double_layer_f=1e-9, window_ohm=10.75e3, reset_ohm=5.9e3)
    assert flipped.settled_gain_ohm(32) > flipped.ideal_gain_ohm(32)


def test_memory_bends_one_cycle_transfer():
    order = [0.0, 20e-9, -15e-9, 6e-9, -20e-9, 11e-9, -4e-9, 15e-9, -9e-9]
    assert model().inl_percent(order, 32) < 0.01
    assert model(double_layer_f=1e-9).inl_percent(order, 32) > 0.1


# ----------------------------------------------------------------------------
# Missing or garbled parameters
# ----------------------------------------------------------------------------

def test_missing_parameter_is_named():
    values = dict(TYPICAL)
    del values["aux_ratio"]
    with pytest.raises(ModelError, match="aux_ratio"):
        Parameters.from_mapping(values)


@pytest.mark.parametrize("name, value", [
    ("hold_f", "4p"),
    ("window_s", float("nan")),
    ("double_layer_f", -20e-12),
    ("bandwidth_hz", 0.0),
    ("aux_ratio", 0.5),
    ("buffer_gain", None),
    ("offset_v", True),
])
def test_garbled_parameter_is_named(name, value):
    with pytest.raises(ModelError, match=name):
        model(**{name: value})


def test_unknown_parameter_fails():
    with pytest.raises(ModelError, match="hold_pf"):
        Parameters.from_mapping({**TYPICAL, "hold_pf": 4.0})


def test_code_outside_range_fails():
    with pytest.raises(ModelError):
        model().ideal_gain_ohm(64)


# ----------------------------------------------------------------------------
# Fits of the model bench
# ----------------------------------------------------------------------------

GRID = [10 ** (step / 20) for step in range(40, 161)]


def test_voltage_noise_fit_recovers_white_and_flicker():
    density = [4e-16 + 2e-12 / f for f in GRID]
    white, flicker = model_bench.fit_voltage_noise(GRID, density)
    assert white == pytest.approx(4e-16, rel=0.01)
    assert flicker == pytest.approx(2e-12, rel=0.01)


def test_noise_gain_fit_recovers_input_capacitance_and_bandwidth():
    feedback, double_layer, input_f, corner = 5e-12, 20e-12, 1.2e-12, 2e6

    def transfer(f):
        omega = 2 * math.pi * f
        electrode = 1 / complex(100e3, -1 / (omega * double_layer))
        ideal = abs(electrode + 1j * omega * (2e-12 + input_f + feedback)) / (omega * feedback)
        return ideal / math.sqrt(1 + (f / corner) ** 2) / (1 + (f / (20 * corner)) ** 2)

    frequency = [10 ** (step / 20) for step in range(40, 161)]
    found_input, found_band = model_bench.fit_noise_gain(frequency, [transfer(f) for f in frequency],
                                                         feedback, double_layer)
    assert found_input == pytest.approx(input_f, rel=0.02)
    assert found_band == pytest.approx(corner, rel=0.08)


def test_noise_gain_without_roll_off_fails():
    frequency = [10 ** (step / 20) for step in range(40, 161)]
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_noise_gain(frequency, [6.0] * len(frequency), 5e-12, 20e-12)


def test_missing_level_fails(tmp_path):
    (tmp_path / "levels.log").write_text(
        "model_level offset -6e-05\nmodel_level window -0.000165\nmodel_level autozero -4e-06\n"
    )
    with pytest.raises(model_bench.BenchError, match="reset"):
        model_bench.level_parameters(tmp_path)


def test_garbled_level_fails(tmp_path):
    (tmp_path / "levels.log").write_text(
        "model_level offset -6e-05\nmodel_level window nan?\nmodel_level autozero -4e-06\n"
        "model_level reset -1e-4\n"
    )
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.level_parameters(tmp_path)


def test_levels_become_slopes_about_the_offset(tmp_path):
    (tmp_path / "levels.log").write_text(
        "model_level offset -6e-05\nmodel_level window -0.00016\nmodel_level autozero -4e-06\n"
        "model_level reset -0.00012\n"
    )
    values = model_bench.level_parameters(tmp_path)
    assert values["offset_v"] == pytest.approx(-60e-6)
    assert values["window_ohm"] == pytest.approx(-100e-6 / 10e-9)
    assert values["reset_ohm"] == pytest.approx(-60e-6 / 10e-9)
    assert values["autozero_ohm"] == pytest.approx(-4e-6 / 10e-9)


def test_record_names_the_regimes_by_slope():
    capacitance = [10 ** step for step in range(6)]
    sigma = [1.0, 1.1, 1.1 * 10**0.5, 1.1 * 10**1.0, 1.1 * 10**1.05, 1.1 * 10**1.07]
    slopes, names = regimes(capacitance, sigma)
    assert slopes[2] == pytest.approx(0.5)
    assert names == ["amplifier and hold floor", "double-layer kT/C", "double-layer kT/C",
                     "electrode resistance", "electrode resistance"]


@pytest.mark.parametrize("text, code", [("30", 30), ("30.0", 30)])
def test_bench_takes_the_code_it_is_told(monkeypatch, text, code):
    for name, value in (("SIGNOFF_HEADER", "h.sp"), ("SIGNOFF_NETLIST", "n.sp"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CODE", text)):
        monkeypatch.setenv(name, value)
    assert model_bench.environment()[-1] == code


@pytest.mark.parametrize("text", ["30.5", "64", "-1", "thirty"])
def test_bench_refuses_a_garbled_code(monkeypatch, text):
    for name, value in (("SIGNOFF_HEADER", "h.sp"), ("SIGNOFF_NETLIST", "n.sp"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CODE", text)):
        monkeypatch.setenv(name, value)
    with pytest.raises(model_bench.BenchError):
        model_bench.environment()


def test_bench_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "h.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.sp")
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_TEMP"):
        model_bench.environment()
