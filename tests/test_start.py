from types import SimpleNamespace

import numpy as np
import pytest

from trim.bench import ready_rise
from trim.measure import MeasurementError
from trim.start import latch_settled, peak_after, start

ENABLE = 10e-6
RAMP = 400e-6
READY_AT = 540e-6
RAIL = 1.8
FB = 1.2
VOUT = 1.8


def record(ramp=RAMP, ready_at=READY_AT, bumps=((600e-6, 5e-3),), peaks=((100e-6, 22.0),), stop=1.6e-3):
    """A start from the enable edge: fb ramps linearly to its settled value, READY rises at ready_at,
    VOUT follows fb with narrow bumps, and the input current is 0.2 mA with narrow peaks."""
    time = np.linspace(0.0, stop, 160001)
    fb = FB * np.clip((time - ENABLE) / ramp, 0.0, 1.0)
    ramp_node = 1.2 / RAMP * np.clip(time - ENABLE, 0.0, None)
    vout = VOUT / FB * fb
    for at, height in bumps:
        vout = vout + height * np.exp(-(((time - at) / 5e-6) ** 2))
    supply = np.full_like(time, 0.2)
    for at, height in peaks:
        supply = supply + height * np.exp(-(((time - at) / 1e-6) ** 2))
    ready = np.where(time >= ready_at, RAIL, 0.0)
    return time, fb, vout, ramp_node, supply, ready


def measure(*waves, fb_settled=FB, vout_settled=VOUT):
    return start(*waves, ENABLE, fb_settled, vout_settled, RAIL)


def test_linear_ramp_reaches_the_band_at_its_share_of_the_ramp():
    result = measure(*record())
    assert result.ramp_reached
    assert result.ramp == pytest.approx(0.99 * RAMP, rel=1e-3)


def test_ramp_twice_as_long_reads_twice_as_long():
    assert measure(*record(ramp=2 * RAMP)).ramp == pytest.approx(2 * 0.99 * RAMP, rel=1e-3)


def test_ready_time_and_the_values_read_there():
    result = measure(*record())
    assert result.ready_reached
    assert result.ready == pytest.approx(READY_AT - ENABLE, abs=2e-8)
    assert result.ramp_at_ready == pytest.approx(1.2 / RAMP * (READY_AT - ENABLE), rel=1e-3)
    assert result.fb_share_at_ready == pytest.approx(1.0)


def test_ready_during_the_ramp_reads_fb_below_its_settled_value():
    result = measure(*record(ready_at=ENABLE + RAMP / 2))
    assert result.fb_share_at_ready == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("bumps", [((450e-6, 3e-3), (700e-6, 7e-3)), ((450e-6, 7e-3), (700e-6, 3e-3))])
def test_overshoot_is_the_larger_bump_in_either_order(bumps):
    assert measure(*record(bumps=bumps)).overshoot == pytest.approx(7e-3, rel=1e-3)


def test_overshoot_below_the_settled_value_reads_negative():
    assert measure(*record(bumps=()), vout_settled=1.81).overshoot == pytest.approx(-0.01, rel=1e-3)


@pytest.mark.parametrize("peaks", [((100e-6, 20.0), (300e-6, 35.0)), ((100e-6, 35.0), (300e-6, 20.0))])
def test_peak_is_the_larger_in_either_order(peaks):
    assert measure(*record(peaks=peaks)).peak == pytest.approx(35.2, rel=1e-3)


def test_peak_before_the_edge_is_not_counted():
    assert measure(*record(peaks=((5e-6, 90.0), (100e-6, 20.0)))).peak == pytest.approx(20.2, rel=1e-3)


def test_ramp_that_does_not_reach_gives_a_lower_bound():
    result = measure(*record(ramp=4e-3, ready_at=2e-3))
    assert not result.ramp_reached
    assert not result.ready_reached
    assert result.ramp == pytest.approx(1.6e-3 - ENABLE)
    assert result.ready == pytest.approx(1.6e-3 - ENABLE)
    assert np.isnan(result.ramp_at_ready)


def test_ready_high_at_the_edge_fails():
    with pytest.raises(MeasurementError, match="READY"):
        measure(*record(ready_at=0.0))


def test_falling_ready_fails():
    time, fb, vout, ramp_node, supply, ready = record()
    with pytest.raises(MeasurementError, match="READY"):
        measure(time, fb, vout, ramp_node, supply, RAIL - ready)


def test_fb_already_up_at_the_edge_fails():
    time, fb, vout, ramp_node, supply, ready = record()
    with pytest.raises(MeasurementError, match="near zero"):
        measure(time, np.full_like(fb, FB), vout, ramp_node, supply, ready)


def test_garbled_records_fail():
    time, fb, vout, ramp_node, supply, ready = record()
    broken = fb.copy()
    broken[500] = np.nan
    with pytest.raises(MeasurementError):
        measure(time, broken, vout, ramp_node, supply, ready)
    with pytest.raises(MeasurementError):
        measure(time, fb[:-1], vout, ramp_node, supply, ready)
    with pytest.raises(MeasurementError, match="time"):
        measure(time[::-1], fb, vout, ramp_node, supply, ready)
    with pytest.raises(MeasurementError):
        start(time, fb, vout, ramp_node, supply, ready, 2e-3, FB, VOUT, RAIL)
    with pytest.raises(MeasurementError):
        start(time, fb, vout, ramp_node, supply, ready, ENABLE, 0.0, VOUT, RAIL)


@pytest.mark.parametrize("values, expected", [([1.0, 5.0, 2.0, 3.0], 5.0), ([1.0, 2.0, 5.0, 3.0], 5.0),
                                              ([9.0, 2.0, 1.0, 3.0], 3.0)])
def test_peak_after_a_moment(values, expected):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert peak_after(time, np.array(values), 0.5) == expected


def test_peak_after_a_moment_outside_the_run_fails():
    with pytest.raises(MeasurementError):
        peak_after(np.array([0.0, 1.0, 2.0]), np.array([1.0, 2.0, 3.0]), 2.0)


class ProbeCore:
    """Stands in for the core: its transient leaves a READY wave that rises once at a known time."""

    def __init__(self, rise, rail=1.8):
        self.time = np.linspace(0, 2e-3, 2001)
        self.ready = np.where(self.time >= rise, rail, 0.0)
        self.vectors = {}
        self.runs = []
        self.session = self

    def transient(self, logic, name, temperature, saves, stop, max_step):
        self.runs.append((name, stop, max_step))

    def command(self, text):
        name, expression = text[len("let "):].split(" = ")
        self.vectors[name] = self.time if expression == "time" else self.ready

    def vector(self, name):
        return self.vectors[name]


def test_ready_rise_reads_the_first_rise_after_the_start():
    here = SimpleNamespace(temperature=25.0, vdd18=1.8)
    core = ProbeCore(rise=0.6e-3)
    assert ready_rise(core, here, "", 0.1e-3, 1.5e-3, 200e-9, "probe") == pytest.approx(0.6e-3, abs=1.5e-6)
    assert core.runs == [("probe", pytest.approx(1.6e-3), 200e-9)]


def test_ready_rise_fails_when_ready_rose_only_before_the_start_or_never():
    here = SimpleNamespace(temperature=25.0, vdd18=1.8)
    with pytest.raises(MeasurementError, match="did not rise"):
        ready_rise(ProbeCore(rise=0.05e-3), here, "", 0.1e-3, 1.5e-3, 200e-9, "probe")
    with pytest.raises(MeasurementError, match="did not rise"):
        ready_rise(ProbeCore(rise=5e-3), here, "", 0.1e-3, 1.5e-3, 200e-9, "probe")


def test_a_latch_at_either_rail_passes_and_one_between_them_fails():
    rail = np.full(4, 5.5)
    assert latch_settled(np.array([5.5, 3.0, 0.2, 1e-6]), rail, "low") == pytest.approx(1e-6)
    assert latch_settled(np.array([0.0, 2.0, 5.0, 5.49]), rail, "high") == pytest.approx(0.01)
    with pytest.raises(MeasurementError, match="between its rails"):
        latch_settled(np.array([0.0, 0.0, 2.4, 2.43]), rail, "balanced")
    with pytest.raises(MeasurementError, match="rail is"):
        latch_settled(np.array([0.0, 0.0]), np.array([5.0, 0.0]), "collapsed")
    with pytest.raises(MeasurementError):
        latch_settled(np.array([0.0, np.nan]), np.array([5.0, 5.0]), "garbled")
