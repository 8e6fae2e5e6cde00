import argparse
import os
import sys
from pathlib import Path

from bafsett.netlist import LEAVES, NetlistError, deck, ngspice, printed, transistors

LEVEL = 0.2

PROBE = """let b_{label} = 1e6 * abs(@{device}[id])
print b_{label}
"""


def supplied(devices_found):
    branches = [device for device in devices_found if device.is_pmos and device.source == "vdd"]
    if not branches:
        raise NetlistError("no PMOS device with its source on vdd")
    return branches


def currents(text, branches):
    values = printed(text, "b_")
    missing = [device.label for device in branches if f"b_{device.label}" not in values]
    if missing:
        raise NetlistError(f"no current printed for {', '.join(missing[:5])}; see branches.log")
    return {device: values[f"b_{device.label}"] for device in branches}


def summary(by_device, supply_ua):
    figures = {}
    for leaf, label in LEAVES.items():
        figures[f"{label}_ua"] = sum(value for device, value in by_device.items() if device.leaf == leaf)
    figures["branches_ua"] = sum(by_device.values())
    figures["supply_ua"] = supply_ua
    table = ["leaf,device,current_ua"] + [
        f"{LEAVES[device.leaf]},{device.instance},{value:.4f}"
        for device, value in sorted(by_device.items(), key=lambda item: -item[1])]
    return figures, table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bafsett.branches")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--root", default=os.getcwd())
    arguments = parser.parse_args(argv)

    try:
        for option in ("folder", "header", "netlist"):
            if not getattr(arguments, option):
                raise NetlistError(f"--{option} is not given and its SIGNOFF_ variable is not set")
        top = Path(arguments.root, "netlist", "bafsett.spice").read_text()
        branches = supplied(transistors(Path(arguments.netlist).read_text(), top))
        probes = "".join(PROBE.format(label=device.label, device=device.path) for device in branches)
        control = f"op\nlet b_supply = 1e6 * abs(i(vdd))\nprint b_supply\n{probes}"
        text = deck(f"bafsett supply branches at {LEVEL} V input", LEVEL,
                    arguments.header, arguments.netlist, arguments.root, control)
        output = ngspice(text, arguments.folder, "branches")
        supply = printed(output, "b_").get("b_supply")
        if supply is None:
            raise NetlistError("no supply current printed; see branches.log")
        figures, table = summary(currents(output, branches), supply)
    except (NetlistError, OSError) as error:
        print(f"bafsett.branches: error: {error}", file=sys.stderr)
        return 1

    Path(arguments.folder, "branches.csv").write_text("\n".join(table) + "\n")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
