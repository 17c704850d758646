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
