import math
import sys
from pathlib import Path

from bafsett import waveform
from bafsett.deadzone import edge
from bafsett.netlist import NetlistError, command, ngspice
from bafsett.sensitivity import sigma_vt
from bafsett.waveform import ExtractionError

LEVEL = 2.5
STEP = 1e-3
WIDE = 0.3
WINDOW = 0.01
RESOLUTION = 1e-3
SIDES = ("rise", "fall")
SWEPT = ("xcmp", "xaux")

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
vsense sense 0 {level}
xdut vdd 0 ibias in out sense out bafsett_core
xline out far dataline

.save v(in) v(sense) @m.xdut.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id]
"""

SWEEP = """dc vsense {low:.6f} {high:.6f} {step:g}
let i_up = abs(@m.xdut.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_dn = abs(@m.xdut.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id])
wrdata {stem}.txt v(in) v(sense) i_up i_dn
destroy $curplot
"""

# the restore value is kept as a string, because vectors belong to the plot
# that each analysis replaces
SHIFT = """op
let original = @{device}[delvto]
set original = "$&original"
let shifted = original + {step}
alter @{device}[delvto] = shifted
destroy $curplot
"""

RESTORE = """alter @{device}[delvto] = $original
"""


class Devices:
    def __init__(self, found):
        self.items = [device for device in found if device.leaf in SWEPT]
        if not any(device.leaf == "xcmp" for device in self.items):
            raise NetlistError("no comparator transistor found")

    def path(self, device):
        # bafsett_core is the top here, not bafsett
        return device.path.replace("m.xdut.xcore.", "m.xdut.", 1)


def deck(title, arguments, control):
    front = FRONT.format(title=title, header=arguments.header, netlist=arguments.netlist,
                         root=arguments.root, level=LEVEL)
    return f"{front}\n.control\nset wr_singlescale\nset wr_vecnames\n{control}.endc\n.end\n"


def edges_of(path, sides=SIDES):
    vin, sense, up, down = waveform.load(path, "v(in)", "v(sense)", "i_up", "i_dn")
    found = {}
    if "rise" in sides:
        found["rise"] = edge(f"{path}: pull-up", vin - sense, up)
    if "fall" in sides:
        found["fall"] = edge(f"{path}: pull-down", sense - vin, down)
    return found


def window_sweeps(nominal, stem):
    # sense sits below in at the rising edge and above it at the falling edge
    text = ""
    for side in SIDES:
        centre = LEVEL - nominal[side] if side == "rise" else LEVEL + nominal[side]
        text += SWEEP.format(low=centre - WINDOW, high=centre + WINDOW, step=RESOLUTION,
                             stem=f"{stem}_{side}")
    return text


def edge_pair(folder, stem):
    found = {}
    for side in SIDES:
        found[side] = edges_of(Path(folder, f"{stem}_{side}.txt"), (side,))[side]
    return found


def gains(base, shifted):
    return {side: (shifted[side] - base[side]) / STEP for side in SIDES}


def simulate(devices, arguments):
    folder = arguments.folder
    wide = SWEEP.format(low=LEVEL - WIDE, high=LEVEL + WIDE, step=2e-3, stem="edge_wide")
    ngspice(deck(f"bafsett dead-zone edges at {LEVEL} V input", arguments, f"op\n{wide}"),
            folder, "edge_wide")
    nominal = edges_of(Path(folder, "edge_wide.txt"))

    control = "op\n" + window_sweeps(nominal, "edge_base")
    for device in devices.items:
        path = devices.path(device)
        control += SHIFT.format(device=path, step=STEP)
        control += window_sweeps(nominal, f"edge_{device.label}")
        control += RESTORE.format(device=path)
    ngspice(deck(f"bafsett dead-zone edge sensitivity to each threshold at {LEVEL} V input",
                 arguments, control), folder, "edge")

    base = edge_pair(folder, "edge_base")
    return base, {device.label: gains(base, edge_pair(folder, f"edge_{device.label}"))
                  for device in devices.items}


def summary(devices, base, found_gains):
    shares = []
    for device in devices:
        gain = found_gains[device.label]
        if not all(math.isfinite(gain[side]) for side in SIDES):
            raise NetlistError(f"{device.label}: edge sensitivity is not finite")
        sigma = sigma_vt(device) * 1e3
        shares.append((device, gain, {side: abs(gain[side]) * sigma for side in SIDES}))

    figures = {f"{side}_edge_mv": base[side] * 1e3 for side in SIDES}
    variance = {side: sum(share[side] ** 2 for _, _, share in shares) for side in SIDES}
    for side in SIDES:
        if not variance[side] > 0:
            raise NetlistError(f"every {side} edge sensitivity is zero")
        figures[f"{side}_sigma_mv"] = math.sqrt(variance[side])
    figures["sigma_mv"] = max(figures["rise_sigma_mv"], figures["fall_sigma_mv"])

    table = ["leaf,device,model,w_um,l_um,sigma_vt_mv,rise_gain,fall_gain,"
             "rise_sigma_mv,fall_sigma_mv,rise_pct,fall_pct"]
    def weight(row):
        return -max(row[2][side] ** 2 / variance[side] for side in SIDES)

    for device, gain, share in sorted(shares, key=weight):
        table.append(
            f"{device.leaf[1:]},{device.instance},{device.model},{device.width:g},{device.length:g},"
            f"{sigma_vt(device) * 1e3:.4f},{gain['rise']:.5f},{gain['fall']:.5f},"
            f"{share['rise']:.4f},{share['fall']:.4f},"
            f"{100 * share['rise'] ** 2 / variance['rise']:.2f},"
            f"{100 * share['fall'] ** 2 / variance['fall']:.2f}")
    return figures, table


def measure(found, arguments):
    devices = Devices(found)
    try:
        base, found_gains = simulate(devices, arguments)
    except ExtractionError as error:
        raise NetlistError(str(error)) from None
    figures, table = summary(devices.items, base, found_gains)
    for line in table:
        print(line)
    return figures, table


def main(argv=None):
    return command("edge", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
