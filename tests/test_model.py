import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tools import model_yield
from trim.characterise import Condition, drift, ekv_shape, fit_pass, interpolate
from trim.measure import MeasurementError
from trim.model import card

TRIM = Condition(25.0, 5.0)
LOW = Condition(-40.0, 3.6)
HIGH = Condition(-40.0, 5.5)


def linear(condition):
    return 2.0 + 0.01 * (condition.celsius - 25) - 0.3 * (condition.supply - 5.0)


def test_drift_recovers_both_slopes():
    values = {condition: linear(condition) for condition in (TRIM, LOW, HIGH)}
    nominal, per_kelvin, per_volt = drift(values, TRIM, LOW, HIGH)
    assert nominal == pytest.approx(2.0)
    assert per_kelvin == pytest.approx(0.01)
    assert per_volt == pytest.approx(-0.3)


def test_drift_at_the_trim_temperature_has_no_temperature_slope():
    low, high = Condition(25.0, 3.6), Condition(25.0, 5.5)
    values = {condition: linear(condition) for condition in (TRIM, low, high)}
    assert drift(values, TRIM, low, high)[1:] == pytest.approx((0.0, -0.3))


def test_drift_needs_both_supply_ends_at_one_temperature():
    other = Condition(125.0, 5.5)
    with pytest.raises(MeasurementError):
        drift({TRIM: 1.0, LOW: 1.0, other: 1.0}, TRIM, LOW, other)


def test_pass_fit_recovers_its_own_curve():
    loads = np.array([0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3, 20e-3])
    vsg = 0.92 + ekv_shape(loads, 1.75, 2.4e-3, 25.0)
    threshold, slope, ispec = fit_pass(loads, vsg, 25.0)
    assert threshold == pytest.approx(0.92, abs=5e-3)
    fitted = threshold + ekv_shape(loads, slope, ispec, 25.0)
    assert np.max(np.abs(fitted - vsg)) < 2e-3


def test_pass_fit_rejects_a_curve_it_cannot_follow():
    loads = np.array([0.1e-3, 1e-3, 10e-3, 20e-3])
    with pytest.raises(MeasurementError):
        fit_pass(loads, np.array([1.0, 0.5, 1.5, 0.2]), 25.0)


def test_interpolate_takes_either_sweep_direction():
    load = np.array([1e-3, 2e-3, 4e-3])
    values = np.array([1.0, 2.0, 4.0])
    assert interpolate(load, values, [3e-3])[0] == pytest.approx(3.0)
    assert interpolate(load[::-1], values[::-1], [3e-3])[0] == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        interpolate(load, values, [5e-3])


def test_card_refuses_a_misspelt_parameter():
    assert "replica_units=101" in card({"replica_units": 101.0})
    with pytest.raises(MeasurementError):
        card({"replica_unit": 101.0})


def write_samples(folder, corner, rows):
    for index, row in enumerate(rows, start=1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "parameters.json").write_text(json.dumps(row))


def test_block_samples_in_sample_order(tmp_path):
    rows = [{"replica_units": 70.0 + index, "ratio_16": 0.66} for index in range(12)]
    write_samples(tmp_path, "tt", rows)
    names, samples = model_yield.block_samples(tmp_path, "tt")
    assert names == ["ratio_16", "replica_units"]
    assert list(samples[:, 1]) == [70.0 + index for index in range(12)]


def test_block_samples_fail_on_a_missing_or_garbled_sample(tmp_path):
    write_samples(tmp_path, "tt", [{"replica_units": 101.0}] * 3)
    (tmp_path / "tt_sample_2" / "parameters.json").unlink()
    with pytest.raises(MeasurementError):
        model_yield.block_samples(tmp_path, "tt")
    (tmp_path / "tt_sample_2" / "parameters.json").write_text("{replica")
    with pytest.raises(MeasurementError):
        model_yield.block_samples(tmp_path, "tt")
    with pytest.raises(MeasurementError):
        model_yield.block_samples(tmp_path, "ss_cold")


def test_draw_keeps_each_block_spread_and_separates_blocks():
    generator = np.random.default_rng(1)
    count = 40
    common = generator.standard_normal(count)
    names = ["ratio_15", "ratio_16", "replica_units"]
    samples = np.column_stack([0.66 + 1e-3 * common, 0.65 + 1e-3 * common, 77 + 2 * generator.standard_normal(count)])
    drawn = model_yield.draw(names, samples, 20000, 7)
    assert drawn[:, 0].std() == pytest.approx(samples[:, 0].std(ddof=1), rel=0.05)
    assert drawn[:, 2].std() == pytest.approx(samples[:, 2].std(ddof=1), rel=0.05)
    assert np.corrcoef(drawn[:, 0], drawn[:, 1])[0, 1] > 0.99
    assert abs(np.corrcoef(drawn[:, 0], drawn[:, 2])[0, 1]) < 0.05
    with pytest.raises(MeasurementError):
        model_yield.draw(names, samples[:5], 100, 7)


def test_trim_bench_reads_its_corner_only(tmp_path):
    path = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    for sample, (tt, ss) in enumerate([(0.2, 0.6), (0.4, 0.5)], start=1):
        lines += [f"vout_trimmed,tt sample {sample},{tt},%,schematic", f"vout_trimmed,ss_cold sample {sample},{ss},%,x"]
        for row, value in (("vout_untrimmed", 1.0), ("detector_assert", 4.8), ("detector_hysteresis", 0.9)):
            lines += [f"{row},tt sample {sample},{value},x,schematic", f"{row},ss_cold sample {sample},{value},x,y"]
    path.write_text("\n".join(lines) + "\n")
    found = model_yield.trim_bench(path, "tt")
    assert found["vout_trimmed"]["max"] == pytest.approx(0.4)
    assert found["vout_trimmed"]["mean"] == pytest.approx(0.3)
    assert model_yield.trim_bench(path, "ss_cold")["vout_trimmed"]["max"] == pytest.approx(0.6)


def test_trim_bench_fails_on_missing_file_row_or_number(tmp_path):
    with pytest.raises(MeasurementError):
        model_yield.trim_bench(tmp_path / "none.csv", "tt")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nvout_trimmed,tt sample 1,0.2\n")
    with pytest.raises(MeasurementError):
        model_yield.trim_bench(path, "tt")
    path.write_text("row,where,value\nvout_trimmed,tt sample 1,abc\n")
    with pytest.raises(MeasurementError):
        model_yield.trim_bench(path, "tt")


def test_summary_counts_a_failed_run_against_every_row():
    good = {"failure": "", "vout_error_pct": 0.5, "vout_untrimmed_pct": 1.0, "assert_low_ma": 4.5,
            "assert_high_ma": 5.0, "hysteresis_ma": 0.8}
    low_assert = dict(good, assert_low_ma=3.4)
    failed = {"failure": "DET not at a rail"}
    result = model_yield.summary([good, low_assert, failed, good])
    assert result["failed_runs"] == 1
    assert result["yield"] == {"vout": 0.75, "assert": 0.5, "hysteresis": 0.75}
    assert result["yield_all"] == 0.5
    assert result["assert_low_ma"]["min"] == pytest.approx(3.4)


def test_corners_come_from_the_limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\ntemp = 25\nparams = {vdd18 = 1.8}\n'
                    '[[corner]]\nname = "cold"\ntemp = -40\n')
    with pytest.raises(MeasurementError):
        model_yield.corners(path)
    path.write_text('[[corner]]\nname = "tt"\ntemp = 25\nparams = {vdd18 = 1.8}\n')
    assert model_yield.corners(path)["tt"].vdd18 == 1.8


def test_replica_fit_recovers_units_lambda_and_exponent():
    from trim.characterise import REPLICA_LOADS, REPLICA_SENSE, REPLICA_VOUT, fit_replica
    units, strength, exponent = 101.0, 0.29, 0.31
    ratios = {sense: [units / (1 + strength * (load / 5e-3) ** -exponent * (REPLICA_VOUT - sense))
                      for load in REPLICA_LOADS] for sense in REPLICA_SENSE}
    assert fit_replica(ratios) == pytest.approx((units, strength, exponent), rel=1e-6)
    flipped = {REPLICA_SENSE[0]: ratios[REPLICA_SENSE[1]], REPLICA_SENSE[1]: ratios[REPLICA_SENSE[0]]}
    with pytest.raises(MeasurementError):
        fit_replica(flipped)
    with pytest.raises(MeasurementError):
        fit_replica({sense: values[:2] for sense, values in ratios.items()})


def test_solve_rising_finds_a_steep_root_and_refuses_no_bracket():
    from trim.characterise import solve_rising
    root = solve_rising(lambda x: np.tanh(400 * (x - 1.2013)) * 3, 1.1, 1.3, tolerance=1e-9)
    assert root == pytest.approx(1.2013, abs=1e-8)
    with pytest.raises(MeasurementError):
        solve_rising(lambda x: x + 5, 1.1, 1.3)


def test_interpolate_ignores_leakage_far_below_the_wanted_loads():
    load = np.array([1e-12, 3e-13, 2e-12, 1e-4, 1e-3, 1e-2])
    values = np.array([0.1, 0.2, 0.3, 1.0, 2.0, 3.0])
    assert interpolate(load, values, [1e-4, 1e-2]) == pytest.approx([1.0, 3.0])
    with pytest.raises(MeasurementError):
        interpolate(np.array([1e-4, 2e-3, 1e-3, 1e-2]), values[:4], [1e-4])


def test_previous_summary_must_hold_every_corner(tmp_path):
    path = tmp_path / "summary.json"
    with pytest.raises(MeasurementError):
        model_yield.previous(path, ["tt"])
    path.write_text(json.dumps({"tt": {"population": 10}}))
    assert model_yield.previous(path, ["tt"])["tt"]["population"] == 10
    with pytest.raises(MeasurementError):
        model_yield.previous(path, ["tt", "ff_hot"])
    path.write_text("{tt")
    with pytest.raises(MeasurementError):
        model_yield.previous(path, ["tt"])


def test_yield_table_names_its_runs_by_commit(tmp_path):
    stats = {"mean": 1.0, "std": 0.1, "min": 0.8, "max": 1.2, "count": 20}
    result = {"blocks": 40, "population": 10000, "failed_runs": 0, "yield_all": 1.0, "untrimmed_within": 1.0,
              "yield": {"vout": 1.0, "assert": 1.0, "hysteresis": 1.0},
              **{key: stats for key in ("vout_error_pct", "vout_untrimmed_pct", "assert_low_ma", "assert_high_ma",
                                        "hysteresis_ma")}}
    bench = {"tt": {key: stats for key in model_yield.TRIM_ROWS}}
    arguments = SimpleNamespace(population=10000, from_summary=True, trim_run=None,
                                trim_values=str(tmp_path / "values.csv"))
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    sentence = model_yield.report({"tt": result}, bench, arguments).splitlines()[2]
    committed = (Path(__file__).parent.parent / "doc" / "model_yield_table.rst").read_text().splitlines()[2]
    assert sentence == committed
    assert "whose commit is not recorded" in sentence

    arguments.from_summary = False
    sentence = model_yield.report({"tt": result}, bench, arguments).splitlines()[2]
    assert sentence.startswith("Model run: make model-yield at commit ")
