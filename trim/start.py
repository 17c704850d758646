"""Measurements of a soft start and a brown-out on transient records."""

from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError, _vectors, crossings

# fb counts as at VREF once within this share of its settled value
RAMP_BAND = 0.01
# fb must start below this share of its settled value for the run to be a start from zero
START_SHARE = 0.1


def _increasing(time):
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")


def first_rise(time, signal, level, after):
    """Time of the first rise through the level at or after a moment; the signal must be below it then."""
    time, signal = _vectors(time, signal)
    _increasing(time)
    if not time[0] <= after < time[-1]:
        raise MeasurementError(f"moment {after:g} lies outside the run")
    if np.interp(after, time, signal) >= level:
        raise MeasurementError(f"the signal is already at {level:g} at {after:g}")
    rises = crossings(time, signal, level, "rise")
    rises = rises[rises >= after]
    if rises.size == 0:
        raise MeasurementError(f"the signal does not reach {level:g} after {after:g}")
    return float(rises[0])


@dataclass
class Start:
    ramp: float
    peak: float
    overshoot: float
    ready: float


def start(time, fb, vout, supply, ready, enable, fb_settled, vout_settled, rail):
    """Ramp time, peak input current, overshoot and READY time of a start from the enable edge.

    The ramp time runs from the edge until fb first comes within RAMP_BAND of its settled value. The
    overshoot is the highest VOUT after the edge less its settled value, so it reads negative for a
    start that never reaches it. READY is read at half the logic rail and must be low at the edge."""
    time, fb, vout, supply, ready = _vectors(time, fb, vout, supply, ready)
    _increasing(time)
    if not fb_settled > 0 or not vout_settled > 0 or not rail > 0:
        raise MeasurementError("settled values and the rail must be positive")
    if not time[0] <= enable < time[-1]:
        raise MeasurementError(f"enable edge at {enable:g} lies outside the run")
    if np.interp(enable, time, fb) > START_SHARE * fb_settled:
        raise MeasurementError("fb is not near zero at the enable edge")

    reached = first_rise(time, fb, (1 - RAMP_BAND) * fb_settled, enable)
    raised = first_rise(time, ready, rail / 2, enable)
    after = time >= enable
    return Start(ramp=reached - enable, peak=float(np.max(supply[after])),
                 overshoot=float(np.max(vout[after]) - vout_settled), ready=raised - enable)


def peak_after(time, signal, moment):
    """Highest value from a moment to the end of the run."""
    time, signal = _vectors(time, signal)
    _increasing(time)
    if not time[0] <= moment < time[-1]:
        raise MeasurementError(f"moment {moment:g} lies outside the run")
    return float(np.max(signal[time >= moment]))
