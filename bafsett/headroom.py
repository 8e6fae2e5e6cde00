import sys

from bafsett.netlist import NetlistError, command, deck, ngspice, printed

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


def measure(found, arguments):
    groups = selected(found)
    probes = "".join(PROBE.format(label=device.label, device=device.path)
                     for members in groups.values() for device in members)
    text = deck(f"bafsett headroom of the pair devices at {LEVEL} V input", LEVEL,
                arguments.header, arguments.netlist, arguments.root, f"op\n{probes}")
    return margins(ngspice(text, arguments.folder, "headroom"), groups), None


def main(argv=None):
    return command("headroom", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
