import shutil
from pathlib import Path

import pytest

from tools.datasheet import DataError
from tools.modes_table import collect, collect_ready, collect_start, document

CASES = Path(__file__).parent / "cases" / "modes" / "spec" / "modes"


def test_a_known_run_and_its_failure():
    cases = collect(CASES)
    assert list(cases) == [3]
    assert cases[3]["tt"]["figures"]["ready_us"] == pytest.approx(561.48)
    assert cases[3]["ss_cold"]["failed"].startswith("trim.measure.MeasurementError: READY did not rise")
    assert cases[3]["ff_hot"]["failed"] is None
    text = document(cases, "0" * 40, "signoff sim signoff/umbrid.toml modes")
    assert "Case 3: EN rise at a static VIN, 0.1 mA" in text
    assert "At ss_cold the run failed: trim.measure.MeasurementError" in text
    row = next(line for line in text.splitlines() if line.startswith("READY after the start"))
    assert row.split()[-3:] == ["561", "failed", "561"]


def test_a_missing_corner_or_case_line_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "modes")
    shutil.rmtree(tmp_path / "modes" / "ff_hot_case_3.0")
    with pytest.raises(DataError, match="did not run at ff_hot"):
        collect(tmp_path / "modes")
    log = tmp_path / "modes" / "tt_case_3.0" / "command.log"
    log.write_text(log.read_text().replace("case 3:", "cases 3:"))
    with pytest.raises(DataError, match="no case line"):
        collect(tmp_path / "modes")


def test_an_empty_run_fails(tmp_path):
    with pytest.raises(DataError, match="holds no case"):
        collect(tmp_path)


START = Path(__file__).parent / "cases" / "modes_start" / "spec" / "start"


def test_the_start_runs_and_a_failed_one():
    starts = collect_start(START)
    assert starts["ss_cold"]["figures"]["start_rises"] == 0
    assert starts["ss_cold"]["figures"]["ready_us"] == pytest.approx(695.364)
    assert starts["ss_cold"]["failed"] is None
    assert starts["ff_hot"]["failed"].startswith("trim.spice.SpiceError")
    cases = collect(CASES)
    text = document(cases, "0" * 40, "signoff sim signoff/umbrid.toml modes", starts, "signoff sim signoff/umbrid.toml start")
    section = text[text.index("the start_pwm_en row"):]
    ready = next(line for line in section.splitlines() if line.startswith("READY after EN"))
    assert ready.split()[-2:] == ["695", "455"]
    rises = next(line for line in section.splitlines() if line.startswith("PWM_EN rises"))
    assert rises.split()[-2:] == ["0", "failed"]
    assert "At ff_hot the run failed: trim.spice.SpiceError" in text


def test_a_missing_start_corner_fails(tmp_path):
    shutil.copytree(START, tmp_path / "start")
    shutil.rmtree(tmp_path / "start" / "ss_cold")
    with pytest.raises(DataError):
        collect_start(tmp_path / "start")


READY = Path(__file__).parent / "cases" / "modes_ready" / "spec" / "ready_early"


def test_the_long_ramps_and_a_failed_one():
    readies = collect_ready(READY)
    assert readies["tt"]["figures"]["early_rises"] == 0
    assert readies["ss_cold"]["figures"]["ready_ramp_heavy_us"] == pytest.approx(701.6)
    assert readies["ff_hot"]["failed"].startswith("trim.measure.MeasurementError: READY latch at 2.430 V")
    text = document(collect(CASES), "0" * 40, "signoff sim signoff/umbrid.toml modes", readies=readies,
                    ready_command="signoff sim signoff/umbrid.toml ready_early --at ramp_us=1000")
    section = text[text.index("the ready_early row"):]
    light = next(line for line in section.splitlines() if line.startswith("READY after the ramp, 0.1 mA"))
    assert light.split()[-3:] == ["512", "640", "455"]
    heavy = next(line for line in section.splitlines() if line.startswith("READY after the ramp, 20 mA"))
    assert heavy.split()[-3:] == ["531", "702", "failed"]
    assert "At ff_hot the run failed: trim.measure.MeasurementError" in text


def test_a_missing_ramp_corner_fails(tmp_path):
    shutil.copytree(READY, tmp_path / "ready")
    shutil.rmtree(tmp_path / "ready" / "tt_ramp_us_1000")
    with pytest.raises(DataError):
        collect_ready(tmp_path / "ready")
