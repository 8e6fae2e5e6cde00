import shutil

import pytest

from bafsett import plots
from bafsett.waveform import ExtractionError


def place(root, files):
    for target, source in files.items():
        path = root / target
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, path)
    return plots.Run(root)


def samples(root, cases, logs):
    return place(root, {f"spec/mismatch/tt_sample_{number}/run.log": cases / name
                        for number, name in logs.items()})


@pytest.mark.parametrize("options, folder", [
    ([], "bafsett: no such run folder"),
    (["--bench-runs"], "bafsett.sim.settle/spec/settle/tt: no such run folder"),
])
def test_cli_missing_run_fails_in_one_line(tmp_path, run_module, options, folder):
    out = tmp_path / "out"
    result = run_module("plots", "--run", tmp_path / "bafsett", *options, "--out", out)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert folder in result.stderr
    assert not out.exists()


def test_missing_corner_folder(tmp_path, cases):
    run = place(tmp_path, {"spec/offset/tt/offset.txt": cases / "offset_positive_worst.txt"})
    with pytest.raises(ExtractionError, match="ss_hot: no such run folder"):
        plots.offset_sweeps(run, plots.corners())


def test_settle_without_far_end(tmp_path, cases):
    run = place(tmp_path, {"spec/settle/tt/settle.txt": cases / "settle_exponential.txt"})
    with pytest.raises(ExtractionError, match="no column far"):
        plots.settle_waveform(run)


def test_garbled_sweep(tmp_path, cases):
    run = place(tmp_path, {"spec/offset/tt/offset.txt": cases / "offset_garbled.txt"})
    with pytest.raises(ExtractionError, match="not a number"):
        plots.offset_sweeps(run, {"tt": 5.0})


def test_sample_offsets(tmp_path, cases):
    run = samples(tmp_path, cases, {1: "plots_sample.log", 2: "plots_sample.log"})
    assert list(plots.mismatch_offsets(run, samples=2)) == pytest.approx([0.36, 0.36])


def test_missing_sample(tmp_path, cases):
    run = samples(tmp_path, cases, {1: "plots_sample.log", 3: "plots_sample.log"})
    with pytest.raises(ExtractionError, match="no sample 2"):
        plots.mismatch_offsets(run, samples=3)


def test_garbled_sample(tmp_path, cases):
    run = samples(tmp_path, cases, {1: "plots_sample.log", 2: "plots_sample_garbled.log"})
    with pytest.raises(ExtractionError, match="tt_sample_2/run.log: offset_mv .* is not a number"):
        plots.mismatch_offsets(run, samples=2)


def test_netlist_column(tmp_path, cases):
    assert plots.netlist(cases / "plots_values.csv") == "schematic"

    bare = tmp_path / "values.csv"
    bare.write_text("row,where,value,unit\nsettle_rise,tt,1.26588,us\n")
    with pytest.raises(ExtractionError, match="no netlist column"):
        plots.netlist(bare)


def test_model_edges_without_the_model_waveform(tmp_path, cases):
    # the transistor run of the model bench, with its pin repeated as the far end
    lines = (cases / "settle_exponential.txt").read_text().splitlines()
    column = lines[0].split().index("v(out)")
    text = [lines[0] + " far"] + [line + " " + line.split()[column] for line in lines[1:]]
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "settle.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ExtractionError, match="model_rise.txt: no such file"):
        plots.model_edges(plots.Run(tmp_path))
