import os
import sys

import numpy as np

from bafsett import waveform
from bafsett.waveform import ArgumentError, MeasurementError

MID_RANGE = (1.0, 2.5)
WIDE_LOW = 0.2
HEADROOM = 1.6
TOLERANCE = 1e-3


def worst(vin, error, low, high):
    if vin.min() > low + TOLERANCE or vin.max() < high - TOLERANCE:
        raise MeasurementError(
            f"sweep covers {vin.min():.3f} V to {vin.max():.3f} V, "
            f"short of {low:.3f} V to {high:.3f} V")

    inside = (vin >= low - TOLERANCE) & (vin <= high + TOLERANCE)
    if not inside.any():
        raise MeasurementError(f"no sample between {low:.3f} V and {high:.3f} V")

    picked = error[inside]
    return float(picked[np.argmax(np.abs(picked))])


def measure(path, vdd):
    if vdd - HEADROOM <= WIDE_LOW:
        raise ArgumentError(f"vdd {vdd:g} V leaves no input range above {WIDE_LOW} V")

    vin, vout = waveform.load(path, "v(in)", "v(out)")
    error = vout - vin
    mid = worst(vin, error, *MID_RANGE)
    wide = worst(vin, error, WIDE_LOW, vdd - HEADROOM)

    return {
        "mid_mv": abs(mid) * 1e3,
        "wide_mv": abs(wide) * 1e3,
        "offset_max_signed_mv": wide * 1e3,
    }


def run(path, arguments):
    text = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
    return measure(path, waveform.number(text, "--vdd (or SIGNOFF_VDD)"))


def main(argv=None):
    options = [("--vdd", "supply in volts (default $SIGNOFF_VDD)")]
    return waveform.main("offset", "offset.txt", run, options, argv)


if __name__ == "__main__":
    sys.exit(main())
