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


@pytest.mark.parametrize("folder", ["boost_nominal", "boost_swapped"])
def test_transfer_limit_and_slope_in_either_order(cases, folder):
    result = boost.measure(cases / folder)
    assert result["transfer_50_ua"] == pytest.approx(1 + 1.0 * 50, rel=0.01)
    assert result["transfer_200_ua"] == pytest.approx(1 + 1.0 * 200, rel=0.01)
    assert result["limit_least_ma"] == pytest.approx(0.001 + 1.0 * 0.505, rel=0.01)
    assert result["limit_most_ma"] == pytest.approx(0.8, rel=0.001)
    assert result["slope_ms"] == pytest.approx(2.0, rel=0.01)


def test_limit_and_slope_of_each_side(cases):
    result = boost.measure(cases / "boost_nominal")
    assert result["up_low_50_ua"] == pytest.approx(101.0, rel=0.01)
    assert result["up_high_limit_ma"] == pytest.approx(0.6, rel=0.001)
    assert result["dn_high_limit_ma"] == pytest.approx(0.55, rel=0.001)
    assert result["dn_high_slope_ms"] == pytest.approx(1.25, rel=0.01)
    assert result["up_high_slope_ms"] == pytest.approx(1.5, rel=0.01)


def test_device_that_never_reaches_20_ua_fails(cases, tmp_path):
    shutil.copy(cases / "boost_nominal" / "boost_dc_0.5.txt", tmp_path / "boost_dc_0.5.txt")
    shutil.copy(cases / "boost_nominal" / "boost_step.txt", tmp_path / "boost_step.txt")
    lines = (cases / "boost_nominal" / "boost_dc_2.8.txt").read_text().splitlines()
    weak = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[4] = f"{min(float(fields[4]), 15e-6):.9e}"
        weak.append(" ".join(fields))
    (tmp_path / "boost_dc_2.8.txt").write_text("\n".join(weak) + "\n")
    with pytest.raises(ExtractionError, match="20 uA"):
        boost.measure(tmp_path)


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
