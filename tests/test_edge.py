import math

import pytest

from bafsett import edge
from bafsett.netlist import NetlistError, Transistor

PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"


def device(leaf, instance, model, width, length):
    return Transistor(leaf, instance, model, ("d", "g", "s", "b"), width, length, 1)


@pytest.fixture
def pair():
    # 12 mV and 4.1 mV threshold sigma
    return [device("xcmp", "xmra", PMOS, 1, 1), device("xcmp", "xmfq", NMOS, 4, 1)]


def test_known_sigma_for_each_edge(pair):
    gains = {"cmp_xmra": {"rise": 0.5, "fall": 0.0}, "cmp_xmfq": {"rise": 0.0, "fall": -2.0}}
    figures, table = edge.summary(pair, {"rise": 0.080, "fall": 0.075}, gains)
    assert figures["rise_sigma_mv"] == pytest.approx(6.0)
    assert figures["fall_sigma_mv"] == pytest.approx(8.2)
    assert figures["sigma_mv"] == pytest.approx(8.2)
    assert figures["rise_edge_mv"] == pytest.approx(80.0)
    assert figures["fall_edge_mv"] == pytest.approx(75.0)
    assert len(table) == 3
    assert table[1].split(",")[-2:] in (["100.00", "0.00"], ["0.00", "100.00"])


@pytest.mark.parametrize("first, second", [(1.0, 0.1), (0.1, 1.0)])
def test_larger_share_listed_first_both_orders(pair, first, second):
    gains = {"cmp_xmra": {"rise": first, "fall": first}, "cmp_xmfq": {"rise": second, "fall": second}}
    figures, table = edge.summary(pair, {"rise": 0.08, "fall": 0.08}, gains)
    leader = "xmra" if first * 12.0 > second * 4.1 else "xmfq"
    assert table[1].split(",")[1] == leader
    assert figures["rise_sigma_mv"] == pytest.approx(math.hypot(first * 12.0, second * 4.1))


def test_gain_is_edge_shift_per_threshold_shift_with_sign():
    result = edge.gains({"rise": 0.0800, "fall": 0.0900}, {"rise": 0.0805, "fall": 0.0899})
    assert result["rise"] == pytest.approx(0.5)
    assert result["fall"] == pytest.approx(-0.1)


def test_edges_read_from_a_sweep(cases):
    found = edge.edges_of(cases / "deadzone_middle.txt")
    assert found["rise"] == pytest.approx(0.080, abs=5e-5)
    assert found["fall"] == pytest.approx(0.07125, abs=5e-5)
    assert list(edge.edges_of(cases / "deadzone_middle.txt", ("fall",))) == ["fall"]


def test_all_zero_gains_fail(pair):
    gains = {"cmp_xmra": {"rise": 1.0, "fall": 0.0}, "cmp_xmfq": {"rise": 0.5, "fall": 0.0}}
    with pytest.raises(NetlistError, match="fall edge sensitivity is zero"):
        edge.summary(pair, {"rise": 0.08, "fall": 0.08}, gains)


def test_non_finite_gain_fails(pair):
    gains = {"cmp_xmra": {"rise": float("nan"), "fall": 0.0}, "cmp_xmfq": {"rise": 0.0, "fall": 1.0}}
    with pytest.raises(NetlistError, match="not finite"):
        edge.summary(pair, {"rise": 0.08, "fall": 0.08}, gains)


def test_no_comparator_device_fails():
    with pytest.raises(NetlistError, match="no comparator"):
        edge.Devices([device("xpair", "xm1", PMOS, 32, 4)])


def test_paths_start_at_the_core():
    devices = edge.Devices([device("xcmp", "xmra", PMOS, 32, 4)])
    assert devices.path(devices.items[0]) == f"m.xdut.xcmp.xmra.m{PMOS}"


def test_cli_without_header_fails(run_module, tmp_path):
    result = run_module("edge", "--folder", tmp_path)
    assert result.returncode != 0
    assert "--header" in result.stderr
