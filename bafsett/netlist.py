import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

MODELS = ("sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5")

LEAVES = {
    "xbias": "bias",
    "xpair": "input_pair",
    "xout": "output_stage",
    "xcmp": "comparators",
    "xaux": "auxiliary",
}


class NetlistError(Exception):
    pass


class Transistor:
    def __init__(self, leaf, instance, model, nodes, width, length, multiplier):
        self.leaf = leaf
        self.instance = instance
        self.model = model
        self.drain, self.gate, self.source, self.body = nodes
        self.width = width
        self.length = length
        self.multiplier = multiplier

    @property
    def path(self):
        return f"m.xdut.xcore.{self.leaf}.{self.instance}.m{self.model}"

    @property
    def label(self):
        return f"{self.leaf[1:]}_{self.instance}"

    @property
    def is_pmos(self):
        return self.model == MODELS[0]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parameter(fields, key):
    for field in fields:
        if field.lower().startswith(key + "="):
            value = field.split("=", 1)[1].strip("'{}")
            try:
                return float(value)
            except ValueError:
                raise NetlistError(f"{key}={value} is not a plain number") from None
    return None


def cells(netlist_text):
    found = {}
    current = None
    for line in joined_lines(netlist_text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            models = [field for field in fields if field in MODELS]
            if models:
                found[current].append(fields)
    return found


def transistors(netlist_text, top_text):
    library = cells(netlist_text)

    # leaf instances of the core, as netlist/bafsett.spice wires them
    core = re.search(r"^\.subckt bafsett_core\b(.*?)^\.ends", top_text, re.S | re.M | re.I)
    if not core:
        raise NetlistError("no bafsett_core in the top-level netlist")

    found = []
    for line in core.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        leaf, cell = fields[0].lower(), fields[-1]
        if leaf not in LEAVES:
            raise NetlistError(f"unknown leaf instance {leaf} in bafsett_core")
        if cell not in library:
            raise NetlistError(f"cell {cell} is not in the netlist")
        for device in library[cell]:
            model = next(field for field in device if field in MODELS)
            nodes = device[1:device.index(model)]
            if len(nodes) != 4:
                raise NetlistError(f"{cell}/{device[0]}: {len(nodes)} terminals, expected 4")
            width = parameter(device, "w")
            length = parameter(device, "l")
            if width is None or length is None:
                raise NetlistError(f"{cell}/{device[0]}: no w or l")
            multiplier = (parameter(device, "mult") or 1) * (parameter(device, "m") or 1)
            found.append(Transistor(leaf, device[0].lower(), model, nodes, width, length, multiplier))

    if not found:
        raise NetlistError("no g5v0d10v5 transistor found")
    return found


FRONT = """* {title}
.include {header}
.include {netlist}
.include {root}/netlist/bafsett.spice
.include {root}/bench/dataline.spice

vdd vdd 0 {{vdd}}
ib ibias 0 10u
rb ibias 0 10meg
vin src 0 {level}
rin src in 1k
xdut vdd 0 ibias in out bafsett
xline out far dataline
"""


def deck(title, level, header, netlist, root, control):
    front = FRONT.format(title=title, header=header, netlist=netlist, root=root, level=level)
    return f"{front}\n.control\n{control}.endc\n.end\n"


def ngspice(text, folder, stem):
    path = Path(folder) / f"{stem}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True, timeout=1200)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"ngspice did not finish {path.name} in 20 minutes") from None
    (Path(folder) / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NetlistError(f"ngspice exited with {result.returncode}; see {stem}.log")
    return result.stdout


def printed(text, prefix):
    values = {}
    for label, value in re.findall(rf"^({prefix}\w+) = (\S+)", text, re.M):
        try:
            values[label] = float(value)
        except ValueError:
            raise NetlistError(f"{label}: '{value}' is not a number") from None
    return values


def command(name, measure, argv=None, required=("folder", "header", "netlist")):
    parser = argparse.ArgumentParser(prog=f"python3 -m bafsett.{name}")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--root", default=os.getcwd())
    arguments = parser.parse_args(argv)

    try:
        for option in required:
            if not getattr(arguments, option):
                raise NetlistError(f"--{option} is not given and its SIGNOFF_ variable is not set")
        top = Path(arguments.root, "netlist", "bafsett.spice").read_text()
        found = transistors(Path(arguments.netlist).read_text(), top)
        figures, table = measure(found, arguments)
        for figure, value in figures.items():
            if not math.isfinite(value):
                raise NetlistError(f"{figure} came out as {value}")
    except (NetlistError, OSError) as error:
        print(f"bafsett.{name}: error: {error}", file=sys.stderr)
        return 1

    if table:
        Path(arguments.folder, f"{name}.csv").write_text("\n".join(table) + "\n")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
