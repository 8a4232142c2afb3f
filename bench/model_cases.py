#!/usr/bin/env python3
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dahlia.model import BITS, CODES  # noqa: E402

BUILD = ROOT / "build" / "model_cases"
CASES = ROOT / "tests" / "cases" / "model"
COMMAND = 'command = "python3 -m dahlia.model"'
CORNER = "tt"


def main():
    # The configuration is the project's own with the model command's --bare added, so the cells and
    # their layouts stay those of signoff/rx_chain.toml.
    text = (ROOT / "signoff" / "rx_chain.toml").read_text()
    if text.count(COMMAND) != 1:
        raise SystemExit(f"signoff/rx_chain.toml: expected one line {COMMAND}")
    BUILD.mkdir(parents=True, exist_ok=True)
    config = BUILD / "model_cases.toml"
    config.write_text(text.replace(COMMAND, COMMAND[:-1] + ' --bare"'))

    out = BUILD / "out"
    command = ["signoff", "sim", str(config), "model", "--corner", CORNER, "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    run = out / "spec" / "model" / CORNER
    if result.returncode != 0 or "bare_rms_phase_deg" not in (run / "command.log").read_text():
        raise SystemExit(f"model bench at {CORNER} failed:\n{result.stdout}{result.stderr}")

    if CASES.exists():
        shutil.rmtree(CASES)
    for folder in ("bits", "bare"):
        for name, *_ in BITS:
            (CASES / folder / name).mkdir(parents=True)
            for state in (0, 1):
                shutil.copy(run / folder / name / f"bit_{state}.s2p", CASES / folder / name)
    (CASES / "vga").mkdir()
    shutil.copy(run / "vga" / "vga.s2p", CASES / "vga")
    (CASES / "chain").mkdir()
    for code in CODES:
        shutil.copy(run / "chain" / f"chain_{code}.s2p", CASES / "chain")

    # cells.spice names each cell with a comment, and "extracted by Magic" after a drawn one
    headings = [line[2:] for line in (run / "cells.spice").read_text().splitlines() if line.startswith("* ")][1:]
    extracted = [line.split(",")[0] for line in headings if "extracted" in line]
    schematic = [line for line in headings if "extracted" not in line]
    (CASES / "README.rst").write_text(
        "These files are written by ``python3 bench/model_cases.py``, which runs the model bench with ``--bare`` at "
        f"{CORNER} through ``signoff sim``, with {', '.join(extracted) or 'no cell'} extracted and "
        f"{', '.join(schematic)} schematic.\n"
    )


if __name__ == "__main__":
    sys.exit(main())
