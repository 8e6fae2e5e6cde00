import bisect
import math

import numpy as np
from scipy.integrate import LSODA, OdeSolution, trapezoid
from scipy.interpolate import CubicSpline, RectBivariateSpline
from scipy.optimize import brentq, fsolve, least_squares

from bafsett import settle
from bafsett.waveform import MeasurementError

# data line: five sections of 2 kohm and 30 pF
SECTIONS = 5

# o1, out, the Cc node, both gates, the tail and each comparator's two lags, ahead of the line
STATES = 10
LEAD_TERMS = 2
LINE_R = 2e3
LINE_C = 30e-12

# settle bench: 0.5 V to 2.8 V and back, 15 us each
LOW, HIGH = 0.5, 2.8
EDGE_TIME = 15e-6
RAMP = 5e-9
SAMPLE = 1e-9
MAX_STEP = 20e-9

MID_RANGE = (1.0, 2.5)
SIGMA_LEVEL = 2.5
BOOST_CURRENT = 1e-6

# A comparator's onset is read as the charge it falls short of over this window, about
# the time its current takes to bring an auxiliary gate from rest to conduction. Its slow
# fold branches keep moving for microseconds, and a longer window would count that tail.
ONSET_WINDOW = 200e-9

# A comparator's overshoot is fitted over this window, which holds its decay at every corner.
LEAD_WINDOW = 1e-6

# The falling comparator's onset branch spikes within a few nanoseconds and its replica
# loop decays over a hundred, so the overshoot has a fast and a slow term. The fast term
# starts from this constant. One term is kept where it leaves this rms, or where a second
# term does not cut the rms to this fraction.
FAST_START = 5e-9
ONE_TERM_RMS = 0.02
TWO_TERM_GAIN = 0.7
LEAD_RMS = 0.5

# least held current for a sense ramp to measure a loss of drive against
RAMP_CURRENT = 0.1e-6

# kit mismatch coefficients, V um, one threshold draw per instance
COEFFICIENT = {
    "sky130_fd_pr__pfet_g5v0d10v5": 12.0e-3,
    "sky130_fd_pr__nfet_g5v0d10v5": 8.2e-3,
}


class ModelError(Exception):
    pass


def line_derivatives(pin, line, resistance=LINE_R, capacitance=LINE_C):
    """Node voltages' slopes of an RC ladder whose first resistor hangs from the pin."""
    nodes = np.concatenate(([pin], line))
    flow = -np.diff(nodes) / resistance
    return (flow - np.append(flow[1:], 0.0)) / capacitance


class Surface:
    """A block current as a function of two node voltages, held at the grid's edge: bicubic
    by default, bilinear with degree 1."""

    def __init__(self, x, y, values, degree=3):
        x, y, values = np.asarray(x, float), np.asarray(y, float), np.asarray(values, float)
        if values.shape != (len(y), len(x)):
            raise ModelError(f"surface of {values.shape} for a grid of {len(y)} x {len(x)}")
        if not np.all(np.isfinite(values)):
            raise ModelError("surface holds values that are not finite")
        if x[0] > x[-1]:
            x, values = x[::-1], values[:, ::-1]
        self.x_range = (x[0], x[-1])
        self.y_range = (y[0], y[-1])
        self.spline = RectBivariateSpline(x, y, values.T, kx=degree, ky=degree)

        # the solver calls a surface a few hundred thousand times an edge, and the spline's
        # own scalar call costs more than the arithmetic
        self.linear = degree == 1
        self.x, self.y, self.values = x.tolist(), y.tolist(), values.tolist()

    def __call__(self, x, y):
        x = min(max(x, self.x_range[0]), self.x_range[1])
        y = min(max(y, self.y_range[0]), self.y_range[1])
        if not self.linear:
            return float(self.spline.ev(x, y))
        column = min(max(bisect.bisect_right(self.x, x) - 1, 0), len(self.x) - 2)
        row = min(max(bisect.bisect_right(self.y, y) - 1, 0), len(self.y) - 2)
        u = (x - self.x[column]) / (self.x[column + 1] - self.x[column])
        v = (y - self.y[row]) / (self.y[row + 1] - self.y[row])
        below, above = self.values[row], self.values[row + 1]
        return ((1 - v) * ((1 - u) * below[column] + u * below[column + 1])
                + v * ((1 - u) * above[column] + u * above[column + 1]))


class Curve:
    """A block current against one node voltage, held at the ends."""

    def __init__(self, x, values):
        x, values = np.asarray(x, float), np.asarray(values, float)
        if len(x) < 4 or len(x) != len(values) or not np.all(np.diff(x) > 0):
            raise ModelError("curve needs at least four increasing points")
        if not np.all(np.isfinite(values)):
            raise ModelError("curve holds values that are not finite")
        self.range = (x[0], x[-1])
        self.spline = CubicSpline(x, values)
        self.breaks = x.tolist()
        self.coefficients = self.spline.c.T.tolist()

    def __call__(self, x):
        x = min(max(x, self.range[0]), self.range[1])
        index = min(bisect.bisect_right(self.breaks, x) - 1, len(self.breaks) - 2)
        step = x - self.breaks[index]
        a, b, c, d = self.coefficients[index]
        return ((a * step + b) * step + c) * step + d


class Blend:
    def __init__(self, below, above, weight):
        self.below, self.above, self.weight = below, above, weight
        self.y_range = below.y_range

    def __call__(self, x, y):
        return (1 - self.weight) * self.below(x, y) + self.weight * self.above(x, y)


class Clamps:
    """The o1 clamps' current into o1: a curve over o1 for each depth of up_n below vdd,
    linear between depths. They draw nothing from the pin, which is taken only to match
    the stage's arguments."""

    def __init__(self, o1, depths, values):
        depths, values = np.asarray(depths, float), np.asarray(values, float)
        if values.ndim != 2 or len(depths) == 0 or values.shape[0] != len(depths):
            raise ModelError(f"clamp table of {values.shape} for {len(depths)} depths")
        if not np.all(np.diff(depths) > 0):
            raise ModelError("up_n depths of the clamp table do not increase")
        self.depths = depths
        self.curves = [Curve(o1, row) for row in values]
        self.x_range = self.curves[0].range

    def __call__(self, o1, out, depth=0.0):
        if len(self.curves) == 1:
            return self.curves[0](o1)
        depth = min(max(depth, self.depths[0]), self.depths[-1])
        upper = min(int(np.searchsorted(self.depths, depth, side="right")), len(self.depths) - 1)
        lower = upper - 1
        weight = (depth - self.depths[lower]) / (self.depths[upper] - self.depths[lower])
        return (1 - weight) * self.curves[lower](o1) + weight * self.curves[upper](o1)


class Gate:
    """An auxiliary gate: its capacitance, and the part of it to the pin, against its
    distance from the idle rail."""

    def __init__(self, depths, capacitance, pin):
        capacitance, pin = np.asarray(capacitance, float), np.asarray(pin, float)
        if not np.all(capacitance > 0):
            raise ModelError("gate capacitance is not positive at every depth")
        # the pin's share is a transcapacitance of the charge model, a few femtofarads
        # below zero where the auxiliary device is off
        if not np.all(np.abs(pin) < capacitance):
            raise ModelError("gate-to-pin capacitance is not below the gate's own")
        self.capacitance = Curve(depths, capacitance)
        self.pin = Curve(depths, pin)

    def slope(self, current, pin_slope, depth):
        """Rate of the gate voltage: the comparator's current plus what the pin couples in."""
        return (current + self.pin(depth) * pin_slope) / self.capacitance(depth)


class History:
    """The pin over the steps already taken, for the comparators' delayed view of it."""

    def __init__(self, start, value):
        self.start, self.value = start, value
        self.ends, self.pieces = [], []

    def add(self, end, piece):
        self.ends.append(end)
        self.pieces.append(piece)

    def __call__(self, t):
        if t <= self.start or not self.ends:
            return self.value
        index = bisect.bisect_left(self.ends, t)
        if index == len(self.ends):
            return float(self.pieces[-1](self.ends[-1])[1])
        return float(self.pieces[index](t)[1])


class Level:
    """The comparators with the input at one level."""

    def __init__(self, level, rising, falling):
        self.level = level
        self.rising = rising      # into up_n, over (in - sense, vdd - up_n)
        self.falling = falling    # into dn, over (in - sense, dn)


class FirstStage:
    """Pair and mirror: one device law, the tail source, and the settled o1 side.

    Each pair device carries device(tail - gate); the mirror copies M1's current
    into o1, and o1 leaves its balanced level through the output conductance g1.
    """

    def __init__(self, device, tail_source, levels, balanced, conductance):
        self.device = device
        self.tail_source = tail_source
        self.balanced = Curve(levels, balanced)
        self.conductance = Curve(levels, conductance)

    def currents(self, tail, vin, inn, o1):
        left = max(self.device(tail - inn), 0.0)
        right = max(self.device(tail - vin), 0.0)
        into_o1 = right - left - self.conductance(vin) * (o1 - self.balanced(vin))
        into_tail = self.tail_source(tail) - left - right
        return into_o1, into_tail

    def resting_tail(self, level):
        half = self.tail_source(level + 1.0) / 2
        low, high = self.device.range
        return level + brentq(lambda gate: self.device(gate) - half, max(low, 0.0), high)


class Buffer:
    """Bafsett as its node equations, with currents from the block runs of one corner."""

    def __init__(self, vdd, first, levels, stage, clamps, pull_up, pull_down, capacitance,
                 gates, delays, leads=None, losses=None, lead_depths=None):
        self.vdd = vdd
        self.first = first
        self.levels = levels          # {input level: Level}
        self.stage = stage            # M7 less M6 into the pin, over (o1, out)
        self.clamps = clamps          # o1 clamps into o1, over (o1, out, up_n depth)
        self.pull_up = pull_up        # into the pin, over (vdd - up_n, out)
        self.pull_down = pull_down    # into the pin, over (dn, out)
        self.up_gate = gates["up"]
        self.down_gate = gates["down"]
        self.c_o1 = capacitance["o1"]
        self.c_pin = capacitance["pin"]
        self.c_direct = capacitance["direct"]
        self.cc = capacitance["cc"]
        self.rz = capacitance["rz"]
        self.c_tail = capacitance["tail"]
        for name, value in capacitance.items():
            if not value > 0 or not math.isfinite(value):
                raise ModelError(f"{name}: {value} is not a positive value")
        for name, pair in delays.items():
            if len(pair) != 2 or not all(value >= 0 and math.isfinite(value) for value in pair):
                raise ModelError(f"{name} comparator: {pair} are not an onset and a release delay")

        # (gain, time constant) of each term of each comparator's overshoot
        none = ((0.0, 0.0),) * LEAD_TERMS
        leads = leads or {"up": none, "down": none}
        for name in ("up", "down"):
            if not lead_terms(leads[name]):
                raise ModelError(f"{name} comparator: {leads[name]} are not {LEAD_TERMS} pairs "
                                 f"of a gain and a time constant")
        self.up_lead = tuple(term if term[1] > 0 else (0.0, 0.0) for term in leads["up"])
        self.down_lead = tuple(term if term[1] > 0 else (0.0, 0.0) for term in leads["down"])

        # (drive lost per V/s of sense moving toward in, replica path's current)
        losses = losses or {"up": (0.0, 0.0), "down": (0.0, 0.0)}
        for name, pair in losses.items():
            if len(pair) != 2 or not all(value >= 0 and math.isfinite(value) for value in pair):
                raise ModelError(f"{name} comparator: {pair} are not a loss per V/s and a "
                                 f"replica current")
        self.up_loss, self.down_loss = losses["up"], losses["down"]

        # (onset, release); a delay shorter than the input's ramp cannot show in the edge,
        # and would hold every solver step below it
        self.up_delays = tuple(value if value >= RAMP else 0.0 for value in delays["up"])
        self.down_delays = tuple(value if value >= RAMP else 0.0 for value in delays["down"])

        # nodal capacitance of o1 and the pin, coupled by the direct o1-pin part
        matrix = np.array([[self.c_o1 + self.c_direct, -self.c_direct],
                           [-self.c_direct, self.c_pin + self.c_direct]])
        self.inverse = np.linalg.inv(matrix)

        # both gates' settled depths at mid range
        self.rest_up = self.rest_down = 0.0
        if levels:
            known = sorted(levels)
            self.rest_up = self.idle(levels[known[len(known) // 2]].rising, 0.0)
            self.rest_down = self.idle(levels[known[len(known) // 2]].falling, 0.0)

        # gate depths of the step runs, at which the overshoot's reference is read
        lead_depths = lead_depths or {"up": self.rest_up, "down": self.rest_down}
        self.lead_up, self.lead_down = lead_depths["up"], lead_depths["down"]

    def level(self, value):
        """Comparators at an input level, blended between the two nearest block runs."""
        if value in self.levels:
            return self.levels[value]
        known = sorted(self.levels)
        if len(known) < 2 or not known[0] < value < known[-1]:
            raise ModelError(f"no block run with the input at or around {value} V")
        upper = next(level for level in known if level > value)
        lower = known[known.index(upper) - 1]
        weight = (value - lower) / (upper - lower)
        below, above = self.levels[lower], self.levels[upper]
        return Level(value, Blend(below.rising, above.rising, weight),
                     Blend(below.falling, above.falling, weight))

    # node equations

    def derivatives(self, x, vin, side, feedback=None, seen=None):
        """Slopes of every state. seen holds the input error each comparator acts on,
        which lags the present one by its onset delay; by default it is vin - out."""
        o1, out, cc, up, down, tail = x[:6]
        lags_up, lags_down = x[6:6 + LEAD_TERMS], x[6 + LEAD_TERMS:STATES]
        line = x[STATES:]
        inn = out if feedback is None else feedback
        seen_up, seen_down = (vin - out, vin - out) if seen is None else seen

        # currents into o1, the pin and the tail
        i_pair, i_tail = self.first.currents(tail, vin, inn, o1)
        i_clamp = self.clamps(o1, out, up)
        i_stage = self.stage(o1, out)
        i_up = self.pull_up(up, out)
        i_down = self.pull_down(down, out)
        i_miller = (o1 - cc - out) / self.rz
        i_line = (out - line[0]) / LINE_R

        d_o1, d_out = self.inverse @ np.array([
            i_pair + i_clamp - i_miller,
            i_stage + i_up + i_down + i_miller - i_line])
        d_cc = i_miller / self.cc

        # comparators: table current plus the overshoot of their slow internal nodes
        into_up, d_lags_up = overshoot(side.rising(seen_up, up),
                                       side.rising(seen_up, self.lead_up), lags_up, self.up_lead,
                                       -1.0)
        into_down, d_lags_down = overshoot(side.falling(seen_down, down),
                                           side.falling(seen_down, self.lead_down), lags_down,
                                           self.down_lead, 1.0)

        # the pair's source node follows sense, and takes its share of the tail
        into_up = driven(into_up, -1.0, self.up_loss[0] * d_out, self.up_loss[1])
        into_down = driven(into_down, 1.0, -self.down_loss[0] * d_out, self.down_loss[1])

        # gates: depth below vdd for up_n, above vss for dn
        d_up = -self.up_gate.slope(into_up, d_out, up)
        d_down = self.down_gate.slope(into_down, d_out, down)
        d_tail = i_tail / self.c_tail

        return np.concatenate(([d_o1, d_out, d_cc, d_up, d_down, d_tail], d_lags_up, d_lags_down,
                               line_derivatives(out, line)))

    # settled state

    def needed_o1(self, out):
        """o1 at which M6 sinks exactly what M7 sources, at this pin level."""
        low, high = self.stage.x_range
        if self.stage(low, out) * self.stage(high, out) > 0:
            raise ModelError(f"M6 cannot balance M7 with the pin at {out:.3f} V")
        return brentq(lambda o1: self.stage(o1, out), low, high, xtol=1e-7)

    def idle(self, surface, sense_error):
        """Gate depth at which a comparator's output current is zero."""
        low, high = surface.y_range
        current = lambda depth: surface(sense_error, depth)
        if current(low) * current(high) > 0:
            return low if abs(current(low)) < abs(current(high)) else high
        return brentq(current, low, high, xtol=1e-6)

    def settled(self, level):
        side = self.level(level)
        up = self.idle(side.rising, 0.0)
        down = self.idle(side.falling, 0.0)
        o1 = self.needed_o1(level)
        tail = self.first.resting_tail(level)
        guess = np.array([o1, level, up, down, tail])

        def state(values):
            o1, out, up, down, tail = values
            lag_up = side.rising(level - out, self.lead_up)
            lag_down = side.falling(level - out, self.lead_down)
            return np.concatenate(([o1, out, o1 - out, up, down, tail],
                                   np.full(LEAD_TERMS, lag_up), np.full(LEAD_TERMS, lag_down),
                                   np.full(SECTIONS, out)))

        def residual(values):
            d = self.derivatives(state(values), level, side)
            return [d[0] * 1e-6, d[1] * 1e-6, d[3] * 1e-6, d[4] * 1e-6, d[5] * 1e-6]

        solution, info, status, message = fsolve(residual, guess, full_output=True, xtol=1e-12)
        if status != 1:
            raise ModelError(f"no settled state at {level} V: {message}")
        return state(solution)

    # large signal

    def edge(self, start, target, duration=EDGE_TIME):
        """Every state after the input steps from start to target, sampled every nanosecond.

        Each comparator acts on the input error as it stood one delay earlier: its onset
        delay while it turns on and its release delay while it turns off. The steps are
        kept within the shortest delay, so that the delayed pin always lies in a step
        already taken.
        """
        x0 = self.settled(start)
        side = self.level(target)
        time = np.arange(0.0, duration + SAMPLE / 2, SAMPLE)
        history = History(0.0, x0[1])
        delays = [value for value in self.up_delays + self.down_delays if value > 0]
        longest_step = min([MAX_STEP] + delays)

        def vin(t):
            return start + (target - start) * min(max(t / RAMP, 0.0), 1.0)

        def error(t, out, delay):
            if delay == 0:
                return vin(t) - out
            return vin(t - delay) - history(t - delay)

        def slopes(t, x):
            seen = (seen_error(error(t, x[1], self.up_delays[0]),
                               error(t, x[1], self.up_delays[1]), self.up_delays, 1.0),
                    seen_error(error(t, x[1], self.down_delays[0]),
                               error(t, x[1], self.down_delays[1]), self.down_delays, -1.0))
            return self.derivatives(x, vin(t), side, seen=seen)

        solver = LSODA(slopes, 0.0, x0, duration, rtol=1e-6, atol=1e-7, max_step=longest_step)
        ends, pieces = [0.0], []
        while solver.status == "running":
            message = solver.step()
            if solver.status == "failed":
                raise ModelError(f"edge {start} V to {target} V: {message}")
            piece = solver.dense_output()
            history.add(solver.t, piece)
            ends.append(solver.t)
            pieces.append(piece)
        return time, OdeSolution(ends, pieces)(time)

    def settling(self, start, target):
        time, states = self.edge(start, target)
        return settling_time(start, target, time, states[1])

    def auxiliary_currents(self, states):
        """Pull-up current into the pin and pull-down current out of it, over an edge."""
        out, up, down = states[1], states[3], states[4]
        pull_up = np.array([self.pull_up(gate, pin) for gate, pin in zip(up, out)])
        pull_down = np.array([-self.pull_down(gate, pin) for gate, pin in zip(down, out)])
        return pull_up, pull_down

    # small signal, with the pair's inn input split from the pin

    def linear(self, level, step=1e-5):
        x0 = self.settled(level)
        side = self.level(level)
        size = len(x0)
        a = np.zeros((size, size))
        for column in range(size):
            shift = np.zeros(size)
            shift[column] = step
            a[:, column] = (self.derivatives(x0 + shift, level, side, feedback=x0[1])
                            - self.derivatives(x0 - shift, level, side, feedback=x0[1])) / (2 * step)
        b = (self.derivatives(x0, level, side, feedback=x0[1] + step)
             - self.derivatives(x0, level, side, feedback=x0[1] - step)) / (2 * step)
        return a, b

    def loop(self, level, frequency):
        """Loop gain broken at inn, and o1 against the pair's input."""
        a, b = self.linear(level)
        identity = np.eye(len(b))
        gain, first = [], []
        for f in frequency:
            response = np.linalg.solve(2j * math.pi * f * identity - a, b)
            gain.append(-response[1])
            first.append(-response[0])
        return np.array(gain), np.array(first)

    def margin(self, level):
        frequency = np.logspace(3, 9, 1201)
        gain, _ = self.loop(level, frequency)
        magnitude = np.abs(gain)
        crossing = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
        if crossing.size == 0:
            raise ModelError(f"loop gain at {level} V never falls through unity")
        index = crossing[0]
        fraction = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
        unity = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
        phase = np.degrees(np.unwrap(np.angle(gain)))
        return 180.0 + float(np.interp(math.log(unity), np.log(frequency), phase)), unity

    # boost, statically

    def boost(self, level):
        """Pull-up and pull-down current against in - sense, each gate at its settled depth."""
        side = self.level(level)
        errors = np.linspace(-0.5, 0.5, 1001)
        up, down = [], []
        for error in errors:
            out = level - error
            up.append(self.pull_up(self.idle(side.rising, error), out))
            down.append(-self.pull_down(self.idle(side.falling, error), out))
        return errors, np.array(up), np.array(down)


def overshoot(table, reference, lags, lead, sign):
    """A comparator's current, and the slopes of its lags. The reference is the table
    current with the gate at rest, and its lead over each lag, as a fraction of itself,
    raises the table current by up to that term's gain times. Only the input error then
    drives the overshoot, not the gate's own motion. sign is the direction of the current
    that turns the comparator's device on (-1 into up_n, +1 into dn): a released
    comparator shows no overshoot in its step run, so the table current is raised only
    while the reference lies on the on side and has moved further that way than its lag.
    Each fraction is limited to one, because near the edge the reference is close to zero."""
    scale = max(abs(reference), BOOST_CURRENT)
    raised, slopes = 1.0, []
    for lag, (gain, constant) in zip(lags, lead):
        if constant <= 0:
            slopes.append(0.0)
            continue
        if sign * reference > 0:
            raised += gain * min(max(sign * (reference - lag) / scale, 0.0), 1.0)
        slopes.append((reference - lag) / constant)
    return table * raised, np.array(slopes)


def driven(current, sign, loss, replica):
    """A comparator's current with the share of its drive that sense's motion takes. sign is
    the direction of the on current, loss the fraction taken, from the rate of sense, and
    replica the current of the replica path alone, held past the onset branch's cut-off.
    The onset branch's current is set by its own bias, so the loss reaches no more of the
    current than the replica path carries."""
    if sign * current <= 0 or loss <= 0:
        return current
    return current - sign * min(loss, 1.0) * min(abs(current), replica)


def sense_loss(time, current, duration):
    """Fraction of a held comparator's current lost over the middle half of a sense ramp
    that starts at time 0 and lasts duration, and the magnitude of that current before the
    ramp."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) < 10 or len(time) != len(current) or not np.all(np.diff(time) > 0):
        raise ModelError("sense ramp: the waveform needs ten or more samples in increasing time")
    if not np.all(np.isfinite(current)):
        raise ModelError("sense ramp: the current is not finite")
    if not duration > 0 or time[0] > -duration / 4 or time[-1] < duration:
        raise ModelError("sense ramp: the waveform does not span the ramp and a lead-in")
    before = (time >= -duration / 4) & (time < 0.0)
    during = (time >= duration / 4) & (time <= 3 * duration / 4)
    if before.sum() < 3 or during.sum() < 3:
        raise ModelError("sense ramp: too few samples before or during the ramp")
    held = float(np.mean(current[before]))
    if abs(held) < RAMP_CURRENT:
        raise ModelError(f"sense ramp: the held current is only {held * 1e9:.1f} nA")
    return 1.0 - float(np.mean(current[during])) / held, abs(held)


def lead_terms(terms):
    """Whether terms are LEAD_TERMS pairs of a gain and a time constant, none negative."""
    try:
        return len(terms) == LEAD_TERMS and all(
            len(term) == 2 and all(value >= 0 and math.isfinite(value) for value in term)
            for term in terms)
    except TypeError:
        return False


def seen_error(early, late, delays, sign):
    """The error a comparator acts on, from the error one onset delay ago (early) and one
    release delay ago (late). sign is +1 for the rising comparator, which turns on with a
    positive error, and -1 for the falling one. With the release delay the longer, the
    larger drive of the two is seen, so the comparator turns on after its onset delay and
    off after its release delay; with it the shorter, the smaller drive is seen."""
    onset, release = delays
    pick = max if release >= onset else min
    return sign * pick(sign * early, sign * late)


def settling_time(start, target, time, pin):
    kind = "rising" if target > start else "falling"
    vin = np.full_like(time, target)
    try:
        return settle.settling(kind, time, vin, pin, RAMP / 2)
    except MeasurementError as error:
        raise ModelError(f"model: {error}") from None


# comparator onset

def onset(time, current, window=ONSET_WINDOW):
    """Onset of a current stepped at time 0: the time its final value would need to deliver
    the charge that it falls short of over the window, so that a delayed, instant current
    carries the same charge into a gate."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) < 10 or len(time) != len(current) or not np.all(np.diff(time) > 0):
        raise ModelError("onset: the waveform needs ten or more samples in increasing time")
    if not np.all(np.isfinite(current)):
        raise ModelError("onset: the current is not finite")
    if not (time[0] <= 0.0 and time[-1] >= window):
        raise ModelError("onset: the waveform does not span the step and the window")
    initial = float(np.interp(0.0, time, current))
    tail = time >= time[-1] - 0.1 * (time[-1] - max(time[0], 0.0))
    final = float(np.mean(current[tail]))
    change = final - initial
    if abs(change) < BOOST_CURRENT:
        raise ModelError(f"onset: the current moves by only {change * 1e6:.3f} uA after the step")
    if np.ptp(current[tail]) > 0.1 * abs(change):
        raise ModelError("onset: the current is still moving at the end of the waveform")
    inside = (time > 0.0) & (time < window)
    grid = np.concatenate(([0.0], time[inside], [window]))
    shortfall = 1.0 - (np.interp(grid, time, current) - initial) / change
    return float(trapezoid(shortfall, grid))


def fit_lead(time, current, window=LEAD_WINDOW):
    """Delay and overshoot terms of a current stepped at time 0, from
        r(t) = ramp(t) (1 + g1 exp(-(t - start) / t1) + g2 exp(-(t - start) / t2))
    where r is the current's change over its final change and the ramp rises from 0 to 1
    after the start. Returns the delay to the middle of the ramp, and the terms
    ((g1, t1), (g2, t2)), the faster first. A step that one term fits gets a second term
    of no gain."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) < 10 or len(time) != len(current) or not np.all(np.diff(time) > 0):
        raise ModelError("lead: the waveform needs ten or more samples in increasing time")
    if not np.all(np.isfinite(current)):
        raise ModelError("lead: the current is not finite")
    if not (time[0] <= 0.0 and time[-1] >= window):
        raise ModelError("lead: the waveform does not span the step and the window")
    initial = float(np.interp(0.0, time, current))
    tail = time >= time[-1] - 0.1 * (time[-1] - max(time[0], 0.0))
    change = float(np.mean(current[tail])) - initial
    if abs(change) < BOOST_CURRENT:
        raise ModelError(f"lead: the current moves by only {change * 1e6:.3f} uA after the step")
    if np.ptp(current[tail]) > 0.1 * abs(change):
        raise ModelError("lead: the current is still moving at the end of the waveform")

    # uniform samples, so that the fast first nanoseconds do not outweigh the decay; the
    # fit runs in samples, because the optimizer's steps go wrong on values near 1e-9
    span = window / SAMPLE
    t = np.arange(0.0, span + 0.5)
    response = (np.interp(t * SAMPLE, time, current) - initial) / change

    def shape(values):
        start, width, terms = values[0], values[1], values[2:].reshape(-1, 2)
        after = np.clip(t - start, 0.0, None)
        ramp = np.clip((t - start) / width, 0.0, 1.0)
        return ramp * (1.0 + sum(gain * np.exp(-after / constant) for gain, constant in terms))

    def fitted(guess):
        count = (len(guess) - 2) // 2
        low = [0.0, 0.5] + [0.0, 1.0] * count
        high = [span / 2, span / 20] + [50.0, span] * count
        result = least_squares(lambda values: shape(values) - response, guess,
                               bounds=(low, high))
        return result.x, float(np.sqrt(np.mean(result.fun ** 2)))

    start = float(t[np.argmax(response > 0.5)])
    excess = max(float(np.max(response)) - 1.0, 0.0)
    one, one_rms = fitted([start, 1.0, excess, span / 4])
    two, two_rms = fitted([start, 1.0, excess, FAST_START / SAMPLE, 0.2 * excess, span / 4])
    if min(one_rms, two_rms) > LEAD_RMS:
        raise ModelError("lead: the stepped current does not follow a delayed overshoot")
    # gains are referred to the middle of the ramp, the delay that the model applies
    if one_rms <= ONE_TERM_RMS or two_rms > TWO_TERM_GAIN * one_rms:
        start, width, terms = one[0], one[1], [one[2:4]]
    else:
        start, width, terms = two[0], two[1], [two[2:4], two[4:6]]
    terms = sorted((float(gain * math.exp(-width / 2 / constant)), float(constant * SAMPLE))
                   for gain, constant in terms)
    terms = sorted(terms, key=lambda term: term[1]) + [(0.0, 0.0)] * (LEAD_TERMS - len(terms))
    return float((start + width / 2) * SAMPLE), tuple(terms)


def half_time(time, current):
    """Time after 0 at which a stepped current has first covered half of its change."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) < 10 or len(time) != len(current) or not np.all(np.diff(time) > 0):
        raise ModelError("half time: the waveform needs ten or more samples in increasing time")
    if not np.all(np.isfinite(current)) or not time[0] <= 0.0 < time[-1]:
        raise ModelError("half time: the current is not finite or does not span the step")
    initial = float(np.interp(0.0, time, current))
    tail = time >= time[-1] - 0.1 * (time[-1] - max(time[0], 0.0))
    change = float(np.mean(current[tail])) - initial
    if abs(change) < BOOST_CURRENT:
        raise ModelError(f"half time: the current moves by only {change * 1e6:.3f} uA")
    after = time > 0.0
    covered = (current[after] - initial) / change
    index = int(np.argmax(covered >= 0.5))
    if covered[index] < 0.5:
        raise ModelError("half time: the current never covers half of its change")
    if index == 0:
        return float(time[after][0])
    before = time[after][index - 1], covered[index - 1]
    return float(np.interp(0.5, [before[1], covered[index]], [before[0], time[after][index]]))


def onset_delay(measured, static):
    """Delay of a comparator: its onset in the transistors less that of its table. A
    comparator that runs ahead of its table gets none, since the pin's history cannot be
    read ahead."""
    delay = measured - static
    if not math.isfinite(delay):
        raise ModelError("onset delay is not finite")
    return max(delay, 0.0)


def peak(time, current, start, end):
    """Largest current between two instants."""
    inside = (time >= start) & (time < end)
    if not np.any(inside):
        raise ModelError(f"no samples between {start * 1e6:.3f} us and {end * 1e6:.3f} us")
    return float(np.max(current[inside]))


def edges(errors, up, down):
    """Dead-zone edges: the overdrive (in - sense for the pull-up, sense - in for the
    pull-down) at which each auxiliary device first carries 1 uA, below zero where it
    conducts with no overdrive at all."""
    found = []
    for current, sign in ((up, 1), (down, -1)):
        order = np.argsort(errors * sign)
        overdrive, conducting = (errors * sign)[order], current[order]
        above = np.flatnonzero(conducting >= BOOST_CURRENT)
        if above.size == 0 or above[0] == 0:
            raise ModelError("an auxiliary device never crosses 1 uA inside the table")
        index = above[0]
        found.append(float(np.interp(BOOST_CURRENT, conducting[index - 1:index + 1],
                                     overdrive[index - 1:index + 1])))
    return found


# offsets

def systematic(balanced, needed, gm1, g1, clamp):
    """out - in of the settled loop: the first stage must absorb its own imbalance.

    The pair sinks gm1 (in - out) + g1 (o1 - balanced) from o1, and the clamps
    source clamp into it, so at o1 = needed:
        out - in = (g1 (needed - balanced) - clamp) / gm1
    """
    return (g1 * (needed - balanced) - clamp) / gm1


def random_sigma(devices):
    """Input-referred sigma: each device's threshold draw times gm_i / gm1."""
    variance = 0.0
    for sensitivity, coefficient, area in devices:
        variance += (sensitivity * coefficient / math.sqrt(area)) ** 2
    return math.sqrt(variance)


# noise

def output_noise(frequency, pair_density, stage_density, loop_gain, first_gain):
    """Estimate of the rms pin noise: pair and stage densities, the stage's
    referred back through the first stage, shaped by the closed loop T / (1 + T).
    The referral holds within the loop's bandwidth; above it the stage's noise
    reaches the pin through Cc and the line's first section, which this leaves
    out, so the estimate reads low at the pin."""
    referred = pair_density ** 2 + stage_density ** 2 / np.abs(first_gain) ** 2
    closed = np.abs(loop_gain / (1 + loop_gain)) ** 2
    return math.sqrt(trapezoid(referred * closed, frequency))


def fit_coupling(frequency, admittance):
    """Direct capacitance plus Cc in series with Rz, from o1-to-pin admittance."""
    omega = 2 * math.pi * np.asarray(frequency)

    def model(values):
        direct, cc, rz = np.exp(values)
        return 1j * omega * direct + 1j * omega * cc / (1 + 1j * omega * rz * cc)

    def residual(values):
        error = (model(values) - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    low = float(np.imag(admittance[0]) / omega[0])
    if not low > 0:
        raise ModelError("o1-to-pin admittance is not capacitive at low frequency")
    start = np.log([0.1 * low, 0.9 * low, 1e3])
    result = least_squares(residual, start)
    direct, cc, rz = np.exp(result.x)
    worst = float(np.max(np.abs(residual(result.x))))
    if worst > 0.05:
        raise ModelError(f"Cc and Rz do not fit the o1-to-pin admittance ({100 * worst:.1f}% off)")
    return direct, cc, rz
