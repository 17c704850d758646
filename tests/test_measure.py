import numpy as np
import pytest

from trim.measure import MeasurementError, OffRailError, clock_of, crossings, error_pct, find_trip, logic_levels, nearest

RAIL = 1.8


def comparator(load, assert_at, release_at, direction):
    """Ideal hysteretic output along a sweep, carrying its state from point to point."""
    state = 0 if direction == "up" else 1
    output = []
    for value in load:
        if value >= assert_at:
            state = 1
        elif value < release_at:
            state = 0
        output.append(state * RAIL)
    return np.array(output)


def sweep(low, high, direction, step=0.02e-3):
    load = np.arange(low, high + step / 2, step)
    return load if direction == "up" else load[::-1]


def test_trips_of_a_known_hysteresis():
    up = sweep(2e-3, 8e-3, "up")
    down = sweep(2e-3, 8e-3, "down")
    asserted = find_trip(up, comparator(up, 5.01e-3, 4.01e-3, "up"), RAIL, "up")
    released = find_trip(down, comparator(down, 5.01e-3, 4.01e-3, "down"), RAIL, "down")
    assert asserted == pytest.approx(5.02e-3, abs=1e-9)
    assert released == pytest.approx(4.0e-3, abs=1e-9)
    assert asserted - released == pytest.approx(1.02e-3, abs=1e-9)


def test_factor_of_two_is_seen():
    up = sweep(1e-3, 12e-3, "up")
    asserted = find_trip(up, comparator(up, 2.5e-3, 2e-3, "up"), RAIL, "up")
    assert asserted != pytest.approx(5e-3, rel=0.05)
    assert asserted == pytest.approx(2.5e-3, abs=0.02e-3)


def test_swapped_edge_fails():
    up = sweep(2e-3, 8e-3, "up")
    inverted = RAIL - comparator(up, 5e-3, 4e-3, "up")
    with pytest.raises(MeasurementError, match="starts asserted"):
        find_trip(up, inverted, RAIL, "up")


def test_direction_must_match_the_sweep():
    up = sweep(2e-3, 8e-3, "up")
    with pytest.raises(MeasurementError, match="does not sweep down"):
        find_trip(up, comparator(up, 5e-3, 4e-3, "up"), RAIL, "down")


def test_output_off_its_rails_fails():
    up = sweep(2e-3, 8e-3, "up")
    output = comparator(up, 5e-3, 4e-3, "up")
    output[10] = 0.9
    with pytest.raises(OffRailError, match="not at a rail"):
        find_trip(up, output, RAIL, "up")


def test_no_trip_fails():
    up = sweep(2e-3, 4e-3, "up")
    with pytest.raises(MeasurementError, match="no trip"):
        find_trip(up, np.zeros_like(up), RAIL, "up")


def test_chatter_fails():
    up = sweep(2e-3, 8e-3, "up")
    output = comparator(up, 5e-3, 4e-3, "up")
    output[-3] = 0.0
    with pytest.raises(MeasurementError, match="more than once"):
        find_trip(up, output, RAIL, "up")


@pytest.mark.parametrize("load, output", [
    ([], []),
    ([1e-3], [0.0]),
    ([1e-3, 2e-3], [0.0]),
    ([1e-3, float("nan")], [0.0, 1.8]),
    ([[1e-3, 2e-3]], [[0.0, 1.8]]),
])
def test_missing_or_garbled_vectors_fail(load, output):
    with pytest.raises(MeasurementError):
        find_trip(load, output, RAIL, "up")


def test_unknown_direction_fails():
    with pytest.raises(MeasurementError):
        find_trip([1e-3, 2e-3], [0.0, 1.8], RAIL, "sideways")


def test_logic_levels_needs_a_rail():
    with pytest.raises(MeasurementError):
        logic_levels([0.0, 1.8], 0.0)


def test_error_keeps_the_worst_in_either_order():
    values = [1.79, 1.83, 1.805]
    assert error_pct(values, 1.8) == pytest.approx(1.6667, abs=1e-3)
    assert error_pct(values[::-1], 1.8) == pytest.approx(1.6667, abs=1e-3)
    low_first = [1.76, 1.81]
    assert error_pct(low_first, 1.8) == pytest.approx(-2.2222, abs=1e-3)
    assert error_pct(low_first[::-1], 1.8) == pytest.approx(-2.2222, abs=1e-3)


def test_error_of_nothing_fails():
    with pytest.raises(MeasurementError):
        error_pct([], 1.8)
    with pytest.raises(MeasurementError):
        error_pct([1.8, float("inf")], 1.8)
    with pytest.raises(MeasurementError):
        error_pct([1.8], 0.0)


def test_nearest_in_either_order():
    assert nearest({3: 4.3e-3, 4: 4.9e-3, 5: 5.5e-3}, 4.8e-3) == 4
    assert nearest({5: 5.5e-3, 4: 4.9e-3, 3: 4.3e-3}, 4.8e-3) == 4
    assert nearest({2: 4.7e-3, 6: 4.95e-3}, 4.8e-3) == 2
    assert nearest({6: 4.95e-3, 2: 4.7e-3}, 4.8e-3) == 2


def test_nearest_tie_goes_to_the_lower_code():
    assert nearest({5: 5.0, 3: 3.0}, 4.0) == 3
    assert nearest({3: 3.0, 5: 5.0}, 4.0) == 3


def test_nearest_of_nothing_fails():
    with pytest.raises(MeasurementError):
        nearest({}, 4.8e-3)
    with pytest.raises(MeasurementError):
        nearest({1: float("nan")}, 4.8e-3)


PERIOD = 1 / 1.8e6


def square(time, period, rail=RAIL):
    return np.where((time % period) < period / 2, rail, 0.0)


def test_clock_edges_of_a_known_clock():
    time = np.linspace(0, 10 * PERIOD, 20001)
    edges = crossings(time, square(time + PERIOD / 2, PERIOD), RAIL / 2, "rise")
    assert edges.size == 10
    assert np.allclose(np.diff(edges), PERIOD, rtol=1e-3)
    assert edges[0] == pytest.approx(PERIOD / 2, abs=PERIOD / 1000)


def test_rise_and_fall_are_not_swapped():
    time = np.linspace(0, 1e-6, 1001)
    pulse = np.where((time > 0.2e-6) & (time < 0.7e-6), RAIL, 0.0)
    assert crossings(time, pulse, RAIL / 2, "rise")[0] == pytest.approx(0.2e-6, abs=2e-9)
    assert crossings(time, pulse, RAIL / 2, "fall")[0] == pytest.approx(0.7e-6, abs=2e-9)


def test_crossings_refuse_bad_input():
    with pytest.raises(MeasurementError):
        crossings([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0], 0.5, "rise")


def test_clock_count_after_a_step():
    edges = np.arange(1, 40) * PERIOD
    step = 10 * PERIOD - 20e-9
    assert clock_of(edges, step, 17 * PERIOD + 1e-9) == 8
    assert clock_of(edges, step, 21 * PERIOD + 1e-9) == 12
    late = 10 * PERIOD + 20e-9
    assert clock_of(edges, late, 17 * PERIOD + 1e-9) == 7


def test_clock_count_refuses_an_event_before_its_step():
    edges = np.arange(1, 40) * PERIOD
    with pytest.raises(MeasurementError):
        clock_of(edges, 20 * PERIOD, 10 * PERIOD)
    with pytest.raises(MeasurementError):
        clock_of(edges[:5], PERIOD / 2, 30 * PERIOD)
