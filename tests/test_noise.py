# ============================================================================
# test_noise.py   sampled noise kernels
# ============================================================================

import math

import pytest

from ammeter import noise

PERIOD = 100e-6
GRID = [10 ** (step / 40) for step in range(-80, 40 * 9 + 1)]


def test_white_density_gives_root_of_s_over_2t():
    density = 4e-26
    value = noise.average_variance(GRID, [density] * len(GRID), PERIOD)
    assert math.sqrt(value) == pytest.approx(math.sqrt(density / (2 * PERIOD)), rel=2e-3)


def test_window_length_matters_as_root():
    density = [1e-24] * len(GRID)
    short = noise.average_variance(GRID, density, PERIOD / 2)
    long = noise.average_variance(GRID, density, PERIOD)
    assert short / long == pytest.approx(2.0, rel=5e-3)


def test_difference_of_band_limited_white_is_twice_its_power():
    # an eighth-order roll-off at 10 MHz adds 1/7 of the flat band
    corner = 1e7
    density = [1e-14 * min(1.0, (corner / f) ** 8) for f in GRID]
    value = noise.difference_variance(GRID, density, PERIOD)
    assert value == pytest.approx(2 * 1e-14 * corner * (1 + 1 / 7), rel=0.01)


def test_difference_rejects_slow_drift():
    # a density confined far below 1/T hardly reaches the difference
    density = [1e-10 if f < 10.0 else 0.0 for f in GRID]
    slow = noise.difference_variance(GRID, density, PERIOD)
    assert slow < 1e-10 * 10 * (2 * math.pi * 10 * PERIOD) ** 2


def test_integrator_output_matches_input_average():
    # white current on a 5 pF integrator: the output difference over T is the
    # window average times T / C
    capacitance = 5e-12
    current = 1e-26
    output = [current / (2 * math.pi * f * capacitance) ** 2 for f in GRID]
    sigma_v = math.sqrt(noise.difference_variance(GRID, output, PERIOD))
    sigma_i = math.sqrt(noise.average_variance(GRID, [current] * len(GRID), PERIOD))
    assert sigma_v * capacitance / PERIOD == pytest.approx(sigma_i, rel=0.01)


def test_ktc():
    assert math.sqrt(noise.sampled_ktc(4e-12, 27.0)) == pytest.approx(32.2e-6, rel=0.01)


@pytest.mark.parametrize(
    "freq, density, period",
    [
        ([1.0, 2.0], [1.0], PERIOD),
        ([1.0], [1.0], PERIOD),
        ([2.0, 1.0], [1.0, 1.0], PERIOD),
        ([1.0, 2.0], [1.0, -1.0], PERIOD),
        ([1.0, 2.0], [1.0, float("nan")], PERIOD),
        ([1.0, 2.0], [1.0, 1.0], 0.0),
    ],
)
def test_bad_input_fails(freq, density, period):
    with pytest.raises(ValueError):
        noise.difference_variance(freq, density, period)
    with pytest.raises(ValueError):
        noise.average_variance(freq, density, period)
