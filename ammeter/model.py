# ============================================================================
# model.py   behavioural model of the readout
# ============================================================================

import math
from dataclasses import dataclass, fields

from . import noise, trim
from .inl import inl_percent

# ----------------------------------------------------------------------------
# Sequencer timing, ticks of 1 us
# ----------------------------------------------------------------------------

TICK_S        = 1e-6
CYCLE_TICKS   = 150
STEP_TICK     = 5
RESET_TICK    = 31
WINDOW_TICK   = 41
V0_TICK       = 43
V1_TICK       = 143
LATE_RESET    = 144

# kernel integration grid, 1 Hz to 1 GHz
GRID_HZ = [10 ** (step / 40) for step in range(0, 40 * 9 + 1)]


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# name: (unit, lowest allowed value, whether the lowest value itself is allowed)
LIMITS = {
    "temperature_c":     ("C", -273.15, False),
    "window_s":          ("s", 0.0, False),
    "electrode_ohm":     ("Ohm", 0.0, False),
    "double_layer_f":    ("F", 0.0, False),
    "pad_f":             ("F", 0.0, True),
    "input_f":           ("F", 0.0, True),
    "feedback_fixed_f":  ("F", 0.0, False),
    "feedback_unit_f":   ("F", 0.0, False),
    "buffer_gain":       ("", 0.0, False),
    "hold_f":            ("F", 0.0, False),
    "offset_f":          ("F", 0.0, False),
    "aux_ratio":         ("", 1.0, True),
    "white_v2":          ("V^2/Hz", 0.0, True),
    "flicker_v2":        ("V^2", 0.0, True),
    "bandwidth_hz":      ("Hz", 0.0, False),
    "current_noise_a2":  ("A^2/Hz", 0.0, True),
    "plate_v2":          ("V^2", 0.0, True),
    "offset_v":          ("V", -math.inf, False),
    "autozero_ohm":      ("V/A", -math.inf, False),
    "reset_ohm":         ("V/A", -math.inf, False),
    "window_ohm":        ("V/A", -math.inf, False),
}


@dataclass(frozen=True)
class Parameters:
    """Everything the model needs, in SI units.

    The three *_ohm terms are the level of we against vref per ampere of
    signal in autozero, reset and the window. offset_v is the level in
    reset and the window at zero current, after autozero. plate_v2 is the
    variance of the hold plates' node (vbp) between V0 and V1, which
    V1 - V0 carries directly.
    """

    temperature_c: float
    window_s: float
    electrode_ohm: float
    double_layer_f: float
    pad_f: float
    input_f: float
    feedback_fixed_f: float
    feedback_unit_f: float
    buffer_gain: float
    hold_f: float
    offset_f: float
    aux_ratio: float
    white_v2: float
    flicker_v2: float
    bandwidth_hz: float
    current_noise_a2: float
    plate_v2: float
    offset_v: float
    autozero_ohm: float
    reset_ohm: float
    window_ohm: float

    def __post_init__(self):
        for name, (unit, lowest, inclusive) in LIMITS.items():
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"parameter {name} is not a number: {value!r}")
            if not math.isfinite(value):
                raise ModelError(f"parameter {name} is not finite: {value!r}")
            if value < lowest or (value == lowest and not inclusive):
                sign = ">=" if inclusive else ">"
                raise ModelError(f"parameter {name} = {value} {unit}, must be {sign} {lowest}")

    @classmethod
    def from_mapping(cls, mapping):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in mapping]
        unknown = [name for name in mapping if name not in names]
        if missing:
            raise ModelError("missing parameter(s): " + ", ".join(missing))
        if unknown:
            raise ModelError("unknown parameter(s): " + ", ".join(unknown))
        return cls(**{name: mapping[name] for name in names})

    def to_mapping(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}

    def replace(self, **changes):
        values = self.to_mapping()
        values.update(changes)
        return Parameters.from_mapping(values)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

class Model:
    def __init__(self, parameters):
        if not isinstance(parameters, Parameters):
            parameters = Parameters.from_mapping(parameters)
        self.parameters = parameters

    # ---- gain and trim law ------------------------------------------------

    def feedback_f(self, code):
        if not 0 <= code < trim.CODES:
            raise ModelError(f"code {code} outside 0..{trim.CODES - 1}")
        return self.parameters.feedback_fixed_f + self.parameters.feedback_unit_f * code

    def ideal_gain_ohm(self, code):
        """T / C_F(code) through the buffer, without the electrode's memory."""
        return self.parameters.window_s / self.feedback_f(code) * self.parameters.buffer_gain

    def settled_gain_ohm(self, code, current_a=10e-9):
        """Slope of the settled conversion between zero and `current_a`."""
        return (self.settled_output(current_a, code) - self.settled_output(0.0, code)) / current_a

    def trim_code(self, target_ohm=trim.TARGET_MOHM * 1e6):
        """Code whose settled gain lies nearest the target."""
        return min(range(trim.CODES), key=lambda code: abs(self.settled_gain_ohm(code) - target_ohm))

    # ---- electrode memory -------------------------------------------------

    def time_constant_s(self):
        return self.parameters.electrode_ohm * self.parameters.double_layer_f

    def levels(self, current_a):
        """we against vref in each phase, volts."""
        return {
            "autozero": self.parameters.autozero_ohm * current_a,
            "reset": self.parameters.offset_v + self.parameters.reset_ohm * current_a,
            "window": self.parameters.offset_v + self.parameters.window_ohm * current_a,
        }

    def cycle(self, state, current_a, previous_a):
        """One cycle from the double layer's state at tick 0.

        Returns the state at ticks 43 and 143 and at the end of the cycle.
        C_dl follows we through R, and we holds one level per phase.
        """
        before, after = self.levels(previous_a), self.levels(current_a)
        segments = [
            (STEP_TICK, before["autozero"], None),
            (RESET_TICK, after["autozero"], None),
            (WINDOW_TICK, after["reset"], None),
            (V0_TICK, after["window"], "v0"),
            (V1_TICK, after["window"], "v1"),
            (LATE_RESET, after["window"], None),
            (CYCLE_TICKS, after["reset"], None),
        ]
        tau = self.time_constant_s()
        marks, tick = {}, 0
        for end, level, mark in segments:
            decay = math.exp(-(end - tick) * TICK_S / tau)
            state = level + (state - level) * decay
            tick = end
            if mark:
                marks[mark] = state
        return marks["v0"], marks["v1"], state

    def output(self, current_a, state_v0, state_v1, code):
        """V1 - V0 at the buffer output for a conversion.

        The OTA supplies the signal and the double layer's charging current
        through C_F, and we sits at one level in the whole window.
        """
        charge = current_a * self.parameters.window_s + self.parameters.double_layer_f * (state_v1 - state_v0)
        return charge / self.feedback_f(code) * self.parameters.buffer_gain

    def conversions(self, currents_a, code, state=0.0, previous_a=None):
        """V1 - V0 of one conversion per current, from a state at tick 0."""
        results = []
        previous = currents_a[0] if previous_a is None else previous_a
        for current in currents_a:
            first, second, state = self.cycle(state, current, previous)
            results.append(self.output(current, first, second, code))
            previous = current
        return results, state

    def periodic_state(self, current_a):
        """State at tick 0 once a constant current has settled."""
        _, _, start = self.cycle(0.0, current_a, current_a)
        carried = math.exp(-CYCLE_TICKS * TICK_S / self.time_constant_s())
        return start / (1.0 - carried)

    def settled_output(self, current_a, code):
        values, _ = self.conversions([current_a], code, self.periodic_state(current_a))
        return values[0]

    def step_response(self, before_a, after_a, cycles, code):
        """Conversions after a step of current from a settled state."""
        values, _ = self.conversions([after_a] * cycles, code, self.periodic_state(before_a), before_a)
        return values

    def inl_percent(self, currents_a, code):
        """INL of one conversion per current in the order given, in % of 20 nA."""
        values, _ = self.conversions(currents_a, code, self.periodic_state(currents_a[0]))
        currents_na = [current * 1e9 for current in currents_a]
        return inl_percent(currents_na, values)[0]

    # ---- noise per sample -------------------------------------------------

    def electrode_admittance(self, frequency):
        omega = 2.0 * math.pi * frequency
        return 1.0 / complex(self.parameters.electrode_ohm, -1.0 / (omega * self.parameters.double_layer_f))

    def electrode_density(self, frequency):
        """4kT Re(Y) of the series R and C_dl, one-sided, A^2/Hz."""
        reactance = 1.0 / (2.0 * math.pi * frequency * self.parameters.double_layer_f)
        kelvin = self.parameters.temperature_c + 273.15
        resistance = self.parameters.electrode_ohm
        return 4.0 * noise.BOLTZMANN * kelvin * resistance / (resistance**2 + reactance**2)

    def voltage_density(self, frequency):
        return self.parameters.white_v2 + self.parameters.flicker_v2 / frequency

    def amplifier_density(self, frequency, code):
        """OTA voltage noise driving the admittance at we, band-limited by the loop."""
        omega = 2.0 * math.pi * frequency
        fixed = self.parameters.pad_f + self.parameters.input_f + self.feedback_f(code)
        admittance = self.electrode_admittance(frequency) + 1j * omega * fixed
        band = 1.0 / (1.0 + (frequency / self.parameters.bandwidth_hz) ** 2)
        return self.voltage_density(frequency) * abs(admittance) ** 2 * band

    def noise_parts(self, code):
        """Variance per sample of each term, referred to the input, A^2."""
        values = self.parameters
        window = values.window_s
        to_input = (self.feedback_f(code) / window) ** 2
        hold = noise.sampled_ktc(values.hold_f, values.temperature_c)
        offset = noise.sampled_ktc(values.offset_f, values.temperature_c) / values.aux_ratio**2

        def average(density):
            return noise.average_variance(GRID_HZ, [density(f) for f in GRID_HZ], window)

        return {
            "electrode": average(self.electrode_density),
            "current": average(lambda f: values.current_noise_a2),
            "amplifier": average(lambda f: self.amplifier_density(f, code)),
            "hold": 2.0 * hold * to_input,
            "offset": offset * to_input,
            "plate": values.plate_v2 * to_input,
        }

    def noise_a(self, code):
        """Input-referred rms noise per sample, A."""
        return math.sqrt(sum(self.noise_parts(code).values()))


def white_sample_a(density_a2, window_s):
    """rms of a window average of white current, one-sided density S: sqrt(S / 2T)."""
    return math.sqrt(density_a2 / (2.0 * window_s))
