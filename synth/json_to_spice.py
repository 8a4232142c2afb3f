import argparse
import json
import re
import sys

SUPPLIES = {"VDD": "vdd_logic", "VSS": "gnd"}


class MappingError(Exception):
    pass


def read_subckt_pins(path):
    """Pin lists of every .subckt in a SPICE library, continuation lines joined."""
    pins = {}
    with open(path) as library:
        lines = library.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))


def port_nets(module):
    """SPICE pin names of the module's ports, bus bits flattened most significant first."""
    pins = []
    nets = {}
    for name, port in module["ports"].items():
        if port.get("upto"):
            raise MappingError(f"port {name}: ascending bus ranges are not supported")
        offset = port.get("offset", 0)
        bits = port["bits"]
        for index in reversed(range(len(bits))):
            pin = name if len(bits) == 1 else f"{name}{offset + index}"
            bit = bits[index]
            if isinstance(bit, str):
                raise MappingError(f"port bit {pin} is the constant {bit!r}, which no pin can carry")
            if bit in nets:
                raise MappingError(f"port bits {nets[bit]} and {pin} share one net")
            nets[bit] = pin
            pins.append(pin)
    return pins, nets


def internal_nets(module, nets):
    for name, entry in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(entry["bits"]):
            if isinstance(bit, str) or bit in nets:
                continue
            label = name if len(entry["bits"]) == 1 else f"{name}_{index}"
            nets[bit] = f"net_{spice_name(label)}"
    return nets


def convert(design, top, library_pins):
    if top not in design["modules"]:
        raise MappingError(f"module {top} is not in the netlist")
    module = design["modules"][top]
    pins, nets = port_nets(module)
    nets = internal_nets(module, nets)

    lines = [f".subckt {top} {' '.join(pins)} {' '.join(SUPPLIES.values())}"]
    for number, (name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in library_pins:
            raise MappingError(f"cell {name}: {kind} has no .subckt in the kit's netlist")
        connections = cell["connections"]
        unknown = set(connections) - set(library_pins[kind])
        if unknown:
            raise MappingError(f"cell {name}: pins {sorted(unknown)} are not on {kind}")
        nodes = []
        for pin in library_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            if pin not in connections:
                raise MappingError(f"cell {name}: pin {pin} of {kind} is not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise MappingError(f"cell {name}: pin {pin} carries {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise MappingError(f"cell {name}: pin {pin} is tied to the constant {bit!r} without a tie cell")
            nodes.append(nets.setdefault(bit, f"net_{bit}"))
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 synth/json_to_spice.py")
    arguments.add_argument("netlist", help="Yosys write_json output, mapped to the kit's cells")
    arguments.add_argument("library", help="the kit's standard cell SPICE netlist")
    arguments.add_argument("output")
    arguments.add_argument("--top", required=True)
    arguments = arguments.parse_args(argv)

    try:
        with open(arguments.netlist) as netlist:
            design = json.load(netlist)
        text = convert(design, arguments.top, read_subckt_pins(arguments.library))
    except (OSError, ValueError, KeyError, MappingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
