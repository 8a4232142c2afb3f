import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

RULES = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}


def rules(path=RULES):
    """Space, width and parallel run of each rule, from the values the kit's deck reads."""
    values = json.loads(Path(path).read_text())["drc_rules"]
    checks = []
    for metal in METALS:
        prefix = "M1" if metal == "M1" else "Mn"
        for letter in "ef":
            key = f"{prefix}_{letter}"
            checks.append((f"{metal}.{letter}", metal, values[key], values[f"{key}_w"], values[f"{key}_cr"]))
    return checks


def violations(layout, cell, checks):
    """Edge pairs of each rule, as (rule, count, first centres in um)."""
    regions = {metal: db.Region(cell.begin_shapes_rec(layout.layer(*METALS[metal]))).merged()
               for metal in {check[1] for check in checks}}
    found = []
    for name, metal, space, width, run in checks:
        metal_region = regions[metal]
        # a line counts as wide where it survives shrinking by half the width
        half = round(width / 2 / layout.dbu)
        wide = metal_region.sized(-half).sized(half)
        # The kit's deck separates the layer from its own wide part with KLayout's
        # default shielding, where each wide edge hides behind itself and nothing
        # is reported, so shielding is off here.
        pairs = metal_region.separation_check(
            wide, round(space / layout.dbu), False, db.Metrics.Projection, None,
            round((run + 0.001) / layout.dbu), None, False)
        if pairs.count():
            centres = [pair.bbox().to_dtype(layout.dbu).center() for pair in list(pairs.each())[:6]]
            found.append((name, pairs.count(), [(round(c.x, 3), round(c.y, 3)) for c in centres]))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args()

    checks = rules()
    failed = False
    for gds in args.gds:
        layout = db.Layout()
        layout.read(str(gds))
        cell = layout.cell(gds.stem)
        if cell is None:
            raise SystemExit(f"{gds}: no cell named {gds.stem}")
        found = violations(layout, cell, checks)
        for name, count, centres in found:
            print(f"{gds.stem}: {name}: {count} edge pairs at {centres}")
        failed = failed or bool(found)
        if not found:
            print(f"{gds.stem}: {', '.join(check[0] for check in checks)}: 0")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
