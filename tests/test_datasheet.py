from pathlib import Path

import numpy as np
import pytest

from tools.datasheet import (LIMIT_HEADER, START_HEADER, TRIPS_HEADER, Curve, DataError, check_trips, draw_limit, draw_start,
                             draw_trips, model_error,
                             read_columns, read_figures, read_table, source_of)

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_run_and_netlist_of_a_known_folder():
    source = source_of(CASES / "run")
    assert source.command == "signoff run signoff/run.toml"
    assert source.netlist("psrr", ["tt", "ss_cold", "ff_hot"]) == "extracted pass array, other blocks schematic"
    with pytest.raises(DataError, match="did not run at slow"):
        source.netlist("psrr", ["tt", "slow"])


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
    curve = Curve("trips", "Detector trips", ("signoff run signoff/umbrid.toml", "commit " + "0" * 40), "model",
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
    with pytest.raises(DataError, match="holds no signoff run"):
        source_of(CASES / "absent")


def test_garbled_lines_fail():
    with pytest.raises(DataError, match="not a number"):
        read_table(CASES / "trips_garbled.csv", TRIPS_HEADER)
    with pytest.raises(DataError, match="4 fields"):
        read_table(CASES / "trips_short.csv", TRIPS_HEADER)
    with pytest.raises(DataError, match="release is not below"):
        check_trips(read_table(CASES / "trips_inverted.csv", TRIPS_HEADER), "trips_inverted.csv")
    with pytest.raises(DataError, match="not finite"):
        read_columns(CASES / "psrr_nan.dat", 2)
    with pytest.raises(DataError, match="header"):
        read_table(CASES / "trips.csv", TRIPS_HEADER[:-1])


def test_limit_curve_is_read_and_drawn_small(tmp_path):
    table = read_table(CASES / "limit_curve.csv", LIMIT_HEADER)
    assert table.shape[1] == 3
    curve = Curve("limit", "Current limit", ("signoff run signoff/umbrid.toml", "commit " + "0" * 40), "schematic",
                  {corner: table for corner in ("tt", "ss_cold", "ff_hot")}, {})
    draw_limit(curve, tmp_path / "limit.png")
    assert 5_000 < (tmp_path / "limit.png").stat().st_size < 80_000
    with pytest.raises(DataError, match="header"):
        read_table(CASES / "limit_curve.csv", LIMIT_HEADER[::-1])


def test_start_curve_is_read_and_drawn_small(tmp_path):
    table = read_table(CASES / "start_wave.csv", START_HEADER)
    assert table.shape == (82, 5)
    assert table[-1, 1] == pytest.approx(1.8)
    curve = Curve("start", "Start from EN", ("signoff sim signoff/umbrid.toml start", "commit " + "0" * 40),
                  "schematic", {corner: table for corner in ("tt", "ss_cold", "ff_hot")}, {})
    draw_start(curve, tmp_path / "start.png")
    assert 5_000 < (tmp_path / "start.png").stat().st_size < 80_000
    with pytest.raises(DataError, match="header"):
        read_table(CASES / "start_wave.csv", START_HEADER[::-1])
