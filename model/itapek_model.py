import math
from dataclasses import dataclass, field

import numpy as np

VCM = 0.6
CHARGE_THRESHOLD = 1e-9

# a crest that lifts the hold by more than this has charged it
CHARGE_MARGIN = 0.1e-3


class ModelError(Exception):
    pass


@dataclass
class CoreCurve:
    """Charge current and comparator output against vin minus hold, at one hold level."""

    level: float
    delta: np.ndarray
    current: np.ndarray
    gate: np.ndarray
    fine_delta: np.ndarray
    fine_gate: np.ndarray

    def middle(self):
        return 0.5 * (self.gate[0] + self.gate[-1])

    def comparator_trip(self):
        """Input difference at which the comparator output crosses the middle of its swing."""
        return crossing(self.fine_delta, self.fine_gate, self.middle())

    def comparator_gain(self):
        slope = np.gradient(self.fine_gate, self.fine_delta)
        return float(np.max(-slope))

    def on_gate(self):
        """Charge gate level at which the charge device passes 1 nA over its off current."""
        net = self.current - self.current[0]
        on_delta = crossing(self.delta, net, CHARGE_THRESHOLD)
        return float(np.interp(on_delta, self.delta, self.gate))

    def turn_on_drive(self):
        """Comparator output at the middle of its swing less the gate level of 1 nA."""
        return self.middle() - self.on_gate()


@dataclass
class LoopPoint:
    level: float
    current: float
    crossover_hz: float
    margin_deg: float


@dataclass
class CrestCase:
    """One crest transient: hold minus crest at the start and at the trough after the crest.

    offset is None for the case from reset, where the hold starts at vcm. slope is dh/dt at vin's
    crest, and delay the time from vin's crest until the charge gate passes its 1 nA level.
    """

    amplitude: float
    frequency: float
    offset: float
    start: float
    end: float
    slope: float
    delay: float


@dataclass
class Parameters:
    corner: str
    temperature: float
    curves: list
    loop: list
    buffer_level: np.ndarray
    buffer_error: np.ndarray
    noise: dict
    hold_current: dict
    capacitance_level: np.ndarray
    capacitance: np.ndarray
    injection: dict
    crests: list = field(default_factory=list)

    def curve(self, level):
        return min(self.curves, key=lambda curve: abs(curve.level - level))

    def loop_at(self, level):
        nearest = min({point.level for point in self.loop}, key=lambda value: abs(value - level))
        return sorted((point for point in self.loop if point.level == nearest), key=lambda point: point.current)

    def leakage(self, level, temperature=None):
        """Net current into the hold while holding, interpolated in level, at a simulated temperature."""
        temperature = self.temperature if temperature is None else temperature
        if temperature not in self.hold_current:
            raise ModelError(f"{self.corner}: no hold current simulated at {temperature} C")
        levels, currents = self.hold_current[temperature]
        return float(np.interp(level, levels, currents))

    def hold_capacitance(self, level):
        return float(np.interp(level, self.capacitance_level, self.capacitance))

    def injection_at(self, level, current):
        """Hold step at turn-off, interpolated in log current at the nearest simulated level."""
        nearest = min(self.injection, key=lambda value: abs(value - level))
        currents, steps = self.injection[nearest]
        return float(np.interp(math.log(max(current, 1e-15)), np.log(currents), steps))


def crossing(x, y, value):
    """First x at which y passes value, in either direction, linearly interpolated."""
    above = np.asarray(y) > value
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise ModelError(f"the curve never reaches {value:g}")
    k = changes[0]
    return float(x[k] + (value - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def trapezoid(y, x):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def grid_interpolate(values, amplitude, frequency):
    """Bilinear in amplitude and log frequency over a full grid {(amplitude, frequency): value}, held at its edges."""
    amplitudes = sorted({key[0] for key in values})
    frequencies = sorted({key[1] for key in values})
    missing = [(a, f) for a in amplitudes for f in frequencies if (a, f) not in values]
    if missing:
        raise ModelError(f"crest grid has no case at {missing[0][0] * 1e3:g} mV, {missing[0][1]:g} Hz")
    along = [float(np.interp(amplitude, amplitudes, [values[a, f] for a in amplitudes])) for f in frequencies]
    return float(np.interp(math.log(frequency), np.log(frequencies), along))


def half_period_droop(parameters, amplitude, frequency):
    """Change of the hold from its leakage over half a period at the crest level: L = I T / 2C."""
    level = VCM + amplitude
    return parameters.leakage(level) * 0.5 / frequency / parameters.hold_capacitance(level)


class CrestResponse:
    """The charge loop's answer to a crest, from the crest transients, with the leakage taken out.

    Each transient runs trough to trough, so it holds half a period of leakage on either side of
    the crest. A case that starts at offset e reaches the crest at x = e + L and ends at y + L, so
    the loop alone maps x to y. From reset the hold tracks vin up to the crest, and only the half
    period after it counts.
    """

    def __init__(self, parameters):
        self.first = {}
        self.samples = {}
        for case in parameters.crests:
            key = (case.amplitude, case.frequency)
            droop = half_period_droop(parameters, case.amplitude, case.frequency)
            if case.offset is None:
                self.first[key] = case.end - droop
            else:
                self.samples.setdefault(key, []).append((case.start + droop, case.end - droop))
        if not self.first:
            raise ModelError("no crest transient from reset")
        if set(self.samples) != set(self.first):
            raise ModelError("crest transients from reset and from an offset cover different cases")
        for key, points in self.samples.items():
            points.sort()
            if len(points) < 2:
                raise ModelError(f"fewer than two offsets at {key[0] * 1e3:g} mV, {key[1]:g} Hz")

    def after_reset(self, amplitude, frequency):
        """Hold minus crest after the first crest from reset, leakage taken out."""
        return grid_interpolate(self.first, amplitude, frequency)

    def gain(self, x, amplitude, frequency):
        """What a crest adds to a hold that stands x from it, g(x) = F(x) - x, leakage taken out.

        F(x) = max(T(x), x + d(x)): the crest tops the hold up to T unless the hold already stands
        above it. T follows the offsets at which the crest charged the hold by more than
        CHARGE_MARGIN and d the drift of the others, each held at its ends.
        """
        values = {}
        for key, points in self.samples.items():
            charged = [(start, end) for start, end in points if end - start > CHARGE_MARGIN]
            idle = [(start, end - start) for start, end in points if end - start <= CHARGE_MARGIN]
            drift = float(np.interp(x, *zip(*idle))) if idle else 0.0
            top = float(np.interp(x, *zip(*charged))) if charged else -math.inf
            values[key] = max(top, x + drift) - x
        return grid_interpolate(values, amplitude, frequency)

    def __call__(self, x, amplitude, frequency):
        return x + self.gain(x, amplitude, frequency)


def held_error(parameters, amplitudes, frequency, leakage=True, response=None):
    """Hold minus the last crest, half a period after it, for a run from reset with one amplitude per crest.

    e1 = R + L1 after the first crest, and ek = F(e(k-1) - (Ak - A(k-1)) + Lk) + Lk after each
    later one, with R and F the crest response and Lk the half-period droop at crest k.
    """
    response = response or CrestResponse(parameters)
    droops = [half_period_droop(parameters, amplitude, frequency) if leakage else 0.0 for amplitude in amplitudes]
    error = response.after_reset(amplitudes[0], frequency) + droops[0]
    for k in range(1, len(amplitudes)):
        start = error - (amplitudes[k] - amplitudes[k - 1]) + droops[k]
        error = response(start, amplitudes[k], frequency) + droops[k]
    return error


def crest_current(parameters, amplitude, frequency):
    """Charge current at vin's crest from reset, C dh/dt, bilinear in log current over the grid."""
    slopes = {(case.amplitude, case.frequency): case.slope for case in parameters.crests if case.offset is None}
    capacitance = parameters.hold_capacitance(VCM + amplitude)
    logs = {key: math.log(max(slope * capacitance, 1e-15)) for key, slope in slopes.items()}
    return math.exp(grid_interpolate(logs, amplitude, frequency))


def crest_delay(parameters, amplitude, frequency):
    """Time from vin's crest until the charge device is off, after a reset."""
    delays = {(case.amplitude, case.frequency): case.delay for case in parameters.crests if case.offset is None}
    return grid_interpolate(delays, amplitude, frequency)


def noise_sigma(parameters, level, frequency, current):
    """Comparator input noise from .noise, sigma^2 = integral of S(f) from the signal frequency to the
    loop's crossover B, at each swept charge current, then interpolated in log current at current.

    Below the lowest swept current that current's crossover is used, which overstates the noise. A
    crossover below the signal frequency leaves no band. Returns sigma and B at current.
    """
    points = parameters.loop_at(level)
    currents, sigmas, crossovers = [], [], []
    for point in points:
        if point.current not in parameters.noise:
            raise ModelError(f"no noise spectrum at {point.current:g} A")
        spectrum_frequency, density = parameters.noise[point.current]
        top = point.crossover_hz
        if spectrum_frequency[0] > min(frequency, top) or spectrum_frequency[-1] < max(frequency, top):
            raise ModelError(f"the noise spectrum at {point.current:g} A does not reach from {frequency:g} Hz to {top:g} Hz")
        band = spectrum_frequency[(spectrum_frequency > frequency) & (spectrum_frequency < top)]
        band = np.concatenate(([frequency], band, [top])) if top > frequency else np.array([frequency, frequency])
        power = np.interp(band, spectrum_frequency, density**2)
        currents.append(math.log(point.current))
        sigmas.append(math.sqrt(trapezoid(power, band)))
        crossovers.append(top)
    where = math.log(max(current, 1e-15))
    return float(np.interp(where, currents, sigmas)), float(np.interp(where, currents, crossovers))


def noise_bias(sigma, bandwidth, amplitude, frequency, periods):
    """Expected maximum of the noise samples near the crests, sigma sqrt(2 ln N).

    N = 2 B tw n samples fall in the window tw = 2 sqrt(2 sigma / (A w^2)) around each of n
    crests, in which vin stands within sigma of its peak.
    """
    omega = 2 * math.pi * frequency
    window = 2 * math.sqrt(2 * sigma / (amplitude * omega**2))
    samples = 2 * bandwidth * window * periods
    if samples <= 1:
        return 0.0
    return sigma * math.sqrt(2 * math.log(samples))


def error_terms(parameters, amplitude, frequency, periods=3):
    """Held error at out against the input's crest, term by term, in volts.

    comparator_offset = -v_trip and turn_on_over_gain = -(v_mid - v_on) / gain from the DC sweep,
    injection the hold step at turn-off from the crest current, dynamic = e0 less those three,
    droop = e - e0, buffer = out - in of the follower at the crest level. e and e0 are held_error
    with and without leakage. total, their sum, is the noiseless error that a transient gives.
    noise = sigma sqrt(2 ln N) is the estimate from .noise, kept out of total because ngspice
    devices are silent in transient.
    """
    level = VCM + amplitude
    curve = parameters.curve(level)
    response = CrestResponse(parameters)
    current = crest_current(parameters, amplitude, frequency)
    amplitudes = [amplitude] * periods
    terms = {}

    terms["comparator_offset"] = -curve.comparator_trip()
    terms["turn_on_over_gain"] = -curve.turn_on_drive() / curve.comparator_gain()
    terms["injection"] = parameters.injection_at(level, current)
    still = held_error(parameters, amplitudes, frequency, leakage=False, response=response)
    static = terms["comparator_offset"] + terms["turn_on_over_gain"] + terms["injection"]
    terms["dynamic"] = still - static
    terms["droop"] = held_error(parameters, amplitudes, frequency, response=response) - still
    terms["buffer"] = float(np.interp(level, parameters.buffer_level, parameters.buffer_error))
    terms["total"] = sum(terms.values())

    sigma, bandwidth = noise_sigma(parameters, level, frequency, current)
    terms["noise"] = noise_bias(sigma, bandwidth, amplitude, frequency, periods)
    return terms


def envelope_error(parameters, amplitudes, frequency):
    """Noiseless held error at out after one amplitude per crest from reset, in volts."""
    level = VCM + amplitudes[-1]
    buffer = float(np.interp(level, parameters.buffer_level, parameters.buffer_error))
    return held_error(parameters, amplitudes, frequency) + buffer
