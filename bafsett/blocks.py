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
{bias}
"""

CONTROL = """.control
set wr_singlescale
set wr_vecnames
{body}.endc
.end
"""

# pair with its tail held: the tail source alone, then one pair device alone
PAIR_LAW = """{pair}
vtail tail 0 {tail}
vinp inp 0 {{vdd}}
vinn inn 0 {{vdd}}
vo1 o1 0 0.9
"""

# stage: o1, the pin and up_n held; the stage's current into the pin and the clamps' into o1
STAGE_TABLE = """{stage}
vo1 o1 0 {o1}
vout out 0 1.5
{enable}"""

# comparators: both auxiliary gates held at a distance from their idle rail, sense ramped
COMPARATOR_TABLE = """{comparators}
vin in 0 {level}
vsense sense 0 pwl {ramp}
vup vdd up_n 0
vdn dn 0 0
"""

AUXILIARY_TABLE = """{auxiliary}
vup vdd up_n 0
vdn dn 0 0
vout out 0 1.5
"""

# pair alone with o1 free, so the op finds its balanced level
PAIR_POINT = """{pair}
vinp inp 0 dc {level} ac 1
vinn inn 0 {level}
"""

# o1 and the pin held at their settled levels, loaded by every block that
# reaches them; a second pair puts its inn gate on the pin, so that its gm
# current goes to a node of its own; both auxiliary gates are held at ac by
# 1 F, so the pin reads its own capacitance and not the boost loop, which turns
# inductive wherever an auxiliary device conducts
NODES = """itail 0 tail dc 0 ac 0
{stage}
vo1 o1 0 dc {o1} ac 0
vout out 0 dc {level} ac 0
vinp inp 0 {level}
{pair}
ib2 ibias2 0 10u
rb2 ibias2 0 10meg
{bias2}
{feedback}
vo1x o1x 0 {o1}
{comparators}
{auxiliary}
iup 0 up_n dc 0 ac 0
idn 0 dn dc 0 ac 0
cgup up_n vdd 1
cgdn dn 0 1
"""

# both auxiliary gates held, with every block that reaches them: the
# comparators' outputs, the auxiliary devices and the clamp's enable
GATES = """{comparators}
{auxiliary}
{stage}
vin in 0 {level}
vsense sense 0 {level}
vo1 o1 0 {o1}
vout out 0 dc {level} ac 0
vup vdd up_n dc 0 ac 0
vdn dn 0 dc 0 ac 0
"""

# the input steps past the edge and back, with the pin and both gates held
STEP = """{comparators}
vin in 0 {wave}
vsense sense 0 {start}
vup vdd up_n {up}
vdn dn 0 {down}
"""

# in held past the edge and both gates held, while sense ramps toward in
SENSE_RAMP = """{comparators}
vin in 0 {level}
vsense sense 0 {wave}
vup vdd up_n {up}
vdn dn 0 {down}
"""

STAGE_NOISE = """{stage}
vo1 o1 0 dc {o1} ac 1
rload out load 100k
vload load 0 {level}
{enable}"""

FREQUENCIES = "dec 10 1k 1g"

# The comparator tables ramp sense by one grid step a millisecond, with a corner at every
# grid value, and are read at the corners. A dc sweep fails to converge from point to point
# while in sits between about 1.3 V and 2.3 V, and dynamic gmin stepping then costs about
# 25 ms a point. The ramp is slow enough to be static at every corner of the waveform.
SENSE_STEP_TIME = 1e-3

# the clamps' enable: the deepest up_n tabled, the layers placed where it moves, the least
# current change that counts as an enable, and one layer this far ahead of its start
ENABLE_DEEPEST = 3.0
ENABLE_LAYERS = 9
ENABLE_CURRENT = 1e-6
ENABLE_MARGIN = 0.2
GATE_FREQUENCY = 1e6

# ports every leaf must have, and those a leaf may have
PORTS = {
    "bafsett_bias": ("vdd", "vss", "ibias", "vbp", "vbn", "tail"),
    "bafsett_input_pair": ("vdd", "vss", "tail", "inp", "inn", "o1"),
    "bafsett_output_stage": ("vdd", "vss", "vbp", "vbn", "o1", "out"),
    "bafsett_comparators": ("vdd", "vss", "vbp", "vbn", "in", "sense", "up_n", "dn"),
    "bafsett_auxiliary": ("vdd", "vss", "up_n", "dn", "out"),
}
OPTIONAL_PORTS = {"bafsett_output_stage": ("up_n",)}

SUBCKT = re.compile(r"^(?:\*\*)?\.subckt[ \t]+(\S+)([^\n]*(?:\n(?:\*\*)?\+[^\n]*)*)",
                    re.I | re.M)

# lines of an ngspice log that void its results
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"no such command|no such device|could not find a valid modelname",
                     re.I | re.M)


def enable_layers(depths, current, inside=ENABLE_LAYERS):
    """Clamp-table depths: the two ends of the sweep, and the depths at which the clamp
    current has covered equal parts of its change, from 1% to 99%, so that the layers
    crowd where the enable moves fastest."""
    depths, current = np.asarray(depths, float), np.asarray(current, float)
    if len(depths) < 10 or len(depths) != len(current) or not np.all(np.diff(depths) > 0):
        raise NetlistError("enable sweep: ten or more increasing depths needed")
    if not np.all(np.isfinite(current)):
        raise NetlistError("enable sweep: clamp current is not finite")
    change = np.maximum.accumulate(np.abs(current - current[0]))
    total = float(change[-1])
    if total < ENABLE_CURRENT:
        raise NetlistError(f"enable sweep: the clamp current moves by only {total * 1e6:.3f} uA")
    parts = [depths[int(np.argmax(change >= part * total))]
             for part in np.linspace(0.01, 0.99, inside)]
    found = [depths[0], depths[-1], max(parts[0] - ENABLE_MARGIN, depths[0])] + parts
    layers = [depths[0]]
    for depth in sorted(found)[1:]:
        if depth - layers[-1] > (depths[1] - depths[0]) / 2:
            layers.append(depth)
    return np.array(layers)


class Table:
    """A current over a grid of two node voltages, x inner, y outer."""

    def __init__(self, x, y, values):
        self.x, self.y, self.values = np.asarray(x), np.asarray(y), np.asarray(values)
        if self.values.shape != (len(self.y), len(self.x)):
            raise NetlistError(f"table of {self.values.shape} for a grid of "
                               f"{len(self.y)} x {len(self.x)}")
        if not np.all(np.isfinite(self.values)):
            raise NetlistError("table holds values that are not finite")


def subckt_ports(text, cell):
    """Port names of a cell's .subckt line, also in the **.subckt form that xschem
    writes for the top cell it netlists."""
    for match in SUBCKT.finditer(text):
        if match.group(1).lower() != cell.lower():
            continue
        fields = re.sub(r"\n(?:\*\*)?\+", " ", match.group(2)).split()
        ports = []
        for field in fields:
            if "=" in field or field.lower() == "params:":
                break
            ports.append(field.lower())
        if not ports:
            raise NetlistError(f"{cell}: .subckt line without ports")
        return ports
    raise NetlistError(f"no .subckt line for {cell} in the netlist")


class Leaves:
    """The leaf cells' port lists, so that each block deck wires a leaf by port name."""

    def __init__(self, netlist_text):
        self.ports = {}
        for cell, required in PORTS.items():
            ports = subckt_ports(netlist_text, cell)
            allowed = required + OPTIONAL_PORTS.get(cell, ())
            missing = [port for port in required if port not in ports]
            unknown = [port for port in ports if port not in allowed]
            if missing or unknown or len(set(ports)) != len(ports):
                raise NetlistError(f"{cell}: ports {' '.join(ports)}; missing {missing}, "
                                   f"unknown {unknown}")
            self.ports[cell] = ports

    def has(self, cell, port):
        return port in self.ports[cell]

    def line(self, instance, cell, **nets):
        wired = [nets.get(port, "0" if port == "vss" else port) for port in self.ports[cell]]
        return f"{instance} {' '.join(wired)} {cell}"


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


def sweep_text(source, values):
    return f"{source} {values[0]:.6g} {values[-1]:.6g} {values[1] - values[0]:.6g}"


def ramp_text(values, step_time, per_line=8):
    """A pwl through the values, one step_time apart, on continuation lines."""
    corners = [f"{index * step_time:.6g} {value:.6g}" for index, value in enumerate(values)]
    lines = [" ".join(corners[start:start + per_line])
             for start in range(0, len(corners), per_line)]
    return "\n+ ".join(lines)


def read_ramp(path, sense):
    """Currents into up_n and into dn at the corners of a comparator table's sense ramp."""
    table = ramp_table(path, "v(sense)", sense, ("i(vup)", "i(vdn)"))

    # vup runs from vdd to up_n: current into up_n is -i(vup)
    return -table["i(vup)"], table["i(vdn)"]


def read_ramp_column(path, ramped, values, column):
    return ramp_table(path, ramped, values, (column,))[column]


def ramp_table(path, ramped, values, columns):
    table = waveform.read(path)
    missing = ({ramped} | set(columns)) - set(table)
    if missing:
        raise NetlistError(f"{path}: no column {', '.join(sorted(missing))}")
    if len(table[ramped]) != len(values) or not np.allclose(table[ramped], values, atol=1e-9):
        raise NetlistError(f"{path}: {ramped} does not follow the grid")
    return table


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
        try:
            self.leaves = Leaves(Path(netlist).read_text())
        except OSError as error:
            raise NetlistError(f"{netlist}: cannot read: {error}") from None

    def run(self, stem, title, circuit, body):
        bias = self.leaves.line("xbias", "bafsett_bias")
        front = FRONT.format(title=title, header=self.header, netlist=self.netlist, bias=bias)
        text = f"{front}{circuit}\n{CONTROL.format(body=body)}"
        output = ngspice(text, self.folder, stem)
        checked(self.path(f"{stem}.log").read_text(), stem)
        return output

    def path(self, name):
        return self.folder / name

    # leaf instances

    @property
    def has_enable(self):
        """The output stage takes up_n, the high clamp's enable."""
        return self.leaves.has("bafsett_output_stage", "up_n")

    def pair(self, instance="xpair", **nets):
        return self.leaves.line(instance, "bafsett_input_pair", **nets)

    def stage(self, instance="xout", **nets):
        return self.leaves.line(instance, "bafsett_output_stage", **nets)

    def comparators(self, instance="xcmp", **nets):
        return self.leaves.line(instance, "bafsett_comparators", **nets)

    def auxiliary(self, instance="xaux", **nets):
        return self.leaves.line(instance, "bafsett_auxiliary", **nets)

    def enable(self, depth):
        return f"venable vdd up_n {depth:.6g}\n" if self.has_enable else ""

    # large-signal tables

    def pair_law(self, tail=2.4):
        """The tail source against its voltage, and one pair device against its source-gate voltage."""
        tails = grid(0.6, self.vdd - 0.2, 0.01)
        gates = grid(tail - 2.5, tail + 0.2, 0.002)
        body = (f"dc {sweep_text('vtail', tails)}\nwrdata pair_tail.txt i(vtail)\n"
                f"alter vtail dc={tail}\nalter vinp dc={tail}\n"
                f"dc {sweep_text('vinn', gates)}\nwrdata pair_device.txt i(vtail)\n")
        self.run("pair_law", "bafsett tail source and pair device law",
                 PAIR_LAW.format(pair=self.pair(), tail=tail), body)
        source = read_sweep(self.path("pair_tail.txt"), "i(vtail)", tails, [0])[0]
        held = read_sweep(self.path("pair_device.txt"), "i(vtail)", gates, [0])[0]

        # vtail takes what the tail source gives less what the device draws
        device = held[-1] - held
        return tails, source, (tail - gates)[::-1], device[::-1]

    def enable_depths(self, o1):
        """up_n depths for the clamp table, placed where the clamps' enable moves: a sweep
        of up_n with o1 held high finds the span over which the clamp current changes, and
        the layers crowd into it. One layer when the stage has no enable."""
        if not self.has_enable:
            return np.array([0.0])
        depths = grid(0.0, ENABLE_DEEPEST, 0.01)
        body = f"alter vo1 dc={o1:.6g}\ndc {sweep_text('venable', depths)}\nwrdata enable.txt i(vo1)\n"
        self.run("enable", "bafsett clamp current against the depth of up_n",
                 STAGE_TABLE.format(stage=self.stage(), o1=0.8, enable=self.enable(0.0)), body)
        current = read_sweep(self.path("enable.txt"), "i(vo1)", depths, [0])[0]
        return enable_layers(depths, current)

    def stage_table(self):
        """The stage's current into the pin over o1 and the pin, and the clamps' current
        into o1 over o1 and the depth of up_n below vdd."""
        o1 = grid(0.2, 1.8, 0.01)
        out = grid(0.1, self.vdd - 1.3, 0.2)
        depths = self.enable_depths(o1[-1])
        end = SENSE_STEP_TIME * (len(o1) - 1)

        # the pin's rows ramp o1 like the comparator tables, for the same slow convergence;
        # the clamps carry picoamperes when settled, so their rows stay dc sweeps, which the
        # charging of o1 on a ramp would offset
        body = ""
        for index, pin in enumerate(out):
            body += (f"alter vout dc={pin:.6g}\n"
                     f"tran {SENSE_STEP_TIME:g} {end:.6g} 0 {SENSE_STEP_TIME:g}\nlinearize\n"
                     f"wrdata stage_pin_{index}.txt v(o1) i(vout)\n")

        # the clamps reach o1 only, so the pin stays at its deck level while up_n moves
        body += "alter vout dc=1.5\n"
        for index, depth in enumerate(depths):
            if self.has_enable:
                body += f"alter venable dc={depth:.6g}\n"
            body += f"dc {sweep_text('vo1', o1)}\nwrdata stage_clamps_{index}.txt i(vo1)\n"
        self.run("stage", "bafsett output stage currents over o1, the pin and up_n",
                 STAGE_TABLE.format(stage=self.stage(), o1=f"pwl {ramp_text(o1, SENSE_STEP_TIME)}",
                                    enable=self.enable(0.0)), body)
        pins = Table(o1, out, [read_ramp_column(self.path(f"stage_pin_{index}.txt"), "v(o1)", o1,
                                                "i(vout)")
                               for index in range(len(out))])
        clamps = [read_sweep(self.path(f"stage_clamps_{index}.txt"), "i(vo1)", o1, [0])[0]
                  for index in range(len(depths))]
        return pins, Table(o1, depths, clamps)

    def comparator_tables(self, level):
        sense = grid(level - 0.5, level + 0.5, 0.005)
        depth = grid(0.0, 2.5, 0.1)
        stem = f"comparators_{level:.3f}"
        end = SENSE_STEP_TIME * (len(sense) - 1)
        body = ""
        for index, value in enumerate(depth):
            body += (f"alter vup dc={value:.6g}\nalter vdn dc={value:.6g}\n"
                     f"tran {SENSE_STEP_TIME:g} {end:.6g} 0 {SENSE_STEP_TIME:g}\nlinearize\n"
                     f"wrdata {stem}_{index}.txt v(sense) i(vup) i(vdn)\n")
        self.run(stem, f"bafsett comparator currents into both auxiliary gates, in at {level} V",
                 COMPARATOR_TABLE.format(comparators=self.comparators(), level=level,
                                         ramp=ramp_text(sense, SENSE_STEP_TIME)), body)
        up, down = [], []
        for index in range(len(depth)):
            into_up, into_down = read_ramp(self.path(f"{stem}_{index}.txt"), sense)
            up.append(into_up)
            down.append(into_down)
        return Table(sense, depth, up), Table(sense, depth, down)

    def auxiliary_tables(self):
        depth = grid(0.0, 3.0, 0.02)
        out = grid(0.1, self.vdd - 1.3, 0.2)
        body = (f"dc {sweep_text('vup', depth)} {sweep_text('vout', out)}\n"
                f"wrdata auxiliary.txt i(vout)\n")
        self.run("auxiliary", "bafsett auxiliary pull-up over its gate and the pin",
                 AUXILIARY_TABLE.format(auxiliary=self.auxiliary()), body)
        up = read_sweep(self.path("auxiliary.txt"), "i(vout)", depth, out)
        body = (f"alter vup dc=0\ndc {sweep_text('vdn', depth)} {sweep_text('vout', out)}\n"
                f"wrdata auxiliary_down.txt i(vout)\n")
        self.run("auxiliary_down", "bafsett auxiliary pull-down over its gate and the pin",
                 AUXILIARY_TABLE.format(auxiliary=self.auxiliary()), body)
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
                        PAIR_POINT.format(pair=self.pair(), level=level), body)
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
        circuit = NODES.format(
            level=level, o1=o1, stage=self.stage(), pair=self.pair(inn="inp"),
            feedback=self.pair("xfeedback", tail="tail2", inn="out", o1="o1x"),
            comparators=self.comparators(**{"in": "inp", "sense": "out"}),
            auxiliary=self.auxiliary(),
            bias2=self.leaves.line("xbias2", "bafsett_bias", ibias="ibias2", vbp="vbp2",
                                   vbn="vbn2", tail="tail2"))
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
        text = self.run("nodes", f"bafsett node admittances at {level} V", circuit, body)
        return node_admittances(text, self.path("coupling.txt"))

    # auxiliary gates

    def gate_capacitance(self, level, o1, depths):
        """Each auxiliary gate's capacitance, and its part to the pin, against the gate's
        distance from its idle rail, read at 1 MHz with the pin at the level."""
        body = ""
        for index, depth in enumerate(depths):
            body += f"alter vup dc={depth:.6g}\nalter vdn dc={depth:.6g}\n"
            for source, label in (("vup", "self"), ("vdn", "self"), ("vout", "pin")):
                body += (f"alter {source} acmag=1\nac lin 1 {GATE_FREQUENCY:g} {GATE_FREQUENCY:g}\n"
                         f"let g{index}_{label}_{source} = imag(i(vup))\n"
                         f"let g{index}_{label}_{source}_dn = imag(i(vdn))\n"
                         f"print g{index}_{label}_{source} g{index}_{label}_{source}_dn\n"
                         f"alter {source} acmag=0\ndestroy $curplot\n")
        circuit = GATES.format(comparators=self.comparators(), auxiliary=self.auxiliary(),
                               stage=self.stage(), level=level, o1=o1)
        text = self.run("gates", f"bafsett auxiliary gate capacitance, pin at {level} V", circuit,
                        body)
        return gate_table(text, depths)

    def comparator_step(self, kind, start, target, up, down, ramp, hold=1.5e-6, begin=10e-9):
        """Both comparators' output currents, gates and pin held, as the input steps from
        start to target and, after the hold, back. Time 0 is the first step."""
        stem = f"step_{kind}"
        back = begin + hold
        wave = (f"pwl 0 {start} {begin:.6g} {start} {begin + ramp:.6g} {target} {back:.6g} {target} "
                f"{back + ramp:.6g} {start}")
        circuit = STEP.format(comparators=self.comparators(), wave=wave, start=start,
                              up=f"{up:.6g}", down=f"{down:.6g}")
        body = (f"tran 0.2n {back + hold:.6g}\n"
                f"let into_up = -i(vup)\nlet into_dn = i(vdn)\n"
                f"wrdata {stem}.txt v(in) into_up into_dn\n")
        self.run(stem, f"bafsett comparator step response, {kind} input", circuit, body)
        table = waveform.read(self.path(f"{stem}.txt"))
        for column in ("time", "v(in)", "into_up", "into_dn"):
            if column not in table:
                raise NetlistError(f"{stem}.txt: no column {column}")
        return table["time"] - begin, table["into_up"], table["into_dn"], hold

    def sense_ramp(self, kind, level, start, stop, rate, up, down, begin=100e-9, after=300e-9):
        """Both comparators' output currents, gates held, with in at the level and sense
        ramped from start to stop at rate (V/s) after begin. Time 0 is the ramp's start."""
        stem = f"ramp_{kind}"
        end = begin + abs(stop - start) / rate
        wave = f"pwl 0 {start} {begin:.6g} {start} {end:.6g} {stop}"
        circuit = SENSE_RAMP.format(comparators=self.comparators(), level=level, wave=wave,
                                    up=f"{up:.6g}", down=f"{down:.6g}")
        body = (f"tran 0.2n {end + after:.6g}\n"
                f"let into_up = -i(vup)\nlet into_dn = i(vdn)\n"
                f"wrdata {stem}.txt v(sense) into_up into_dn\n")
        self.run(stem, f"bafsett comparator currents under a sense ramp, {kind} comparator",
                 circuit, body)
        table = waveform.read(self.path(f"{stem}.txt"))
        for column in ("time", "v(sense)", "into_up", "into_dn"):
            if column not in table:
                raise NetlistError(f"{stem}.txt: no column {column}")
        return table["time"] - begin, table["into_up"], table["into_dn"], end - begin

    # noise

    def pair_noise(self, level):
        body = (f"noise v(o1) vinp {FREQUENCIES}\nsetplot noise1\n"
                f"wrdata pair_noise.txt inoise_spectrum\n")
        self.run("pair_noise", f"bafsett pair input noise at {level} V",
                 PAIR_POINT.format(pair=self.pair(), level=level), body)
        return spectrum(self.path("pair_noise.txt"))

    def stage_noise(self, level, o1, depth=0.0):
        body = (f"noise v(out) vo1 {FREQUENCIES}\nsetplot noise1\n"
                f"wrdata stage_noise.txt inoise_spectrum\n")
        self.run("stage_noise", f"bafsett output stage noise at o1, pin at {level} V",
                 STAGE_NOISE.format(stage=self.stage(), level=level, o1=o1,
                                    enable=self.enable(depth)), body)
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


def gate_table(text, depths):
    """Capacitance of each gate and its part to the pin, from the gate run's prints.

    A gate's held source sees -j w C for its own drive; with the pin driven instead,
    the coupled current enters up_n's source at its negative end and dn's at its positive one.
    """
    omega = 2 * np.pi * GATE_FREQUENCY
    values = printed(text, "g")
    found = {"up": [], "down": [], "up_pin": [], "down_pin": []}
    for index in range(len(depths)):
        try:
            found["up"].append(-values[f"g{index}_self_vup"] / omega)
            found["down"].append(-values[f"g{index}_self_vdn_dn"] / omega)
            found["up_pin"].append(-values[f"g{index}_pin_vout"] / omega)
            found["down_pin"].append(values[f"g{index}_pin_vout_dn"] / omega)
        except KeyError as error:
            raise NetlistError(f"gates: nothing printed for {error}") from None
    return {key: np.array(value) for key, value in found.items()}


def spectrum(path):
    table = waveform.read(path)
    if "inoise_spectrum" not in table or "frequency" not in table:
        raise NetlistError(f"{path}: no frequency and inoise_spectrum columns")
    frequency, density = table["frequency"], table["inoise_spectrum"]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NetlistError(f"{path}: noise density is not finite and positive")
    return frequency, density
