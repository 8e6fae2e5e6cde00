import argparse
import os
import sys
from pathlib import Path

from bafsett.netlist import NetlistError, deck, ngspice, printed, transistors

LEVEL = 0.2

# pair devices by the leaf and the gate net, so drawn fingers are found too
GROUPS = {
    "pair": ("xpair", ("inp", "inn")),
    "comparator": ("xcmp", ("in", "sense")),
}

PROBE = """let h_{label} = 1e3 * (abs(@{device}[vds]) - abs(@{device}[vdsat]))
print h_{label}
"""


def selected(devices_found):
    groups = {}
    for group, (leaf, gates) in GROUPS.items():
        members = [device for device in devices_found
                   if device.leaf == leaf and device.is_pmos and device.gate in gates]
        if not members:
            raise NetlistError(f"no {group} device found in {leaf} (gates {', '.join(gates)})")
        groups[group] = members
    return groups


def margins(text, groups):
    values = printed(text, "h_")
    figures = {}
    for group, members in groups.items():
        missing = [device.label for device in members if f"h_{device.label}" not in values]
        if missing:
            raise NetlistError(f"no margin printed for {', '.join(missing[:5])}; see headroom.log")
        figures[f"{group}_margin_mv"] = min(values[f"h_{device.label}"] for device in members)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bafsett.headroom")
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
        groups = selected(transistors(Path(arguments.netlist).read_text(), top))
        probes = "".join(PROBE.format(label=device.label, device=device.path)
                         for members in groups.values() for device in members)
        text = deck(f"bafsett headroom of the pair devices at {LEVEL} V input", LEVEL,
                    arguments.header, arguments.netlist, arguments.root, f"op\n{probes}")
        figures = margins(ngspice(text, arguments.folder, "headroom"), groups)
    except (NetlistError, OSError) as error:
        print(f"bafsett.headroom: error: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
