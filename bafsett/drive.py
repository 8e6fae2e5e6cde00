import sys

import numpy as np

from bafsett import waveform


def measure(path, instants):
    time, vin, vout = waveform.load(path, "time", "v(in)", "v(out)")
    if not instants:
        raise waveform.ArgumentError("no sample instants given")
    waveform.check_inside(time, instants, "sample instant")

    error = np.interp(instants, time, vout) - np.interp(instants, time, vin)
    return {"error_mv": float(np.max(np.abs(error))) * 1e3}


def run(path, arguments):
    return measure(path, waveform.numbers(arguments.at, "--at"))


def main(argv=None):
    options = [("--at", "comma-separated sample instants in seconds")]
    return waveform.main("drive", "drive.txt", run, options, argv)


if __name__ == "__main__":
    sys.exit(main())
