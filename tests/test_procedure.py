import numpy as np
import pytest

from trim.measure import OffRailError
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
