import sys

import numpy as np

from bafsett import waveform
from bafsett.settle import MIN_STEP, settling


def errors(time, vin, vout, instants):
    error = np.interp(instants, time, vout) - np.interp(instants, time, vin)
    return {"error_mv": float(np.max(np.abs(error))) * 1e3}


def line_edge(time, vin, start, end):
    """Instant the input crosses halfway from its level at start to its level at end."""
    before, after = np.interp([start, end], time, vin)
    if abs(after - before) < MIN_STEP:
        return None
    middle = (before + after) / 2
    window = np.flatnonzero((time > start) & (time <= end))
    rising = after > before
    past = window[(vin[window] >= middle) if rising else (vin[window] <= middle)]
    index = past[0]
    if index == 0:
        return time[0]
    fraction = (middle - vin[index - 1]) / (vin[index] - vin[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def settling_times(time, vin, vout, instants):
    """Each line's settling from its input edge, for lines whose input steps."""
    figures = {}
    starts = [time[0]] + list(instants[:-1])
    for number, (start, end) in enumerate(zip(starts, instants), 1):
        edge = line_edge(time, vin, start, end)
        if edge is None:
            continue
        inside = (time >= edge) & (time <= end)
        figures[f"line{number}_us"] = settling(
            f"line {number}", time[inside], vin[inside], vout[inside], edge) * 1e6
    if not figures:
        raise waveform.MeasurementError("no line whose input steps, no settling to measure")
    figures["line_settle_us"] = max(figures.values())
    return figures


def measure(path, instants):
    time, vin, vout = waveform.load(path, "time", "v(in)", "v(out)")
    if not instants:
        raise waveform.ArgumentError("no sample instants given")
    waveform.check_inside(time, instants, "sample instant")

    figures = errors(time, vin, vout, instants)
    figures.update(settling_times(time, vin, vout, sorted(instants)))
    return figures


def run(path, arguments):
    return measure(path, waveform.numbers(arguments.at, "--at"))


def main(argv=None):
    options = [("--at", "comma-separated sample instants in seconds")]
    return waveform.main("drive", "drive.txt", run, options, argv)


if __name__ == "__main__":
    sys.exit(main())
