import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from bafsett import blocks
from bafsett.model import (COEFFICIENT, HIGH, LOW, MID_RANGE, SIGMA_LEVEL, Buffer, Curve,
                           FirstStage, Level, ModelError, Surface, edges, fit_coupling,
                           output_noise, random_sigma, systematic)
from bafsett.netlist import NetlistError, command
from bafsett.waveform import ExtractionError

EDGE_LEVELS = (LOW, 1.5, HIGH)
NODE_LEVEL = 1.5
MEGAHERTZ = 1e6


def level_blocks(runner, level):
    rising, falling = runner.comparator_tables(level)
    return Level(level,
                 Surface(level - rising.x, rising.y, rising.values),
                 Surface(level - falling.x, falling.y, falling.values))


def capacitances(nodes):
    omega = 2 * math.pi * MEGAHERTZ
    frequency, coupling = nodes["coupling"]
    direct, cc, rz = fit_coupling(frequency, coupling)
    miller = float(np.interp(MEGAHERTZ, frequency, coupling.imag)) / omega

    # a driven node's own source sees -i; the gates see 1 A and answer in volts
    o1 = float(np.imag(-nodes["o1"]["o1"])) / omega - miller
    pin = float(np.imag(-nodes["out"]["out"])) / omega - miller
    up = float(np.imag(1 / nodes["up"]["up"])) / omega
    down = float(np.imag(1 / nodes["dn"]["dn"])) / omega
    tail = float(np.imag(1 / nodes["tail"]["tail"])) / omega
    return {"o1": o1, "pin": pin, "direct": direct, "cc": cc, "rz": rz, "up": up, "down": down,
            "tail": tail}


def pair_devices(found):
    devices = [device for device in found if device.leaf == "xpair"]
    if not any(device.gate == "inp" for device in devices):
        raise NetlistError("no pair device with its gate on inp")
    return devices


def first_stage(point, devices):
    gm1 = sum(point[("gm", device.instance)] for device in devices if device.gate == "inp")
    g1 = sum(point[("gds", device.instance)] for device in devices
             if "o1" in (device.drain, device.source))
    if not gm1 > 0 or not g1 > 0:
        raise ModelError(f"pair gm {gm1} or o1 conductance {g1} is not positive")
    return gm1, g1


def offsets(buffer, levels, points, devices):
    rows = []
    for level, point in zip(levels, points):
        gm1, g1 = first_stage(point, devices)
        needed = buffer.needed_o1(level)
        clamp = buffer.clamps(needed, level)
        offset = systematic(point["o1"], needed, gm1, g1, clamp)
        rows.append((level, point["o1"], needed, gm1, g1, clamp, offset))
    return rows


def random_offset(point, devices):
    gm1, _ = first_stage(point, devices)
    terms = []
    for device in devices:
        sensitivity = abs(point[("gm", device.instance)]) / gm1
        area = device.width * device.length * device.multiplier
        terms.append((sensitivity, COEFFICIENT[device.model], area))
    return random_sigma(terms)


def first_stage_of(runner, devices, levels):
    tails, source, gates, device = runner.pair_law()
    points = runner.pair_points(levels, devices)
    balanced = [point["o1"] for point in points]
    conductance = [first_stage(point, devices)[1] for point in points]
    return FirstStage(Curve(gates, device), Curve(tails, source), levels, balanced,
                      conductance), points


def build(runner, edge_levels, devices, levels):
    """The model of one corner, from its block runs."""
    first, points = first_stage_of(runner, devices, levels)
    stage, clamps = runner.stage_table()
    pull_up, pull_down = runner.auxiliary_tables()
    comparators = {level: level_blocks(runner, level) for level in edge_levels}
    provisional = dict(o1=1e-12, pin=1e-12, direct=1e-12, cc=1e-12, rz=1.0, up=1e-12, down=1e-12,
                       tail=1e-12)
    stage_surface = Surface(stage.x, stage.y, stage.values)
    clamp_surface = Surface(clamps.x, clamps.y, clamps.values)
    up_surface = Surface(pull_up.x, pull_up.y, pull_up.values)
    down_surface = Surface(pull_down.x, pull_down.y, pull_down.values)

    # the node run needs o1 where M6 balances M7 at its level
    probe = Buffer(runner.vdd, first, comparators, stage_surface, clamp_surface, up_surface,
                   down_surface, provisional)
    o1 = probe.needed_o1(NODE_LEVEL)
    capacitance = capacitances(runner.nodes(NODE_LEVEL, o1))
    buffer = Buffer(runner.vdd, first, comparators, stage_surface, clamp_surface, up_surface,
                    down_surface, capacitance)
    return buffer, o1, points


def offset_levels(vdd):
    return [round(level, 3) for level in np.arange(0.2, vdd - 1.6 + 1e-6, 0.05)]


def figures_of(buffer, runner, devices, o1, points, levels, root):
    figures = {}

    # settling, model against the transistors
    rise = buffer.settling(LOW, HIGH)
    fall = buffer.settling(HIGH, LOW)
    measured = runner.transistors(root)
    figures["rise_us"] = rise * 1e6
    figures["fall_us"] = fall * 1e6
    figures["transistor_rise_us"] = measured["rise_us"]
    figures["transistor_fall_us"] = measured["fall_us"]
    figures["rise_error_pct"] = 100 * abs(rise * 1e6 - measured["rise_us"]) / measured["rise_us"]
    figures["fall_error_pct"] = 100 * abs(fall * 1e6 - measured["fall_us"]) / measured["fall_us"]

    # offsets
    rows = offsets(buffer, levels, points, devices)
    middle = [abs(row[-1]) for row in rows if MID_RANGE[0] - 1e-6 <= row[0] <= MID_RANGE[1] + 1e-6]
    figures["offset_mid_mv"] = 1e3 * max(middle)
    figures["offset_wide_mv"] = 1e3 * max(abs(row[-1]) for row in rows)
    figures["offset_sigma_mv"] = 1e3 * random_offset(points[levels.index(SIGMA_LEVEL)], devices)

    # loop and noise at mid range
    pm_levels = {level: buffer.margin(level) for level in buffer.levels}
    figures["pm_deg"] = min(margin for margin, _ in pm_levels.values())
    figures["ugf_mhz"] = pm_levels[NODE_LEVEL][1] / 1e6
    frequency, pair_density = runner.pair_noise(NODE_LEVEL)
    stage_frequency, stage_density = runner.stage_noise(NODE_LEVEL, o1)
    if len(stage_frequency) != len(frequency) or not np.allclose(stage_frequency, frequency):
        raise ModelError("pair and stage noise runs differ in frequency")
    gain, first = buffer.loop(NODE_LEVEL, frequency)
    figures["noise_uv"] = 1e6 * output_noise(frequency, pair_density, stage_density, gain, first)

    # slewing
    middle_pin = (LOW + HIGH) / 2
    low_o1 = buffer.stage.x_range[0]
    figures["i7_ua"] = 1e6 * buffer.stage(low_o1, middle_pin)
    full_sink = buffer.first.tail_source(middle_pin + 1.0)
    clamped = brent_level(lambda value: buffer.clamps(value, middle_pin) - full_sink,
                          *buffer.clamps.x_range)
    figures["m6_clamped_ua"] = 1e6 * (buffer.stage(low_o1, middle_pin)
                                      - buffer.stage(clamped, middle_pin))
    found = []
    for level in (LOW, HIGH):
        errors, up, down = buffer.boost(level)
        found.append(edges(errors, up, down))
    figures["edge_up_mv"] = 1e3 * min(pair[0] for pair in found)
    figures["edge_down_mv"] = 1e3 * min(pair[1] for pair in found)
    figures["edge_mv"] = min(figures["edge_up_mv"], figures["edge_down_mv"])
    errors, up, _ = buffer.boost(HIGH)
    figures["boost_ms"] = 1e3 * float(np.max(np.gradient(up, errors)))
    figures["boost_limit_ua"] = 1e6 * float(up[-1])

    figures["cc_pf"] = buffer.cc * 1e12
    figures["rz_kohm"] = buffer.rz * 1e-3
    figures["c_o1_pf"] = buffer.c_o1 * 1e12
    figures["c_pin_pf"] = buffer.c_pin * 1e12
    figures["c_gate_pf"] = buffer.c_up * 1e12

    table = ["level_v,balanced_o1_v,needed_o1_v,gm1_us,g1_us,clamp_na,offset_mv"]
    table += [f"{level:.3f},{balanced:.5f},{needed:.5f},{gm1 * 1e6:.3f},{g1 * 1e6:.5f},"
              f"{clamp * 1e9:.4f},{offset * 1e3:.5f}"
              for level, balanced, needed, gm1, g1, clamp, offset in rows]
    return figures, table


def brent_level(function, low, high):
    if function(low) * function(high) > 0:
        raise ModelError("the low clamp never carries the pair's full current inside the table")
    return brentq(function, low, high, xtol=1e-6)


def write_edges(buffer, folder):
    for name, start, target in (("model_rise.txt", LOW, HIGH), ("model_fall.txt", HIGH, LOW)):
        time, states = buffer.edge(start, target)
        lines = ["time o1 out far"]
        lines += [f"{t:.4e} {o1:.6f} {out:.6f} {far:.6f}" for t, o1, out, far
                  in zip(time[::5], states[0][::5], states[1][::5], states[-1][::5])]
        Path(folder, name).write_text("\n".join(lines) + "\n")


def measure(found, arguments):
    try:
        vdd = float(arguments.vdd)
        devices = pair_devices(found)
        runner = blocks.Runner(arguments.folder, arguments.header, arguments.netlist, vdd)
        levels = offset_levels(vdd)
        if SIGMA_LEVEL not in levels:
            raise ModelError(f"offset levels miss {SIGMA_LEVEL} V")
        buffer, o1, points = build(runner, EDGE_LEVELS, devices, levels)
        figures, table = figures_of(buffer, runner, devices, o1, points, levels, arguments.root)
        write_edges(buffer, arguments.folder)
    except (ModelError, ExtractionError, ValueError) as error:
        raise NetlistError(str(error)) from None
    return figures, table


def main(argv=None):
    return command("model", measure, argv, required=("folder", "header", "netlist", "vdd"))


if __name__ == "__main__":
    sys.exit(main())
