import pytest

from bafsett import idle
from bafsett.waveform import ExtractionError
from conftest import figure_names, figures

SETTLED = [60e-6, 80e-6]


@pytest.mark.parametrize("name, expected", [
    ("idle_low.txt", {"startup_mv": 4.0, "iq_ua": 350.0, "aux_ua": 0.6,
                      "powerup_overlap_ua": 12.0, "clamp_na": 4.5}),
    ("idle_high.txt", {"startup_mv": 6.0, "iq_ua": 360.0, "aux_ua": 0.9,
                       "powerup_overlap_ua": 20.0, "clamp_na": 3.5}),
])
def test_figures_are_magnitudes(cases, name, expected):
    result = idle.measure(cases / name, 40e-6, SETTLED, 20e-6)
    assert result == pytest.approx(expected, abs=1e-6)


def test_overlap_after_the_window_is_ignored(cases):
    # both devices conduct 50 uA together at 25 us, outside a 20 us window
    longer = idle.measure(cases / "idle_low.txt", 40e-6, SETTLED, 30e-6)
    assert longer["powerup_overlap_ua"] == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("startup, settled, powerup_end", [
    (40e-6, [60e-6, 150e-6], 20e-6),
    (140e-6, SETTLED, 20e-6),
    (40e-6, SETTLED, 120e-6),
    (40e-6, [], 20e-6),
])
def test_instants_outside_data_raise(cases, startup, settled, powerup_end):
    with pytest.raises(ExtractionError):
        idle.measure(cases / "idle_low.txt", startup, settled, powerup_end)


def test_missing_clamp_column_raises(cases):
    with pytest.raises(ExtractionError, match="i_low"):
        idle.measure(cases / "settle_exponential.txt", 10e-6, [20e-6], 5e-6)


def test_missing_current_column_raises(cases):
    with pytest.raises(ExtractionError, match="i_up"):
        idle.measure(cases / "drive_low.txt", 10e-6, [20e-6], 5e-6)


def test_cli_prints_figures(cases, run_module):
    result = run_module("idle", "--startup", "40e-6", "--settled", "60e-6,80e-6",
                        "--powerup-end", "20e-6", cases / "idle_high.txt")
    assert result.returncode == 0, result.stderr
    assert figure_names(result.stdout) == ["startup_mv", "iq_ua", "aux_ua", "powerup_overlap_ua",
                                          "clamp_na"]
    assert figures(result.stdout)["startup_mv"] == pytest.approx(6.0, abs=1e-6)


def test_cli_missing_option_fails(cases, run_module):
    result = run_module("idle", "--startup", "40e-6", "--settled", "60e-6",
                        cases / "idle_high.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "--powerup-end" in result.stderr
