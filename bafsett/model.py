import math
import sys

import numpy as np
from scipy.integrate import solve_ivp, trapezoid
from scipy.interpolate import CubicSpline, RectBivariateSpline
from scipy.optimize import brentq, fsolve, least_squares

from bafsett import settle
from bafsett.waveform import MeasurementError

# data line: five sections of 2 kohm and 30 pF
SECTIONS = 5
LINE_R = 2e3
LINE_C = 30e-12

# settle bench: 0.5 V to 2.8 V and back, 15 us each
LOW, HIGH = 0.5, 2.8
EDGE_TIME = 15e-6
RAMP = 5e-9
SAMPLE = 1e-9

MID_RANGE = (1.0, 2.5)
SIGMA_LEVEL = 2.5
BOOST_CURRENT = 1e-6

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
    """A block current as a smooth function of two node voltages, held at the grid's edge."""

    def __init__(self, x, y, values):
        x, y, values = np.asarray(x, float), np.asarray(y, float), np.asarray(values, float)
        if values.shape != (len(y), len(x)):
            raise ModelError(f"surface of {values.shape} for a grid of {len(y)} x {len(x)}")
        if not np.all(np.isfinite(values)):
            raise ModelError("surface holds values that are not finite")
        if x[0] > x[-1]:
            x, values = x[::-1], values[:, ::-1]
        self.x_range = (x[0], x[-1])
        self.y_range = (y[0], y[-1])
        self.spline = RectBivariateSpline(x, y, values.T, kx=3, ky=3)

    def __call__(self, x, y):
        x = min(max(x, self.x_range[0]), self.x_range[1])
        y = min(max(y, self.y_range[0]), self.y_range[1])
        return float(self.spline.ev(x, y))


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

    def __call__(self, x):
        return float(self.spline(min(max(x, self.range[0]), self.range[1])))


class Blend:
    def __init__(self, below, above, weight):
        self.below, self.above, self.weight = below, above, weight
        self.y_range = below.y_range

    def __call__(self, x, y):
        return (1 - self.weight) * self.below(x, y) + self.weight * self.above(x, y)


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

    def __init__(self, vdd, first, levels, stage, clamps, pull_up, pull_down, capacitance):
        self.vdd = vdd
        self.first = first
        self.levels = levels          # {input level: Level}
        self.stage = stage            # M7 less M6 into the pin, over (o1, out)
        self.clamps = clamps          # o1 clamps into o1, over (o1, out)
        self.pull_up = pull_up        # into the pin, over (vdd - up_n, out)
        self.pull_down = pull_down    # into the pin, over (dn, out)
        self.c_o1 = capacitance["o1"]
        self.c_pin = capacitance["pin"]
        self.c_direct = capacitance["direct"]
        self.cc = capacitance["cc"]
        self.rz = capacitance["rz"]
        self.c_up = capacitance["up"]
        self.c_down = capacitance["down"]
        self.c_tail = capacitance["tail"]
        for name, value in capacitance.items():
            if not value > 0 or not math.isfinite(value):
                raise ModelError(f"{name}: {value} is not a positive value")

        # nodal capacitance of o1 and the pin, coupled by the direct o1-pin part
        matrix = np.array([[self.c_o1 + self.c_direct, -self.c_direct],
                           [-self.c_direct, self.c_pin + self.c_direct]])
        self.inverse = np.linalg.inv(matrix)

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

    def derivatives(self, x, vin, side, feedback=None):
        o1, out, cc, up, down, tail = x[:6]
        line = x[6:]
        inn = out if feedback is None else feedback

        i_pair, i_tail = self.first.currents(tail, vin, inn, o1)
        i_clamp = self.clamps(o1, out)
        i_stage = self.stage(o1, out)
        i_up = self.pull_up(up, out)
        i_down = self.pull_down(down, out)
        i_miller = (o1 - cc - out) / self.rz
        i_line = (out - line[0]) / LINE_R

        d_o1, d_out = self.inverse @ np.array([
            i_pair + i_clamp - i_miller,
            i_stage + i_up + i_down + i_miller - i_line])
        d_cc = i_miller / self.cc
        d_up = -side.rising(vin - out, up) / self.c_up
        d_down = side.falling(vin - out, down) / self.c_down
        d_tail = i_tail / self.c_tail

        return np.concatenate(([d_o1, d_out, d_cc, d_up, d_down, d_tail],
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
        o1 = self.needed_o1(level)
        up = self.idle(side.rising, 0.0)
        down = self.idle(side.falling, 0.0)
        tail = self.first.resting_tail(level)
        guess = np.array([o1, level, up, down, tail])

        def state(values):
            o1, out, up, down, tail = values
            return np.concatenate(([o1, out, o1 - out, up, down, tail], np.full(SECTIONS, out)))

        def residual(values):
            d = self.derivatives(state(values), level, side)
            return [d[0] * 1e-6, d[1] * 1e-6, d[3] * 1e-6, d[4] * 1e-6, d[5] * 1e-6]

        solution, info, status, message = fsolve(residual, guess, full_output=True, xtol=1e-12)
        if status != 1:
            raise ModelError(f"no settled state at {level} V: {message}")
        return state(solution)

    # large signal

    def edge(self, start, target, duration=EDGE_TIME):
        """The pin after the input steps from start to target, sampled every nanosecond."""
        x0 = self.settled(start)
        side = self.level(target)
        time = np.arange(0.0, duration + SAMPLE / 2, SAMPLE)

        def vin(t):
            return start + (target - start) * min(t / RAMP, 1.0)

        result = solve_ivp(lambda t, x: self.derivatives(x, vin(t), side), (0.0, duration), x0,
                           method="LSODA", t_eval=time, rtol=1e-6, atol=1e-7, max_step=20e-9)
        if not result.success:
            raise ModelError(f"edge {start} V to {target} V: {result.message}")
        return result.t, result.y

    def settling(self, start, target):
        time, states = self.edge(start, target)
        kind = "rising" if target > start else "falling"
        vin = np.full_like(time, target)
        try:
            return settle.settling(kind, time, vin, states[1], RAMP / 2)
        except MeasurementError as error:
            raise ModelError(f"model: {error}") from None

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


def edges(errors, up, down):
    """Dead-zone edges: |in - sense| at which each auxiliary device carries 1 uA."""
    found = []
    for current, sign in ((up, 1), (down, -1)):
        side = errors * sign > 0
        magnitude, conducting = np.abs(errors[side]), current[side]
        order = np.argsort(magnitude)
        magnitude, conducting = magnitude[order], conducting[order]
        above = np.flatnonzero(conducting >= BOOST_CURRENT)
        if above.size == 0 or above[0] == 0:
            raise ModelError("an auxiliary device never crosses 1 uA inside the table")
        index = above[0]
        found.append(float(np.interp(BOOST_CURRENT, conducting[index - 1:index + 1],
                                     magnitude[index - 1:index + 1])))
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
    """rms pin noise: pair and stage densities, the stage's referred back through
    the first stage, shaped by the closed loop T / (1 + T)."""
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


def main(argv=None):
    from bafsett.modelbench import main as bench
    return bench(argv)


if __name__ == "__main__":
    sys.exit(main())
