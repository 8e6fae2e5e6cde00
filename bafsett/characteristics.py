import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
LOGS = ("run.log", "post.log", "command.log")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)

TRANSISTORS = "transistors"
MODEL = "model"

# label, bench, figure, how to reduce the values of one corner, unit, limit, source
ENTRIES = [
    ("Settling, rising, 0.5 V to 2.8 V, 10 mV at the pin", "settle", "rise_us", max, "us",
     "at most 3.5 (2.0 lean)", TRANSISTORS),
    ("Settling, falling, 2.8 V to 0.5 V, 10 mV at the pin", "settle", "fall_us", max, "us",
     "at most 3.5 (2.0 lean)", TRANSISTORS),
    ("Overshoot after the rising edge", "settle", "overshoot_mv", max, "mV", "", TRANSISTORS),
    ("Undershoot after the falling edge", "settle", "fall_overshoot_mv", max, "mV", "",
     TRANSISTORS),
    ("Boost peak, pull-up on the rising edge", "settle", "up_peak_ma", min, "mA", "", TRANSISTORS),
    ("Boost peak, pull-down on the falling edge", "settle", "dn_peak_ma", min, "mA", "",
     TRANSISTORS),
    ("Boost charge in the first 0.3 us, rising edge", "settle", "up_charge_nc", min, "nC", "",
     TRANSISTORS),
    ("Boost charge in the first 0.3 us, falling edge", "settle", "dn_charge_nc", min, "nC", "",
     TRANSISTORS),
    ("Boost onset, pull-up past 70 uA after the input edge", "settle", "up_onset_ns", max, "ns",
     "at most 50", TRANSISTORS),
    ("Boost onset, pull-down past 70 uA after the input edge", "settle", "dn_onset_ns", max,
     "ns", "at most 50", TRANSISTORS),
    ("Boost rise rate, pull-up, steepest 10 ns", "settle", "up_rate_ma_us", max, "mA/us", "",
     TRANSISTORS),
    ("Boost rise rate, pull-down, steepest 10 ns", "settle", "dn_rate_ma_us", max, "mA/us", "",
     TRANSISTORS),
    ("Boost current 50 mV beyond the edge, weaker device and level", "boost", "transfer_50_ua",
     min, "uA", "at least 150", TRANSISTORS),
    ("Boost current 200 mV beyond the edge, weaker device and level", "boost",
     "transfer_200_ua", min, "uA", "at least 500", TRANSISTORS),
    ("Boost current limit, weaker device", "boost", "limit_least_ma", min, "mA", "at least 0.7",
     TRANSISTORS),
    ("Boost current limit, stronger device", "boost", "limit_most_ma", max, "mA", "at most 1.2",
     TRANSISTORS),
    ("Boost slope from 20 uA up to the limit, largest", "boost", "slope_ms", max, "mS",
     "at most 5", TRANSISTORS),
    ("M6 peak from the rising input edge over its settled current", "settle", "m6_edge_ratio",
     max, "x", "", TRANSISTORS),
    ("M6 peak during the rising boost over its settled current", "settle", "m6_peak_ratio", max,
     "x", "at most 1.5", TRANSISTORS),
    ("Systematic offset magnitude, input 1.0 V to 2.5 V", "offset", "mid_mv", max, "mV",
     "at most 3", TRANSISTORS),
    ("Systematic offset magnitude, input 0.2 V to VDD - 1.6 V", "offset", "wide_mv", max, "mV",
     "at most 12", TRANSISTORS),
    ("Pin error at the end of each 10 us line, eight levels", "drive", "error_mv", max, "mV",
     "at most 12", TRANSISTORS),
    ("Settling of each 10 us line, worst line", "drive", "line_settle_us", max, "us",
     "at most 3.5", TRANSISTORS),
    ("Random offset sigma predicted from threshold sensitivities, input 2.5 V", "sensitivity",
     "sigma_mv", max, "mV", "", TRANSISTORS),
    ("Phase margin, main loop, five settled levels", "loop", "pm_deg", min, "deg",
     "at least 50", TRANSISTORS),
    ("Unity-gain frequency, main loop, five settled levels", "loop", "ugf_mhz", None, "MHz", "",
     TRANSISTORS),
    ("Phase margin at the rising handover, 0.8 I7 drawn at the line's end", "loop",
     "pm_handover_deg", min, "deg", "at least 45", TRANSISTORS),
    ("Phase margin of the boost loop, 0.5 mA drawn at the pin", "loop", "boost_pm_deg", min,
     "deg", "at least 45", TRANSISTORS),
    ("Supply current, settled", "idle", "iq_ua", max, "uA", "at most 400 (120 lean) at tt",
     TRANSISTORS),
    ("Gate area, W L over the five leaves", "gatearea", "total_um2", max, "um2", "at most 7000",
     TRANSISTORS),
    ("Auxiliary-device current, settled", "idle", "aux_ua", max, "uA", "at most 1", TRANSISTORS),
    ("Pin error 40 us after the supply ramp starts", "idle", "startup_mv", max, "mV",
     "at most 12", TRANSISTORS),
    ("o1 clamp current, settled", "idle", "clamp_na", max, "nA", "", TRANSISTORS),
    ("Dead-zone edge, smaller of both comparators", "deadzone", "edge_mv", min, "mV",
     "at least 60", TRANSISTORS),
    ("Rising dead-zone edge, widest input level", "deadzone", "rise_edge_most_mv", max, "mV",
     "at most 110", TRANSISTORS),
    ("Settling, rising", "model", "rise_us", max, "us", "", MODEL),
    ("Settling, falling", "model", "fall_us", max, "us", "", MODEL),
    ("Rising settling against the transistor run of the same bench", "model", "rise_error_pct",
     max, "%", "at most 15 at tt", MODEL),
    ("Falling settling against the transistor run of the same bench", "model",
     "fall_error_pct", max, "%", "", MODEL),
    ("Rising peak pull-up current against the transistor run", "model", "peak_error_pct", max,
     "%", "at most 20 at tt", MODEL),
    ("Systematic offset magnitude, input 1.0 V to 2.5 V", "model", "offset_mid_mv", max, "mV",
     "", MODEL),
    ("Systematic offset magnitude, input 0.2 V to VDD - 1.6 V", "model", "offset_wide_mv", max,
     "mV", "", MODEL),
    ("Random offset sigma, input 2.5 V", "model", "offset_sigma_mv", max, "mV", "", MODEL),
    ("Output noise, 1 kHz to 1 GHz, model estimate from the pair's and output stage's block "
     ".noise runs; it reads low at the pin, whose noise lies mostly above the loop's "
     "bandwidth", "model", "noise_uv", max, "uV rms", "", MODEL),
    ("Phase margin, main loop, 0.5 V, 1.5 V and 2.8 V", "model", "pm_deg", min, "deg", "",
     MODEL),
    ("Dead-zone edge, smaller of both comparators", "model", "edge_mv", min, "mV",
     "at least 60", MODEL),
    ("M7 current, pin at 1.65 V", "model", "i7_ua", max, "uA", "", MODEL),
    ("M6 current held by the low clamp", "model", "m6_clamped_ua", max, "uA", "", MODEL),
    ("Boost transconductance, largest slope", "model", "boost_ms", max, "mS", "", MODEL),
]


class CharacteristicsError(Exception):
    pass


def printed(folder):
    values = {}
    found = False
    for name in LOGS:
        path = folder / name
        if path.is_file():
            found = True
            for label, value in PRINTED.findall(path.read_text(errors="replace")):
                values.setdefault(label, []).append(float(value))
    if not found:
        raise CharacteristicsError(f"{folder}: no run, post or command log")
    return values


def corner_values(run, bench, figure, reduce):
    found = {}
    for corner in CORNERS:
        folder = run / "spec" / bench / corner
        values = printed(folder).get(figure)
        if not values:
            raise CharacteristicsError(f"{folder}: nothing printed as {figure}")
        if not all(math.isfinite(value) for value in values):
            raise CharacteristicsError(f"{folder}: {figure} is not finite")
        found[corner] = values if reduce is None else [reduce(values)]
    return found


def sigma_row(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise CharacteristicsError(f"{path}: missing")
    with path.open() as stream:
        for row in csv.DictReader(stream):
            if row["row"] == "offset_sigma":
                return float(row["value"]), row["where"]
    raise CharacteristicsError(f"{path}: no offset_sigma row")


def number(value):
    magnitude = abs(value)
    if magnitude == 0 or 0.01 <= magnitude < 1e4:
        return f"{value:.3g}" if magnitude < 100 else f"{value:.1f}"
    return f"{value:.2g}"


def table(run, commit):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 40 8 8 8 14 8 14", "",
             "   * - Parameter", "     - Min", "     - Typ", "     - Max", "     - Limit",
             "     - Unit", "     - Source"]
    for label, bench, figure, reduce, unit, limit, source in ENTRIES:
        found = corner_values(run, bench, figure, reduce)
        every = [value for values in found.values() for value in values]
        typical = found["tt"]
        typ = number(typical[0]) if len(typical) == 1 else \
            f"{number(min(typical))} to {number(max(typical))}"
        lines += [f"   * - {label}", f"     - {number(min(every))}", f"     - {typ}",
                  f"     - {number(max(every))}", f"     - {limit}", f"     - {unit}",
                  f"     - {source}, {bench}.{figure}"]
    sigma, where = sigma_row(run)
    lines += ["   * - Random offset sigma, input 2.5 V, fixed-seed mismatch", "     - ",
              f"     - {number(sigma)}", "     - ", "     - at most 3 (1.5 stretch)", "     - mV",
              f"     - {TRANSISTORS}, mismatch, {where}"]
    return "\n".join(lines) + "\n"


def revision(root):
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise CharacteristicsError("not a git checkout: the table must name its commit") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bafsett.characteristics")
    parser.add_argument("--run", default="build/signoff/bafsett")
    parser.add_argument("--out", default="doc/characteristics.rst")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        commit = revision(arguments.root)
        body = table(Path(arguments.run), commit)
    except (CharacteristicsError, OSError, ValueError) as error:
        print(f"bafsett.characteristics: error: {error}", file=sys.stderr)
        return 1
    header = (f"Min, typical (tt) and max over the five locked corners, from ``make signoff`` at "
              f"commit {commit}, written by ``make characteristics``. Transistor figures "
              f"simulate the extracted input pair with the other four leaves as schematics. "
              f"Model figures come from bafsett/model.py with parameters from block runs at "
              f"the same corner.\n\n")
    Path(arguments.out).write_text(header + body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
