import argparse
import os
import sys
from pathlib import Path

import numpy as np

from bafsett import waveform
from bafsett.deadzone import edge
from bafsett.waveform import ArgumentError, ExtractionError, MeasurementError

LEVELS = {"low": "boost_dc_0.5.txt", "high": "boost_dc_2.8.txt"}
STEP_FILE = "boost_step.txt"
PAST = (0.050, 0.100, 0.150, 0.200)
SLOPE_FROM = 20e-6
SLOPE_SPAN = 0.010
ONSET = 70e-6
RELEASE = 1e-6
SIDES = {"up": "i_up", "dn": "i_dn"}


def slope(overdrive, current):
    """Largest dI/dV over 10 mV spans from the first 20 uA up to the peak current."""
    top = int(np.argmax(current))
    above = np.flatnonzero(current[:top + 1] >= SLOPE_FROM)
    if above.size == 0:
        return float("nan")
    points = np.arange(overdrive[above[0]], overdrive[top] - SLOPE_SPAN / 2, SLOPE_SPAN / 5)
    if points.size == 0:
        return float("nan")
    rise = (np.interp(points + SLOPE_SPAN / 2, overdrive, current)
            - np.interp(points - SLOPE_SPAN / 2, overdrive, current))
    return float(np.max(rise)) / SLOPE_SPAN


def characteristic(path):
    vin, sense, up, down = waveform.load(path, "v(in)", "v(sense)", "i_up", "i_dn")
    figures = {}
    for side, overdrive, current in (("up", vin - sense, up), ("dn", sense - vin, down)):
        where = edge(f"{path}: {side}", overdrive, current)
        order = np.argsort(overdrive)
        ordered, values = overdrive[order], np.abs(current[order])
        if where + PAST[-1] > ordered[-1]:
            raise MeasurementError(
                f"{path}: {side}: the sweep ends {(ordered[-1] - where) * 1e3:.0f} mV past the edge, "
                f"{PAST[-1] * 1e3:.0f} mV needed")
        at = {past: np.interp(where + past, ordered, values) for past in PAST}
        figures[f"{side}_edge_mv"] = where * 1e3
        for past in PAST:
            figures[f"{side}_{past * 1e3:.0f}_ua"] = at[past] * 1e6
        figures[f"{side}_gm_ms"] = (at[0.200] - at[0.100]) / 0.100 * 1e3
        figures[f"{side}_limit_ma"] = float(np.max(values)) * 1e3
        figures[f"{side}_slope_ms"] = slope(ordered, values) * 1e3
    return figures


def crossings(time, signal, level):
    above = signal >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        found.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    return found


def first_after(time, mask, start, label):
    index = np.flatnonzero(mask & (time >= start))
    if index.size == 0:
        raise MeasurementError(f"{label} never happens after {start * 1e6:.3f} us")
    return time[index[0]]


def timing(path):
    time, vin, up, down = waveform.load(path, "time", "v(in)", "i_up", "i_dn")
    base = vin[0]
    span = vin.max() - vin.min()
    if span < 0.1:
        raise MeasurementError(f"{path}: v(in) spans only {span * 1e3:.1f} mV, no step to measure")

    figures = {}
    # the rising comparator sees in step up and back, the falling one in step down and back
    for side, current, sign in (("up", np.abs(up), 1), ("dn", np.abs(down), -1)):
        middle = base + sign * (vin.max() - base if sign > 0 else base - vin.min()) / 2
        found = crossings(time, vin, middle)
        away = [instant for instant, rising in found if rising == (sign > 0)]
        back = [instant for instant, rising in found if rising != (sign > 0)]
        if len(away) != 1 or len(back) != 1 or back[0] <= away[0]:
            raise MeasurementError(
                f"{path}: {side}: expected one step of in past the edge and one back, "
                f"found {len(away)} and {len(back)}")
        on = first_after(time, current > ONSET, away[0], f"{side} current above {ONSET * 1e6:.0f} uA")
        if on > back[0]:
            raise MeasurementError(f"{path}: {side}: current stays under {ONSET * 1e6:.0f} uA "
                                   f"while in is past the edge")
        off = first_after(time, current < RELEASE, back[0], f"{side} current under {RELEASE * 1e6:.0f} uA")
        figures[f"{side}_onset_ns"] = (on - away[0]) * 1e9
        figures[f"{side}_release_ns"] = (off - back[0]) * 1e9
    return figures


def measure(folder):
    figures = {}
    for level, name in LEVELS.items():
        for key, value in characteristic(Path(folder, name)).items():
            side, rest = key.split("_", 1)
            figures[f"{side}_{level}_{rest}"] = value
    figures.update(timing(Path(folder, STEP_FILE)))

    for side in SIDES:
        figures[f"{side}_edge_mv"] = min(figures[f"{side}_{level}_edge_mv"] for level in LEVELS)
        figures[f"{side}_gm_ms"] = min(figures[f"{side}_{level}_gm_ms"] for level in LEVELS)

    # the project's transfer targets, over both edges and both levels
    each = [(side, level) for side in SIDES for level in LEVELS]
    figures["transfer_50_ua"] = min(figures[f"{side}_{level}_50_ua"] for side, level in each)
    figures["transfer_200_ua"] = min(figures[f"{side}_{level}_200_ua"] for side, level in each)
    figures["limit_least_ma"] = min(figures[f"{side}_{level}_limit_ma"] for side, level in each)
    figures["limit_most_ma"] = max(figures[f"{side}_{level}_limit_ma"] for side, level in each)
    slopes = [figures[f"{side}_{level}_slope_ms"] for side, level in each]
    if any(np.isnan(value) for value in slopes):
        raise MeasurementError("an auxiliary device never reaches 20 uA inside the sweep, no slope")
    figures["slope_ms"] = max(slopes)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bafsett.boost")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ArgumentError("no folder given and SIGNOFF_DIR is not set")
        waveform.emit(measure(folder))
    except ExtractionError as error:
        print(f"bafsett.boost: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
