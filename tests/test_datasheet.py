from pathlib import Path

import numpy as np
import pytest

from tools.datasheet import (TRIPS_HEADER, Curve, DataError, check_trips, draw_trips, model_error, read_columns,
                             read_config, read_figures, read_pending, read_table, read_values, rows_table, source_of,
                             worst)

CASES = Path(__file__).parent / "cases" / "datasheet"


def rows():
    """The rows table as cells, cut at the columns of its rule line."""
    source = source_of(CASES / "run")
    table = rows_table(read_config(CASES / "limits.toml"), read_values(CASES / "run" / "spec" / "values.csv"),
                       read_pending(CASES / "pending", "umbrid"), source).splitlines()
    starts = [index for index, char in enumerate(table[0]) if char == "=" and (index == 0 or table[0][index - 1] == " ")]
    ends = starts[1:] + [None]
    cells = [[line[start:end].strip() for start, end in zip(starts, ends)] for line in table[3:-1]]
    return {line[0]: line[1:] for line in cells}


def test_rows_of_a_known_run():
    table = rows()
    assert table["psrr"] == ["at least 40 dB", "65.71", "66.34", "64.84", "extracted array", "psrr"]
    assert table["detector_assert"] == ["3.5 to 6.5 mA", "6.3", "4.37", "6.2", "extracted array", "trim"]
    assert table["quiescent"] == ["at most 100 uA", "65.92", "not stated", "not stated", "extracted array", "quiescent"]
    assert table["counter_bench"] == ["at most 0 failures", "0", "not stated", "not stated", "no cells", "counter_tb"]
    assert table["model_threshold"] == ["at most 0.3 mA", "not measured", "not measured", "not measured", "pending",
                                        "model"]
    assert source_of(CASES / "run").command == "signoff run signoff/run.toml"


def test_worst_of_a_floor_and_a_ceiling_in_both_orders():
    assert worst([65.7, 64.8], low=40) == 64.8
    assert worst([64.8, 65.7], low=40) == 64.8
    assert worst([0.2, 0.8], high=1.5) == 0.8
    assert worst([0.8, 0.2], high=1.5) == 0.8


def test_worst_of_a_window_in_both_orders():
    assert worst([4.44, 6.3], 3.5, 6.5) == 6.3
    assert worst([6.3, 4.44], 3.5, 6.5) == 6.3
    assert worst([3.9, 6.2], 3.5, 6.5) == 6.2
    assert worst([6.2, 3.9], 3.5, 6.5) == 6.2
    assert worst([4.0, 6.0], 3.5, 6.5) == worst([6.0, 4.0], 3.5, 6.5) == 4.0


def test_trips_of_a_known_file():
    trips = read_table(CASES / "trips.csv", TRIPS_HEADER)
    check_trips(trips, "trips.csv")
    assert trips.shape == (8, 5)
    assert model_error(trips) == pytest.approx(0.07, abs=1e-9)


def test_model_error_either_side_of_the_transistors():
    above = np.array([[0, 5.0, 4.0, 5.2, 4.0], [1, 4.5, 3.6, 4.5, 3.7]])
    below = np.array([[0, 5.0, 4.0, 4.8, 4.0], [1, 4.5, 3.6, 4.5, 3.5]])
    assert model_error(above) == pytest.approx(0.2)
    assert model_error(below) == pytest.approx(0.2)
    assert model_error(above[::-1]) == pytest.approx(0.2)


def test_trips_are_drawn_small(tmp_path):
    trips = read_table(CASES / "trips.csv", TRIPS_HEADER)
    curve = Curve("trips", "Detector trips", ("signoff run signoff/umbrid.toml", "2026-12-23"), "model",
                  {corner: trips for corner in ("tt", "ss_cold", "ff_hot")}, {})
    draw_trips(curve, tmp_path / "trips.png")
    assert 5_000 < (tmp_path / "trips.png").stat().st_size < 80_000


def test_figures_printed_twice_must_agree():
    assert read_figures(CASES / "figures.log") == {"vout_code": 15, "pm_deg": 68.1}
    with pytest.raises(DataError, match="printed as"):
        read_figures(CASES / "figures_conflict.log")


def test_missing_files_fail():
    with pytest.raises(DataError, match="missing"):
        read_table(CASES / "absent.csv", TRIPS_HEADER)
    with pytest.raises(DataError, match="missing"):
        read_values(CASES / "absent" / "values.csv")
    with pytest.raises(DataError, match="holds no signoff run"):
        source_of(CASES / "absent")


def test_garbled_lines_fail():
    with pytest.raises(DataError, match="not a number"):
        read_table(CASES / "trips_garbled.csv", TRIPS_HEADER)
    with pytest.raises(DataError, match="4 fields"):
        read_table(CASES / "trips_short.csv", TRIPS_HEADER)
    with pytest.raises(DataError, match="release is not below"):
        check_trips(read_table(CASES / "trips_inverted.csv", TRIPS_HEADER), "trips_inverted.csv")
    with pytest.raises(DataError, match="4 fields"):
        read_values(CASES / "values_short.csv")
    with pytest.raises(DataError, match="names no corner"):
        read_values(CASES / "values_corner.csv")
    with pytest.raises(DataError, match="not finite"):
        read_columns(CASES / "psrr_nan.dat", 2)
    with pytest.raises(DataError, match="header"):
        read_table(CASES / "trips.csv", TRIPS_HEADER[:-1])


def test_a_row_without_values_must_be_pending():
    with pytest.raises(DataError, match="not on the pending list"):
        rows_table(read_config(CASES / "limits.toml"), read_values(CASES / "run" / "spec" / "values.csv"), set(),
                   source_of(CASES / "run"))
