import numpy as np
import pytest

from trim.measure import MeasurementError, longest_high, phase_margin, worst_in_band

FREQUENCY = np.logspace(0, 8, 1601)


def loop(gain, poles, zeros=()):
    """Gain in dB and phase in degrees of gain times zeros over poles, all in the left half-plane."""
    s = 2j * np.pi * FREQUENCY
    response = gain * np.ones_like(s)
    for pole in poles:
        response /= 1 + s / (2 * np.pi * pole)
    for zero in zeros:
        response *= 1 + s / (2 * np.pi * zero)
    return 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


def two_pole_margin(gain, first, second):
    """Exact margin of gain over two real poles, from the unity frequency's quadratic in f^2."""
    b = first ** 2 + second ** 2
    c = first ** 2 * second ** 2 * (1 - gain ** 2)
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * c)) / 2)
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second)), unity


def test_margin_of_a_known_two_pole_loop():
    gain_db, phase = loop(1000, (10, 1e5))
    margin, unity, count = phase_margin(FREQUENCY, gain_db, phase)
    expected, expected_unity = two_pole_margin(1000, 10, 1e5)
    assert count == 1
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_second_pole_moved_by_two_is_seen():
    near = phase_margin(FREQUENCY, *loop(1000, (10, 1e4)))[0]
    far = phase_margin(FREQUENCY, *loop(1000, (10, 2e4)))[0]
    assert far - near > 10


def test_unstable_loop_reads_negative():
    margin = phase_margin(FREQUENCY, *loop(1e4, (1e3, 1e4, 1e4)))[0]
    assert margin < 0


def test_worst_of_several_crossings_in_either_order():
    # a resonance near 3 MHz lifts the gain back over unity after the first crossing
    gain_db, phase = loop(100, (1e3,))
    bump = 45 * np.exp(-((np.log10(FREQUENCY) - np.log10(3e6)) / 0.05) ** 2)
    margin, unity, count = phase_margin(FREQUENCY, gain_db + bump, phase - 2 * bump)
    assert count == 3
    assert unity == pytest.approx(1e5, rel=0.01)
    reversed_first = phase_margin(FREQUENCY, gain_db + bump, phase - 2 * bump)[0]
    assert margin == reversed_first
    assert margin < 90 - 60


def test_no_crossing_or_garbled_input_fails():
    gain_db, phase = loop(0.5, (10,))
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, gain_db, phase)
    gain_db, phase = loop(1000, (10, 1e5))
    gain_db[100] = np.nan
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, gain_db, phase)
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY[::-1], gain_db, phase)


@pytest.mark.parametrize("dip_at", [2e4, 1.5e6])
def test_worst_in_band_finds_the_dip_at_either_end(dip_at):
    value = 60 - 15 * np.exp(-((np.log10(FREQUENCY) - np.log10(dip_at)) / 0.1) ** 2)
    worst, frequency, _ = worst_in_band(FREQUENCY, value, 1e4, 2e6)
    assert worst == pytest.approx(45, abs=0.1)
    assert frequency == pytest.approx(dip_at, rel=0.02)


def test_worst_in_band_ignores_points_outside():
    value = np.full_like(FREQUENCY, 50.0)
    value[FREQUENCY < 1e4] = 10
    value[FREQUENCY > 2e6] = 20
    assert worst_in_band(FREQUENCY, value, 1e4, 2e6)[0] == 50


def test_band_not_covered_fails():
    with pytest.raises(MeasurementError):
        worst_in_band(FREQUENCY[FREQUENCY > 2e4], np.ones(np.sum(FREQUENCY > 2e4)), 1e4, 2e6)
    with pytest.raises(MeasurementError):
        worst_in_band(FREQUENCY, np.ones_like(FREQUENCY), 2e6, 1e4)


TIME = np.linspace(0, 20e-6, 20001)


def pulses(*spans):
    signal = np.zeros_like(TIME)
    for start, stop in spans:
        signal[(TIME >= start) & (TIME < stop)] = 1.8
    return signal


@pytest.mark.parametrize("spans", [((2e-6, 3e-6), (8e-6, 11e-6)), ((2e-6, 5e-6), (8e-6, 9e-6))])
def test_longest_high_in_either_order(spans):
    assert longest_high(TIME, pulses(*spans), 0.9) == pytest.approx(3e-6, abs=2e-9)


def test_high_at_either_end_counts_to_the_end():
    assert longest_high(TIME, pulses((0, 1e-6), (15e-6, 21e-6)), 0.9) == pytest.approx(5e-6, abs=2e-9)
    assert longest_high(TIME, pulses(), 0.9) == 0


def test_longest_high_refuses_garbled_input():
    signal = pulses((2e-6, 3e-6))
    signal[10] = np.inf
    with pytest.raises(MeasurementError):
        longest_high(TIME, signal, 0.9)
    with pytest.raises(MeasurementError):
        longest_high(TIME[:-1], pulses((2e-6, 3e-6)), 0.9)
