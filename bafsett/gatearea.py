import argparse
import math
import os
import sys
from pathlib import Path

from bafsett.netlist import joined_lines

CELLS = ("bafsett_bias", "bafsett_input_pair", "bafsett_output_stage", "bafsett_comparators",
         "bafsett_auxiliary")
TRANSISTORS = ("sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5")
CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
RESISTORS = ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po",
             "sky130_fd_pr__res_generic_po")


class AreaError(Exception):
    pass


def number(fields, key, where, default=None):
    for field in fields[1:]:
        name, _, value = field.partition("=")
        if name.lower() != key:
            continue
        try:
            return float(value)
        except ValueError:
            raise AreaError(f"{where}: {key}={value} is not a plain number") from None
    if default is None:
        raise AreaError(f"{where}: no {key}")
    return default


def device_area(fields, where):
    models = [field for field in fields if field in TRANSISTORS + CAPACITORS + RESISTORS]
    if len(models) != 1:
        raise AreaError(f"{where}: not a kit transistor, MIM capacitor or poly resistor")
    model = models[0]
    if model in RESISTORS:
        return 0.0, 0.0

    width = number(fields, "w", where)
    length = number(fields, "l", where)
    copies = number(fields, "mult", where, 1.0) * number(fields, "m", where, 1.0)
    if model in CAPACITORS:
        copies *= number(fields, "mf", where, 1.0)
    area = width * length * copies
    if not (math.isfinite(area) and area > 0):
        raise AreaError(f"{where}: area {area} um2 is not positive")
    return (area, 0.0) if model in TRANSISTORS else (0.0, area)


def areas(text):
    gate, mim = {}, {}
    cell = None
    for number_, line in enumerate(joined_lines(text), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise AreaError(f"line {number_}: .subckt without a name")
            cell = fields[1] if fields[1] in CELLS else None
            if cell:
                if cell in gate:
                    raise AreaError(f"{cell} is defined twice")
                gate[cell], mim[cell] = 0.0, 0.0
        elif keyword == ".ends":
            cell = None
        elif cell and keyword[0] == "c":
            # wire loads and extracted parasitics are plain capacitors and hold no device
            continue
        elif cell and keyword[0] == "x":
            gate_area, mim_area = device_area(fields, f"{cell}/{fields[0]}")
            gate[cell] += gate_area
            mim[cell] += mim_area
        elif cell and not keyword.startswith("."):
            raise AreaError(f"{cell}, line {number_}: cannot read '{line[:60]}'")

    missing = [cell for cell in CELLS if cell not in gate]
    if missing:
        raise AreaError(f"no {', '.join(missing)} in the netlist")
    empty = [cell for cell in CELLS if gate[cell] == 0]
    if empty:
        raise AreaError(f"no transistor in {', '.join(empty)}")
    return gate, mim


def figures(gate, mim):
    result = {f"{cell.removeprefix('bafsett_')}_um2": gate[cell] for cell in CELLS}
    result["total_um2"] = sum(gate.values())
    result["mim_um2"] = sum(mim.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bafsett.gatearea")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist:
            raise AreaError("--netlist is not given and SIGNOFF_NETLIST is not set")
        text = Path(arguments.netlist).read_text()
        result = figures(*areas(text))
    except (AreaError, OSError) as error:
        print(f"bafsett.gatearea: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
