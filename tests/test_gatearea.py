import pytest

from bafsett import gatearea
from bafsett.gatearea import AreaError
from conftest import figures


@pytest.fixture
def text(cases):
    return (cases / "gatearea_cells.spice").read_text()


def test_leaf_and_total_areas(text):
    result = gatearea.figures(*gatearea.areas(text))
    assert result["bias_um2"] == pytest.approx(80 + 32)
    assert result["input_pair_um2"] == pytest.approx(3 * 64)
    assert result["output_stage_um2"] == pytest.approx(500 + 400)
    assert result["comparators_um2"] == pytest.approx(240)
    assert result["auxiliary_um2"] == pytest.approx(45 + 15)
    assert result["total_um2"] == pytest.approx(112 + 192 + 900 + 240 + 60)
    assert result["mim_um2"] == pytest.approx(500)


def test_command_prints_every_leaf(run_module, cases):
    result = run_module("gatearea", "--netlist", cases / "gatearea_cells.spice")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["total_um2"] == pytest.approx(1504)
    assert printed["output_stage_um2"] == pytest.approx(900)


def test_missing_leaf_fails(text):
    start = text.index(".subckt bafsett_comparators")
    end = text.index(".ends", start) + len(".ends")
    with pytest.raises(AreaError, match="no bafsett_comparators"):
        gatearea.areas(text[:start] + text[end:])


def test_expression_width_fails(text):
    with pytest.raises(AreaError, match="not a plain number"):
        gatearea.areas(text.replace("w=250", "w='2*W'"))


def test_unknown_element_fails(text):
    with pytest.raises(AreaError, match="cannot read"):
        gatearea.areas(text.replace("C0 o1 vss 12.5f", "R0 o1 vss 1k"))


def test_unknown_device_fails(text):
    with pytest.raises(AreaError, match="not a kit transistor"):
        gatearea.areas(text.replace("sky130_fd_pr__nfet_g5v0d10v5 l=0.5", "nokit_nfet l=0.5"))


def test_missing_netlist_fails(run_module, tmp_path):
    result = run_module("gatearea", "--netlist", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert result.stdout == ""
