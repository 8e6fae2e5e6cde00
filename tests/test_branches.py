import pytest

from bafsett import branches
from bafsett.netlist import NetlistError, transistors


@pytest.fixture
def supplied(cases):
    found = transistors((cases / "headroom_cells.spice").read_text(),
                        (cases / "headroom_top.spice").read_text())
    return branches.supplied(found)


def test_only_pmos_sources_on_vdd(supplied):
    assert [device.instance for device in supplied] == ["xmtra"]


def test_leaf_sums_and_order(cases):
    found = transistors((cases / "sensitivity_cells.spice").read_text(),
                        (cases / "sensitivity_top.spice").read_text())
    values = {"xm1": 10.0, "xm3": 3.0, "xmpd": 20.0}
    by_device = {device: values[device.instance] for device in found}
    for ordered in (by_device, dict(reversed(list(by_device.items())))):
        figures, table = branches.summary(ordered, 33.5)
        assert figures["input_pair_ua"] == pytest.approx(13.0)
        assert figures["bias_ua"] == pytest.approx(20.0)
        assert figures["branches_ua"] == pytest.approx(33.0)
        assert figures["supply_ua"] == pytest.approx(33.5)
        assert table[1].startswith("bias,xmpd,20")


def test_current_from_ngspice_print(supplied):
    assert branches.currents("b_cmp_xmtra = 9.1\n", supplied)[supplied[0]] == pytest.approx(9.1)


def test_missing_current_fails(supplied):
    with pytest.raises(NetlistError, match="cmp_xmtra"):
        branches.currents("b_supply = 300\n", supplied)
