import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

LEVEL = 2.5
STEP = 1e-3

# kit mismatch coefficients, V um, one threshold draw per instance
COEFFICIENT = {
    "sky130_fd_pr__pfet_g5v0d10v5": 12.0e-3,
    "sky130_fd_pr__nfet_g5v0d10v5": 8.2e-3,
}

LEAVES = {
    "xbias": "bias",
    "xpair": "input_pair",
    "xout": "output_stage",
    "xcmp": "comparators",
    "xaux": "auxiliary",
}

DECK = """* bafsett offset sensitivity to each threshold at {level} V input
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

.control
op
let offset = v(out) - v(in)
set base = $curplot
{probes}
.endc
.end
"""

# the restore value is kept as a string, because vectors belong to the plot
# that each op replaces
PROBE = """let original = @{device}[delvto]
set original = "$&original"
let shifted = original + {step}
alter @{device}[delvto] = shifted
op
let {name} = 1e3 * ((v(out) - v(in)) - {{$base}}.offset)
print {name}
alter @{device}[delvto] = $original
destroy $curplot
"""


class SensitivityError(Exception):
    pass


class Device:
    def __init__(self, leaf, instance, model, width, length, multiplier):
        self.leaf = leaf
        self.instance = instance
        self.model = model
        self.width = width
        self.length = length
        self.multiplier = multiplier

    @property
    def path(self):
        return f"m.xdut.xcore.{self.leaf}.{self.instance}.m{self.model}"

    @property
    def name(self):
        return f"s_{self.leaf[1:]}_{self.instance}"

    @property
    def sigma_vt(self):
        return COEFFICIENT[self.model] / math.sqrt(self.width * self.length * self.multiplier)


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
                raise SensitivityError(f"{key}={value} is not a plain number") from None
    return None


def devices(netlist_text, top_text):
    cells = {}
    current = None
    for line in joined_lines(netlist_text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            models = [field for field in fields if field in COEFFICIENT]
            if models:
                cells[current].append((fields[0].lower(), models[0], fields))

    # leaf instances of the core, as netlist/bafsett.spice wires them
    core = re.search(r"^\.subckt bafsett_core\b(.*?)^\.ends", top_text, re.S | re.M | re.I)
    if not core:
        raise SensitivityError("no bafsett_core in the top-level netlist")
    found = []
    for line in core.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        instance, cell = fields[0].lower(), fields[-1]
        if instance not in LEAVES:
            raise SensitivityError(f"unknown leaf instance {instance} in bafsett_core")
        if cell not in cells:
            raise SensitivityError(f"cell {cell} is not in the netlist")
        for name, model, device_fields in cells[cell]:
            width = parameter(device_fields, "w")
            length = parameter(device_fields, "l")
            if width is None or length is None:
                raise SensitivityError(f"{cell}/{name}: no w or l")
            multiplier = (parameter(device_fields, "mult") or 1) * (parameter(device_fields, "m") or 1)
            found.append(Device(instance, name, model, width, length, multiplier))
    if not found:
        raise SensitivityError("no g5v0d10v5 transistor found")
    return found


def simulate(devices_found, folder, header, netlist, root):
    probes = "".join(PROBE.format(device=device.path, name=device.name, step=STEP)
                     for device in devices_found)
    deck = DECK.format(level=LEVEL, header=header, netlist=netlist, root=root, probes=probes)
    path = Path(folder) / "sensitivity.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=1200)
    (Path(folder) / "sensitivity.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SensitivityError(f"ngspice exited with {result.returncode}; see sensitivity.log")
    return gains_from(result.stdout, devices_found)


def gains_from(text, devices_found):
    shifts = {}
    for name, value in re.findall(r"^(s_\w+) = (\S+)", text, re.M):
        try:
            shifts[name] = float(value)
        except ValueError:
            raise SensitivityError(f"{name}: '{value}' is not a number") from None
    missing = [device.name for device in devices_found if device.name not in shifts]
    if missing:
        raise SensitivityError(f"no result for {', '.join(missing[:5])}; see sensitivity.log")
    return {device.name: shifts[device.name] / (STEP * 1e3) for device in devices_found}


def contributions(devices_found, gains):
    rows = []
    for device in devices_found:
        gain = gains[device.name]
        if not math.isfinite(gain):
            raise SensitivityError(f"{device.name}: sensitivity is not finite")
        rows.append((device, gain, abs(gain) * device.sigma_vt * 1e3))
    return rows


def summary(rows):
    variance = sum(share ** 2 for _, _, share in rows)
    if not variance > 0:
        raise SensitivityError("every sensitivity is zero")
    table = ["leaf,device,model,w_um,l_um,sigma_vt_mv,gain,sigma_mv,variance_pct"]
    for device, gain, share in sorted(rows, key=lambda row: -row[2]):
        table.append(f"{LEAVES[device.leaf]},{device.instance},{device.model},{device.width:g},"
                     f"{device.length:g},{device.sigma_vt * 1e3:.4f},{gain:.5f},{share:.4f},"
                     f"{100 * share ** 2 / variance:.2f}")
    figures = {"sigma_mv": math.sqrt(variance)}
    for leaf, label in LEAVES.items():
        part = sum(share ** 2 for device, _, share in rows if device.leaf == leaf)
        figures[f"{label}_pct"] = 100 * part / variance
    return figures, table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bafsett.sensitivity")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--root", default=os.getcwd())
    arguments = parser.parse_args(argv)

    try:
        for option in ("folder", "header", "netlist"):
            if not getattr(arguments, option):
                raise SensitivityError(f"--{option} is not given and its SIGNOFF_ variable is not set")
        top = Path(arguments.root, "netlist", "bafsett.spice").read_text()
        found = devices(Path(arguments.netlist).read_text(), top)
        gains = simulate(found, arguments.folder, arguments.header, arguments.netlist, arguments.root)
        figures, table = summary(contributions(found, gains))
    except (SensitivityError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bafsett.sensitivity: error: {error}", file=sys.stderr)
        return 1

    Path(arguments.folder, "sensitivity.csv").write_text("\n".join(table) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
