import argparse
import os
import sys
from pathlib import Path

import numpy as np

from bafsett import waveform
from bafsett.waveform import ArgumentError, ExtractionError, MeasurementError

THRESHOLD = 1e-6
LEVELS = 3


def edge(label, overdrive, current):
    # overdrive rises through the sweep for one comparator and falls for the other
    order = np.argsort(overdrive)
    overdrive, current = overdrive[order], np.abs(current[order])

    if current[0] >= THRESHOLD:
        raise MeasurementError(
            f"{label}: {current[0] * 1e6:.3g} uA already at {overdrive[0] * 1e3:.1f} mV, "
            f"the edge lies outside the sweep")
    above = np.flatnonzero(current >= THRESHOLD)
    if above.size == 0:
        raise MeasurementError(f"{label}: never reaches 1 uA within the sweep")

    index = above[0]
    fraction = (np.log(THRESHOLD) - np.log(max(current[index - 1], 1e-30))) / (
        np.log(current[index]) - np.log(max(current[index - 1], 1e-30)))
    return overdrive[index - 1] + fraction * (overdrive[index] - overdrive[index - 1])


def measure(paths):
    if len(paths) != LEVELS:
        raise ArgumentError(f"{len(paths)} sweep files, expected {LEVELS}")
    rising, falling = [], []
    for path in paths:
        vin, sense, up, down = waveform.load(path, "v(in)", "v(sense)", "i_up", "i_dn")
        rising.append(edge(f"{path}: pull-up", vin - sense, up))
        falling.append(edge(f"{path}: pull-down", sense - vin, down))

    return {
        "rise_edge_mv": min(rising) * 1e3,
        "fall_edge_mv": min(falling) * 1e3,
        "edge_mv": min(rising + falling) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bafsett.deadzone")
    parser.add_argument("files", nargs="*", help="sweep files (default $SIGNOFF_DIR/deadzone_*.txt)")
    arguments = parser.parse_args(argv)

    try:
        paths = arguments.files
        if not paths:
            directory = os.environ.get("SIGNOFF_DIR")
            if not directory:
                raise ArgumentError("no files given and SIGNOFF_DIR is not set")
            paths = sorted(Path(directory).glob("deadzone_*.txt"))
        waveform.emit(measure(paths))
    except ExtractionError as error:
        print(f"bafsett.deadzone: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
