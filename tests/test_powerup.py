import pytest

from bafsett import powerup
from bafsett.waveform import ExtractionError
from conftest import figures


@pytest.mark.parametrize("name, lift_vdd, entry_us", [
    ("powerup_big_first.txt", 1.0, 90 + 10 * 0.29 / 0.3),
    ("powerup_big_second.txt", 2.25, 90 + 10 * 0.79 / 0.8),
])
def test_largest_lift_and_last_entry(cases, name, lift_vdd, entry_us):
    result = powerup.measure(cases / name)
    assert result["lift_mv"] == pytest.approx(800, rel=1e-6)
    assert result["lift_vdd"] == pytest.approx(lift_vdd, rel=1e-6)
    # the supply ramps at 5 V in 200 us
    assert result["follow_vdd"] == pytest.approx(5.0 * entry_us / 200, rel=1e-6)


def test_pin_still_lifted_fails(cases):
    with pytest.raises(ExtractionError, match="still 500.0 mV"):
        powerup.measure(cases / "powerup_stuck.txt")


def test_cli(cases, run_module):
    result = run_module("powerup", cases / "powerup_big_first.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["lift_mv"] == pytest.approx(800, rel=1e-6)
    failed = run_module("powerup", cases / "settle_exponential.txt")
    assert failed.returncode != 0
    assert "no column v(vdd)" in failed.stderr
