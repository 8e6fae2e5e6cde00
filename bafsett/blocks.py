import re
from pathlib import Path

import numpy as np

from bafsett import settle, waveform
from bafsett.netlist import NetlistError, ngspice, printed

FRONT = """* {title}
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
ib ibias 0 10u
rb ibias 0 10meg
xbias vdd 0 ibias vbp vbn tail bafsett_bias
"""

CONTROL = """.control
set wr_singlescale
set wr_vecnames
{body}.endc
.end
"""

# pair with its tail held: the tail source alone, then one pair device alone
PAIR_LAW = """xpair vdd 0 tail inp inn o1 bafsett_input_pair
vtail tail 0 {tail}
vinp inp 0 {{vdd}}
vinn inn 0 {{vdd}}
vo1 o1 0 0.9
"""

# stage: o1 and the pin held; the stage's current into the pin and the clamps' into o1
STAGE_TABLE = """xout vdd 0 vbp vbn o1 out bafsett_output_stage
vo1 o1 0 0.8
vout out 0 1.5
"""

# comparators: both auxiliary gates held at a distance from their idle rail
COMPARATOR_TABLE = """xcmp vdd 0 vbp vbn in sense up_n dn bafsett_comparators
vin in 0 {level}
vsense sense 0 {level}
vup vdd up_n 0
vdn dn 0 0
"""

AUXILIARY_TABLE = """xaux vdd 0 up_n dn out bafsett_auxiliary
vup vdd up_n 0
vdn dn 0 0
vout out 0 1.5
"""

# pair alone with o1 free, so the op finds its balanced level
PAIR_POINT = """xpair vdd 0 tail inp inn o1 bafsett_input_pair
vinp inp 0 dc {level} ac 1
vinn inn 0 {level}
"""

# o1 and the pin held at their settled levels, loaded by every block that
# reaches them; a second pair puts its inn gate on the pin, so that its gm
# current goes to a node of its own
NODES = """itail 0 tail dc 0 ac 0
xout vdd 0 vbp vbn o1 out bafsett_output_stage
vo1 o1 0 dc {o1} ac 0
vout out 0 dc {level} ac 0
vinp inp 0 {level}
xpair vdd 0 tail inp inp o1 bafsett_input_pair
ib2 ibias2 0 10u
rb2 ibias2 0 10meg
xbias2 vdd 0 ibias2 vbp2 vbn2 tail2 bafsett_bias
xfeedback vdd 0 tail2 inp out o1x bafsett_input_pair
vo1x o1x 0 {o1}
xcmp vdd 0 vbp vbn inp out up_n dn bafsett_comparators
xaux vdd 0 up_n dn out bafsett_auxiliary
iup 0 up_n dc 0 ac 0
idn 0 dn dc 0 ac 0
"""

STAGE_NOISE = """xout vdd 0 vbp vbn o1 out bafsett_output_stage
vo1 o1 0 dc {o1} ac 1
rload out load 100k
vload load 0 {level}
"""

FREQUENCIES = "dec 10 1k 1g"

# lines of an ngspice log that void its results
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"no such command|no such device|could not find a valid modelname",
                     re.I | re.M)


class Table:
    """A current over a regular grid of two node voltages, x inner, y outer."""

    def __init__(self, x, y, values):
        self.x, self.y, self.values = np.asarray(x), np.asarray(y), np.asarray(values)
        if self.values.shape != (len(self.y), len(self.x)):
            raise NetlistError(f"table of {self.values.shape} for a grid of "
                               f"{len(self.y)} x {len(self.x)}")
        if not np.all(np.isfinite(self.values)):
            raise NetlistError("table holds values that are not finite")


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


def sweep_text(source, values):
    return f"{source} {values[0]:.6g} {values[-1]:.6g} {values[1] - values[0]:.6g}"


def read_sweep(path, column, inner, outer):
    """The values of a nested dc sweep, reshaped to (outer, inner)."""
    table = waveform.read(path)
    if column not in table:
        raise NetlistError(f"{path}: no column {column}")
    scale = table["v-sweep"]
    values = table[column]
    expected = len(inner) * len(outer)
    if len(values) != expected:
        raise NetlistError(f"{path}: {len(values)} points, expected {len(inner)} x {len(outer)}")
    if not np.allclose(scale[:len(inner)], inner, atol=1e-9):
        raise NetlistError(f"{path}: sweep values do not follow the grid")
    return values.reshape(len(outer), len(inner))


class Runner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd

    def run(self, stem, title, circuit, body):
        front = FRONT.format(title=title, header=self.header, netlist=self.netlist)
        text = f"{front}{circuit}\n{CONTROL.format(body=body)}"
        output = ngspice(text, self.folder, stem)
        checked(self.path(f"{stem}.log").read_text(), stem)
        return output

    def path(self, name):
        return self.folder / name

    # large-signal tables

    def pair_law(self, tail=2.4):
        """The tail source against its voltage, and one pair device against its source-gate voltage."""
        tails = grid(0.6, self.vdd - 0.2, 0.01)
        gates = grid(tail - 2.5, tail + 0.2, 0.002)
        body = (f"dc {sweep_text('vtail', tails)}\nwrdata pair_tail.txt i(vtail)\n"
                f"alter vtail dc={tail}\nalter vinp dc={tail}\n"
                f"dc {sweep_text('vinn', gates)}\nwrdata pair_device.txt i(vtail)\n")
        self.run("pair_law", "bafsett tail source and pair device law", PAIR_LAW.format(tail=tail),
                 body)
        source = read_sweep(self.path("pair_tail.txt"), "i(vtail)", tails, [0])[0]
        held = read_sweep(self.path("pair_device.txt"), "i(vtail)", gates, [0])[0]

        # vtail takes what the tail source gives less what the device draws
        device = held[-1] - held
        return tails, source, (tail - gates)[::-1], device[::-1]

    def stage_table(self):
        o1 = grid(0.2, 1.8, 0.01)
        out = grid(0.1, self.vdd - 1.3, 0.2)
        body = (f"dc {sweep_text('vo1', o1)} {sweep_text('vout', out)}\n"
                f"wrdata stage.txt i(vout) i(vo1)\n")
        self.run("stage", "bafsett output stage currents over o1 and the pin", STAGE_TABLE, body)
        pin = read_sweep(self.path("stage.txt"), "i(vout)", o1, out)
        clamps = read_sweep(self.path("stage.txt"), "i(vo1)", o1, out)
        return Table(o1, out, pin), Table(o1, out, clamps)

    def comparator_tables(self, level):
        sense = grid(level - 0.5, level + 0.5, 0.005)
        depth = grid(0.0, 2.5, 0.1)
        stem = f"comparators_{level:.3f}"
        body = ""
        for index, value in enumerate(depth):
            body += (f"alter vup dc={value:.6g}\nalter vdn dc={value:.6g}\n"
                     f"dc {sweep_text('vsense', sense)}\n"
                     f"wrdata {stem}_{index}.txt i(vup) i(vdn)\n")
        self.run(stem, f"bafsett comparator currents into both auxiliary gates, in at {level} V",
                 COMPARATOR_TABLE.format(level=level), body)
        up, down = [], []
        for index in range(len(depth)):
            table = waveform.read(self.path(f"{stem}_{index}.txt"))
            if len(table["v-sweep"]) != len(sense) or not np.allclose(table["v-sweep"], sense, atol=1e-9):
                raise NetlistError(f"{stem}_{index}.txt does not follow the sense grid")
            # vup runs from vdd to up_n: current into up_n is -i(vup)
            up.append(-table["i(vup)"])
            down.append(table["i(vdn)"])
        return Table(sense, depth, up), Table(sense, depth, down)

    def auxiliary_tables(self):
        depth = grid(0.0, 3.0, 0.02)
        out = grid(0.1, self.vdd - 1.3, 0.2)
        body = (f"dc {sweep_text('vup', depth)} {sweep_text('vout', out)}\n"
                f"wrdata auxiliary.txt i(vout)\n")
        self.run("auxiliary", "bafsett auxiliary pull-up over its gate and the pin",
                 AUXILIARY_TABLE, body)
        up = read_sweep(self.path("auxiliary.txt"), "i(vout)", depth, out)
        body = (f"alter vup dc=0\ndc {sweep_text('vdn', depth)} {sweep_text('vout', out)}\n"
                f"wrdata auxiliary_down.txt i(vout)\n")
        self.run("auxiliary_down", "bafsett auxiliary pull-down over its gate and the pin",
                 AUXILIARY_TABLE, body)
        down = read_sweep(self.path("auxiliary_down.txt"), "i(vout)", depth, out)
        return Table(depth, out, up), Table(depth, out, down)

    # operating points

    def pair_points(self, levels, devices):
        body = ""
        probes = [(device, f"m.xpair.{device.instance}.m{device.model}") for device in devices]
        for index, level in enumerate(levels):
            body += f"alter vinp dc={level:.6g}\nalter vinn dc={level:.6g}\nop\n"
            body += f"let p{index}_o1 = v(o1)\nprint p{index}_o1\n"
            for device, path in probes:
                for quantity in ("gm", "gds"):
                    body += (f"let p{index}_{quantity}_{device.instance} = @{path}[{quantity}]\n"
                             f"print p{index}_{quantity}_{device.instance}\n")

            # every op leaves a plot behind, and lookups slow down with their number
            body += "destroy $curplot\n"
        level = levels[0]
        text = self.run("pair_points", "bafsett pair balanced level and device gm over the input",
                        PAIR_POINT.format(level=level), body)
        values = printed(text, "p")
        points = []
        for index in range(len(levels)):
            point = {"o1": values.get(f"p{index}_o1")}
            for device, _ in probes:
                for quantity in ("gm", "gds"):
                    point[(quantity, device.instance)] = values.get(
                        f"p{index}_{quantity}_{device.instance}")
            missing = [key for key, value in point.items() if value is None]
            if missing:
                raise NetlistError(f"pair_points: nothing printed for {missing[:3]}")
            points.append(point)
        return points

    # small-signal nodes at one settled level

    def nodes(self, level, o1):
        body = ""
        for index, source in enumerate(("vo1", "vout", "iup", "idn", "itail")):
            body += f"alter {source} acmag=1\nac lin 1 1meg 1meg\n"
            body += (f"let n{index}_o1 = i(vo1)\nlet n{index}_out = i(vout)\n"
                     f"let n{index}_up = v(up_n)\nlet n{index}_dn = v(dn)\n"
                     f"print real(n{index}_o1) imag(n{index}_o1) real(n{index}_out) imag(n{index}_out)\n"
                     f"print real(n{index}_up) imag(n{index}_up) real(n{index}_dn) imag(n{index}_dn)\n"
                     f"let n{index}_tail = v(tail)\nprint real(n{index}_tail) imag(n{index}_tail)\n"
                     f"alter {source} acmag=0\n")
        body += ("alter vout acmag=1\nac dec 20 100k 1g\n"
                 "let coupling_real = real(i(vo1))\nlet coupling_imag = imag(i(vo1))\n"
                 "wrdata coupling.txt coupling_real coupling_imag\n")
        text = self.run("nodes", f"bafsett node admittances at {level} V",
                        NODES.format(level=level, o1=o1), body)
        return node_admittances(text, self.path("coupling.txt"))

    # noise

    def pair_noise(self, level):
        body = (f"noise v(o1) vinp {FREQUENCIES}\nsetplot noise1\n"
                f"wrdata pair_noise.txt inoise_spectrum\n")
        self.run("pair_noise", f"bafsett pair input noise at {level} V",
                 PAIR_POINT.format(level=level), body)
        return spectrum(self.path("pair_noise.txt"))

    def stage_noise(self, level, o1):
        body = (f"noise v(out) vo1 {FREQUENCIES}\nsetplot noise1\n"
                f"wrdata stage_noise.txt inoise_spectrum\n")
        self.run("stage_noise", f"bafsett output stage noise at o1, pin at {level} V",
                 STAGE_NOISE.format(level=level, o1=o1), body)
        return spectrum(self.path("stage_noise.txt"))

    # the transistors, through the settle bench's own deck

    def transistors(self, root):
        source = Path(root, "bench", "settle.sp").read_text()
        lines = source.splitlines()
        body = "\n".join(lines[1:])
        body = re.sub(r"^\.include (\S+)", lambda match: f".include {Path(root, match.group(1))}",
                      body, flags=re.M)
        text = (f"{lines[0]}\n.include {self.header}\n.include {self.netlist}\n{body}\n")
        ngspice(text, self.folder, "transistors")
        checked(self.path("transistors.log").read_text(), "transistors")
        return settle.measure(self.path("settle.txt"))


def checked(log, stem):
    failure = FAILURE.search(log)
    if failure:
        line = log[failure.start():].splitlines()[0].strip()
        raise NetlistError(f"{stem}: ngspice reports '{line[:120]}'; see {stem}.log")


def complex_pairs(values, prefix):
    return complex(values[f"real({prefix})"], values[f"imag({prefix})"])


def node_admittances(text, coupling_path):
    values = {}
    for label, value in re.findall(r"^(\S+\(n\d_\w+\)) = (\S+)", text, re.M):
        values[label] = float(value)
    found = {}
    try:
        for index, key in enumerate(("o1", "out", "up", "dn", "tail")):
            found[key] = {name: complex_pairs(values, f"n{index}_{name}")
                          for name in ("o1", "out", "up", "dn", "tail")}
    except KeyError as error:
        raise NetlistError(f"nodes: nothing printed for {error}") from None
    table = waveform.read(coupling_path)
    if not {"frequency", "coupling_real", "coupling_imag"} <= set(table):
        raise NetlistError(f"{coupling_path}: expected frequency, real and imaginary columns")
    found["coupling"] = (table["frequency"], table["coupling_real"] + 1j * table["coupling_imag"])
    return found


def spectrum(path):
    table = waveform.read(path)
    if "inoise_spectrum" not in table or "frequency" not in table:
        raise NetlistError(f"{path}: no frequency and inoise_spectrum columns")
    frequency, density = table["frequency"], table["inoise_spectrum"]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NetlistError(f"{path}: noise density is not finite and positive")
    return frequency, density
