"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit of their transistor views."""
import argparse
import fnmatch
import json
import re
import sys
from pathlib import Path

from dont_use import excluded

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_ports(spice_library):
    ports = {}
    for line in Path(spice_library).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                width = len(net["bits"])
                names[bit] = name if width == 1 else f"{name}{index}"
    return {bit: re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") for bit, name in names.items()}


def check_exclusions(module, patterns):
    used = sorted({cell["type"] for cell in module["cells"].values()
                   if any(fnmatch.fnmatchcase(cell["type"], pattern) for pattern in patterns)})
    if used:
        raise SystemExit("the netlist holds cells that the flow excludes: " + " ".join(used))


def write(module_name, module, ports, directions, output):
    names = net_names(module)
    constants = {"0": "vss", "1": "vdd"}

    def net(bit):
        if isinstance(bit, str):
            if bit not in constants:
                raise SystemExit(f"undriven constant {bit!r} in the netlist")
            return constants[bit]
        return names[bit]

    pins = []
    for name, port in module["ports"].items():
        pins += [net(bit) for bit in reversed(port["bits"])]
    lines = [f"* written by flow/spice_netlist.py from the synthesized {module_name}; do not edit",
             f".subckt {module_name} vdd vss " + " ".join(pins)]
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"{kind} has no transistor view in the kit library")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise SystemExit(f"{instance}: pin {pin} is {len(bits)} bits wide")
                nodes.append(net(bits[0]))
            elif directions.get(kind, {}).get(pin) == "output":
                nodes.append(f"open{index}_{pin.lower()}")
            else:
                raise SystemExit(f"{instance}: input {pin} of {kind} is not connected")
        lines.append(f"xcell{index} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {module_name}")
    output.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("library", help="the kit's SPICE library of the standard cells")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--dont-use", required=True, help="the flow's print-DONT_USE_CELLS output")
    arguments = parser.parse_args()
    design = json.loads(Path(arguments.json).read_text())
    if arguments.top not in design["modules"]:
        sys.exit(f"no module {arguments.top} in {arguments.json}")
    try:
        patterns = excluded(Path(arguments.dont_use).read_text())
    except ValueError as error:
        sys.exit(f"{arguments.dont_use}: {error}")
    check_exclusions(design["modules"][arguments.top], patterns)
    directions = {name: {pin: port["direction"] for pin, port in module["ports"].items()}
                  for name, module in design["modules"].items()}
    write(arguments.top, design["modules"][arguments.top], kit_ports(arguments.library), directions,
          Path(arguments.output))


if __name__ == "__main__":
    main()
