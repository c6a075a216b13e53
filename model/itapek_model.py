import math
from dataclasses import dataclass, field

import numpy as np

VCM = 0.6
CHARGE_THRESHOLD = 1e-9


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

    def charge(self, delta):
        # off current belongs to the droop term
        net = self.current - self.current[0]
        return np.interp(delta, self.delta, np.maximum(net, 0.0), left=0.0, right=net[-1])

    def comparator_trip(self):
        """Input difference at which the comparator output crosses the middle of its swing."""
        middle = 0.5 * (self.gate[0] + self.gate[-1])
        return crossing(self.fine_delta, self.fine_gate, middle)

    def comparator_gain(self):
        slope = np.gradient(self.fine_gate, self.fine_delta)
        return float(np.max(-slope))

    def turn_on_drive(self):
        """Comparator output at the middle of its swing less the level at which the charge device passes 1 nA."""
        middle = 0.5 * (self.gate[0] + self.gate[-1])
        net = self.current - self.current[0]
        on_delta = crossing(self.delta, net, CHARGE_THRESHOLD)
        on_gate = float(np.interp(on_delta, self.delta, self.gate))
        return middle - on_gate


@dataclass
class LoopPoint:
    level: float
    current: float
    crossover_hz: float
    margin_deg: float

    def lag(self):
        """Time constant of the pole behind the crossover that leaves this phase margin."""
        excess = math.radians(max(0.0, 90.0 - self.margin_deg))
        return math.tan(excess) / (2 * math.pi * self.crossover_hz)


@dataclass
class Parameters:
    corner: str
    temperature: float
    curves: list
    loop: list
    buffer_level: np.ndarray
    buffer_error: np.ndarray
    noise_frequency: np.ndarray
    noise_density: np.ndarray
    hold_current: dict = field(default_factory=dict)
    hold_capacitance: float = 10e-12
    injection: float = 0.0

    def curve(self, level):
        return min(self.curves, key=lambda curve: abs(curve.level - level))

    def loop_at(self, level):
        nearest = min({point.level for point in self.loop}, key=lambda value: abs(value - level))
        points = sorted((point for point in self.loop if point.level == nearest), key=lambda point: point.current)
        return points

    def leakage(self, level, temperature):
        """Net current into the hold while holding, interpolated in level, at a simulated temperature."""
        if temperature not in self.hold_current:
            raise ModelError(f"{self.corner}: no hold current simulated at {temperature} C")
        levels, currents = self.hold_current[temperature]
        return float(np.interp(level, levels, currents))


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


def lag_at(points, current):
    currents = np.array([point.current for point in points])
    lags = np.array([point.lag() for point in points])
    return float(np.interp(math.log(max(current, 1e-12)), np.log(currents), lags))


def track(parameters, amplitude, frequency, periods=3, leakage=0.0):
    """Hold voltage from the charge-loop equations, from vcm through whole periods of the sine.

    C dh/dt = I(u) + leakage, and tau du/dt = (vin - h) - u, where I is the static charge
    current against the input difference and tau the lag that the loop's phase margin shows.
    Returns the highest hold and the hold half a period after the last crest.
    """
    curve = parameters.curve(VCM + amplitude)
    points = parameters.loop_at(VCM + amplitude)
    capacitance = parameters.hold_capacitance
    omega = 2 * math.pi * frequency
    period = 1 / frequency
    read = (periods - 0.25) * period

    hold, lagged, time = VCM, 0.0, 0.0
    highest = hold
    fine, coarse = 10e-9, period / 2e3
    while time < read:
        vin = VCM + amplitude * math.sin(omega * time)
        delta = vin - hold
        step = fine if delta > -0.01 else coarse
        current = float(curve.charge(lagged))
        tau = lag_at(points, current)
        lagged = delta + (lagged - delta) * (math.exp(-step / tau) if tau > 0 else 0.0)
        hold += (float(curve.charge(lagged)) + leakage) * step / capacitance
        highest = max(highest, hold)
        time += step
    return highest, hold


def noise_sigma(parameters, level, frequency):
    """Comparator input noise from .noise, integrated from the signal frequency to the loop's crossover."""
    points = parameters.loop_at(level)
    top = max(point.crossover_hz for point in points if point.current <= 0.1e-6 * 1.001)
    mask = (parameters.noise_frequency >= frequency) & (parameters.noise_frequency <= top)
    if mask.sum() < 2:
        raise ModelError("no noise points between the signal frequency and the crossover")
    return math.sqrt(trapezoid(parameters.noise_density[mask] ** 2, parameters.noise_frequency[mask])), top


def noise_bias(sigma, bandwidth, amplitude, frequency, periods):
    """Expected maximum of the noise samples that fall within sigma of the crests."""
    omega = 2 * math.pi * frequency
    window = 2 * math.sqrt(2 * sigma / (amplitude * omega**2))
    samples = 2 * bandwidth * window * periods
    if samples <= 1:
        return 0.0
    return sigma * math.sqrt(2 * math.log(samples))


def droop(leakage, frequency, periods, capacitance):
    """Change of the hold from its leakage up to the read, half a period after the last crest.

    A current out of the hold is made good at every crest, so it acts over the read only. A
    current into the hold can never be undone by the detector, so it acts from the first crest.
    """
    if leakage < 0:
        return leakage * 0.5 / frequency / capacitance
    return leakage * (periods - 0.5) / frequency / capacitance


def error_terms(parameters, amplitude, frequency, periods=3, temperature=None):
    """Held error at out against the input's crest, term by term, in volts."""
    if temperature is None:
        temperature = parameters.temperature
    level = VCM + amplitude
    curve = parameters.curve(level)
    terms = {}

    trip = curve.comparator_trip()
    gain = curve.comparator_gain()
    terms["comparator_offset"] = -trip
    terms["turn_on_over_gain"] = -curve.turn_on_drive() / gain

    highest, _ = track(parameters, amplitude, frequency, periods)
    static = trip + curve.turn_on_drive() / gain
    terms["dynamic"] = highest - (level - static)

    terms["injection"] = parameters.injection
    terms["droop"] = droop(parameters.leakage(level, temperature), frequency, periods, parameters.hold_capacitance)
    terms["buffer"] = float(np.interp(level, parameters.buffer_level, parameters.buffer_error))

    sigma, bandwidth = noise_sigma(parameters, level, frequency)
    terms["noise"] = noise_bias(sigma, bandwidth, amplitude, frequency, periods)
    terms["total"] = sum(terms.values())
    return terms
