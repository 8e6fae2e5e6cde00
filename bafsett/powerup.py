import sys

import numpy as np

from bafsett import waveform
from bafsett.waveform import MeasurementError

BAND = 0.010
COLUMNS = ("time", "v(vdd)", "v(in)", "v(out)")


def measure(path):
    time, supply, vin, vout = waveform.load(path, *COLUMNS)
    lift = vout - vin

    peak = int(np.argmax(lift))
    outside = np.flatnonzero(np.abs(lift) > BAND)
    if outside.size == 0:
        raise MeasurementError("the pin never leaves the 10 mV band, so the supply never ramps")
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError(
            f"the pin is still {lift[-1] * 1e3:.1f} mV from the input at the end of the run")

    # supply at the moment the pin enters the band for good
    fraction = (np.abs(lift[last]) - BAND) / (np.abs(lift[last]) - np.abs(lift[last + 1]))
    following = supply[last] + fraction * (supply[last + 1] - supply[last])
    return {
        "lift_mv": float(lift[peak]) * 1e3,
        "lift_vdd": float(supply[peak]),
        "follow_vdd": float(following),
    }


def main(argv=None):
    return waveform.main("powerup", "powerup.txt", lambda path, arguments: measure(path), argv=argv)


if __name__ == "__main__":
    sys.exit(main())
