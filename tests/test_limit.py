import numpy as np
import pytest

from trim.core import ROOT, without_limit
from trim.limit import falling_point, largest_difference, recovery, settled_level
from trim.measure import MeasurementError


def foldback(conductance, limit=46e-3):
    """Vout of a 1.8 V regulator with a hard current limit, into a load of the given conductance."""
    return min(1.8, limit / conductance)


def test_limit_point_of_a_hard_limit():
    conductance = falling_point(foldback, 1e-3, 10.0, 1.71)
    assert 1.71 * conductance == pytest.approx(46e-3, rel=2e-4)


def test_limit_point_sees_a_factor_of_two():
    conductance = falling_point(lambda g: foldback(g, limit=23e-3), 1e-3, 10.0, 1.71)
    assert 1.71 * conductance == pytest.approx(23e-3, rel=2e-4)


def test_limit_point_of_a_straight_line():
    assert falling_point(lambda x: 2.0 - x, 0.01, 1.0, 1.71, tolerance=1e-6) == pytest.approx(0.29, rel=1e-6)


def test_rising_function_fails():
    with pytest.raises(MeasurementError, match="not above"):
        falling_point(lambda x: x, 0.01, 10.0, 1.71)


def test_level_outside_the_range_fails():
    with pytest.raises(MeasurementError, match="not at or below"):
        falling_point(lambda x: 1.8, 0.01, 10.0, 1.71)


@pytest.mark.parametrize("low, high", [(0.0, 1.0), (1.0, 0.5), (-1.0, 1.0), (float("nan"), 1.0)])
def test_garbled_range_fails(low, high):
    with pytest.raises(MeasurementError):
        falling_point(lambda x: 2.0 - x, low, high, 1.71)


def test_failed_point_fails():
    with pytest.raises(MeasurementError, match="not finite"):
        falling_point(lambda x: float("nan") if x > 0.1 else 2.0 - x, 0.01, 1.0, 1.71)


def ringing(level=55e-3, amplitude=20e-3, decay_time=2e-6, period=1e-6, stop=60e-6, start=10e-6):
    time = np.linspace(0, stop, 60001)
    wave = np.where(time < start, 1e-3,
                    level + amplitude * np.exp(-(time - start) / decay_time) * np.cos(2 * np.pi * (time - start) / period))
    return time, wave


def test_settled_level_and_decay_of_a_damped_ringing():
    time, wave = ringing()
    result = settled_level(time, wave, 10e-6, 60e-6, 5e-6)
    assert result.level == pytest.approx(55e-3, rel=1e-4)
    # enters the band at about 10.3 us, so the two stretches lie about 45 us apart
    assert 0 < result.decay < np.exp(-40e-6 / 2e-6)
    slower = settled_level(*ringing(decay_time=8e-6), 10e-6, 60e-6, 5e-6)
    assert slower.decay > 100 * result.decay


def test_settled_level_keeps_its_sign():
    time, wave = ringing()
    assert settled_level(time, -wave, 10e-6, 60e-6, 5e-6).level == pytest.approx(-55e-3, rel=1e-4)


def test_sustained_oscillation_fails():
    time, wave = ringing(decay_time=1.0)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_level(time, wave, 10e-6, 60e-6, 5e-6)


def test_late_entry_fails():
    time = np.linspace(0, 60e-6, 60001)
    wave = 55e-3 * (1 + 20 * np.exp(-np.clip(time - 10e-6, 0, None) / 12e-6))
    # within the band only about 38 us after the start, so an 8 us first stretch overlaps the last
    with pytest.raises(MeasurementError, match="too late"):
        settled_level(time, wave, 10e-6, 60e-6, 8e-6, tolerance=0.5)


@pytest.mark.parametrize("start, stop, stretch", [(10e-6, 70e-6, 5e-6), (30e-6, 20e-6, 5e-6), (10e-6, 60e-6, 0.0)])
def test_window_outside_the_run_fails(start, stop, stretch):
    time, wave = ringing()
    with pytest.raises(MeasurementError, match="does not fit"):
        settled_level(time, wave, start, stop, stretch)


def second_order(zeta=0.5, frequency=20e3, final=1.8, release=100e-6, stop=1.5e-3):
    """Step response from 0 to the final value, released at the given time."""
    time = np.linspace(0, stop, 150001)
    omega = 2 * np.pi * frequency
    damped = omega * np.sqrt(1 - zeta ** 2)
    since = np.clip(time - release, 0, None)
    response = 1 - np.exp(-zeta * omega * since) * (np.cos(damped * since) + zeta * omega / damped * np.sin(damped * since))
    return time, final * response


def test_overshoot_and_settling_of_a_second_order_step():
    zeta, frequency = 0.5, 20e3
    result = recovery(*second_order(zeta, frequency), 100e-6)
    assert result.final == pytest.approx(1.8, rel=1e-6)
    assert result.overshoot_pct == pytest.approx(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)), abs=0.01)
    # the envelope reaches 1 % at ln(100 / sqrt(1 - zeta^2)) / (zeta omega); the last crossing lies just before it
    envelope = np.log(100 / np.sqrt(1 - zeta ** 2)) / (zeta * 2 * np.pi * frequency)
    assert envelope * 0.8 < result.settle <= envelope


def test_settling_sees_a_factor_of_two():
    fast = recovery(*second_order(0.5, 40e3), 100e-6)
    slow = recovery(*second_order(0.5, 20e3), 100e-6)
    assert slow.settle / fast.settle == pytest.approx(2.0, rel=0.05)


def test_monotonic_recovery_has_no_overshoot():
    time = np.linspace(0, 2e-3, 20001)
    wave = np.where(time < 0.5e-3, 0.0, 1.8 * (1 - np.exp(-np.clip(time - 0.5e-3, 0, None) / 50e-6)))
    result = recovery(time, wave, 0.5e-3)
    assert result.overshoot_pct == pytest.approx(0.0, abs=1e-9)
    assert result.settle == pytest.approx(50e-6 * np.log(100), rel=0.01)


def test_unsettled_recovery_fails():
    with pytest.raises(MeasurementError, match="still outside"):
        recovery(*second_order(0.02, 2e3), 100e-6)


def test_negative_output_fails():
    time, wave = second_order()
    with pytest.raises(MeasurementError, match="not positive"):
        recovery(time, -wave, 100e-6)


def test_release_outside_the_run_fails():
    with pytest.raises(MeasurementError, match="outside the run"):
        recovery(*second_order(), 2e-3)


def bump(time, centre, height, width=1e-6):
    return 1.8 + height * np.exp(-((time - centre) / width) ** 2)


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.1e-3), (0.1e-3, 0.3e-3)])
def test_largest_difference_in_both_orders(first, second):
    time_a = np.linspace(0, 80e-6, 8001)
    time_b = np.sort(np.concatenate([[0.0, 80e-6], np.random.default_rng(1).uniform(0, 80e-6, 6000)]))
    reference_a = np.full_like(time_a, 1.8)
    reference_b = np.full_like(time_b, 1.8)
    shifted = bump(time_a, 20e-6, first) + bump(time_a, 50e-6, second) - 1.8
    for a, b in ((shifted, reference_b), (reference_b, shifted)):
        times = (time_a, time_b) if a is shifted else (time_b, time_a)
        difference = largest_difference(times[0], a, times[1], b, 1e-6, 79e-6, 5e-9)
        assert difference == pytest.approx(max(first, second), rel=1e-3)
    assert largest_difference(time_a, reference_a - 0.3e-3, time_b, reference_b, 1e-6, 79e-6, 5e-9) == \
        pytest.approx(0.3e-3, rel=1e-9)


def test_run_that_does_not_cover_the_window_fails():
    time = np.linspace(0, 50e-6, 101)
    with pytest.raises(MeasurementError, match="does not cover"):
        largest_difference(time, np.ones_like(time), time, np.ones_like(time), 1e-6, 79e-6, 5e-9)


def test_garbled_waveform_fails():
    time = np.linspace(0, 80e-6, 101)
    wave = np.ones_like(time)
    wave[7] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        largest_difference(time, wave, time, np.ones_like(time), 1e-6, 79e-6, 5e-9)
    with pytest.raises(MeasurementError, match="does not increase"):
        largest_difference(time[::-1], np.ones_like(time), time, np.ones_like(time), 1e-6, 79e-6, 5e-9)


def test_core_without_limit_drops_only_its_instance(tmp_path):
    top = ROOT / "ip" / "umbrid.sp"
    copy = without_limit(top, tmp_path).read_text().splitlines()
    original = top.read_text().splitlines()
    assert [line for line in original if line not in copy] == \
        [line for line in original if line.startswith("XLIMIT ")]
    assert len(copy) == len(original) - 1


def test_core_without_a_limit_instance_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt top A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(MeasurementError, match="not one"):
        without_limit(top, tmp_path)
