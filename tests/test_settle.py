import math

import numpy as np
import pytest
from scipy.optimize import brentq

from bafsett import settle
from bafsett.waveform import ExtractionError
from conftest import figure_names, figures

LOW, HIGH, BAND = 0.5, 2.8, 0.010
RISE_AT, FALL_AT = 2.005e-6, 17.005e-6
RISE_TAU, FALL_TAU = 1.2e-6, 0.6e-6

# the final value is the last sample before the guard ahead of the next edge
RISE_SPAN = FALL_AT - settle.EDGE_GUARD - RISE_AT
FALL_SPAN = 32e-6 - FALL_AT


def settled_exponential(step, tau, span):
    return tau * math.log(step / (BAND + step * math.exp(-span / tau)))


def test_exponential_settling(cases):
    result = settle.measure(cases / "settle_exponential.txt")
    held = HIGH - (HIGH - LOW) * math.exp(-(FALL_AT - RISE_AT) / RISE_TAU)

    rise = settled_exponential(HIGH - LOW, RISE_TAU, RISE_SPAN)
    fall = settled_exponential(held - LOW, FALL_TAU, FALL_SPAN)
    assert result["rise_us"] == pytest.approx(rise * 1e6, rel=1e-3)
    assert result["fall_us"] == pytest.approx(fall * 1e6, rel=1e-3)
    assert result["overshoot_mv"] == 0.0


def test_ringing_last_exit_and_overshoot(cases):
    tau, omega = 0.5e-6, 2e6

    def deviation(elapsed):
        return -(HIGH - LOW) * np.exp(-elapsed / tau) * np.cos(omega * elapsed)

    # the last exit follows the overshoot peak, as every later lobe stays inside the band
    final = deviation(RISE_SPAN)
    later = np.linspace(1.5 * math.pi / omega, RISE_SPAN, 20001)
    assert np.max(np.abs(deviation(later) - final)) < BAND
    leaves = brentq(lambda u: abs(deviation(u) - final) - BAND,
                    math.pi / omega, 1.5 * math.pi / omega)

    peak_at = (math.pi - math.atan(1 / (omega * tau))) / omega
    overshoot = deviation(peak_at) - final

    result = settle.measure(cases / "settle_ringing.txt")
    assert result["rise_us"] == pytest.approx(leaves * 1e6, rel=1e-3)
    assert result["overshoot_mv"] == pytest.approx(overshoot * 1e3, rel=1e-3)
    assert result["fall_us"] == pytest.approx(
        settle.measure(cases / "settle_exponential.txt")["fall_us"], rel=1e-3)


def test_pin_moving_ahead_of_the_next_crossing(cases):
    # the boost moves the pin within the next edge's first nanoseconds
    result = settle.measure(cases / "settle_early_pin.txt")
    reference = settle.measure(cases / "settle_exponential.txt")
    assert result["rise_us"] == pytest.approx(reference["rise_us"], rel=1e-3)


def test_falling_undershoot_is_a_positive_magnitude(cases):
    tau, omega = 0.5e-6, 2e6
    held = HIGH - (HIGH - LOW) * math.exp(-(FALL_AT - RISE_AT) / RISE_TAU)

    def pin(elapsed):
        return LOW + (held - LOW) * np.exp(-elapsed / tau) * np.cos(omega * elapsed)

    lowest_at = (math.pi - math.atan(1 / (omega * tau))) / omega
    undershoot = pin(FALL_SPAN) - pin(lowest_at)

    result = settle.measure(cases / "settle_fall_ringing.txt")
    assert result["fall_overshoot_mv"] == pytest.approx(undershoot * 1e3, rel=1e-3)
    assert result["overshoot_mv"] == 0.0

    # the rising ring must not show up as a falling undershoot
    assert settle.measure(cases / "settle_ringing.txt")["fall_overshoot_mv"] == 0.0


@pytest.mark.parametrize("name, peak, least", [
    ("settle_exponential.txt", 250.0, 40.0),
    ("settle_m6_late_peak.txt", 260.0, 35.0),
])
def test_m6_extremes_inside_the_rising_boost(cases, name, peak, least):
    # M6 dips to 5 uA before the boost and peaks at 400 uA after it, both outside the window;
    # the mid-boost dip (30 or 25 uA) lies before the handover
    result = settle.measure(cases / name)
    assert result["m6_settled_ua"] == pytest.approx(170.0, rel=1e-6)
    assert result["m6_peak_ua"] == pytest.approx(peak, rel=1e-6)
    assert result["m6_least_ua"] == pytest.approx(least, rel=1e-6)
    assert result["o1_rise_mv"] == pytest.approx(40.0, rel=1e-6)


# pull-up: 0 until 20 ns, 300 uA from 80 to 600 ns, 0 at 800 ns after the rising edge;
# pull-down: 0 until 10 ns, 500 uA from 70 to 200 ns, 0 at 400 ns after the falling edge;
# charges in nC from ns times uA
UP = {"peak_ma": 0.3, "charge_nc": (0.5 * 60 * 300 + 220 * 300) * 1e-6,
      "onset_ns": 20 + 60 * 70 / 300, "release_us": 0.8 - 0.2 / 300}
DOWN = {"peak_ma": 0.5, "charge_nc": (0.5 * 60 * 500 + 130 * 500 + 100 * 375) * 1e-6,
        "onset_ns": 10 + 60 * 70 / 500, "release_us": 0.4 - 0.2 / 500}


def held_level():
    return HIGH - (HIGH - LOW) * math.exp(-(FALL_AT - RISE_AT) / RISE_TAU)


def check_edge(result, side, expected):
    assert result[f"{side}_peak_ma"] == pytest.approx(expected["peak_ma"], rel=1e-6)
    assert result[f"{side}_charge_nc"] == pytest.approx(expected["charge_nc"], rel=1e-3)
    assert result[f"{side}_onset_ns"] == pytest.approx(expected["onset_ns"], rel=1e-3)
    # the release is the last sample above 1 uA, on a 10 ns grid
    assert result[f"{side}_release_us"] == pytest.approx(expected["release_us"], abs=0.011)


def test_boost_on_each_edge(cases):
    result = settle.measure(cases / "settle_exponential.txt")
    check_edge(result, "up", UP)
    check_edge(result, "dn", DOWN)

    # pin still low at the rising release, still high at the falling one
    rise_error = (HIGH - LOW) * math.exp(-result["up_release_us"] * 1e-6 / RISE_TAU)
    fall_error = (held_level() - LOW) * math.exp(-result["dn_release_us"] * 1e-6 / FALL_TAU)
    assert result["up_release_error_mv"] == pytest.approx(rise_error * 1e3, rel=2e-2)
    assert result["dn_release_error_mv"] == pytest.approx(fall_error * 1e3, rel=2e-2)

    assert result["m6_peak_ratio"] == pytest.approx(250 / 170, rel=1e-6)
    assert result["m6_fall_peak_ua"] == pytest.approx(660, rel=1e-6)


def test_kick_ahead_of_the_boost(cases):
    # 400 uA at 3 to 6 ns after the edge counts from the input edge, not inside the boost
    result = settle.measure(cases / "settle_m6_kick.txt")
    assert result["m6_edge_ratio"] == pytest.approx(400 / 170, rel=1e-6)
    assert result["m6_peak_ratio"] == pytest.approx(250 / 170, rel=1e-6)
    plain = settle.measure(cases / "settle_exponential.txt")
    assert plain["m6_edge_ratio"] == pytest.approx(250 / 170, rel=1e-6)


def test_rise_rate_of_each_edge(cases):
    # 0 to 300 uA in 60 ns on the rising edge, 0 to 500 uA in 60 ns on the falling one
    result = settle.measure(cases / "settle_exponential.txt")
    assert result["up_rate_ma_us"] == pytest.approx(5.0, rel=1e-3)
    assert result["dn_rate_ma_us"] == pytest.approx(500 / 60, rel=1e-3)
    assert result["boost_rate_ma_us"] == pytest.approx(500 / 60, rel=1e-3)
    swapped = settle.measure(cases / "settle_swapped_boost.txt")
    assert swapped["boost_rate_ma_us"] == pytest.approx(500 / 60, rel=1e-3)


def test_band_exits_after_first_entry(cases):
    # inside the band by 1.8 us, then two 30 mV bumps of 200 ns at 3.0 and 5.0 us
    result = settle.measure(cases / "settle_band_exits.txt")
    assert result["up_band_exits"] == 2
    assert result["dn_band_exits"] == 0
    assert result["rise_us"] == pytest.approx(5.2, abs=0.011)
    assert settle.measure(cases / "settle_exponential.txt")["up_band_exits"] == 0


def test_rise_terms_and_clamps(cases):
    result = settle.measure(cases / "settle_exponential.txt")
    assert result["rise_m7_nc"] == pytest.approx(70e-6 * result["rise_us"] * 1e-6 * 1e9, rel=1e-3)
    # the whole pull-up pulse lies inside the rise: 300 uA over 520 ns plus two ramps
    assert result["rise_up_nc"] == pytest.approx((0.5 * 60 + 520 + 0.5 * 200) * 300e-6, rel=1e-3)
    assert result["low_clamp_peak_ua"] == pytest.approx(6.0, rel=1e-6)
    assert result["high_clamp_peak_ua"] == pytest.approx(30.0, rel=1e-6)


@pytest.mark.parametrize("name", ["settle_exponential.txt", "settle_swapped_boost.txt"])
def test_weaker_edge_sets_the_boost_figures(cases, name):
    result = settle.measure(cases / name)
    assert result["boost_peak_ma"] == pytest.approx(UP["peak_ma"], rel=1e-6)
    assert result["boost_charge_nc"] == pytest.approx(UP["charge_nc"], rel=1e-3)
    assert result["boost_onset_ns"] == pytest.approx(UP["onset_ns"], rel=1e-3)


def test_swapped_boosts_follow_their_edges(cases):
    result = settle.measure(cases / "settle_swapped_boost.txt")
    assert result["up_peak_ma"] == pytest.approx(0.5, rel=1e-6)
    assert result["dn_peak_ma"] == pytest.approx(0.3, rel=1e-6)


FAILING = [
    ("settle_ramping.txt", "still leaves the band"),
    ("settle_not_following.txt", "does not follow"),
    ("settle_one_edge.txt", "no falling edge"),
    ("settle_empty.txt", "empty"),
    ("settle_garbled_text.txt", "not a number"),
    ("settle_garbled_ragged.txt", "9 values for 10 columns"),
    ("settle_no_boost.txt", "never reaches 1 uA"),
    ("settle_abrupt_release.txt", "never falls below"),
    ("settle_no_m6.txt", "no column i_m6"),
    ("settle_no_fall_boost.txt", "pull-down never reaches 1 uA"),
    ("settle_weak_fall_boost.txt", "never passes 70 uA"),
]


@pytest.mark.parametrize("name, message", FAILING)
def test_bad_waveform_raises(cases, name, message):
    with pytest.raises(ExtractionError, match=message):
        settle.measure(cases / name)


@pytest.mark.parametrize("name", [name for name, _ in FAILING] + ["missing.txt"])
def test_bad_waveform_fails_cli(cases, run_module, name):
    result = run_module("settle", cases / name)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "error" in result.stderr


def test_cli_prints_figures(cases, run_module):
    result = run_module("settle", cases / "settle_exponential.txt")
    assert result.returncode == 0, result.stderr
    edge = ["rate_ma_us", "band_exits", "peak_ma", "charge_nc", "onset_ns", "release_us",
            "release_error_mv"]
    assert figure_names(result.stdout) == [
        "rise_us", "fall_us", "overshoot_mv", "fall_overshoot_mv",
        "m6_settled_ua", "m6_peak_ua", "m6_peak_ratio", "m6_edge_ratio", "m6_least_ua",
        "m6_fall_peak_ua", "o1_rise_mv", "low_clamp_peak_ua", "high_clamp_peak_ua",
        "rise_up_nc", "rise_m7_nc", "rise_m6_nc"] + [f"up_{name}" for name in edge] + [
        f"dn_{name}" for name in edge] + [
        "boost_peak_ma", "boost_charge_nc", "boost_onset_ns", "boost_rate_ma_us"]
    assert figures(result.stdout)["rise_us"] == pytest.approx(
        settled_exponential(HIGH - LOW, RISE_TAU, RISE_SPAN) * 1e6, rel=1e-3)
