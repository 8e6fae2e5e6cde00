import shutil

import numpy as np
import pytest

from bafsett import waveform
from bafsett.waveform import ExtractionError


def test_read_columns_by_name(cases):
    table = waveform.read(cases / "settle_exponential.txt")
    assert list(table) == ["time", "v(in)", "v(out)", "o1", "i_up", "i_dn", "i_m6", "i_m7", "i_low",
                           "i_high"]
    assert len(table["time"]) == 3201
    assert table["v(in)"][0] == pytest.approx(0.5)


@pytest.mark.parametrize("name", [
    "settle_empty.txt",
    "settle_garbled_text.txt",
    "settle_garbled_ragged.txt",
    "reader_short.txt",
    "reader_nan.txt",
])
def test_read_rejects_bad_files(cases, name):
    with pytest.raises(ExtractionError):
        waveform.read(cases / name)


def test_read_missing_file(tmp_path):
    with pytest.raises(ExtractionError, match="no such file"):
        waveform.read(tmp_path / "settle.txt")


def test_read_rejects_repeated_scale(tmp_path):
    path = tmp_path / "settle.txt"
    rows = "\n".join(f"{k}e-6 1.0 {k}e-6 1.0" for k in range(10))
    path.write_text("time v(in) time v(out)\n" + rows + "\n")
    with pytest.raises(ExtractionError, match="wr_singlescale"):
        waveform.read(path)


def test_load_rejects_backwards_time(cases):
    with pytest.raises(ExtractionError, match="time does not increase"):
        waveform.load(cases / "reader_backwards.txt", "time", "v(in)", "v(out)")


def test_load_rejects_missing_column(cases):
    with pytest.raises(ExtractionError, match=r"v\(out\)"):
        waveform.load(cases / "reader_no_output.txt", "time", "v(in)", "v(out)")


def test_emit_refuses_non_finite(capsys):
    with pytest.raises(ExtractionError):
        waveform.emit({"rise_us": 1.0, "fall_us": np.nan})
    assert capsys.readouterr().out == ""


def test_default_file_comes_from_signoff_dir(cases, tmp_path, run_module):
    shutil.copy(cases / "settle_exponential.txt", tmp_path / "settle.txt")
    result = run_module("settle", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("rise_us = ")


def test_no_file_and_no_signoff_dir(run_module):
    result = run_module("settle")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
