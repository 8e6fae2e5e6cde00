import sys

import numpy as np

from bafsett import waveform
from bafsett.waveform import ArgumentError, MeasurementError

COLUMNS = ("time", "v(in)", "v(out)", "i(vdd)", "i_up", "i_dn", "i_low", "i_high")


def measure(path, startup, settled, powerup_end):
    time, vin, vout, supply, up, down, *clamps = waveform.load(path, *COLUMNS)
    if not settled:
        raise ArgumentError("no settled instants given")
    waveform.check_inside(time, [startup], "startup instant")
    waveform.check_inside(time, settled, "settled instant")
    waveform.check_inside(time, [powerup_end], "power-up window end")

    startup_error = np.interp(startup, time, vout) - np.interp(startup, time, vin)
    quiescent = np.abs(np.interp(settled, time, supply))
    auxiliary = np.abs(np.concatenate([np.interp(settled, time, up),
                                       np.interp(settled, time, down)]))
    clamp = np.abs(np.concatenate([np.interp(settled, time, current) for current in clamps]))

    # both devices conducting at once is a shoot-through path while the supply and the pairs come up
    window = (time >= 0) & (time <= powerup_end)
    if not window.any():
        raise MeasurementError(f"no sample between 0 s and the power-up window end {powerup_end:g} s")
    overlap = np.minimum(np.abs(up[window]), np.abs(down[window]))

    return {
        "startup_mv": abs(float(startup_error)) * 1e3,
        "iq_ua": float(np.max(quiescent)) * 1e6,
        "aux_ua": float(np.max(auxiliary)) * 1e6,
        "powerup_overlap_ua": float(np.max(overlap)) * 1e6,
        "clamp_na": float(np.max(clamp)) * 1e9,
    }


def run(path, arguments):
    return measure(
        path,
        waveform.number(arguments.startup, "--startup"),
        waveform.numbers(arguments.settled, "--settled"),
        waveform.number(arguments.powerup_end, "--powerup-end"),
    )


def main(argv=None):
    options = [
        ("--startup", "instant of the start-up pin check, seconds"),
        ("--settled", "comma-separated settled instants, seconds"),
        ("--powerup-end", "end of the power-up window, seconds"),
    ]
    return waveform.main("idle", "idle.txt", run, options, argv)


if __name__ == "__main__":
    sys.exit(main())
