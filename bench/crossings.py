#!/usr/bin/env python3
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/rx_chain.toml"
OUT = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.rst"
RECORD = OUT / "figures.csv"
WORKERS = 4

# Shortest bench of each block: the bits alone, the VGA alone, its operating
# points, and the chain and its gain sweep for the rows that only the whole path
# prints. The VGA's benches have no logic supply, and signoff refuses a setting
# that a deck never uses.
BENCHES = ["bits", "vga", "dc", "chain", "vga_sweep", "rail_dc", "rail_loop"]
LOGIC_SUPPLY = {"bits": True, "vga": False, "dc": False, "chain": True, "chain_mid": True, "vga_sweep": True,
                "rail_dc": False, "rail_loop": False, "steer": True, "chain_feed": True}

SUPPLY_CASES = [
    ("slow_cold", "ss_cold", {"vdd": "1.75", "vdd_logic": "1.32"},
     "slow transistors and wcs passives at -40 C on the high supplies"),
    ("fast_hot", "ff_hot", {"vdd": "1.55", "vdd_logic": "1.08"},
     "fast transistors and bcs passives at 85 C on the low supplies"),
]

# The chain at every corner with the logic supply at each end of its range, and the
# steering transient at the two corners where the logic supply moved the phase most.
# chain_mid is the logic supply row's own bench, and the chain gives every other chain row.
LOGIC_BENCHES = ["chain", "chain_mid"]
LOGIC_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LOGIC_ENDS = ["1.08", "1.32"]
STEERING_CORNERS = {"ss_cold": "1.75", "ff_hot": "1.55"}  # each with the other end of vdd

# The interconnect row's two cases (every feed line's impedance a quarter high and low, with
# 10 pH more at each bit port) are judged at tt; here they run at the other corners.
INTERCONNECT_CORNERS = ["ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Each takes the named corner's deck and swaps its resistor and capacitor libraries.
PASSIVE_CASES = [
    ("slow_passives_fast", "ss_hot", {"res_wcs": "res_bcs", "cap_wcs": "cap_bcs"},
     "ss_hot transistors and HBTs with bcs resistors and capacitors"),
    ("fast_passives_slow", "ff_cold", {"res_bcs": "res_wcs", "cap_bcs": "cap_wcs"},
     "ff_cold transistors and HBTs with wcs resistors and capacitors"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_toml(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def configuration():
    """Benches, rows, corners and drawn cells of the chain's configuration, the locked file included."""
    own = read_toml(CONFIG)
    locked = read_toml(own["include"])
    benches = {bench["name"]: bench for bench in own.get("bench", [])}
    rows = locked.get("spec", []) + own.get("spec", [])
    corners = {corner["name"]: corner for corner in locked["corner"]}
    drawn = [cell["name"] for cell in own.get("cell", []) if cell.get("layout")]
    return benches, rows, corners, drawn


def figures_in(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def simulation(bench, corner, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "2",
            "--out", str(out.relative_to(ROOT))]


def run(command, cwd, log, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment, shell=isinstance(command, str))
    return result.returncode


# SUPPLY AND TEMPERATURE CROSSINGS


def supply_case(name, corner, settings, bench):
    out = OUT / name / bench
    command = simulation(bench, corner, out)
    for key, value in settings.items():
        if key != "vdd_logic" or LOGIC_SUPPLY[bench]:
            command += ["--at", f"{key}={value}"]
    status = run(command, ROOT, OUT / name / f"{bench}.log")
    folders = sorted(folder for folder in (out / "spec" / bench).glob(f"{corner}*")
                     if folder.name == corner or folder.name.startswith(corner + "_"))
    if status != 0 or len(folders) != 1:
        return " ".join(command), None
    text = "".join((folders[0] / log).read_text() for log in ("run.log", "post.log", "command.log")
                   if (folders[0] / log).exists())
    return " ".join(command), figures_in(text)


# PASSIVES AGAINST TRANSISTORS


def passive_case(name, corner, swaps, bench, benches, corners):
    source = OUT / name / "source" / bench
    command = simulation(bench, corner, source)
    if run(command, ROOT, OUT / name / f"{bench}.source.log") != 0:
        return " ".join(command), None
    folder = OUT / name / bench
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(source / "spec" / bench / corner, folder)

    deck = (folder / "run.sp").read_text()
    for old, new in swaps.items():
        line = re.compile(rf"^(\.lib \S+corner(?:RES|CAP)\.lib) {old}$", re.MULTILINE)
        deck, count = line.subn(rf"\1 {new}", deck)
        if count != 1:
            raise SystemExit(f"{bench} at {corner}: no single '{old}' library line to swap")
    (folder / "run.sp").write_text(deck)
    for stale in list(folder.glob("*.s2p")) + list(folder.glob("*.txt")):
        stale.unlink()

    # signoff's start-up file loads the kit's compiled models and sets one thread a run
    startup = dict(os.environ, SPICE_USERINIT_DIR=str(source / "spice"))
    if not (source / "spice" / ".spiceinit").exists():
        raise SystemExit(f"{bench} at {corner}: no start-up file in {source / 'spice'}")
    status = run(["ngspice", "-b", "run.sp"], folder, folder / "run.log", startup)
    text = (folder / "run.log").read_text()
    post = benches[bench].get("post")
    if status == 0 and post:
        values = corners[corner]
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=name,
                           SIGNOFF_VDD=str(values["vdd"]), SIGNOFF_TEMP=str(values["temp"]),
                           SIGNOFF_VDD_LOGIC=str(values["params"]["vdd_logic"]))
        status = run(post, ROOT, folder / "post.log", environment)
        text += (folder / "post.log").read_text()
    described = f"{' '.join(command)}, then ngspice -b run.sp with " + ", ".join(
        f"{old} as {new}" for old, new in swaps.items())
    return described, figures_in(text) if status == 0 else None


# JUDGEMENT AGAINST THE ROWS


def rows_reading(bench, name, rows):
    return [row for row in rows if row["figure"] == f"{bench}.{name}"]


def status(value, row):
    met = not ("min" in row and value < row["min"]) and not ("max" in row and value > row["max"])
    verdict = "met" if met else "missed"
    return f"stretch, {verdict}" if row.get("stretch") else verdict


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def table(lines, header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = " ".join("=" * width for width in widths)
    lines.append(rule)
    lines.append(" ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip())
    lines.append(rule)
    for cells in body:
        lines.append(" ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip())
    lines.append(rule)
    lines.append("")


def main():
    benches, rows, corners, drawn = configuration()
    missing = [bench for bench in BENCHES if bench not in benches]
    if missing:
        raise SystemExit(f"benches not in {CONFIG}: {', '.join(missing)}")
    shutil.rmtree(OUT, ignore_errors=True)

    cases = []
    for corner, vdd in STEERING_CORNERS.items():
        for end in LOGIC_ENDS:
            name = f"steer_{corner}_{end.replace('.', 'v')}"
            about = f"steering through the latch at {corner} with vdd at {vdd} V and the logic supply at {end} V"
            cases.append((name, about, "steer",
                          lambda n=name, c=corner, v=vdd, e=end: supply_case(n, c, {"vdd": v, "vdd_logic": e}, "steer")))
    for name, corner, settings, about in SUPPLY_CASES:
        for bench in BENCHES:
            cases.append((name, about, bench, lambda n=name, c=corner, s=settings, b=bench: supply_case(n, c, s, b)))
    for corner in LOGIC_CORNERS:
        for end in LOGIC_ENDS:
            name = f"logic_{corner}_{end.replace('.', 'v')}"
            about = f"{corner} with the logic supply at {end} V"
            for bench in LOGIC_BENCHES:
                cases.append((name, about, bench,
                              lambda n=name, c=corner, e=end, b=bench: supply_case(n, c, {"vdd_logic": e}, b)))
    for corner in INTERCONNECT_CORNERS:
        name = f"interconnect_{corner}"
        about = f"{corner} with every feed line's impedance a quarter high and low and 10 pH more at each bit port"
        cases.append((name, about, "chain_feed", lambda n=name, c=corner: supply_case(n, c, {}, "chain_feed")))
    for name, corner, swaps, about in PASSIVE_CASES:
        for bench in BENCHES:
            cases.append((name, about, bench,
                          lambda n=name, c=corner, w=swaps, b=bench: passive_case(n, c, w, b, benches, corners)))

    for name, *_ in cases:
        (OUT / name).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(name, about, bench, pool.submit(job)) for name, about, bench, job in cases]
        results = []
        for name, about, bench, future in futures:
            results.append((name, about, bench) + future.result())
            print(f"{name}: {bench}", flush=True)

    with open(RECORD, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "bench", "figure", "value"])
        for name, about, bench, command, figures in results:
            for figure, value in (figures or {}).items():
                writer.writerow([name, bench, figure, repr(value)])

    lines = [
        "Crossings",
        "=========",
        "",
        "This file is generated by ``bench/crossings.py`` (``make crossings``). Do not edit it by hand.",
        "",
        "Each block's shortest bench was run once, outside CI, at the crossings that the specification's "
        "supply and temperature ranges allow beyond the five corners, and with the passives at the corner "
        "opposite to the transistors. The chain was also run at every corner with the logic supply at "
        "each end of its range, and the steering transient through the latch at ss_cold and ff_hot with "
        "the logic supply at each end, on the other end of vdd, and the interconnect cases at the corners other "
        "than tt. "
        + (f"The drawn cells ({', '.join(drawn)}) are simulated from their extracted netlists, and every "
           "other block from its schematic. " if drawn else "Every block is simulated from its schematic. ")
        + "A figure that a row of "
        "``signoff/rx_chain.toml`` reads is judged against that row's limit; rows judged at tt alone "
        "are marked so.",
        "",
    ]
    failed = []
    for name, about, bench, command, figures in results:
        title = f"{name}: {bench}"
        lines += [title, "-" * len(title), "", f"{about[0].upper()}{about[1:]}.", "", f"``{command}``", ""]
        if figures is None or not figures:
            failed.append(title)
            lines += ["The run failed or printed no figure, so this case is open.", ""]
            continue
        body = []
        for figure, value in figures.items():
            reading = rows_reading(bench, figure, rows)
            if not reading:
                body.append((figure, f"{value:.4g}", "", "", ""))
            for row in reading:
                verdict = status(value, row)
                if "corners" in row:
                    verdict += ", row at " + " ".join(row["corners"]) + " only"
                elif verdict == "missed":
                    failed.append(f"{title} {row['name']}")
                body.append((figure, f"{value:.4g}", row["name"], limit_text(row), verdict))
        table(lines, ("figure", "value", "row", "limit", "status"), body)

    lines += ["Summary", "-------", ""]
    if failed:
        lines += ["These cases missed a row or did not run:", ""] + [f"- {item}" for item in failed] + [""]
    else:
        lines += ["Every case ran, and every figure that a row reads met its limit.", ""]
    DOCUMENT.write_text("\n".join(lines))
    print(f"wrote {DOCUMENT.relative_to(ROOT)}; {len(failed)} open")


if __name__ == "__main__":
    sys.exit(main())
