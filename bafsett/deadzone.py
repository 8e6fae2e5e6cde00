import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from bafsett import waveform
from bafsett.waveform import ArgumentError, ExtractionError, MeasurementError

THRESHOLD = 1e-6
LEVELS = 3
SPAN = 0.3
RESOLUTION = 1e-3

# an op that ngspice could not solve either aborts or falls back to a short
# transient whose end need not be a dc solution, and both leave only a note
FAILED_OP = re.compile(r"transient op started|simulation\(s\) aborted|dc solution failed",
                       re.I)


def edge(label, overdrive, current, within="the sweep"):
    # overdrive rises through the sweep for one comparator and falls for the other
    order = np.argsort(overdrive)
    overdrive, current = overdrive[order], np.abs(current[order])

    if current[0] >= THRESHOLD:
        raise MeasurementError(
            f"{label}: {current[0] * 1e6:.3g} uA already at {overdrive[0] * 1e3:.1f} mV, "
            f"the edge lies outside {within}")
    above = np.flatnonzero(current >= THRESHOLD)
    if above.size == 0:
        raise MeasurementError(f"{label}: never reaches 1 uA within {within}")

    index = above[0]
    fraction = (np.log(THRESHOLD) - np.log(max(current[index - 1], 1e-30))) / (
        np.log(current[index]) - np.log(max(current[index - 1], 1e-30)))
    return overdrive[index - 1] + fraction * (overdrive[index] - overdrive[index - 1])


def bisected(label, overdrive, current):
    """The edge from the points of one bisection, which must span the whole range and
    close in on the crossing."""
    low, high = float(np.min(overdrive)), float(np.max(overdrive))
    if low > -SPAN + RESOLUTION or high < SPAN - RESOLUTION:
        raise MeasurementError(
            f"{label}: points span {low * 1e3:.1f} mV to {high * 1e3:.1f} mV, "
            f"not plus and minus {SPAN * 1e3:.0f} mV")
    found = edge(label, overdrive, current, "the range")

    # the two points around the crossing are the last bracket of the bisection
    order = np.argsort(overdrive)
    overdrive, current = overdrive[order], np.abs(current[order])
    index = np.flatnonzero(current >= THRESHOLD)[0]
    width = overdrive[index] - overdrive[index - 1]
    if width > RESOLUTION:
        raise MeasurementError(
            f"{label}: the crossing is bracketed by {width * 1e3:.2f} mV, "
            f"wider than {RESOLUTION * 1e3:.0f} mV")
    return found


def measure(paths):
    if len(paths) != LEVELS:
        raise ArgumentError(f"{len(paths)} point files, expected {LEVELS}")
    rising, falling = [], []
    for path in paths:
        vin, sense, up, down = waveform.load(path, "v(in)", "v(sense)", "i_up", "i_dn")
        rising.append(bisected(f"{path}: pull-up", vin - sense, up))
        falling.append(bisected(f"{path}: pull-down", sense - vin, down))

    return {
        "rise_edge_mv": min(rising) * 1e3,
        "rise_edge_most_mv": max(rising) * 1e3,
        "fall_edge_mv": min(falling) * 1e3,
        "edge_mv": min(rising + falling) * 1e3,
    }


def check_log(path):
    text = waveform.text_of(path)
    failure = FAILED_OP.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].splitlines()[0].strip()
        raise MeasurementError(f"{path}: an operating point failed ('{line}')")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bafsett.deadzone")
    parser.add_argument("files", nargs="*",
                        help="point files (default $SIGNOFF_DIR/deadzone_*.txt)")
    parser.add_argument("--log", help="ngspice log to check (default $SIGNOFF_DIR/run.log)")
    arguments = parser.parse_args(argv)

    try:
        paths, log = arguments.files, arguments.log
        if not paths:
            directory = os.environ.get("SIGNOFF_DIR")
            if not directory:
                raise ArgumentError("no files given and SIGNOFF_DIR is not set")
            paths = sorted(Path(directory).glob("deadzone_*.txt"))
            log = log or Path(directory, "run.log")
        if log:
            check_log(log)
        waveform.emit(measure(paths))
    except ExtractionError as error:
        print(f"bafsett.deadzone: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
