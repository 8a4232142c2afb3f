import pathlib
import re
from dataclasses import dataclass
from itertools import combinations

from dahlia.files import complete_text

# Rated voltage on any terminal pair, by gate oxide: the thin oxide for 1.2 V logic and the
# thick oxide for a 3.3 V supply (the kit's README, section "SG13G2 Process Node")
RATING_V = {"lv": 1.2, "hv": 3.3}
SUPPLY = "vdd"
TERMINALS = ("d", "g", "s", "b")

# One expanded PSP instance of ngspice's "listing expand": number, name, four nodes, model
DEVICE = re.compile(
    r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S*sg13g2_(lv|hv)_(?:nmos|pmos)_psp(?:_rf)?(?:\s|$)",
    re.IGNORECASE,
)


@dataclass
class Device:
    name: str
    kind: str
    nodes: tuple

    @property
    def block(self):
        """Hierarchical path of the block that holds the device, without the kit's own wrapper."""
        parts = self.name.split(".")[1:-2]
        return ".".join(parts)


@dataclass
class Worst:
    volts: float
    device: str
    pair: str
    point: str


def read_devices(path):
    """Every sg13_lv and sg13_hv MOS device in an expanded ngspice listing."""
    path = pathlib.Path(path)
    devices = []
    for line in complete_text(path).splitlines():
        match = DEVICE.match(line)
        if match:
            name, *nodes, kind = match.groups()
            devices.append(Device(name.lower(), kind.lower(), tuple(node.lower() for node in nodes)))
    if not devices:
        raise ValueError(f"{path}: no MOS device in the listing")
    return devices


def read_operating_point(path):
    """Node voltages of an ASCII raw file holding one operating point."""
    path = pathlib.Path(path)
    lines = complete_text(path).splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise ValueError(f"{path}: not an ASCII raw file ({error})") from error
    if points != 1:
        raise ValueError(f"{path}: {points} points, expected one operating point")

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise ValueError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1].lower())
    values = [line.split()[-1] for line in lines[values_at:values_at + count]]
    if len(values) != count:
        raise ValueError(f"{path}: {len(values)} values for {count} variables")
    try:
        numbers = [float(value) for value in values]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error

    voltages = {"0": 0.0}
    for name, number in zip(names, numbers):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            voltages[match.group(1)] = number
        elif "(" not in name:
            voltages[name] = number
    return voltages


def blocks_on_supply(devices, supply=SUPPLY):
    """Blocks with at least one MOS terminal on the supply net."""
    return {device.block for device in devices if supply in device.nodes}


def worst_pairs(devices, points, supply=SUPPLY):
    """Largest terminal-pair voltage of each device class, over the devices of the blocks on the supply."""
    blocks = blocks_on_supply(devices, supply)
    if not blocks:
        raise ValueError(f"no MOS device has a terminal on {supply}")
    worst = {}
    checked = 0
    for device in devices:
        if device.block not in blocks:
            continue
        checked += 1
        for point, voltages in points.items():
            try:
                levels = [voltages[node] for node in device.nodes]
            except KeyError as error:
                raise ValueError(f"{device.name}: node {error} not in operating point {point}") from None
            for (first, one), (second, other) in combinations(zip(TERMINALS, levels), 2):
                volts = abs(one - other)
                current = worst.get(device.kind)
                if current is None or volts > current.volts:
                    worst[device.kind] = Worst(volts, device.name, first + second, point)
    return worst, checked, sorted(blocks)
