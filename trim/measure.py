"""Measurements that the trim procedure and the benches make on ngspice vectors."""

import numpy as np


class MeasurementError(ValueError):
    pass


class OffRailError(MeasurementError):
    pass


def _vectors(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 for array in arrays):
        raise MeasurementError("a measurement needs one-dimensional vectors")
    if any(array.size < 2 for array in arrays):
        raise MeasurementError("a measurement needs at least two points")
    if len({array.size for array in arrays}) != 1:
        raise MeasurementError("vectors differ in length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("a vector holds a value that is not finite")
    return arrays


def logic_levels(signal, rail, low=0.1, high=0.9):
    """Each point as 0 or 1; a point between the thresholds fails the measurement."""
    if not rail > 0:
        raise MeasurementError(f"rail of {rail} V")
    signal = _vectors(signal, signal)[0]
    is_high = signal >= high * rail
    is_low = signal <= low * rail
    between = ~(is_high | is_low)
    if between.any():
        index = int(np.argmax(between))
        raise OffRailError(f"output at {signal[index]:.3f} V of a {rail} V rail is not at a rail (point {index})")
    return is_high.astype(int)


def find_trip(load, output, rail, direction):
    """Load at the first point of a DC sweep where the output has changed state.

    An upward sweep must start released and a downward one asserted, so each trip is read
    from the state that the sweep's continuation carried."""
    load, output = _vectors(load, output)
    steps = np.diff(load)
    if direction == "up":
        expected, wanted = 0, np.all(steps > 0)
    elif direction == "down":
        expected, wanted = 1, np.all(steps < 0)
    else:
        raise MeasurementError(f"direction '{direction}' is neither up nor down")
    if not wanted:
        raise MeasurementError(f"load does not sweep {direction}")
    state = logic_levels(output, rail)
    if state[0] != expected:
        raise MeasurementError(f"{direction} sweep starts {'asserted' if state[0] else 'released'}")
    changed = np.nonzero(state != expected)[0]
    if changed.size == 0:
        raise MeasurementError(f"no trip between {load[0]:g} and {load[-1]:g}")
    first = int(changed[0])
    if np.any(state[first:] == expected):
        raise MeasurementError(f"output changes state more than once in the {direction} sweep")
    return float(load[first])


def error_pct(values, target):
    """Largest deviation from the target, in percent of the target, and its sign kept."""
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to judge")
    if not target:
        raise MeasurementError("target of zero")
    deviation = (values - target) / target * 100.0
    return float(deviation[int(np.argmax(np.abs(deviation)))])


def nearest(candidates, target):
    """Key whose value lies nearest the target; a tie goes to the lower key."""
    if not candidates:
        raise MeasurementError("nothing to choose from")
    for key, value in candidates.items():
        if not np.isfinite(value):
            raise MeasurementError(f"value of {key} is not finite")
    return min(sorted(candidates), key=lambda key: abs(candidates[key] - target))


def crossings(time, signal, level, edge):
    """Times at which the signal crosses the level in the given direction, interpolated."""
    time, signal = _vectors(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    above = signal >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"edge '{edge}' is neither rise nor fall")
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def clock_of(edges, step, event):
    """Clock at which an event happens, counting the first rising edge after the step as clock 1."""
    edges = np.asarray(edges, dtype=float)
    if not step < event:
        raise MeasurementError("the event comes before the step")
    if edges.size == 0 or edges[-1] < event:
        raise MeasurementError("no clock edge reaches the event")
    return int(np.sum((edges > step) & (edges <= event)))


def phase_margin(frequency, gain_db, phase_deg):
    """Worst margin over every unity crossing, the first crossing's frequency, and the count.

    Gain and phase are interpolated linearly between points, and each margin is wrapped into
    -180 to 180 degrees, so a loop that crosses with its phase past -180 reads negative."""
    frequency, gain_db, phase_deg = _vectors(frequency, gain_db, phase_deg)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not increase")
    above = gain_db >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size == 0:
        raise MeasurementError(f"no unity crossing between {frequency[0]:g} and {frequency[-1]:g} Hz")
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    margin = 180.0 + phase
    margin = margin - 360.0 * np.floor((margin + 180.0) / 360.0)
    first = frequency[index[0]] + share[0] * (frequency[index[0] + 1] - frequency[index[0]])
    return float(np.min(margin)), float(first), int(index.size)


def worst_in_band(frequency, value, low, high):
    """Lowest value between two frequencies, inclusive, with its frequency and index."""
    frequency, value = _vectors(frequency, value)
    if not low < high:
        raise MeasurementError(f"band from {low:g} to {high:g} Hz is empty")
    if frequency[0] > low or frequency[-1] < high:
        raise MeasurementError(f"sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    inside = np.nonzero((frequency >= low) & (frequency <= high))[0]
    if inside.size == 0:
        raise MeasurementError("no point inside the band")
    index = int(inside[np.argmin(value[inside])])
    return float(value[index]), float(frequency[index]), index


def longest_high(time, signal, level):
    """Longest stretch of time for which the signal stays at or above the level.

    A stretch still high at the end of the record counts up to the end."""
    time, signal = _vectors(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if signal[0] >= level:
        rises = np.concatenate([[time[0]], rises])
    if signal[-1] >= level:
        falls = np.concatenate([falls, [time[-1]]])
    if rises.size != falls.size:
        raise MeasurementError("rises and falls do not pair")
    if rises.size == 0:
        return 0.0
    return float(np.max(falls - rises))
