#!/usr/bin/env python3
import argparse
import os
import pathlib
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dahlia import steering  # noqa: E402
from dahlia.model import SimulationFailed, simulate  # noqa: E402

DECK = "bench/steer_segment.sp"
SLOT = 2e-9
EDGE = 50e-12
FIGURES = ["--frequency", "60e9", "--slot", "2e-9", "--cycles", "20", "--rail-column", "--guard", "1e-9",
           "--load-delay", "0.5e-9", "--source", "20e-3", "--origin", "2e-9"]


def code_sources(codes):
    """PWL code pins: the first code through the reset slot and its own, then one code a slot."""
    held = [codes[0]] + list(codes)
    lines = []
    for bit in range(5):
        level = ["{vdd_logic}" if (code >> bit) & 1 else "0" for code in held]
        points = [f"0 {level[0]}"]
        for slot in range(1, len(held)):
            if level[slot] != level[slot - 1]:
                edge = slot * SLOT
                points.append(f"{edge * 1e9:g}n {level[slot - 1]} {(edge + EDGE) * 1e9:g}n {level[slot]}")
        lines.append(f"Vcode{bit} drive{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 bench/steer_segments.py")
    parser.add_argument("--segments", type=int, default=4)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args(argv)

    directory = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    segments = steering.ramp_segments(arguments.segments)
    os.environ["OMP_NUM_THREADS"] = "1"

    # SIMULATION
    def run(number):
        folder = directory / f"segment{number}"
        (folder / "steer.txt").unlink(missing_ok=True)
        start = time.monotonic()
        try:
            simulate(DECK, folder, code_sources(segments[number]))
        except SimulationFailed as failure:
            return f"segment {number}: {failure}"
        print(f"segment {number}: codes {', '.join(map(str, segments[number]))}, "
              f"ngspice ran {time.monotonic() - start:.0f} s", flush=True)
        return None

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        failed = [outcome for outcome in pool.map(run, range(len(segments))) if outcome]
    for line in failed:
        print(f"simulation failed: {line}", file=sys.stderr)
    if failed:
        return 1

    # FIGURES
    command = [sys.executable, "-m", "dahlia.figures", "steer_segments", str(directory),
               "--segments", str(arguments.segments)] + FIGURES
    return subprocess.run(command, cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
