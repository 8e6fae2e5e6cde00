import math
import sys

import numpy as np
from scipy.integrate import trapezoid

from bafsett import waveform
from bafsett.waveform import MeasurementError

BAND = 0.010
FOLLOW_LIMIT = 0.050
SETTLED_MARGIN = 1e-6
MIN_STEP = 0.1
EDGE_GUARD = 50e-9
BOOST_ON = 1e-6
ONSET = 70e-6
CHARGE_WINDOW = 0.3e-6
RATE_WINDOW = 10e-9
COLUMNS = ("time", "v(in)", "v(out)", "o1", "i_up", "i_dn", "i_m6", "i_m7", "i_low", "i_high")


def edges(time, vin):
    low, high = vin.min(), vin.max()
    if high - low < MIN_STEP:
        raise MeasurementError(f"v(in) spans only {(high - low) * 1e3:.1f} mV, no edge to measure")
    middle = (low + high) / 2

    above = vin >= middle
    found = {"rising": [], "falling": []}
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (middle - vin[index]) / (vin[index + 1] - vin[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        found["rising" if above[index + 1] else "falling"].append(crossing)

    for kind, crossings in found.items():
        if not crossings:
            raise MeasurementError(f"no {kind} edge in v(in)")
        if len(crossings) > 1:
            raise MeasurementError(f"{len(crossings)} {kind} edges in v(in), expected one")
    return found["rising"][0], found["falling"][0]


def segment(time, start, end):
    # stop short of the next edge, whose first nanoseconds already move the pin
    first = np.searchsorted(time, start, side="left")
    last = len(time) if end is None else np.searchsorted(time, end - EDGE_GUARD, side="left")
    return slice(first, last)


def settling(kind, time, vin, vout, start):
    if len(time) < waveform.MIN_SAMPLES:
        raise MeasurementError(f"{kind} edge: only {len(time)} samples after the edge")

    final, level = vout[-1], vin[-1]
    if abs(final - level) > FOLLOW_LIMIT:
        raise MeasurementError(
            f"{kind} edge: pin ends at {final:.4f} V, input at {level:.4f} V; "
            f"the pin does not follow")

    deviation = vout - final
    outside = np.flatnonzero(np.abs(deviation) > BAND)
    if outside.size == 0:
        raise MeasurementError(f"{kind} edge: pin is inside the band before it moves")

    # the last sample sits on the final value, so a sample after the last exit always exists
    index = outside[-1]
    target = math.copysign(BAND, deviation[index])
    fraction = (target - deviation[index]) / (deviation[index + 1] - deviation[index])
    leaves = time[index] + fraction * (time[index + 1] - time[index])

    if leaves > time[-1] - SETTLED_MARGIN:
        raise MeasurementError(
            f"{kind} edge: pin still leaves the band at {leaves * 1e6:.3f} us, "
            f"within 1 us of the segment end at {time[-1] * 1e6:.3f} us")
    return leaves - start


def band_exits(vout):
    """Times the pin leaves the band around its final value after first entering it."""
    inside = np.abs(vout - vout[-1]) <= BAND
    entered = np.flatnonzero(inside)
    if entered.size == 0:
        return 0
    after = inside[entered[0]:]
    return int(np.count_nonzero(after[:-1] & ~after[1:]))


def rise_rate(time, current, label):
    """Auxiliary current's steepest rise over any 10 ns."""
    start = time[time <= time[-1] - RATE_WINDOW]
    if start.size == 0:
        raise MeasurementError(f"{label}: shorter than the {RATE_WINDOW * 1e9:.0f} ns rate window")
    rise = np.interp(start + RATE_WINDOW, time, current) - np.interp(start, time, current)
    return float(np.max(rise)) / RATE_WINDOW


def boost(kind, current):
    # the boost acts from the first to the last sample with its device above 1 uA
    on = np.flatnonzero(current > BOOST_ON)
    if on.size == 0:
        device = "pull-up" if kind == "rising" else "pull-down"
        raise MeasurementError(f"{kind} edge: the {device} never reaches 1 uA, no boost to measure")
    return slice(on[0], on[-1] + 1)


def crossing(time, values, level):
    above = np.flatnonzero(values >= level)
    if above.size == 0 or above[0] == 0:
        return None
    index = above[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def charge(time, current, start, span):
    inside = (time > start) & (time < start + span)
    grid = np.concatenate(([start], time[inside], [start + span]))
    return float(trapezoid(np.interp(grid, time, current), grid))


def boost_figures(kind, time, vin, vout, current, edge):
    """Peak, early charge, onset and release of one edge's auxiliary device."""
    acting = boost(kind, current)
    onset = crossing(time, current, ONSET)
    if onset is None:
        raise MeasurementError(
            f"{kind} edge: the auxiliary current never passes {ONSET * 1e6:.0f} uA, no onset")
    waveform.check_inside(time, [edge + CHARGE_WINDOW], f"{kind} charge window end")

    released = acting.stop - 1
    error = vin[released] - vout[released]
    return {
        "rate_ma_us": rise_rate(time, current, f"{kind} edge") * 1e-3,
        "band_exits": band_exits(vout),
        "peak_ma": float(np.max(current)) * 1e3,
        "charge_nc": charge(time, current, edge, CHARGE_WINDOW) * 1e9,
        "onset_ns": (onset - edge) * 1e9,
        "release_us": (time[released] - edge) * 1e6,
        "release_error_mv": abs(float(error)) * 1e3,
    }


def handover(pull_up, acting, settled):
    # from the boost's peak on, once the pull-up carries less than M6's settled current
    window = np.arange(acting.start, acting.stop)
    peak = window[np.argmax(pull_up[window])]
    late = window[(window > peak) & (pull_up[window] <= settled)]
    if late.size == 0:
        raise MeasurementError(
            "rising edge: the pull-up never falls below M6's settled current inside the boost")
    return late


def rise_terms(time, rise, settled_at, currents):
    """Charge each pin current carries from the rising edge until the pin settles."""
    return {name: charge(time, current, rise, settled_at) * 1e9
            for name, current in currents.items()}


def measure(path):
    time, vin, vout, o1, pull_up, pull_down, m6, m7, low_clamp, high_clamp = waveform.load(
        path, *COLUMNS)
    rise, fall = edges(time, vin)

    rising = segment(time, rise, fall if fall > rise else None)
    falling = segment(time, fall, rise if rise > fall else None)
    rise_time = settling("rising", time[rising], vin[rising], vout[rising], rise)
    fall_time = settling("falling", time[falling], vin[falling], vout[falling], fall)

    pin = vout[rising]
    overshoot = max(0.0, float(np.max(pin - pin[-1])))
    pin = vout[falling]
    undershoot = max(0.0, float(np.max(pin[-1] - pin)))

    # M6 and o1 settled just ahead of the rising edge, then while the rising boost acts
    before = rise - EDGE_GUARD
    waveform.check_inside(time, [before], "instant ahead of the rising edge")
    m6_settled = float(np.interp(before, time, m6))
    o1_settled = float(np.interp(before, time, o1))
    acting = boost("rising", pull_up[rising])
    m6_boost = m6[rising][acting]
    m6_edge = m6[rising][:acting.stop]
    m6_handover = m6[rising][handover(pull_up[rising], acting, m6_settled)]

    figures = {
        "rise_us": rise_time * 1e6,
        "fall_us": fall_time * 1e6,
        "overshoot_mv": overshoot * 1e3,
        "fall_overshoot_mv": undershoot * 1e3,
        "m6_settled_ua": m6_settled * 1e6,
        "m6_peak_ua": float(np.max(m6_boost)) * 1e6,
        "m6_peak_ratio": float(np.max(m6_boost)) / m6_settled,
        "m6_edge_ratio": float(np.max(m6_edge)) / m6_settled,
        "m6_least_ua": float(np.min(m6_handover)) * 1e6,
        "m6_fall_peak_ua": float(np.max(m6[falling])) * 1e6,
        "o1_rise_mv": (float(np.max(o1[rising][acting])) - o1_settled) * 1e3,
        "low_clamp_peak_ua": float(np.max(np.abs(low_clamp[rising][acting]))) * 1e6,
        "high_clamp_peak_ua": float(np.max(np.abs(high_clamp[rising][acting]))) * 1e6,
    }
    terms = rise_terms(time, rise, rise_time, {"up": pull_up, "m7": m7, "m6": m6})
    figures.update({f"rise_{name}_nc": value for name, value in terms.items()})

    # each edge's own auxiliary device, then the weaker of the two
    edges_found = {
        "up": boost_figures("rising", time[rising], vin[rising], vout[rising],
                            pull_up[rising], rise),
        "dn": boost_figures("falling", time[falling], vin[falling], vout[falling],
                            pull_down[falling], fall),
    }
    for side, found in edges_found.items():
        figures.update({f"{side}_{name}": value for name, value in found.items()})
    figures["boost_peak_ma"] = min(found["peak_ma"] for found in edges_found.values())
    figures["boost_charge_nc"] = min(found["charge_nc"] for found in edges_found.values())
    figures["boost_onset_ns"] = max(found["onset_ns"] for found in edges_found.values())
    figures["boost_rate_ma_us"] = max(found["rate_ma_us"] for found in edges_found.values())
    return figures


def main(argv=None):
    return waveform.main("settle", "settle.txt", lambda path, arguments: measure(path), argv=argv)


if __name__ == "__main__":
    sys.exit(main())
