import pytest

from bafsett import headroom
from bafsett.netlist import NetlistError, transistors


@pytest.fixture
def groups(cases):
    found = transistors((cases / "headroom_cells.spice").read_text(),
                        (cases / "headroom_top.spice").read_text())
    return headroom.selected(found)


def test_pair_devices_by_gate(groups):
    assert sorted(device.instance for device in groups["pair"]) == ["x0", "x1"]
    assert sorted(device.instance for device in groups["comparator"]) == ["xmra", "xmrb"]
    assert groups["pair"][0].path == "m.xdut.xcore.xpair.x0.msky130_fd_pr__pfet_g5v0d10v5"


def test_least_margin_both_orders(groups):
    for first, second in ((120.0, 45.0), (45.0, 120.0)):
        text = (f"h_pair_x0 = {first}\nh_pair_x1 = {second}\n"
                "h_cmp_xmra = -84.1\nh_cmp_xmrb = 12.5\n")
        figures = headroom.margins(text, groups)
        assert figures["pair_margin_mv"] == pytest.approx(45.0)
        assert figures["comparator_margin_mv"] == pytest.approx(-84.1)


def test_missing_margin_fails(groups):
    with pytest.raises(NetlistError, match="pair_x1"):
        headroom.margins("h_pair_x0 = 1\nh_cmp_xmra = 1\nh_cmp_xmrb = 1\n", groups)


def test_no_comparator_pair_fails(cases):
    cells = (cases / "headroom_cells.spice").read_text().replace(" in sra", " vbn sra").replace(" sense srb", " vbn srb")
    with pytest.raises(NetlistError, match="no comparator device"):
        headroom.selected(transistors(cells, (cases / "headroom_top.spice").read_text()))
