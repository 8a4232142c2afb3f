import re
import sys
from collections import OrderedDict

# Magic lists every finger of a drawn MOS comb as its own device, and keeps the shorted dummies
# that LVS drops. Simulated finger by finger a comb carries more gate capacitance than the
# kit's multi-finger device, and the steering transient slows several times, so the fingers
# of one device are merged back into one instance with ng, as LVS merges them, and devices
# with every terminal on one net are left out. Every capacitor is kept.
MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_(?:lv|hv)_(?:nmos|pmos)) (.*)$")
HBT = re.compile(r"^X\S+ (\S+) (\S+) (\S+) \S+ npn13g2", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")


def parameters(text):
    return dict(item.split("=", 1) for item in text.split())


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def merge(lines):
    devices = OrderedDict()
    kept = []
    for line in lines:
        mos = MOS.match(line)
        hbt = HBT.match(line)
        if hbt and len(set(hbt.groups())) == 1:
            continue
        if not mos:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = mos.groups()
        if len({drain, gate, source, bulk}) == 1:
            continue
        values = parameters(rest)
        if "ng" in values or "m" in values:
            raise SystemExit(f"{name}: already has ng or m")
        key = (model, gate, bulk, frozenset((drain, source)), values["l"], values["w"])
        if key not in devices:
            others = {k: v for k, v in values.items() if k not in AREAS + ("w", "l")}
            devices[key] = {"name": name, "drain": drain, "source": source, "others": others, "count": 0,
                            **{a: 0.0 for a in AREAS}}
            kept.append(key)
        device = devices[key]
        if drain != device["drain"]:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        device["count"] += 1
        for area in AREAS:
            device[area] += value(values[area])

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, gate, bulk, _, length, width = item
        device = devices[item]
        total = value(width) * device["count"]
        extra = " ".join(f"{k}={v}" for k, v in device["others"].items())
        out.append(
            f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} "
            f"ad={device['ad']:.4g} pd={device['pd']:.4g} as={device['as']:.4g} ps={device['ps']:.4g} "
            f"w={total:.4g} l={length} ng={device['count']} {extra}".rstrip()
        )
    return out


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.read().splitlines()
    with open(target, "w") as handle:
        handle.write("\n".join(merge(lines)) + "\n")
