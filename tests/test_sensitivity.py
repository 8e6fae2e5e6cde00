import math

import pytest

from bafsett import sensitivity
from bafsett.netlist import NetlistError, transistors


@pytest.fixture
def found(cases):
    return transistors((cases / "sensitivity_cells.spice").read_text(),
                               (cases / "sensitivity_top.spice").read_text())


def test_devices_sizes_and_paths(found):
    by_name = {sensitivity.name(device): device for device in found}
    assert sorted(by_name) == ["s_bias_xmpd", "s_pair_xm1", "s_pair_xm3"]

    pair = by_name["s_pair_xm1"]
    assert (pair.width, pair.length, pair.multiplier) == (36, 4, 1)
    assert pair.path == "m.xdut.xcore.xpair.xm1.msky130_fd_pr__pfet_g5v0d10v5"
    assert (pair.gate, pair.source, pair.body) == ("inn", "tail", "tail")
    assert sensitivity.sigma_vt(pair) == pytest.approx(1e-3)

    mirror = by_name["s_pair_xm3"]
    assert sensitivity.sigma_vt(mirror) == pytest.approx(2e-3)

    diode = by_name["s_bias_xmpd"]
    assert diode.multiplier == 2
    assert sensitivity.sigma_vt(diode) == pytest.approx(12e-3 / math.sqrt(32))


def test_known_sigma_and_shares(found):
    # pair 1 mV x 1, mirror 2 mV x 0.5, diode 0: two equal shares of 1 mV
    gains = {"s_pair_xm1": 1.0, "s_pair_xm3": -0.5, "s_bias_xmpd": 0.0}
    figures, table = sensitivity.summary(sensitivity.contributions(found, gains))
    assert figures["sigma_mv"] == pytest.approx(math.sqrt(2))
    assert figures["input_pair_pct"] == pytest.approx(100)
    assert figures["bias_pct"] == pytest.approx(0)
    assert len(table) == 4


def test_larger_contributor_listed_first_both_orders(found):
    for first, second in ((1.0, 0.25), (0.25, 1.0)):
        gains = {"s_pair_xm1": first, "s_pair_xm3": second, "s_bias_xmpd": 0.0}
        _, table = sensitivity.summary(sensitivity.contributions(found, gains))
        leader = "xm1" if first * 1 > second * 2 else "xm3"
        assert table[1].split(",")[1] == leader


def test_gains_from_ngspice_print(found):
    text = "s_pair_xm1 = 1.0e+00\ns_pair_xm3 = -2.0e+00\ns_bias_xmpd = 5.0e-02\n"
    gains = sensitivity.gains_from(text, found)
    assert gains["s_pair_xm3"] == pytest.approx(-2.0)
    assert gains["s_bias_xmpd"] == pytest.approx(0.05)


def test_missing_result_fails(found):
    with pytest.raises(NetlistError, match="no result"):
        sensitivity.gains_from("s_pair_xm1 = 1.0\n", found)
