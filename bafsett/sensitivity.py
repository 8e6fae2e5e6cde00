import math
import sys

from bafsett.netlist import LEAVES, NetlistError, command, deck, ngspice, printed

LEVEL = 2.5
STEP = 1e-3

# kit mismatch coefficients, V um, one threshold draw per instance
COEFFICIENT = {
    "sky130_fd_pr__pfet_g5v0d10v5": 12.0e-3,
    "sky130_fd_pr__nfet_g5v0d10v5": 8.2e-3,
}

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


def sigma_vt(device):
    return COEFFICIENT[device.model] / math.sqrt(device.width * device.length * device.multiplier)


def name(device):
    return f"s_{device.label}"


def simulate(devices_found, folder, header, netlist, root):
    probes = "".join(PROBE.format(device=device.path, name=name(device), step=STEP)
                     for device in devices_found)
    control = f"op\nlet offset = v(out) - v(in)\nset base = $curplot\n{probes}"
    text = deck(f"bafsett offset sensitivity to each threshold at {LEVEL} V input",
                LEVEL, header, netlist, root, control)
    return gains_from(ngspice(text, folder, "sensitivity"), devices_found)


def gains_from(text, devices_found):
    shifts = printed(text, "s_")
    missing = [name(device) for device in devices_found if name(device) not in shifts]
    if missing:
        raise NetlistError(f"no result for {', '.join(missing[:5])}; see sensitivity.log")
    return {name(device): shifts[name(device)] / (STEP * 1e3) for device in devices_found}


def contributions(devices_found, gains):
    rows = []
    for device in devices_found:
        gain = gains[name(device)]
        if not math.isfinite(gain):
            raise NetlistError(f"{name(device)}: sensitivity is not finite")
        rows.append((device, gain, abs(gain) * sigma_vt(device) * 1e3))
    return rows


def summary(rows):
    variance = sum(share ** 2 for _, _, share in rows)
    if not variance > 0:
        raise NetlistError("every sensitivity is zero")
    table = ["leaf,device,model,w_um,l_um,sigma_vt_mv,gain,sigma_mv,variance_pct"]
    for device, gain, share in sorted(rows, key=lambda row: -row[2]):
        table.append(f"{LEAVES[device.leaf]},{device.instance},{device.model},{device.width:g},"
                     f"{device.length:g},{sigma_vt(device) * 1e3:.4f},{gain:.5f},{share:.4f},"
                     f"{100 * share ** 2 / variance:.2f}")
    figures = {"sigma_mv": math.sqrt(variance)}
    for leaf, label in LEAVES.items():
        part = sum(share ** 2 for device, _, share in rows if device.leaf == leaf)
        figures[f"{label}_pct"] = 100 * part / variance
    return figures, table


def measure(found, arguments):
    gains = simulate(found, arguments.folder, arguments.header, arguments.netlist, arguments.root)
    return summary(contributions(found, gains))


def main(argv=None):
    return command("sensitivity", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
