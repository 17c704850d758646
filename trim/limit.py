"""Measurements of the current limit: the limit point, a short and its recovery, and a waveform comparison."""

from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError, _vectors


def _finite(value, what):
    value = float(value)
    if not np.isfinite(value):
        raise MeasurementError(f"{what} is not finite")
    return value


def falling_point(evaluate, low, high, level, tolerance=1e-4):
    """Argument at which a falling function reaches the level, bisected in ratio between low and high.

    The argument is a load conductance, which spans decades, so each step takes the geometric mean.
    The result is interpolated linearly between the last two arguments that bracket the level."""
    low, high, level = (_finite(value, name) for value, name in ((low, "low end"), (high, "high end"), (level, "level")))
    if not 0 < low < high:
        raise MeasurementError(f"search range {low:g} to {high:g} is not positive and increasing")
    if not tolerance > 0:
        raise MeasurementError(f"tolerance of {tolerance}")
    above = _finite(evaluate(low), f"value at {low:g}")
    below = _finite(evaluate(high), f"value at {high:g}")
    if not above > level:
        raise MeasurementError(f"value {above:g} at the low end {low:g} is not above {level:g}")
    if not below <= level:
        raise MeasurementError(f"value {below:g} at the high end {high:g} is not at or below {level:g}")

    while high / low - 1 > tolerance:
        middle = float(np.sqrt(low * high))
        value = _finite(evaluate(middle), f"value at {middle:g}")
        if value > level:
            low, above = middle, value
        else:
            high, below = middle, value
    if above == below:
        return low
    return low + (above - level) / (above - below) * (high - low)


@dataclass
class Settled:
    level: float
    ripple: float
    decay: float


def settled_level(time, signal, start, stop, stretch, band=0.25, tolerance=0.01):
    """Level of a signal at the end of a window, and how far its ringing decayed.

    The first stretch starts where the signal first comes within the band (a share of the level) after
    start, and the last stretch ends at stop. The decay is the last stretch's peak-to-peak over the
    first's. A signal whose last peak-to-peak exceeds the tolerance (a share of the level) has not
    settled and fails, as does one that never enters the band early enough for two separate stretches."""
    time, signal = _vectors(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not (time[0] <= start < stop <= time[-1]) or not 0 < stretch < stop - start:
        raise MeasurementError(f"window {start:g} to {stop:g} with stretches of {stretch:g} does not fit the run")

    last = (time >= stop - stretch) & (time <= stop)
    if np.count_nonzero(last) < 2:
        raise MeasurementError("too few points in the last stretch")
    level = float(np.mean(signal[last]))
    if level == 0:
        raise MeasurementError("the signal settles at zero")
    ripple = float(np.ptp(signal[last]))
    if ripple > tolerance * abs(level):
        raise MeasurementError(f"not settled: {ripple:.4g} peak-to-peak on a level of {level:.4g} at the end")

    window = (time >= start) & (time <= stop)
    inside = np.nonzero(window & (np.abs(signal - level) <= band * abs(level)))[0]
    if inside.size == 0:
        raise MeasurementError("the signal never comes within the band of its final level")
    caught = time[inside[0]]
    if caught + stretch > stop - stretch:
        raise MeasurementError(f"the signal enters the band at {caught:g}, too late for two stretches")
    first = (time >= caught) & (time <= caught + stretch)
    swing = float(np.ptp(signal[first]))
    if swing == 0:
        return Settled(level, ripple, 0.0)
    return Settled(level, ripple, ripple / swing)


@dataclass
class Recovery:
    final: float
    settle: float
    overshoot_pct: float


def recovery(time, signal, release, band_pct=1.0):
    """Time from release until the signal stays within the band around its value at the end, and its overshoot.

    The overshoot is the highest point after release over the final value, in percent of it. A signal
    still outside the band in the last tenth of the run has not settled and fails."""
    time, signal = _vectors(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not time[0] <= release < time[-1]:
        raise MeasurementError(f"release at {release:g} lies outside the run")
    if not band_pct > 0:
        raise MeasurementError(f"band of {band_pct} %")
    final = float(signal[-1])
    if not final > 0:
        raise MeasurementError(f"final value {final:g} is not positive")

    after = time >= release
    held_time, held = time[after], signal[after]
    outside = np.nonzero(np.abs(held - final) > band_pct / 100 * final)[0]
    settle = 0.0 if outside.size == 0 else float(held_time[outside[-1]] - release)
    if settle > 0.9 * (held_time[-1] - release):
        raise MeasurementError(f"still outside the {band_pct} % band {settle:g} after release, near the end of the run")
    return Recovery(final, settle, float((np.max(held) - final) / final * 100))


def largest_difference(time_a, signal_a, time_b, signal_b, start, stop, step):
    """Largest absolute difference of two waveforms from separate runs, compared on one even time grid."""
    time_a, signal_a = _vectors(time_a, signal_a)
    time_b, signal_b = _vectors(time_b, signal_b)
    for time in (time_a, time_b):
        if np.any(np.diff(time) <= 0):
            raise MeasurementError("time does not increase")
        if time[0] > start or time[-1] < stop:
            raise MeasurementError(f"a run from {time[0]:g} to {time[-1]:g} does not cover {start:g} to {stop:g}")
    if not 0 < step < stop - start:
        raise MeasurementError(f"grid step {step:g} does not fit {start:g} to {stop:g}")
    grid = np.linspace(start, stop, int(round((stop - start) / step)) + 1)
    return float(np.max(np.abs(np.interp(grid, time_a, signal_a) - np.interp(grid, time_b, signal_b))))
