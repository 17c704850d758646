"""Measurements of a soft start and a brown-out on transient records."""

from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError, _vectors, crossings

# fb counts as at VREF once within this share of its settled value
RAMP_BAND = 0.01
# fb must start below this share of its settled value for the run to be a start from zero
START_SHARE = 0.1
# a latch node further than this from both rails at the end of a run has not resolved
LATCH_TOLERANCE = 0.1
# READY's latch node in the core fixture, and the rail it sits between
LATCH = "v(xdut.xcore.xsoftstart.latched)"


def _increasing(time):
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")


@dataclass
class Start:
    ramp: float
    ramp_reached: bool
    peak: float
    overshoot: float
    ready: float
    ready_reached: bool
    ramp_at_ready: float
    fb_share_at_ready: float


def _rise_or_end(time, signal, level, after):
    """Time from a moment to the first rise through the level, or to the end of the run and False."""
    rises = crossings(time, signal, level, "rise")
    rises = rises[rises >= after]
    if rises.size == 0:
        return float(time[-1] - after), False
    return float(rises[0] - after), True


def start(time, fb, vout, ramp_node, supply, ready, enable, fb_settled, vout_settled, rail):
    """Ramp time, peak input current, overshoot and READY time of a start from the enable edge.

    The ramp time runs from the edge until fb first comes within RAMP_BAND of its settled value. The
    overshoot is the highest VOUT after the edge less its settled value, so it reads negative for a
    start that never reaches it. READY is read at half the logic rail and must be low at the edge,
    and the ramp node and fb's share of its settled value are read where it rises. A ramp or READY
    that has not risen by the end of the run gives the time to the end, a lower bound, with its
    flag cleared and no values read at READY."""
    time, fb, vout, ramp_node, supply, ready = _vectors(time, fb, vout, ramp_node, supply, ready)
    _increasing(time)
    if not fb_settled > 0 or not vout_settled > 0 or not rail > 0:
        raise MeasurementError("settled values and the rail must be positive")
    if not time[0] <= enable < time[-1]:
        raise MeasurementError(f"enable edge at {enable:g} lies outside the run")
    if np.interp(enable, time, fb) > START_SHARE * fb_settled:
        raise MeasurementError("fb is not near zero at the enable edge")
    if np.interp(enable, time, ready) >= rail / 2:
        raise MeasurementError("READY is already high at the enable edge")

    ramp, ramp_reached = _rise_or_end(time, fb, (1 - RAMP_BAND) * fb_settled, enable)
    raised, ready_reached = _rise_or_end(time, ready, rail / 2, enable)
    after = time >= enable
    at_ready = enable + raised
    return Start(ramp=ramp, ramp_reached=ramp_reached, peak=float(np.max(supply[after])),
                 overshoot=float(np.max(vout[after]) - vout_settled), ready=raised, ready_reached=ready_reached,
                 ramp_at_ready=float(np.interp(at_ready, time, ramp_node)) if ready_reached else float("nan"),
                 fb_share_at_ready=float(np.interp(at_ready, time, fb)) / fb_settled if ready_reached else float("nan"))


def peak_after(time, signal, moment):
    """Highest value from a moment to the end of the run."""
    time, signal = _vectors(time, signal)
    _increasing(time)
    if not time[0] <= moment < time[-1]:
        raise MeasurementError(f"moment {moment:g} lies outside the run")
    return float(np.max(signal[time >= moment]))


def latch_settled(node, rail, run):
    """Distance of a latch node from its nearer rail at the end of a run, which must be within
    LATCH_TOLERANCE: an implicit integrator can hold a latch at its balance point."""
    node, rail = _vectors(node, rail)
    end, supply = float(node[-1]), float(rail[-1])
    if not supply > 0:
        raise MeasurementError(f"the latch's rail is {supply:g} V at the end of the {run} run")
    distance = min(abs(end), abs(supply - end))
    if distance > LATCH_TOLERANCE:
        raise MeasurementError(f"READY latch at {end:.3f} V of a {supply:.3f} V rail at the end of the {run} run, "
                               "between its rails")
    return distance


# the pass's release in the core fixture
PASS_RUN = "v(xdut.xcore.pass_run)"


def at_first_rise(time, signal, trigger, level, after):
    """Value of a signal where a trigger first rises through a level after a moment, or None if it never does."""
    time, signal, trigger = _vectors(time, signal, trigger)
    _increasing(time)
    rises = crossings(time, trigger, level, "rise")
    rises = rises[rises >= after]
    if rises.size == 0:
        return None
    return float(np.interp(rises[0], time, signal))
