import math

import pytest

from bafsett import drive, waveform
from bafsett.waveform import ExtractionError
from conftest import figure_names, figures

LINE_ENDS = [9.9e-6, 19.9e-6, 29.9e-6]


@pytest.mark.parametrize("name, error", [
    ("drive_low.txt", 40.0),
    ("drive_positive_first.txt", 7.0),
    ("drive_negative_last.txt", 9.0),
])
def test_error_is_a_magnitude(cases, name, error):
    result = drive.measure(cases / name, LINE_ENDS)
    assert result["error_mv"] == pytest.approx(error, abs=1e-3)


def test_stuck_pin_reads_its_whole_error_but_no_settling(cases):
    time, vin, vout = waveform.load(cases / "drive_stuck.txt", "time", "v(in)", "v(out)")
    assert drive.errors(time, vin, vout, LINE_ENDS)["error_mv"] == pytest.approx(2500.0, abs=1e-3)
    with pytest.raises(ExtractionError, match="no line whose input steps"):
        drive.measure(cases / "drive_stuck.txt", LINE_ENDS)


def test_each_line_settles_from_its_edge(cases):
    # 1.3 V and 1.7 V steps into a 0.5 us exponential that starts 25 ns ahead of the input edge;
    # the first line has no input step and no figure
    result = drive.measure(cases / "drive_low.txt", LINE_ENDS)
    assert "line1_us" not in result
    assert result["line2_us"] == pytest.approx(-0.025 + 0.5 * math.log(1.3 / 0.01), abs=2e-3)
    assert result["line3_us"] == pytest.approx(-0.025 + 0.5 * math.log(1.7 / 0.01), abs=2e-3)
    assert result["line_settle_us"] == result["line3_us"]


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
    assert figure_names(result.stdout) == ["error_mv", "line2_us", "line3_us", "line_settle_us"]
    assert figures(result.stdout)["error_mv"] == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("arguments", [
    [],
    ["--at", "9.9e-6,40e-6"],
    ["--at", "9.9e-6,,19.9e-6"],
])
def test_cli_bad_instants_fail(cases, run_module, arguments):
    result = run_module("drive", *arguments, cases / "drive_low.txt")
    assert result.returncode != 0
    assert result.stdout == ""
