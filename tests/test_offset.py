import pytest

from bafsett import offset
from bafsett.waveform import ExtractionError
from conftest import figure_names, figures


@pytest.mark.parametrize("name, mid, wide, signed", [
    ("offset_positive_worst.txt", 2.5, 8.0, 8.0),
    ("offset_negative_worst.txt", 2.75, 9.0, -9.0),
])
def test_worst_point(cases, name, mid, wide, signed):
    result = offset.measure(cases / name, vdd=5.0)
    assert result["mid_mv"] == pytest.approx(mid, abs=1e-6)
    assert result["wide_mv"] == pytest.approx(wide, abs=1e-6)
    assert result["offset_max_signed_mv"] == pytest.approx(signed, abs=1e-6)


def test_lower_supply_narrows_wide_range(cases):
    # at 4.5 V the wide range stops at 2.9 V, before the -9 mV point
    result = offset.measure(cases / "offset_negative_worst.txt", vdd=4.5)
    assert result["wide_mv"] == pytest.approx(5.0, abs=1e-6)
    assert result["offset_max_signed_mv"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("offset_short_sweep.txt", "sweep covers"),
    ("offset_garbled.txt", "not a number"),
    ("missing.txt", "no such file"),
])
def test_bad_sweep_raises(cases, name, message):
    with pytest.raises(ExtractionError, match=message):
        offset.measure(cases / name, vdd=5.0)


def test_cli_prints_figures(cases, run_module):
    result = run_module("offset", "--vdd", "5.0", cases / "offset_negative_worst.txt")
    assert result.returncode == 0, result.stderr
    assert figure_names(result.stdout) == ["mid_mv", "wide_mv", "offset_max_signed_mv"]
    assert figures(result.stdout)["offset_max_signed_mv"] == pytest.approx(-9.0, abs=1e-6)


def test_cli_takes_vdd_from_environment(cases, run_module):
    result = run_module("offset", cases / "offset_positive_worst.txt", env={"SIGNOFF_VDD": "5.0"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["wide_mv"] == pytest.approx(8.0, abs=1e-6)


@pytest.mark.parametrize("arguments", [
    [],
    ["--vdd", "five"],
])
def test_cli_needs_a_usable_vdd(cases, run_module, arguments):
    result = run_module("offset", *arguments, cases / "offset_positive_worst.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "vdd" in result.stderr.lower()


def test_cli_short_sweep_fails(cases, run_module):
    result = run_module("offset", "--vdd", "5.0", cases / "offset_short_sweep.txt")
    assert result.returncode != 0
    assert result.stdout == ""
