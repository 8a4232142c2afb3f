import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from floorplan import HEIGHT, METAL1, TOP_METAL2, TOP_METAL2_TEXT  # noqa: E402

TOLERANCE = 1.0  # um
LONGEST = 400.0  # um, 20 sections of at most 20 um in feed_line.sp
LANDING = 1.0  # um, the shortest feed_end in the deck, for a pin on the core's edge


def on_spine(points, spot):
    """Whether spot lies on the path's centre line, as each piece's label does."""
    for start, end in zip(points, points[1:]):
        along = end - start
        share = ((spot - start).x * along.x + (spot - start).y * along.y) / max(along.sq_length(), 1e-12)
        share = min(max(share, 0.0), 1.0)
        if (start + along * share).distance(spot) < 1e-3:
            return True
    return False


def drawn(gds):
    """Length, width and label position of each feed and end, and the lines' faults."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("shifter_floorplan")
    if top is None:
        raise SystemExit(f"{gds}: no cell named shifter_floorplan")
    metal = layout.layer(*TOP_METAL2)
    ground = db.Region(top.shapes(layout.layer(*METAL1))).merged()
    paths = [shape.dpath for shape in top.shapes(metal).each() if shape.is_path()]

    pieces, faults = {}, []
    for shape in top.shapes(layout.layer(*TOP_METAL2_TEXT)).each():
        name = shape.text_string
        spot = shape.dtext.trans.disp
        hits = [path for path in paths if on_spine(list(path.each_point()), spot)]
        if len(hits) != 1:
            faults.append(f"{name}: {len(hits)} TopMetal2 paths along its label")
            continue
        path = hits[0]
        points = list(path.each_point())
        length = sum(points[i].distance(points[i + 1]) for i in range(len(points) - 1))
        pieces[name] = (length, path.width, spot.x)

        # a feed needs its ground strip and an end has none
        strip = db.Region(db.DPath(points, path.width + 4 * HEIGHT).polygon().to_itype(layout.dbu))
        under = db.Region(path.polygon().to_itype(layout.dbu)) & ground
        if name.startswith("feed_") and not (strip - ground).is_empty():
            faults.append(f"{name}: Metal1 ground narrower than {path.width + 4 * HEIGHT:.2f} um somewhere along it")
        if name.startswith("end_") and not under.is_empty():
            faults.append(f"{name}: lies over Metal1 ground")
    return pieces, faults


def expected(pieces):
    """Each fed bit's instances as drawn: Xfeed_in, Xend_in, Xend_out, Xfeed_out."""
    wanted = {}
    for name, (length, width, _) in pieces.items():
        feed = re.fullmatch(r"feed_(\w+?)_(\w+)", name)
        end = re.fullmatch(r"end_(\w+)_(in|out)", name)
        if feed:
            source, sink = feed.groups()
            share = 1.0 if "pad" in (source, sink) or "vga" in (source, sink) else 0.5
            if source != "pad":
                wanted[(source, "Xfeed_out")] = (length * share, width, length)
            if sink != "vga":
                wanted[(sink, "Xfeed_in")] = (length * share, width, length)
        elif end:
            wanted[(end.group(1), f"Xend_{end.group(2)}")] = (length, width, length)
    return wanted


def undrawn_ends(pieces):
    """Zero ends of the feeds whose ports lie at a core's edge or on the grounded line."""
    ends = {}
    for name, (length, width, middle) in pieces.items():
        feed = re.fullmatch(r"feed_(\w+?)_(\w+)", name)
        if feed:
            source, sink = feed.groups()
            if source != "pad" and f"end_{source}_out" not in pieces:
                ends[f"end_{source}_out"] = (0.0, width, middle - length / 2)
            if sink != "vga" and f"end_{sink}_in" not in pieces:
                ends[f"end_{sink}_in"] = (0.0, width, middle + length / 2)
    return ends


def netlist(deck):
    """Feed instances of each fed bit in deck, in um."""
    found = {}
    bit = None
    for line in Path(deck).read_text().splitlines():
        start = re.match(r"\.subckt (\w+)_fed", line)
        if start:
            bit = start.group(1)
        instance = re.match(r"(X\w+) .* (feed_line|feed_end) length=([\d.]+)u width=([\d.]+)u", line)
        if bit and instance:
            found[(bit, instance.group(1))] = (float(instance.group(3)), float(instance.group(4)))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--check", metavar="DECK")
    args = parser.parse_args()

    pieces, faults = drawn(args.gds)
    leads = {name: piece for name, piece in pieces.items() if name.startswith("lead_")}
    pieces = {name: piece for name, piece in pieces.items() if name not in leads}
    pieces.update(undrawn_ends(pieces))
    print(f"{'piece':<24} {'length (um)':>11} {'width (um)':>10}")
    for name, (length, width, _) in sorted(pieces.items(), key=lambda item: item[1][2]):
        print(f"{name:<24} {length:>11.2f} {width:>10.2f}")
        # a line between two bits is two instances, half in each bit's share
        whole = name.startswith("feed_pad_") or name.endswith("_vga")
        longest = LONGEST if whole else 2 * LONGEST
        if name.startswith("feed_") and length > longest:
            faults.append(f"{name}: {length:.2f} um is over {longest:.0f} um, the lumped lines' {LONGEST:.0f} um an instance")

    # LEADS, INSIDE THE COILS' VALUES
    print()
    print(f"{'coil lead':<34} {'length (um)':>11} {'width (um)':>10}")
    for name, (length, width, _) in sorted(leads.items(), key=lambda item: item[1][2]):
        print(f"{name:<34} {length:>11.2f} {width:>10.2f}")

    if args.check:
        wanted = expected(pieces)
        have = netlist(args.check)
        for key in sorted(set(wanted) | set(have)):
            bit, instance = key
            if key not in have:
                faults.append(f"{args.check}: {bit}_fed has no {instance}, drawn {wanted[key][0]:.2f} um")
                continue
            if key not in wanted:
                faults.append(f"{args.check}: {bit}_fed {instance} has no drawn piece")
                continue
            length, width = have[key]
            if instance.startswith("Xend") and wanted[key][0] < LANDING:
                wanted[key] = (LANDING,) + wanted[key][1:]
            if abs(length - wanted[key][0]) > TOLERANCE or abs(width - wanted[key][1]) > TOLERANCE:
                faults.append(
                    f"{args.check}: {bit}_fed {instance} is {length:g} by {width:g} um, drawn {wanted[key][0]:.2f} by {wanted[key][1]:.2f} um"
                )
            if instance.startswith("Xfeed") and length > LONGEST:
                faults.append(f"{args.check}: {bit}_fed {instance} of {length:g} um is over the lumped line's {LONGEST:.0f} um")

    for fault in faults:
        print(f"FAIL {fault}", file=sys.stderr)
    sys.exit(1 if faults else 0)


if __name__ == "__main__":
    main()
