"""Production trim: the Vout code at 1 mA, then the detector code nearest 4.8 mA."""

from dataclasses import dataclass, field

import numpy as np

from .core import DETECTOR_BITS, NOMINAL_DETECTOR_CODE, NOMINAL_VOUT_CODE, VOUT_BITS, VOUT_TARGET, tap_ratio
from .measure import MeasurementError, OffRailError, error_pct, find_trip, nearest

TRIM_TEMPERATURE = 25.0
TRIM_SUPPLY = 5.0
TRIM_LOAD = 1e-3
THRESHOLD_TARGET = 4.8e-3
STEP = 0.02e-3
SEARCH_STEP = 0.1e-3
SEARCH_LOW = 1e-3
SEARCH_HIGH = 12e-3
# the coarse search's first range for each trip, a staircase from SEARCH_LOW or SEARCH_HIGH
COARSE_ASSERT = (3e-3, 7e-3)
COARSE_RELEASE = (6e-3, 2e-3)
# time at each load level, and the longer one used when DET was caught switching
HOLDS = (3e-6, 4.1e-6)
# fine steps this far either side of an expected trip, and of one extrapolated from two codes
WINDOW = 0.3e-3
NARROW_WINDOW = 0.16e-3
# detector resistor of each code over code 0, 0.70 to 1.28 of nominal in equal ratios
DETECTOR_RATIO = (1.28 / 0.70) ** (1 / 7)
# where the trimmed rows are judged, at the corner's temperature
JUDGED_SUPPLIES = (3.6, 5.0, 5.5)
JUDGED_LOADS = (0.1e-3, 1e-3, 20e-3)
TRIP_SUPPLIES = (3.6, 5.5)


@dataclass
class Trim:
    vout_code: int = NOMINAL_VOUT_CODE
    detector_code: int = NOMINAL_DETECTOR_CODE
    vout_nominal: float = 0.0
    vout_tried: dict = field(default_factory=dict)
    trips: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    @property
    def vout_trimmed(self):
        return self.vout_tried[self.vout_code]

    @property
    def assert_nominal(self):
        return self.trips[NOMINAL_DETECTOR_CODE][0]

    @property
    def assert_trimmed(self):
        return self.trips[self.detector_code][0]


def trim_vout(core, result):
    core.set_codes(vout_code=NOMINAL_VOUT_CODE)
    core.set_load(TRIM_LOAD)
    result.vout_nominal = core.operating_point("v(vout)")["v(vout)"]
    wanted = result.vout_nominal * tap_ratio(NOMINAL_VOUT_CODE) / VOUT_TARGET
    guess = min(range(2 ** VOUT_BITS), key=lambda code: abs(tap_ratio(code) - wanted))
    for code in sorted({max(guess - 1, 0), guess, min(guess + 1, 2 ** VOUT_BITS - 1)}):
        core.set_codes(vout_code=code)
        result.vout_tried[code] = core.operating_point("v(vout)")["v(vout)"]
    result.vout_code = nearest(result.vout_tried, VOUT_TARGET)
    if result.vout_code in (0, 2 ** VOUT_BITS - 1):
        result.notes.append(f"Vout code {result.vout_code} is at the end of its range")
    core.set_codes(vout_code=result.vout_code)


def staircase_trip(core, start, levels, direction):
    """Trip from a staircase, read again with a longer hold if DET was caught between rails.

    A comparator with little overdrive can still be switching when a hold ends, so a second
    reading at another hold decides whether DET settles or really rests off its rails."""
    for hold in HOLDS:
        loads, det = core.staircase(start, levels, hold)
        try:
            return find_trip(loads, det, core.vdd18, direction)
        except OffRailError as error:
            caught = error
    raise caught


def rising_trip(core, low, high, step):
    return staircase_trip(core, SEARCH_LOW, np.arange(low, high + step / 2, step), "up")


def falling_trip(core, high, low, step):
    return staircase_trip(core, SEARCH_HIGH, np.arange(high, low - step / 2, -step), "down")


def coarse_trips(core):
    """Both trips in 0.1 mA steps, first over the loads where they are expected and then, if one is
    missed there, over the whole search range."""
    try:
        return (rising_trip(core, *COARSE_ASSERT, SEARCH_STEP),
                falling_trip(core, *COARSE_RELEASE, SEARCH_STEP))
    except MeasurementError:
        return (rising_trip(core, SEARCH_LOW, SEARCH_HIGH, SEARCH_STEP),
                falling_trip(core, SEARCH_HIGH, SEARCH_LOW, SEARCH_STEP))


def fine_trips(core, asserted, released, window=WINDOW):
    return (rising_trip(core, asserted - window, asserted + window, STEP),
            falling_trip(core, released + window, released - window, STEP))


def window_trips(core, asserted, released, window=WINDOW):
    """Trips in 0.02 mA steps around their expected loads, searched wide when one is missed."""
    try:
        return fine_trips(core, asserted, released, window)
    except MeasurementError:
        return fine_trips(core, *coarse_trips(core))


def code_order():
    """The nominal code first, then outward, so that each code has a measured neighbour."""
    return ([NOMINAL_DETECTOR_CODE] + list(range(NOMINAL_DETECTOR_CODE - 1, -1, -1))
            + list(range(NOMINAL_DETECTOR_CODE + 1, 8)))


def expected_trips(trips, code, coarse):
    """Expected trips of a code, and the window to search, from the codes measured beside it.

    The trip does not scale with the sense resistor alone, because the replica's drain voltage
    changes with it (about 2.5 % a code), so two measured neighbours are extrapolated by their
    own ratio and one neighbour by the drawn ratio with the wide window."""
    if code == NOMINAL_DETECTOR_CODE:
        return coarse, WINDOW
    toward = 1 if code < NOMINAL_DETECTOR_CODE else -1
    near, far = code + toward, code + 2 * toward
    if near not in trips:
        raise MeasurementError(f"code {code} searched before its neighbour {near}")
    if far in trips:
        return tuple(near_trip * near_trip / far_trip for near_trip, far_trip in zip(trips[near], trips[far])), \
            NARROW_WINDOW
    scale = DETECTOR_RATIO ** toward
    return tuple(trip * scale for trip in trips[near]), WINDOW


def trim_threshold(core, result, every_code=False):
    """Trips from the nominal code outward. The trim walks toward the target until a code trips on
    its far side, which finds the nearest code because the trip falls as the code rises; every_code
    reads all eight, for the model's comparison."""
    core.set_codes(detector_code=NOMINAL_DETECTOR_CODE)
    coarse = coarse_trips(core)

    def measure(code):
        core.set_codes(detector_code=code)
        expected, window = expected_trips(result.trips, code, coarse)
        result.trips[code] = window_trips(core, *expected, window=window)

    if every_code:
        for code in code_order():
            measure(code)
    else:
        code = NOMINAL_DETECTOR_CODE
        measure(code)
        # a higher code takes a longer sense resistor and trips at a lower load
        toward = 1 if result.trips[code][0] > THRESHOLD_TARGET else -1
        while 0 <= code + toward < 2 ** DETECTOR_BITS and (result.trips[code][0] - THRESHOLD_TARGET) * toward > 0:
            code += toward
            measure(code)
    result.trips = dict(sorted(result.trips.items()))
    result.detector_code = nearest({code: trip[0] for code, trip in result.trips.items()}, THRESHOLD_TARGET)
    if result.detector_code in (0, 2 ** DETECTOR_BITS - 1):
        result.notes.append(f"detector code {result.detector_code} is at the end of its range")
    core.set_codes(detector_code=result.detector_code)


def trim_vout_only(core):
    """The Vout code alone at 25 C and 5.0 V, for runs that keep the detector at its nominal code."""
    result = Trim()
    core.set_temperature(TRIM_TEMPERATURE)
    core.set_supply(TRIM_SUPPLY)
    trim_vout(core, result)
    return result


def trim(core):
    """Both codes at 25 C and 5.0 V; the core keeps the chosen codes."""
    result = trim_vout_only(core)
    trim_threshold(core, result)
    return result


@dataclass
class Judged:
    vout_error_pct: float
    vout_untrimmed_pct: float
    asserted: list
    hysteresis: list


def vout_grid(core):
    values = []
    for supply in JUDGED_SUPPLIES:
        core.set_supply(supply)
        for load in JUDGED_LOADS:
            core.set_load(load)
            values.append(core.operating_point("v(vout)")["v(vout)"])
    return values


def judge(core, result, celsius):
    """Trimmed and untrimmed Vout over supply and load, and the trimmed trips at both supply ends."""
    core.set_temperature(celsius)
    trimmed = abs(error_pct(vout_grid(core), VOUT_TARGET))
    core.set_codes(vout_code=NOMINAL_VOUT_CODE)
    untrimmed = abs(error_pct(vout_grid(core), VOUT_TARGET))
    core.set_codes(vout_code=result.vout_code)

    asserted, hysteresis = [], []
    for supply in TRIP_SUPPLIES:
        core.set_supply(supply)
        rising, falling = window_trips(core, *result.trips[result.detector_code])
        asserted.append(rising)
        hysteresis.append(rising - falling)
    return Judged(trimmed, untrimmed, asserted, hysteresis)
