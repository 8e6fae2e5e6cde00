import sys

import numpy as np

from bafsett import waveform
from bafsett.waveform import ArgumentError, MeasurementError

COLUMNS = ("time", "v(in)", "v(out)", "i(vdd)", "i_up", "i_dn")


def measure(path, startup, settled, ramp_end):
    time, vin, vout, supply, up, down = waveform.load(path, *COLUMNS)
    if not settled:
        raise ArgumentError("no settled instants given")
    waveform.check_inside(time, [startup], "startup instant")
    waveform.check_inside(time, settled, "settled instant")
    waveform.check_inside(time, [ramp_end], "ramp end")

    startup_error = np.interp(startup, time, vout) - np.interp(startup, time, vin)
    quiescent = np.abs(np.interp(settled, time, supply))
    auxiliary = np.abs(np.concatenate([np.interp(settled, time, up),
                                       np.interp(settled, time, down)]))

    # both devices conducting at once is a shoot-through path during the supply ramp
    ramp = (time >= 0) & (time <= ramp_end)
    if not ramp.any():
        raise MeasurementError(f"no sample between 0 s and the ramp end {ramp_end:g} s")
    overlap = np.minimum(np.abs(up[ramp]), np.abs(down[ramp]))

    return {
        "startup_mv": abs(float(startup_error)) * 1e3,
        "iq_ua": float(np.max(quiescent)) * 1e6,
        "aux_ua": float(np.max(auxiliary)) * 1e6,
        "powerup_overlap_ua": float(np.max(overlap)) * 1e6,
    }


def run(path, arguments):
    return measure(
        path,
        waveform.number(arguments.startup, "--startup"),
        waveform.numbers(arguments.settled, "--settled"),
        waveform.number(arguments.ramp_end, "--ramp-end"),
    )


def main(argv=None):
    options = [
        ("--startup", "instant of the start-up pin check, seconds"),
        ("--settled", "comma-separated settled instants, seconds"),
        ("--ramp-end", "end of the supply ramp, seconds"),
    ]
    return waveform.main("idle", "idle.txt", run, options, argv)


if __name__ == "__main__":
    sys.exit(main())
