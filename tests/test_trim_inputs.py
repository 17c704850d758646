import pytest

from trim.core import NOMINAL_VOUT_CODE, VOUT_TARGET, VREF, Core, tap_ratio
from trim.measure import MeasurementError


def test_nominal_tap_gives_the_target():
    assert VREF / tap_ratio(NOMINAL_VOUT_CODE) == pytest.approx(VOUT_TARGET, rel=2e-4)


def test_higher_code_raises_vout():
    ratios = [tap_ratio(code) for code in range(32)]
    assert all(later < earlier for earlier, later in zip(ratios, ratios[1:]))
    assert VREF / ratios[0] == pytest.approx(1.695, abs=0.002)
    assert VREF / ratios[31] == pytest.approx(1.911, abs=0.002)


@pytest.mark.parametrize("code", [-1, 32])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        tap_ratio(code)


def test_core_needs_the_corner_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError):
        Core(tmp_path, 5.0, 1.8)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(MeasurementError, match="missing"):
        Core(tmp_path, 5.0, 1.8)
