import pytest

from bafsett import deadzone
from bafsett.waveform import ExtractionError
from conftest import figure_names, figures

SWEEPS = ["deadzone_rise_first.txt", "deadzone_middle.txt", "deadzone_fall_last.txt"]


@pytest.mark.parametrize("order", [SWEEPS, SWEEPS[::-1]])
def test_smallest_edges_in_either_order(cases, order):
    result = deadzone.measure([cases / name for name in order])
    assert result["rise_edge_mv"] == pytest.approx(64.5, abs=0.05)
    assert result["fall_edge_mv"] == pytest.approx(71.25, abs=0.05)
    assert result["edge_mv"] == pytest.approx(64.5, abs=0.05)


def test_collapsed_dead_zone_gives_a_negative_edge(cases):
    names = ["deadzone_rise_first.txt", "deadzone_collapsed.txt", "deadzone_fall_last.txt"]
    result = deadzone.measure([cases / name for name in names])
    assert result["edge_mv"] == pytest.approx(-12.0, abs=0.05)


@pytest.mark.parametrize("names, message", [
    (["deadzone_rise_first.txt", "deadzone_wide.txt", "deadzone_fall_last.txt"], "never reaches"),
    (["deadzone_rise_first.txt", "deadzone_always_on.txt", "deadzone_fall_last.txt"], "outside the sweep"),
    (["deadzone_rise_first.txt", "deadzone_middle.txt"], "expected 3"),
    (["deadzone_rise_first.txt", "deadzone_middle.txt", "missing.txt"], "no such file"),
    (["deadzone_rise_first.txt", "deadzone_middle.txt", "settle_empty.txt"], "empty"),
    (["deadzone_rise_first.txt", "deadzone_middle.txt", "offset_garbled.txt"], "not a number"),
])
def test_bad_sweeps_raise(cases, names, message):
    with pytest.raises(ExtractionError, match=message):
        deadzone.measure([cases / name for name in names])


def test_cli(cases, run_module):
    result = run_module("deadzone", *[cases / name for name in SWEEPS])
    assert result.returncode == 0, result.stderr
    assert figure_names(result.stdout) == ["rise_edge_mv", "fall_edge_mv", "edge_mv"]
    assert figures(result.stdout)["edge_mv"] == pytest.approx(64.5, abs=0.05)

    failed = run_module("deadzone", cases / "deadzone_wide.txt")
    assert failed.returncode != 0
    assert " = " not in failed.stdout
