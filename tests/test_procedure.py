import numpy as np
import pytest

from trim.measure import MeasurementError, OffRailError
from trim.procedure import HOLDS, staircase_trip

RAIL = 1.8


class StairCore:
    """Stands in for the core: a comparator that asserts at 5 mA, caught switching on some holds."""

    vdd18 = RAIL

    def __init__(self, switching_holds):
        self.switching_holds = switching_holds
        self.holds = []

    def staircase(self, start, levels, hold):
        self.holds.append(hold)
        det = np.where(levels >= 5e-3, RAIL, 0.0)
        if hold in self.switching_holds:
            det[np.argmax(levels >= 5e-3)] = RAIL / 2
        return levels, det


LEVELS = np.arange(4e-3, 6e-3 + 1e-5, 0.02e-3)


def test_settled_staircase_is_read_once():
    core = StairCore(switching_holds=())
    assert staircase_trip(core, 1e-3, LEVELS, "up") == pytest.approx(5e-3, abs=1e-9)
    assert core.holds == [HOLDS[0]]


def test_switching_det_is_read_again_at_a_longer_hold():
    core = StairCore(switching_holds=(HOLDS[0],))
    assert staircase_trip(core, 1e-3, LEVELS, "up") == pytest.approx(5e-3, abs=1e-9)
    assert core.holds == list(HOLDS)


def test_det_off_its_rails_at_every_hold_fails():
    core = StairCore(switching_holds=HOLDS)
    with pytest.raises(OffRailError):
        staircase_trip(core, 1e-3, LEVELS, "up")
    assert core.holds == list(HOLDS)


def test_codes_are_searched_outward_from_the_nominal_code():
    from trim.procedure import code_order
    order = code_order()
    assert order[0] == 4 and sorted(order) == list(range(8))
    assert order.index(3) < order.index(2) < order.index(1) < order.index(0)
    assert order.index(5) < order.index(6) < order.index(7)


def test_expected_trips_extrapolate_from_the_measured_neighbours():
    from trim.procedure import DETECTOR_RATIO, NARROW_WINDOW, WINDOW, expected_trips
    coarse = (4.5e-3, 3.4e-3)
    assert expected_trips({}, 4, coarse) == (coarse, WINDOW)
    trips = {4: (4.54e-3, 3.44e-3)}
    (asserted, released), window = expected_trips(trips, 3, coarse)
    assert asserted == pytest.approx(4.54e-3 * DETECTOR_RATIO) and window == WINDOW
    (asserted, released), window = expected_trips(trips, 5, coarse)
    assert asserted == pytest.approx(4.54e-3 / DETECTOR_RATIO) and released == pytest.approx(3.44e-3 / DETECTOR_RATIO)
    trips[3] = (5.07e-3, 3.83e-3)
    (asserted, released), window = expected_trips(trips, 2, coarse)
    assert asserted == pytest.approx(5.07e-3 ** 2 / 4.54e-3) and window == NARROW_WINDOW
    assert released == pytest.approx(3.83e-3 ** 2 / 3.44e-3)
    with pytest.raises(MeasurementError):
        expected_trips(trips, 0, coarse)


class CodeCore:
    """Stands in for the core at the detector codes: a fixed trip pair at each code."""

    def __init__(self, asserts):
        self.asserts = asserts
        self.code = 4
        self.read = []

    def set_codes(self, vout_code=None, detector_code=None):
        if detector_code is not None:
            self.code = detector_code


@pytest.mark.parametrize("asserts, chosen, read", [
    ((6.4, 6.0, 5.6, 5.2, 4.9, 4.7, 4.4, 4.1), 5, [4, 5]),
    ((6.4, 6.0, 5.6, 5.2, 5.0, 4.95, 4.9, 4.85), 7, [4, 5, 6, 7]),
    ((5.6, 5.2, 4.95, 4.6, 4.3, 4.0, 3.7, 3.4), 2, [4, 3, 2]),
    ((4.7, 4.5, 4.3, 4.1, 3.9, 3.7, 3.5, 3.3), 0, [4, 3, 2, 1, 0]),
])
def test_the_trim_walks_to_the_code_nearest_the_target(monkeypatch, asserts, chosen, read):
    from trim import procedure
    core = CodeCore([value * 1e-3 for value in asserts])

    def window_trips(core, asserted, released, window=None):
        core.read.append(core.code)
        return core.asserts[core.code], core.asserts[core.code] - 1e-3

    monkeypatch.setattr(procedure, "coarse_trips", lambda core: (core.asserts[4], core.asserts[4] - 1e-3))
    monkeypatch.setattr(procedure, "window_trips", window_trips)
    result = procedure.Trim()
    procedure.trim_threshold(core, result)
    assert result.detector_code == chosen and core.code == chosen
    assert core.read == read
    everything = procedure.Trim()
    core.read = []
    procedure.trim_threshold(core, everything, every_code=True)
    assert everything.detector_code == chosen and sorted(core.read) == list(range(8))


class FarCore:
    """A comparator that trips at 9 mA both ways, outside the coarse search's first ranges."""

    vdd18 = RAIL

    def __init__(self):
        self.ranges = []

    def staircase(self, start, levels, hold):
        self.ranges.append((levels[0], levels[-1]))
        return levels, np.where(levels >= 9e-3, RAIL, 0.0)


def test_a_trip_outside_the_expected_loads_is_found_by_the_whole_search():
    from trim.procedure import SEARCH_HIGH, SEARCH_LOW, coarse_trips
    core = FarCore()
    asserted, released = coarse_trips(core)
    assert asserted == pytest.approx(9e-3, abs=0.1e-3) and released == pytest.approx(9e-3, abs=0.1e-3)
    assert core.ranges[-2] == pytest.approx((SEARCH_LOW, SEARCH_HIGH)) and core.ranges[-1] == pytest.approx((SEARCH_HIGH, SEARCH_LOW))
