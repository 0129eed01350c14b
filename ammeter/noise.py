# ============================================================================
# noise.py   sampled noise of the integrate-and-difference readout
# ============================================================================

import math

BOLTZMANN = 1.380649e-23


def _density_at(frequency, low, high, d_low, d_high):
    if d_low > 0.0 and d_high > 0.0 and low > 0.0:
        share = math.log(frequency / low) / math.log(high / low)
        return math.exp(math.log(d_low) + share * math.log(d_high / d_low))
    return d_low + (d_high - d_low) * (frequency - low) / (high - low)


def _mean_density(first, second):
    if first > 0.0 and second > 0.0:
        return math.sqrt(first * second)
    return 0.5 * (first + second)


def _simpson(function, low, high, steps=16):
    width = (high - low) / steps
    total = function(low) + function(high)
    for step in range(1, steps):
        total += (4 if step % 2 else 2) * function(low + step * width)
    return total * width / 3.0


def _difference_kernel(frequency, period):
    return 4.0 * math.sin(math.pi * frequency * period) ** 2


def _average_kernel(frequency, period):
    argument = math.pi * frequency * period
    if argument == 0.0:
        return 1.0
    return (math.sin(argument) / argument) ** 2


def _check(freq, density, period):
    if len(freq) != len(density):
        raise ValueError("frequency and density differ in length")
    if len(freq) < 2:
        raise ValueError("at least two frequencies are needed")
    if not period > 0:
        raise ValueError("the period must be positive")
    if freq[0] < 0:
        raise ValueError("frequencies must not be negative")
    for low, high in zip(freq, freq[1:]):
        if not high > low:
            raise ValueError("frequencies must rise")
    for value in density:
        if not math.isfinite(value) or value < 0:
            raise ValueError("a density is negative or not finite")


def _integrate(freq, density, period, kernel, ripple_weight):
    _check(freq, density, period)
    total = 0.0
    for index in range(len(freq) - 1):
        low, high = freq[index], freq[index + 1]
        d_low, d_high = density[index], density[index + 1]

        # short interval: the kernel is smooth, integrate both by Simpson
        if (high - low) * period <= 0.25:
            total += _simpson(
                lambda f: _density_at(f, low, high, d_low, d_high) * kernel(f, period),
                low,
                high,
            )
            continue

        # long interval: the ripple of sin^2 is integrated exactly
        total += _mean_density(d_low, d_high) * ripple_weight(low, high, period)
    return total


def _difference_weight(low, high, period):
    """Integral of 4 sin^2(pi f T) from low to high."""
    return 2.0 * (high - low) - (
        math.sin(2.0 * math.pi * high * period) - math.sin(2.0 * math.pi * low * period)
    ) / (math.pi * period)


def _average_weight(low, high, period):
    """Integral of sinc^2(f T), split into its mean 1/(2 (pi f T)^2) and ripple."""
    middle = math.sqrt(low * high)
    mean = (1.0 / low - 1.0 / high) / (2.0 * (math.pi * period) ** 2)
    ripple = (math.sin(2.0 * math.pi * high * period) - math.sin(2.0 * math.pi * low * period)) / (
        2.0 * math.pi * period
    )
    return mean - ripple / (2.0 * (math.pi * middle * period) ** 2)


def difference_variance(freq, density, period):
    """Variance of x(t + T) - x(t) for a one-sided density of x (kernel 4 sin^2(pi f T))."""
    return _integrate(freq, density, period, _difference_kernel, _difference_weight)


def average_variance(freq, density, period):
    """Variance of the mean of x over a window T (kernel sinc^2(f T)).

    A white one-sided density S gives S / (2 T). Below the first frequency
    the kernel is taken as 1, and nothing is added above the last.
    """
    below = density[0] * freq[0] if freq else 0.0
    return below + _integrate(freq, density, period, _average_kernel, _average_weight)


def sampled_ktc(capacitance, temperature_c):
    """Variance of the voltage sampled on a capacitor, kT/C."""
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


def band_variance(freq, density):
    """Plain integral of a one-sided density, for a node sampled once."""
    _check(freq, density, 1.0)
    return sum(
        _mean_density(density[index], density[index + 1]) * (freq[index + 1] - freq[index])
        for index in range(len(freq) - 1)
    )
