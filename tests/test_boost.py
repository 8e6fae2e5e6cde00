import shutil

import pytest

from bafsett import boost
from bafsett.waveform import ExtractionError
from conftest import figures


@pytest.mark.parametrize("folder", ["boost_nominal", "boost_swapped"])
def test_least_edge_and_transconductance_in_either_order(cases, folder):
    result = boost.measure(cases / folder)
    assert result["up_edge_mv"] == pytest.approx(70.0, abs=0.1)
    assert result["dn_edge_mv"] == pytest.approx(75.0, abs=0.1)
    assert result["up_gm_ms"] == pytest.approx(1.5, rel=0.01)
    assert result["dn_gm_ms"] == pytest.approx(1.0, rel=0.01)


def test_currents_past_each_edge(cases):
    result = boost.measure(cases / "boost_nominal")
    assert result["up_low_100_ua"] == pytest.approx(201.0, rel=0.01)
    assert result["up_low_200_ua"] == pytest.approx(401.0, rel=0.01)
    assert result["dn_high_150_ua"] == pytest.approx(1 + 1.25 * 150, rel=0.01)
    assert result["dn_low_gm_ms"] == pytest.approx(1.0, rel=0.01)
    assert result["up_high_gm_ms"] == pytest.approx(1.5, rel=0.01)


def test_onset_and_release_of_each_side(cases):
    result = boost.measure(cases / "boost_nominal")
    assert result["up_onset_ns"] == pytest.approx(37.5, abs=1.1)
    assert result["up_release_ns"] == pytest.approx(57.5, abs=1.1)
    assert result["dn_onset_ns"] == pytest.approx(17.5, abs=1.1)
    assert result["dn_release_ns"] == pytest.approx(87.5, abs=1.1)


def test_no_onset_while_past_the_edge_fails(cases):
    with pytest.raises(ExtractionError, match="stays under"):
        boost.measure(cases / "boost_no_onset")


def test_missing_and_garbled_files_fail(cases, tmp_path):
    for name in ("boost_dc_0.5.txt", "boost_dc_2.8.txt"):
        shutil.copy(cases / "boost_nominal" / name, tmp_path / name)
    with pytest.raises(ExtractionError, match="no such file"):
        boost.measure(tmp_path)

    shutil.copy(cases / "offset_garbled.txt", tmp_path / "boost_step.txt")
    with pytest.raises(ExtractionError, match="not a number"):
        boost.measure(tmp_path)


def test_cli(cases, run_module, tmp_path):
    result = run_module("boost", cases / "boost_nominal")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["up_onset_ns"] == pytest.approx(37.5, abs=1.1)

    failed = run_module("boost", tmp_path)
    assert failed.returncode != 0
    assert " = " not in failed.stdout

    unset = run_module("boost")
    assert unset.returncode != 0
    assert "SIGNOFF_DIR" in unset.stderr
