import sys

from bafsett.netlist import LEAVES, NetlistError, command, deck, ngspice, printed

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


def measure(found, arguments):
    branches = supplied(found)
    probes = "".join(PROBE.format(label=device.label, device=device.path) for device in branches)
    control = f"op\nlet b_supply = 1e6 * abs(i(vdd))\nprint b_supply\n{probes}"
    text = deck(f"bafsett supply branches at {LEVEL} V input", LEVEL,
                arguments.header, arguments.netlist, arguments.root, control)
    output = ngspice(text, arguments.folder, "branches")
    supply = printed(output, "b_").get("b_supply")
    if supply is None:
        raise NetlistError("no supply current printed; see branches.log")
    return summary(currents(output, branches), supply)


def main(argv=None):
    return command("branches", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
