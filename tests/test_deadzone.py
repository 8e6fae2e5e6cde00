import shutil

import pytest

from bafsett import deadzone
from bafsett.waveform import ExtractionError
from conftest import figure_names, figures

LEVELS = ["deadzone_rise_first.txt", "deadzone_middle.txt", "deadzone_fall_last.txt"]


@pytest.mark.parametrize("order", [LEVELS, LEVELS[::-1]])
def test_smallest_edges_in_either_order(cases, order):
    result = deadzone.measure([cases / name for name in order])
    assert result["rise_edge_mv"] == pytest.approx(64.5, abs=0.05)
    assert result["rise_edge_most_mv"] == pytest.approx(95.3, abs=0.05)
    assert result["fall_edge_mv"] == pytest.approx(71.25, abs=0.05)
    assert result["edge_mv"] == pytest.approx(64.5, abs=0.05)


def test_collapsed_dead_zone_gives_a_negative_edge(cases):
    names = ["deadzone_rise_first.txt", "deadzone_collapsed.txt", "deadzone_fall_last.txt"]
    result = deadzone.measure([cases / name for name in names])
    assert result["edge_mv"] == pytest.approx(-12.0, abs=0.05)


def test_peak_over_1_ua_is_the_edge(cases):
    # the pull-up's peak crosses 1 uA at 66.5 mV and its second branch at 125 mV
    names = ["deadzone_peak.txt", "deadzone_middle.txt", "deadzone_fall_last.txt"]
    result = deadzone.measure([cases / name for name in names])
    assert result["rise_edge_mv"] == pytest.approx(66.5, abs=0.05)


@pytest.mark.parametrize("names, message", [
    (["deadzone_rise_first.txt", "deadzone_wide.txt", "deadzone_fall_last.txt"], "never reaches"),
    (["deadzone_rise_first.txt", "deadzone_always_on.txt", "deadzone_fall_last.txt"], "already at"),
    (["deadzone_rise_first.txt", "deadzone_coarse.txt", "deadzone_fall_last.txt"], "bracketed by"),
    (["deadzone_rise_first.txt", "deadzone_short.txt", "deadzone_fall_last.txt"], "points span"),
    (["deadzone_rise_first.txt", "deadzone_middle.txt"], "expected 3"),
    (["deadzone_rise_first.txt", "deadzone_middle.txt", "missing.txt"], "no such file"),
    (["deadzone_rise_first.txt", "deadzone_middle.txt", "settle_empty.txt"], "empty"),
    (["deadzone_rise_first.txt", "deadzone_middle.txt", "offset_garbled.txt"], "not a number"),
])
def test_bad_points_raise(cases, names, message):
    with pytest.raises(ExtractionError, match=message):
        deadzone.measure([cases / name for name in names])


def test_failed_operating_point_in_the_log_raises(cases):
    deadzone.check_log(cases / "deadzone_clean.log")
    with pytest.raises(ExtractionError, match="Transient op started"):
        deadzone.check_log(cases / "deadzone_transient_op.log")
    with pytest.raises(ExtractionError, match="no such file"):
        deadzone.check_log(cases / "missing.log")


def test_cli(cases, run_module):
    result = run_module("deadzone", *[cases / name for name in LEVELS])
    assert result.returncode == 0, result.stderr
    assert figure_names(result.stdout) == ["rise_edge_mv", "rise_edge_most_mv", "fall_edge_mv", "edge_mv"]
    assert figures(result.stdout)["edge_mv"] == pytest.approx(64.5, abs=0.05)

    failed = run_module("deadzone", cases / "deadzone_wide.txt")
    assert failed.returncode != 0
    assert " = " not in failed.stdout


@pytest.mark.parametrize("log, passes", [("deadzone_clean.log", True),
                                         ("deadzone_transient_op.log", False)])
def test_run_folder(cases, run_module, tmp_path, log, passes):
    for index, name in enumerate(LEVELS):
        shutil.copy(cases / name, tmp_path / f"deadzone_{index}.txt")
    shutil.copy(cases / log, tmp_path / "run.log")
    result = run_module("deadzone", env={"SIGNOFF_DIR": str(tmp_path)})
    assert (result.returncode == 0) == passes, result.stderr
    assert (" = " in result.stdout) == passes
