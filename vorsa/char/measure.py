# ----------------------------------------------------------------------
# measure.py            Delay, slew, charge and energy from waveforms
# ----------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from ..errors import VorsaError


@dataclass(frozen=True)
class Thresholds:
    """Shares of the swing, as the Liberty header states them."""
    input: float = 0.5
    output: float = 0.5
    lower: float = 0.2
    upper: float = 0.8
    derate: float = 1.0

    def __post_init__(self):
        if not 0 < self.lower < self.upper < 1 or not 0 < self.input < 1 or not 0 < self.output < 1:
            raise VorsaError(f"thresholds out of order: {self}")
        if not self.derate > 0:
            raise VorsaError(f"slew derate {self.derate} is not positive")

    def ramp(self, slew):
        """Full swing time of a straight ramp whose measured slew is slew."""
        return slew * self.derate / (self.upper - self.lower)


def waveform(times, values, where="waveform"):
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise VorsaError(f"{where}: a waveform needs two or more points of time and value, not {len(times)} and {len(values)}")
    return times, values


def crossing(times, volts, level, rising, start=None):
    """First time from start at which volts passes level in the given sense, or None."""
    times, volts = waveform(times, volts)
    above = volts >= level if rising else volts <= level
    for at in np.nonzero(~above[:-1] & above[1:])[0]:
        fraction = (level - volts[at]) / (volts[at + 1] - volts[at])
        found = times[at] + fraction * (times[at + 1] - times[at])
        if start is None or found >= start:
            return float(found)
    return None


def output_edge(times, volts, rails, rising, start, thresholds, where):
    """(time of the output threshold, slew) of the first edge after start."""
    times, volts = waveform(times, volts, where)
    low, high = rails
    swing = high - low

    def at(share):
        found = crossing(times, volts, low + share * swing, rising, start)
        if found is None:
            sense = "rise" if rising else "fall"
            raise VorsaError(f"{where}: output does not {sense} through {share:.0%} of the swing")
        return found

    first, last = (thresholds.lower, thresholds.upper) if rising else (thresholds.upper, thresholds.lower)
    return at(thresholds.output), (at(last) - at(first)) / thresholds.derate


def charge(times, current, start, end):
    """Integral of current from start to end, interpolated at both ends."""
    times, current = waveform(times, current)
    # the run's last time point is the stop time as printed, a rounding short of end
    slack = 1e-6 * (end - start)
    if not (times[0] - slack <= start < end <= times[-1] + slack):
        raise VorsaError(f"charge window {start:.4g} to {end:.4g} s lies outside the run")
    start, end = max(start, times[0]), min(end, times[-1])
    inside = (times > start) & (times < end)
    grid = np.concatenate([[start], times[inside], [end]])
    values = np.interp(grid, times, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def settled(times, volts, level, swing, at, where, tolerance=0.01):
    """Fail unless volts lies within tolerance of level at time at."""
    times, volts = waveform(times, volts, where)
    slack = 1e-6 * (times[-1] - times[0])
    if not times[0] - slack <= at <= times[-1] + slack:
        raise VorsaError(f"{where}: {at * 1e9:.4g} ns lies outside the run")
    value = float(np.interp(at, times, volts))
    if abs(value - level) > tolerance * swing:
        raise VorsaError(f"{where}: output is {value:.4g} V at {at * 1e9:.4g} ns, not settled at {level:.4g} V")
    return value


def worst(values, key=None):
    """The greatest of values (by key), failing on an empty list."""
    values = list(values)
    if not values:
        raise VorsaError("nothing to choose a worst value from")
    return max(values, key=key)
