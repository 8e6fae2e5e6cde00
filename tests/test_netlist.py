import pytest

from bafsett.netlist import NetlistError, printed, transistors


def test_printed_values_by_prefix():
    text = "b_supply = 277.0\nh_pair_x0 = 1.5e+02\nnoise = 3\n"
    assert printed(text, "b_") == {"b_supply": pytest.approx(277.0)}
    assert printed(text, "h_") == {"h_pair_x0": pytest.approx(150.0)}


def test_garbled_value_fails():
    with pytest.raises(NetlistError, match="not a number"):
        printed("s_pair_xm1 = nonsense\n", "s_")


def test_no_core_fails(cases):
    with pytest.raises(NetlistError, match="bafsett_core"):
        transistors((cases / "sensitivity_cells.spice").read_text(), "* empty\n")


def test_missing_cell_fails(cases):
    top = (cases / "sensitivity_top.spice").read_text().replace("bafsett_bias\n", "bafsett_other\n")
    with pytest.raises(NetlistError, match="bafsett_other"):
        transistors((cases / "sensitivity_cells.spice").read_text(), top)


def test_missing_length_fails(cases):
    cells = (cases / "sensitivity_cells.spice").read_text().replace("l=4.1 ", "")
    with pytest.raises(NetlistError, match="no w or l"):
        transistors(cells, (cases / "sensitivity_top.spice").read_text())


@pytest.mark.parametrize("module", ["headroom", "sensitivity", "branches"])
def test_command_without_run_folder_fails(run_module, module):
    result = run_module(module, env={"SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""})
    assert result.returncode == 1
    assert f"bafsett.{module}: error" in result.stderr
