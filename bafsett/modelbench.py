import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from bafsett import blocks, settle, waveform
from bafsett.model import (COEFFICIENT, HIGH, LOW, MID_RANGE, RAMP, SIGMA_LEVEL, Buffer, Clamps,
                           Curve, FirstStage, Gate, Level, ModelError, Surface, edges,
                           fit_coupling, fit_lead, half_time, onset, onset_delay, output_noise,
                           peak, random_sigma, sense_loss, settling_time, systematic)
from bafsett.netlist import NetlistError, command
from bafsett.waveform import ExtractionError

EDGE_LEVELS = (LOW, 1.5, HIGH)
NODE_LEVEL = 1.5
MEGAHERTZ = 1e6
GATE_DEPTHS = blocks.grid(0.0, 2.5, 0.1)
DEEP_GATE = 2.0
CLAMP_STEP = 0.1

# sense ramp: its rate, and the held gate's depth as a share of the depth at which the
# saturated comparator's current is zero, which is past the onset branch's cut-off
SENSE_RATE = 10e6
HELD_SHARE = 0.7


def level_blocks(runner, level):
    """The comparators at one input level. Their tables are bilinear, because the onset
    branch cuts off within one depth step, and a bicubic surface rings across that step
    into a false rest for the gate."""
    rising, falling = runner.comparator_tables(level)
    return Level(level,
                 Surface(level - rising.x, rising.y, rising.values, degree=1),
                 Surface(level - falling.x, falling.y, falling.values, degree=1))


def capacitances(nodes):
    omega = 2 * math.pi * MEGAHERTZ
    frequency, coupling = nodes["coupling"]
    direct, cc, rz = fit_coupling(frequency, coupling)
    miller = float(np.interp(MEGAHERTZ, frequency, coupling.imag)) / omega

    # a driven node's own source sees -i; the tail sees 1 A and answers in volts
    o1 = float(np.imag(-nodes["o1"]["o1"])) / omega - miller
    pin = float(np.imag(-nodes["out"]["out"])) / omega - miller
    tail = float(np.imag(1 / nodes["tail"]["tail"])) / omega
    return {"o1": o1, "pin": pin, "direct": direct, "cc": cc, "rz": rz, "tail": tail}


def gates_of(table):
    return {"up": Gate(GATE_DEPTHS, table["up"], table["up_pin"]),
            "down": Gate(GATE_DEPTHS, table["down"], table["down_pin"])}


def table_onset(time, surface, start, target, sense, depth):
    """The onset that a comparator's table alone gives for the same input step."""
    vin = start + (target - start) * np.clip(time / RAMP, 0.0, 1.0)
    current = np.array([surface(value - sense, depth) for value in vin])
    return onset(time, current)


def table_release(time, surface, start, target, sense, depth):
    vin = start + (target - start) * np.clip(time / RAMP, 0.0, 1.0)
    current = np.array([surface(value - sense, depth) for value in vin])
    return half_time(time, current)


def onset_depth(probe, surface, error, rest, sign):
    """Gate depth for a comparator's step run: from its rest to where its table current at
    the error is zero, the depth of the largest on current, which lies inside the onset
    branch's range. A gate held at rest can sit at the edge of that range, where the
    branch fires for a few hundred nanoseconds and then lets go."""
    deepest = max(probe.idle(surface, error), rest)
    depths = np.linspace(rest, deepest, 51)
    return float(depths[int(np.argmax([sign * surface(error, depth) for depth in depths]))])


def delays_of(runner, probe):
    """Each comparator's onset and release delays and its overshoot: in stepped past the
    edge and back, pin held, the other gate at rest and the stepped comparator's gate
    inside its onset branch's range. The onset delay is the fitted delay less the table's
    onset, and the release delay the time in which the transistors' current falls by half,
    less the table's."""
    found, leads, depths = {}, {}, {}
    for kind, start, target in (("rising", LOW, HIGH), ("falling", HIGH, LOW)):
        before = probe.level(start)
        up = probe.idle(before.rising, 0.0)
        down = probe.idle(before.falling, 0.0)
        if kind == "rising":
            surface = probe.level(target).rising
            up = depth = onset_depth(probe, surface, target - start, up, -1.0)
        else:
            surface = probe.level(target).falling
            down = depth = onset_depth(probe, surface, target - start, down, 1.0)
        depths[kind] = depth
        time, into_up, into_down, back = runner.comparator_step(kind, start, target, up, down,
                                                                RAMP)
        current = into_up if kind == "rising" else into_down
        first = time < back
        second = time >= back - RAMP

        delay, leads[kind] = fit_lead(time[first], current[first])
        static = table_onset(time[first], surface, start, target, start, depth)
        times = [(delay, static, onset_delay(delay, static))]

        # release at half the current: a sixth of it lingers for a few hundred
        # nanoseconds, and a charge measure would count that as a delay of the whole
        measured = half_time(time[second] - back, current[second])
        static = table_release(time[second] - back, surface, target, start, start, depth)
        times.append((measured, static, onset_delay(measured, static)))
        found[kind] = times
    return found, leads, depths


def losses_of(runner, probe):
    """Each comparator's loss of drive per V/s of sense moving toward in: gate held past the
    onset branch's cut-off, in held past the edge, and sense ramped at SENSE_RATE."""
    found = {}
    for kind, level, start, stop in (("rising", HIGH, LOW, HIGH - 0.6),
                                     ("falling", LOW, HIGH, LOW + 0.6)):
        side = probe.level(level)
        error = level - start
        up = probe.idle(side.rising, error)
        down = probe.idle(side.falling, error)
        if kind == "rising":
            up *= HELD_SHARE
        else:
            down *= HELD_SHARE
        time, into_up, into_down, duration = runner.sense_ramp(kind, level, start, stop,
                                                               SENSE_RATE, up, down)
        current = into_up if kind == "rising" else into_down
        loss, held = sense_loss(time, current, duration)
        found[kind] = (max(loss, 0.0) / SENSE_RATE, held)
    return found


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


def stage_tables(runner):
    pins, clamps = runner.stage_table()
    return (Surface(pins.x, pins.y, pins.values), Clamps(clamps.x, clamps.y, clamps.values))


def build(runner, edge_levels, devices, levels):
    """The model of one corner, from its block runs."""
    first, points = first_stage_of(runner, devices, levels)
    stage, clamps = stage_tables(runner)
    pull_up, pull_down = runner.auxiliary_tables()
    comparators = {level: level_blocks(runner, level) for level in edge_levels}
    up_surface = Surface(pull_up.x, pull_up.y, pull_up.values)
    down_surface = Surface(pull_down.x, pull_down.y, pull_down.values)

    # the node, gate and onset runs need the settled levels of a first, static model
    provisional = dict(o1=1e-12, pin=1e-12, direct=1e-12, cc=1e-12, rz=1.0, tail=1e-12)
    flat = Gate(GATE_DEPTHS, np.full(len(GATE_DEPTHS), 1e-12), np.zeros(len(GATE_DEPTHS)))
    probe = Buffer(runner.vdd, first, comparators, stage, clamps, up_surface, down_surface,
                   provisional, {"up": flat, "down": flat}, {"up": (0.0, 0.0), "down": (0.0, 0.0)})
    o1 = probe.needed_o1(NODE_LEVEL)
    capacitance = capacitances(runner.nodes(NODE_LEVEL, o1))
    gates = gates_of(runner.gate_capacitance(NODE_LEVEL, o1, GATE_DEPTHS))
    onsets, leads, lead_depths = delays_of(runner, probe)
    delays = {"up": (onsets["rising"][0][2], onsets["rising"][1][2]),
              "down": (onsets["falling"][0][2], onsets["falling"][1][2])}
    losses = losses_of(runner, probe)
    buffer = Buffer(runner.vdd, first, comparators, stage, clamps, up_surface, down_surface,
                    capacitance, gates, delays, {"up": leads["rising"], "down": leads["falling"]},
                    {"up": losses["rising"], "down": losses["falling"]},
                    {"up": lead_depths["rising"], "down": lead_depths["falling"]})
    return buffer, o1, points, onsets


def offset_levels(vdd):
    return [round(level, 3) for level in np.arange(0.2, vdd - 1.6 + 1e-6, 0.05)]


def transistor_peaks(path):
    """Peak pull-up current on the rising edge and pull-down current on the falling edge."""
    time, vin, pull_up, pull_down = waveform.load(path, "time", "v(in)", "i_up", "i_dn")
    rise, fall = settle.edges(time, vin)
    end = time[-1] + 1.0
    return (peak(time, pull_up, rise, fall if fall > rise else end),
            peak(time, pull_down, fall, rise if rise > fall else end))


def figures_of(buffer, runner, devices, o1, points, levels, root, onsets):
    figures = {}

    # settling and boost peaks, model against the transistors
    rise_time, rise_states = buffer.edge(LOW, HIGH)
    fall_time, fall_states = buffer.edge(HIGH, LOW)
    rise = settling_time(LOW, HIGH, rise_time, rise_states[1])
    fall = settling_time(HIGH, LOW, fall_time, fall_states[1])
    measured = runner.transistors(root)
    transistor_up, transistor_down = transistor_peaks(runner.path("settle.txt"))
    model_up = float(np.max(buffer.auxiliary_currents(rise_states)[0]))
    model_down = float(np.max(buffer.auxiliary_currents(fall_states)[1]))
    figures["rise_us"] = rise * 1e6
    figures["fall_us"] = fall * 1e6
    figures["transistor_rise_us"] = measured["rise_us"]
    figures["transistor_fall_us"] = measured["fall_us"]
    figures["rise_error_pct"] = 100 * abs(rise * 1e6 - measured["rise_us"]) / measured["rise_us"]
    figures["fall_error_pct"] = 100 * abs(fall * 1e6 - measured["fall_us"]) / measured["fall_us"]
    figures["rise_peak_aux_ua"] = model_up * 1e6
    figures["fall_peak_aux_ua"] = model_down * 1e6
    figures["transistor_rise_peak_aux_ua"] = transistor_up * 1e6
    figures["transistor_fall_peak_aux_ua"] = transistor_down * 1e6
    figures["peak_error_pct"] = 100 * abs(model_up - transistor_up) / transistor_up
    figures["fall_peak_error_pct"] = 100 * abs(model_down - transistor_down) / transistor_down

    # comparator onset, gates and the clamp's enable
    for kind, name in (("rising", "up"), ("falling", "down")):
        for (transistors, table, delay), step in zip(onsets[kind], ("onset", "release")):
            figures[f"{step}_{name}_ns"] = transistors * 1e9
            figures[f"table_{step}_{name}_ns"] = table * 1e9
            figures[f"{step}_delay_{name}_ns"] = delay * 1e9
    for name, ((gain, constant), (slow_gain, slow_constant)) in (("up", buffer.up_lead),
                                                                ("down", buffer.down_lead)):
        figures[f"overshoot_{name}"] = gain
        figures[f"overshoot_{name}_ns"] = constant * 1e9
        figures[f"overshoot_{name}_slow"] = slow_gain
        figures[f"overshoot_{name}_slow_ns"] = slow_constant * 1e9
    figures["step_depth_up_v"] = buffer.lead_up
    figures["step_depth_down_v"] = buffer.lead_down
    figures["sense_loss_up_per_v_us"] = buffer.up_loss[0] * 1e6
    figures["sense_loss_down_per_v_us"] = buffer.down_loss[0] * 1e6
    figures["replica_up_ua"] = buffer.up_loss[1] * 1e6
    figures["replica_down_ua"] = buffer.down_loss[1] * 1e6
    rest_up = buffer.rest_up
    rest_down = buffer.idle(buffer.level(NODE_LEVEL).falling, 0.0)
    figures["c_up_pf"] = buffer.up_gate.capacitance(rest_up) * 1e12
    figures["c_up_deep_pf"] = buffer.up_gate.capacitance(DEEP_GATE) * 1e12
    figures["c_down_pf"] = buffer.down_gate.capacitance(rest_down) * 1e12
    figures["c_down_deep_pf"] = buffer.down_gate.capacitance(DEEP_GATE) * 1e12
    figures["c_up_pin_ff"] = buffer.up_gate.pin(DEEP_GATE) * 1e15
    lifted = buffer.needed_o1(NODE_LEVEL) + CLAMP_STEP
    figures["high_clamp_idle_ua"] = -buffer.clamps(lifted, NODE_LEVEL, rest_up) * 1e6
    figures["high_clamp_boost_ua"] = -buffer.clamps(lifted, NODE_LEVEL, DEEP_GATE) * 1e6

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
    stage_frequency, stage_density = runner.stage_noise(NODE_LEVEL, o1, buffer.rest_up)
    if len(stage_frequency) != len(frequency) or not np.allclose(stage_frequency, frequency):
        raise ModelError("pair and stage noise runs differ in frequency")
    gain, first = buffer.loop(NODE_LEVEL, frequency)
    figures["noise_uv"] = 1e6 * output_noise(frequency, pair_density, stage_density, gain, first)

    # slewing
    middle_pin = (LOW + HIGH) / 2
    low_o1 = buffer.stage.x_range[0]
    figures["i7_ua"] = 1e6 * buffer.stage(low_o1, middle_pin)
    full_sink = buffer.first.tail_source(middle_pin + 1.0)
    clamped = brent_level(lambda value: buffer.clamps(value, middle_pin, DEEP_GATE) - full_sink,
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

    table = ["level_v,balanced_o1_v,needed_o1_v,gm1_us,g1_us,clamp_na,offset_mv"]
    table += [f"{level:.3f},{balanced:.5f},{needed:.5f},{gm1 * 1e6:.3f},{g1 * 1e6:.5f},"
              f"{clamp * 1e9:.4f},{offset * 1e3:.5f}"
              for level, balanced, needed, gm1, g1, clamp, offset in rows]
    return figures, table, (rise_time, rise_states), (fall_time, fall_states)


def brent_level(function, low, high):
    if function(low) * function(high) > 0:
        raise ModelError("the low clamp never carries the pair's full current inside the table")
    return brentq(function, low, high, xtol=1e-6)


def write_edges(buffer, folder, rising, falling):
    for name, (time, states) in (("model_rise.txt", rising), ("model_fall.txt", falling)):
        pull_up, pull_down = buffer.auxiliary_currents(states[:, ::5])
        lines = ["time o1 out far up_n_depth dn_depth i_up i_dn"]
        lines += [f"{t:.4e} {o1:.6f} {out:.6f} {far:.6f} {up:.5f} {down:.5f} {iu:.4e} {id_:.4e}"
                  for t, o1, out, far, up, down, iu, id_
                  in zip(time[::5], states[0][::5], states[1][::5], states[-1][::5],
                         states[3][::5], states[4][::5], pull_up, pull_down)]
        Path(folder, name).write_text("\n".join(lines) + "\n")


def measure(found, arguments):
    try:
        vdd = float(arguments.vdd)
        devices = pair_devices(found)
        runner = blocks.Runner(arguments.folder, arguments.header, arguments.netlist, vdd)
        levels = offset_levels(vdd)
        if SIGMA_LEVEL not in levels:
            raise ModelError(f"offset levels miss {SIGMA_LEVEL} V")
        buffer, o1, points, onsets = build(runner, EDGE_LEVELS, devices, levels)
        figures, table, rising, falling = figures_of(buffer, runner, devices, o1, points, levels,
                                                     arguments.root, onsets)
        write_edges(buffer, arguments.folder, rising, falling)
    except (ModelError, ExtractionError, ValueError) as error:
        raise NetlistError(str(error)) from None
    return figures, table


def main(argv=None):
    return command("modelbench", measure, argv, required=("folder", "header", "netlist", "vdd"))


if __name__ == "__main__":
    sys.exit(main())
