import pytest

from bafsett import drive
from bafsett.waveform import ExtractionError
from conftest import figure_names, figures

LINE_ENDS = [9.9e-6, 19.9e-6, 29.9e-6]


@pytest.mark.parametrize("name, error", [
    ("drive_low.txt", 50.0),
    ("drive_stuck.txt", 2500.0),
    ("drive_positive_first.txt", 7.0),
    ("drive_negative_last.txt", 9.0),
])
def test_error_is_a_magnitude(cases, name, error):
    result = drive.measure(cases / name, LINE_ENDS)
    assert result["error_mv"] == pytest.approx(error, abs=1e-3)


def test_only_the_given_instants_count(cases):
    result = drive.measure(cases / "drive_negative_last.txt", LINE_ENDS[:2])
    assert result["error_mv"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("instants", [[9.9e-6, 40e-6], [-1e-6], []])
def test_unusable_instants_raise(cases, instants):
    with pytest.raises(ExtractionError):
        drive.measure(cases / "drive_low.txt", instants)


def test_cli_prints_figures(cases, run_module):
    result = run_module("drive", "--at", "9.9e-6,19.9e-6,29.9e-6", cases / "drive_low.txt")
    assert result.returncode == 0, result.stderr
    assert figure_names(result.stdout) == ["error_mv"]
    assert figures(result.stdout)["error_mv"] == pytest.approx(50.0, abs=1e-3)


@pytest.mark.parametrize("arguments", [
    [],
    ["--at", "9.9e-6,40e-6"],
    ["--at", "9.9e-6,,19.9e-6"],
])
def test_cli_bad_instants_fail(cases, run_module, arguments):
    result = run_module("drive", *arguments, cases / "drive_low.txt")
    assert result.returncode != 0
    assert result.stdout == ""
