import argparse
import math
import multiprocessing
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from bafsett import blocks, modelbench
from bafsett.model import ModelError, MID_RANGE
from bafsett.netlist import NetlistError, transistors
from bafsett.waveform import ExtractionError

LEVELS = 256
BOTTOM = 0.2
HEADROOM = 1.6
BLOCK_STEP = 0.2

# the specification's limits
SETTLE_LIMIT_US = 3.5
MID_LIMIT_MV = 3.0
WIDE_LIMIT_MV = 12.0
SIGMA_LIMIT_MV = 3.0

worker_buffer = None


def corners(limits_path):
    found = {}
    with open(limits_path, "rb") as stream:
        for corner in tomllib.load(stream).get("corner", []):
            found[corner["name"]] = float(corner["vdd"])
    if not found:
        raise ModelError(f"{limits_path}: no corners")
    return found


def gray_levels(vdd):
    return [round(level, 5) for level in np.linspace(BOTTOM, vdd - HEADROOM, LEVELS)]


def block_levels(vdd):
    top = vdd - HEADROOM
    levels = list(np.arange(BOTTOM, top, BLOCK_STEP)) + [top]
    return [round(level, 3) for level in levels]


def transitions(level, bottom, top):
    """Into the level from the farther end of the range, and out of it to that end."""
    far = bottom if level - bottom >= top - level else top
    return (far, level), (level, far)


def settle_one(job):
    start, target = job
    try:
        return worker_buffer.settling(start, target) * 1e6, ""
    except ModelError as error:
        return math.nan, str(error)


def start_worker(buffer):
    global worker_buffer
    worker_buffer = buffer


def sweep_corner(name, vdd, run, folder, root, jobs):
    header, netlist = run / name / "header.spice", run / name / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path}: missing; run the model bench at {name} first")
    folder.mkdir(parents=True, exist_ok=True)
    top_text = Path(root, "netlist", "bafsett.spice").read_text()
    devices = modelbench.pair_devices(transistors(netlist.read_text(), top_text))
    runner = blocks.Runner(folder, str(header), str(netlist), vdd)

    levels = gray_levels(vdd)
    buffer, _, points, _ = modelbench.build(runner, block_levels(vdd), devices, levels)
    rows = modelbench.offsets(buffer, levels, points, devices)

    work = []
    for level in levels:
        work.extend(transitions(level, levels[0], levels[-1]))
    with multiprocessing.Pool(jobs, initializer=start_worker, initargs=(buffer,)) as pool:
        settled = pool.map(settle_one, work)

    results = []
    for index, (level, point, row) in enumerate(zip(levels, points, rows)):
        into, into_error = settled[2 * index]
        out_of, out_error = settled[2 * index + 1]
        sigma = modelbench.random_offset(point, devices)
        results.append({
            "corner": name, "level_v": level, "offset_mv": row[-1] * 1e3,
            "three_sigma_mv": 3 * sigma * 1e3, "into_from_v": work[2 * index][0],
            "into_us": into, "out_of_to_v": work[2 * index + 1][1], "out_of_us": out_of,
            "note": "; ".join(error for error in (into_error, out_error) if error)})
    return results


def misses(results):
    found = []
    for row in results:
        where = f"{row['corner']} {row['level_v']:.4f} V"
        limit = MID_LIMIT_MV if MID_RANGE[0] <= row["level_v"] <= MID_RANGE[1] else WIDE_LIMIT_MV
        if abs(row["offset_mv"]) > limit:
            found.append(f"{where}: systematic offset {row['offset_mv']:.3f} mV over {limit} mV")
        if row["three_sigma_mv"] / 3 > SIGMA_LIMIT_MV:
            found.append(f"{where}: random offset sigma {row['three_sigma_mv'] / 3:.3f} mV "
                         f"over {SIGMA_LIMIT_MV} mV")
        for key, label in (("into_us", "settling into the level"), ("out_of_us", "settling out of it")):
            if not math.isfinite(row[key]):
                found.append(f"{where}: {label} not measured ({row['note']})")
            elif row[key] > SETTLE_LIMIT_US:
                found.append(f"{where}: {label} {row[key]:.3f} us over {SETTLE_LIMIT_US} us")
    return found


def write_csv(results, path):
    columns = ["corner", "level_v", "offset_mv", "three_sigma_mv", "into_from_v", "into_us",
               "out_of_to_v", "out_of_us"]
    lines = [",".join(columns)]
    for row in results:
        lines.append(",".join(
            row[column] if column == "corner" else f"{row[column]:.5g}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


def plot(results, path, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (offset_axis, settle_axis) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for corner in dict.fromkeys(row["corner"] for row in results):
        rows = [row for row in results if row["corner"] == corner]
        level = [row["level_v"] for row in rows]
        line, = offset_axis.plot(level, [row["offset_mv"] for row in rows], label=corner)
        offset_axis.plot(level, [row["three_sigma_mv"] for row in rows], ":", color=line.get_color())
        settle_axis.plot(level, [max(row["into_us"], row["out_of_us"]) for row in rows],
                         color=line.get_color(), label=corner)
    offset_axis.set_ylabel("offset (mV)")
    offset_axis.set_title("systematic (solid) and three-sigma random (dotted)", fontsize=9)
    offset_axis.legend(fontsize=7, ncol=2)
    settle_axis.axhline(SETTLE_LIMIT_US, color="red", linewidth=0.8)
    settle_axis.set_ylabel("worst settling (us)")
    settle_axis.set_xlabel("gray level, input (V)")
    settle_axis.set_ylim(0, SETTLE_LIMIT_US * 1.1)
    for axis in (offset_axis, settle_axis):
        axis.grid(True, linewidth=0.3)
    figure.text(0.01, 0.005, source, fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def summary(results, found, command, source):
    lines = ["Gray-level sweep", "================", "",
             f"Written by ``{command}`` ({source}). The model runs at each corner from the "
             "block runs of that corner, with the input pair extracted. The 256 levels span "
             f"{BOTTOM} V to VDD - {HEADROOM} V at each corner's supply. Each level gets its "
             "systematic offset, three times its random-offset sigma, and the settling of "
             "the transition into it from the farther end of the range and out of it back "
             "to that end, to within 10 mV at the pin.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Worst systematic offset (mV)", "     - Worst three sigma (mV)",
             "     - Worst settling (us)", "     - At level (V)"]
    for corner in dict.fromkeys(row["corner"] for row in results):
        rows = [row for row in results if row["corner"] == corner]
        offset = max(rows, key=lambda row: abs(row["offset_mv"]))
        sigma = max(row["three_sigma_mv"] for row in rows)
        timed = [row for row in rows if math.isfinite(max(row["into_us"], row["out_of_us"]))]
        slowest = max(timed, key=lambda row: max(row["into_us"], row["out_of_us"])) if timed else None
        lines += [f"   * - {corner}", f"     - {offset['offset_mv']:.3f}", f"     - {sigma:.3f}",
                  f"     - {max(slowest['into_us'], slowest['out_of_us']):.3f}" if slowest else "     - none",
                  f"     - {slowest['level_v']:.3f}" if slowest else "     - none"]
    lines += ["", "Misses", "------", ""]
    if found:
        lines += [f"- {miss}" for miss in found]
    else:
        lines += ["No level misses a limit of the specification at the corners swept."]
    return "\n".join(lines) + "\n"


def revision(root):
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True)
        return result.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ModelError("not a git checkout: the sweep must name the commit it ran") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bafsett.sweep")
    parser.add_argument("--runs", required=True, help="the model bench's run folder, spec/model")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold")
    parser.add_argument("--folder", default="build/sweep")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--root", default=os.getcwd())
    arguments = parser.parse_args(argv)

    try:
        supplies = corners(Path(arguments.root, "signoff", "bafsett.limits.toml"))
        commit = revision(arguments.root)
        results = []
        for name in arguments.corners.split(","):
            if name not in supplies:
                raise ModelError(f"corner {name} is not in the locked limits")
            results += sweep_corner(name, supplies[name], Path(arguments.runs),
                                    Path(arguments.folder, name), arguments.root, arguments.jobs)
    except (ModelError, NetlistError, ExtractionError, OSError) as error:
        print(f"bafsett.sweep: error: {error}", file=sys.stderr)
        return 1

    found = misses(results)
    source = f"model from block runs at commit {commit}"
    command = "make sweep"
    out = Path(arguments.out)
    write_csv(results, out / "sweep.csv")
    plot(results, out / "plot_sweep.png", f"make sweep, {source}")
    (out / "sweep.rst").write_text(summary(results, found, command, source))
    print(f"{len(results)} levels, {len(found)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
