import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator

from bafsett import model, offset, settle, waveform
from bafsett.waveform import DataFileError, ExtractionError, MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bafsett.limits.toml"
SAMPLES = 30
ZOOM_DEPTH = 0.050
ZOOM_SPAN = 6.0
LOOP_LEVEL = 1.5
LOOP_SPAN = 100e6
SIZE = (6, 3.5)
DPI = 100
MARGIN = (0, 0.04, 1, 1)
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "configured"}


class RunError(ExtractionError):
    pass


class Run:
    def __init__(self, root, bench_runs=False):
        self.root = Path(root)
        self.bench_runs = bench_runs
        if not bench_runs and not self.root.is_dir():
            raise RunError(f"{self.root}: no such run folder")

    def top(self, bench):
        # signoff sim writes each bench to RUN.sim.BENCH
        if self.bench_runs:
            return self.root.with_name(f"{self.root.name}.sim.{bench}")
        return self.root

    def folder(self, bench, *parts):
        path = self.top(bench).joinpath("spec", bench, *parts)
        if not path.is_dir():
            raise RunError(f"{path}: no such run folder")
        return path

    def source(self, bench, version):
        values = self.top(bench) / "spec" / "values.csv"
        kind = netlist(values)

        # signoff calls a run schematic while any leaf is undrawn; name the drawn ones
        cells = self.top(bench) / "cells"
        drawn = sorted(path.name for path in cells.iterdir() if path.is_dir()) if cells.is_dir() else []
        if drawn and kind == "schematic":
            return f"{self.top(bench)}, commit {version}, {', '.join(drawn)} extracted, other leaves schematic"
        return f"{self.top(bench)}, commit {version}, {kind} netlist"


def corners(path=LIMITS):
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DataFileError(f"{path}: cannot read: {error}") from None
    try:
        found = {corner["name"]: float(corner["vdd"]) for corner in table.get("corner", [])}
    except (KeyError, TypeError, ValueError) as error:
        raise DataFileError(f"{path}: a corner without a usable name or vdd ({error})") from None
    if not found:
        raise DataFileError(f"{path}: no corners")
    return found


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, timeout=30)
    except OSError as error:
        raise RunError(f"cannot run git: {error}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise RunError(f"git rev-parse failed: {result.stderr.strip() or 'no output'}")
    return result.stdout.strip()


def netlist(path):
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except FileNotFoundError:
        raise DataFileError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DataFileError(f"{path}: cannot read: {error}") from None

    if not rows or "netlist" not in rows[0]:
        raise DataFileError(f"{path}: no netlist column")
    kinds = {row["netlist"] for row in rows}
    unknown = sorted(kind for kind in kinds if kind not in NETLISTS)
    if unknown:
        raise DataFileError(f"{path}: unknown netlist '{unknown[0]}'")
    return " and ".join(NETLISTS[kind] for kind in sorted(kinds))


def measured(path, action, *arguments):
    try:
        return action(*arguments)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


# data

def settle_waveform(run):
    path = run.folder("settle", "tt") / "settle.txt"
    time, vin, vout, far = waveform.load(path, "time", "v(in)", "v(out)", "far")
    rise, fall = measured(path, settle.edges, time, vin)
    rising = settle.segment(time, rise, fall if fall > rise else None)
    falling = settle.segment(time, fall, rise if rise > fall else None)
    return {
        "time": time, "in": vin, "out": vout, "far": far, "rise": rise, "fall": fall,
        "rise_final": vout[rising][-1], "fall_final": vout[falling][-1],
        "rise_us": 1e6 * measured(path, settle.settling, "rising", time[rising],
                                  vin[rising], vout[rising], rise),
        "fall_us": 1e6 * measured(path, settle.settling, "falling", time[falling],
                                  vin[falling], vout[falling], fall),
    }


def model_edges(run):
    folder = run.folder("model", "tt")
    path = folder / "settle.txt"
    time, vin, vout, far = waveform.load(path, "time", "v(in)", "v(out)", "far")
    rise, fall = measured(path, settle.edges, time, vin)
    edges = {}
    for kind, start, end, name in (("rising", rise, fall, "model_rise.txt"),
                                   ("falling", fall, None, "model_fall.txt")):
        part = settle.segment(time, start, end if end and end > start else None)
        model_time, model_out, model_far = waveform.load(folder / name, "time", "out", "far")
        edges[kind] = {
            "time": time[part] - start, "out": vout[part], "far": far[part],
            "model_time": model_time - model.RAMP / 2, "model_out": model_out,
            "model_far": model_far}
    return edges


def offset_sweeps(run, supplies):
    sweeps = {}
    for corner in supplies:
        path = run.folder("offset", corner) / "offset.txt"
        vin, vout = waveform.load(path, "v(in)", "v(out)")
        sweeps[corner] = (vin, 1e3 * (vout - vin))
    return sweeps


def loop_gains(run, supplies):
    gains = {}
    for corner in supplies:
        path = run.folder("loop", corner) / "loop_gain.txt"
        gains[corner] = waveform.load(path, "frequency", "mag", "phase")
    return gains


def printed(path, name):
    text = waveform.text_of(path)

    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise DataFileError(f"{path}: {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise DataFileError(f"{path}: {name} = '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise DataFileError(f"{path}: {name} = '{found[0]}' is not finite")
    return value


def mismatch_offsets(run, samples=SAMPLES, corner="tt"):
    folder = run.folder("mismatch")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    numbers = sorted(int(match.group(1)) for match in map(pattern.fullmatch, (
        path.name for path in folder.iterdir() if path.is_dir())) if match)
    if not numbers:
        raise RunError(f"{folder}: no {corner}_sample_N folders")

    # signoff numbers the samples from 1
    missing = sorted(set(range(1, samples + 1)) - set(numbers))
    if missing:
        raise RunError(f"{folder}: no sample {missing[0]} ({len(numbers)} of {samples} found)")
    extra = set(numbers) - set(range(1, samples + 1))
    if extra:
        raise RunError(f"{folder}: {len(numbers)} samples, expected {samples}")
    return np.array([printed(folder / f"{corner}_sample_{number}" / "run.log", "offset_mv")
                     for number in range(1, samples + 1)])


# drawing

def figure(source, rows=1, columns=1, **options):
    fig, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    fig.text(0.995, 0.005, source, ha="right", va="bottom", fontsize=6, color="0.45")
    return fig, axes


def save(fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def draw_settle(data, source, path):
    fig, (whole, zoom) = figure(source, 1, 2, gridspec_kw={"width_ratios": [3, 2]})
    time_us = data["time"] * 1e6
    rise, fall = data["rise"] * 1e6, data["fall"] * 1e6
    middle = (data["rise_final"] + data["fall_final"]) / 2

    # both edges
    shown = time_us >= rise - 2
    whole.plot(time_us[shown], data["in"][shown], color="0.55", linestyle="--", label="in")
    whole.plot(time_us[shown], data["out"][shown], color="C0", label="out (pin)")
    whole.plot(time_us[shown], data["far"][shown], color="C1", label="far end")
    for start, end, final, settled in ((rise, fall, data["rise_final"], data["rise_us"]),
                                       (fall, time_us[-1], data["fall_final"], data["fall_us"])):
        whole.fill_between([start, end], final - settle.BAND, final + settle.BAND,
                           color="C0", alpha=0.3, linewidth=0)
        whole.axvline(start + settled, color="C0", linewidth=0.8, linestyle=":")
        whole.annotate(f"{settled:.2f} us", (start + settled, middle),
                       xytext=(3, 0), textcoords="offset points", fontsize=7, color="C0")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.set_title("settling at tt", fontsize=9)
    whole.legend(fontsize=7, loc="center right")

    # last 50 mV of the rising edge
    final = data["rise_final"]
    after = (time_us >= rise) & (time_us <= fall)
    since = time_us[after] - rise
    pin = 1e3 * (data["out"][after] - final)
    zoom.axhspan(-settle.BAND * 1e3, settle.BAND * 1e3, color="C0", alpha=0.15, label="10 mV band")
    zoom.plot(since, pin, color="C0", label="out (pin)")
    zoom.plot(since, 1e3 * (data["far"][after] - final), color="C1", label="far end")
    zoom.axvline(data["rise_us"], color="C0", linewidth=0.8, linestyle=":")
    zoom.set_xlim(0, ZOOM_SPAN)
    zoom.set_ylim(-ZOOM_DEPTH * 1e3, max(2e3 * settle.BAND, 1.5 * float(np.max(pin))))
    zoom.set_xlabel("time after the rising edge (us)")
    zoom.set_ylabel(f"mV from {final:.3f} V")
    zoom.set_title("rising edge, last 50 mV", fontsize=9)
    zoom.legend(fontsize=7, loc="lower right")

    for axis in (whole, zoom):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    fig.tight_layout(rect=MARGIN)
    save(fig, path)


def draw_model(edges, source, path):
    fig, axes = figure(source, 1, 2)
    for axis, (kind, data) in zip(axes, edges.items()):
        axis.plot(data["time"] * 1e6, data["out"], color="C0", label="pin, transistors")
        axis.plot(data["model_time"] * 1e6, data["model_out"], color="C0", linestyle="--",
                  label="pin, model")
        axis.plot(data["time"] * 1e6, data["far"], color="C1", label="far end, transistors")
        axis.plot(data["model_time"] * 1e6, data["model_far"], color="C1", linestyle="--",
                  label="far end, model")
        axis.set_xlim(-0.2, 4)
        axis.set_xlabel(f"time after the {kind} edge (us)")
        axis.set_ylabel("V")
        axis.set_title(f"{kind} edge at tt", fontsize=9)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7, loc="upper right")
    fig.tight_layout(rect=MARGIN)
    save(fig, path)


def draw_offset(sweeps, supplies, source, path):
    fig, axis = figure(source)
    low, high = offset.MID_RANGE
    axis.axvspan(low, high, color="0.85", label=f"{low:.1f} to {high:.1f} V")
    for top in sorted({vdd - offset.HEADROOM for vdd in supplies.values()}):
        axis.axvline(top, color="0.5", linewidth=0.8, linestyle=":")
    axis.axvline(offset.WIDE_LOW, color="0.5", linewidth=0.8, linestyle=":",
                 label=f"{offset.WIDE_LOW} V to VDD - {offset.HEADROOM} V")

    for corner, (vin, error) in sweeps.items():
        axis.plot(vin, error, marker=".", markersize=3, linewidth=1,
                  label=f"{corner} ({supplies[corner]:g} V)")
    axis.axhline(0, color="0.3", linewidth=0.6)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("out - in (mV)")
    axis.set_title("systematic offset", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2, loc="best")
    fig.tight_layout(rect=MARGIN)
    save(fig, path)


def crossing(frequency, mag, degrees):
    below = np.flatnonzero((mag[:-1] > 0) & (mag[1:] <= 0))
    if below.size == 0:
        return None
    index = below[0]
    fraction = mag[index] / (mag[index] - mag[index + 1])
    return degrees[index] + fraction * (degrees[index + 1] - degrees[index])


def draw_loop(gains, source, path):
    fig, (magnitude, phase) = figure(source, 2, 1, sharex=True)
    for corner, (frequency, mag, degrees) in gains.items():
        shown = frequency <= LOOP_SPAN
        unity = crossing(frequency, mag, degrees)
        label = corner if unity is None else f"{corner} (PM {180 + unity:.0f} deg)"
        magnitude.semilogx(frequency[shown], mag[shown], linewidth=1)
        phase.semilogx(frequency[shown], degrees[shown], linewidth=1, label=label)
    magnitude.axhline(0, color="0.3", linewidth=0.6)
    phase.axhline(-180, color="0.3", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"loop gain, settled at {LOOP_LEVEL} V", fontsize=9)
    phase.legend(fontsize=6, ncol=2, loc="lower left")
    for axis in (magnitude, phase):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3, which="both")
    fig.tight_layout(rect=MARGIN)
    save(fig, path)


def draw_mismatch(offsets, source, path):
    fig, axis = figure(source)
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    edge = math.ceil(max(np.max(np.abs(offsets)), 3 * sigma) * 2) / 2
    axis.hist(offsets, bins=np.arange(-edge, edge + 0.25, 0.5), color="C0", edgecolor="white")
    axis.axvline(mean, color="0.2", linewidth=1, label="mean")
    axis.axvline(mean - sigma, color="0.2", linewidth=0.8, linestyle="--", label="mean +/- sigma")
    axis.axvline(mean + sigma, color="0.2", linewidth=0.8, linestyle="--")
    axis.text(0.02, 0.95, f"{len(offsets)} samples at tt\nmean {mean:.3f} mV\nsigma {sigma:.3f} mV",
              transform=axis.transAxes, va="top", fontsize=8)
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    axis.set_xlabel("out - in at 2.5 V input (mV)")
    axis.set_ylabel("samples")
    axis.set_title("random offset", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    fig.tight_layout(rect=MARGIN)
    save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bafsett.plots")
    parser.add_argument("--run", required=True, help="sign-off run folder (build/signoff/bafsett)")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--bench-runs", action="store_true",
                        help="read each bench from RUN.sim.BENCH, as signoff sim leaves it")
    arguments = parser.parse_args(argv)

    # every input is read before the first plot is drawn
    try:
        run = Run(arguments.run, arguments.bench_runs)
        supplies = corners()
        settling = settle_waveform(run)
        sweeps = offset_sweeps(run, supplies)
        gains = loop_gains(run, supplies)
        offsets = mismatch_offsets(run)
        edges = model_edges(run)
        version = commit()
        sources = {bench: run.source(bench, version)
                   for bench in ("settle", "offset", "loop", "mismatch", "model")}
    except ExtractionError as error:
        print(f"bafsett.plots: error: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        draw_settle(settling, sources["settle"], out / "plot_settle.png")
        draw_offset(sweeps, supplies, sources["offset"], out / "plot_offset.png")
        draw_loop(gains, sources["loop"], out / "plot_loop.png")
        draw_mismatch(offsets, sources["mismatch"], out / "plot_mismatch.png")
        draw_model(edges, sources["model"], out / "plot_model.png")
    except OSError as error:
        print(f"bafsett.plots: error: cannot write {out}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
