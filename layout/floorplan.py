import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from coil_area import KEEP_OUT, named_coils, outer_side  # noqa: E402

CHAIN = ["bit180", "bit22p5", "bit45", "bit11p25", "bit90"]
TWO_ARM = {"bit180", "bit90"}

LINE_WIDTH = 20.0  # about 49.5 ohm on TopMetal2 over Metal1
HEIGHT = 9.77  # top of Metal1 to the bottom of TopMetal2
GROUND_WIDTH = LINE_WIDTH + 4 * HEIGHT
PAD_SIDE = 60.0
LINE_MIN = 20.0  # between cores that the keep-outs would let abut

# Line added ahead of each bit beyond what the keep-outs need, in um. These set the phase
# between neighbouring bits' reflections and are trimmed on the whole cascade.
TRIM = {"bit180": 0.0, "bit22p5": 0.0, "bit45": 0.0, "bit11p25": 360.0, "bit90": 0.0, "vga": 0.0}
LEAD_WIDTH = 6.0  # as the coils' turn
LEAD_SPACE = 2.0  # TopMetal2 spacing
LEAD_PITCH = LEAD_WIDTH + LEAD_SPACE

# Signal pins each coil joins, "in" of a low-pass bit being its coils' junction on the feed
TWO_ARM_LEADS = {
    "port_in": ["in"],
    "port_out": ["out"],
    "lp_arm_in": ["lp_in", "lp_mid"],
    "lp_arm_out": ["lp_mid", "lp_out"],
    "hp_coil": ["hp_mid"],
    "hp_shunt_in": ["hp_in"],
    "hp_shunt_out": ["hp_out"],
    "hp_bridge_in": ["in", "hp_in"],
    "hp_bridge_out": ["hp_out", "out"],
}
LOW_PASS_LEADS = {
    "arm_in": ["in", "mid"],
    "arm_out": ["mid", "out"],
    "bypass_coil": ["in", "bypass"],
}

# LAYERS
TOP_METAL2 = (134, 0)
TOP_METAL2_TEXT = (134, 25)
METAL1 = (8, 0)
COIL = (27, 0)  # IND.drawing, the kit's inductor marker, conducts nothing
KEEP = (27, 4)  # IND.boundary, the coil's keep-out
COIL_TEXT = (27, 25)
OUTLINE = (189, 4)  # prBoundary.boundary, as the cores' own outlines
TEXT = (63, 0)


def pins(cell, layout):
    found = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = shape.dtext.trans.disp
    return found


def box_at(left, bottom, side):
    return db.DBox(left, bottom, left + side, bottom + side)


def frame(values, core):
    """Each coil's keep-out side, and the rows above and below the core and ground strip."""
    side = {name: outer_side(value) * 1e6 + 2 * KEEP_OUT * 1e6 for name, value in values.items()}
    return side, max(core.top, GROUND_WIDTH / 2), min(core.bottom, -GROUND_WIDTH / 2)


def two_arm_coils(values, core, pin):
    """Keep-outs of a bit with port coils and low- and high-pass arms, by coil."""
    side, top, bottom = frame(values, core)
    mid = pin["lp_mid"].x
    hp = pin["hp_mid"].x - side["hp_coil"] / 2
    placed = {
        "lp_arm_in": box_at(mid - side["lp_arm_in"], top, side["lp_arm_in"]),
        "lp_arm_out": box_at(mid, top, side["lp_arm_out"]),
        "hp_coil": box_at(hp, bottom - side["hp_coil"], side["hp_coil"]),
    }

    # below the row, outward from the high-pass coil, whichever of these the bit has
    left, right = hp, hp + side["hp_coil"]
    for inner, outer in (("hp_shunt_in", "hp_shunt_out"), ("hp_bridge_in", "hp_bridge_out"), ("port_in", "port_out")):
        if inner in side:
            left -= side[inner]
            placed[inner] = box_at(left, bottom - side[inner], side[inner])
        if outer in side:
            placed[outer] = box_at(right, bottom - side[outer], side[outer])
            right += side[outer]
    return placed


def low_pass_coils(values, core, pin):
    """Keep-outs of a bit whose arms meet at mid and whose bypass coil leaves from in."""
    side, top, bottom = frame(values, core)
    mid = pin["mid"].x
    return {
        "bypass_coil": box_at(pin["bypass"].x - side["bypass_coil"] / 2, top, side["bypass_coil"]),
        "arm_in": box_at(mid - side["arm_in"], bottom - side["arm_in"], side["arm_in"]),
        "arm_out": box_at(mid, bottom - side["arm_out"], side["arm_out"]),
    }


# Coils further out along the tier below a two-arm bit turn their leads nearer the row, so
# that their runs pass over the inner coils' leads instead of crossing them.
RING = {"hp_bridge_in": 1, "hp_bridge_out": 1, "port_in": 4, "port_out": 4}


def leads(cell, layout, bit, coil, keep, targets):
    """TopMetal2 leads from a coil's outline across the ground strip to its pins, labelled, by pin."""
    outline = keep.enlarged(-KEEP_OUT * 1e6, -KEEP_OUT * 1e6)
    above = outline.bottom > 0
    edge = outline.bottom if above else outline.top
    ring = RING.get(coil, 0) * LEAD_PITCH if bit in TWO_ARM else 0
    turn = edge - KEEP_OUT * 1e6 / 2 - ring if above else edge + KEEP_OUT * 1e6 / 2 + ring
    low, high = outline.left + LEAD_WIDTH / 2, outline.right - LEAD_WIDTH / 2
    # along the keep-out's margin, two of one coil leaving it a pitch apart
    targets = sorted(targets, key=lambda item: item[1].x)
    starts = [min(max(point.x, low), high) for _, point in targets]
    if len(starts) == 2 and starts[1] - starts[0] < LEAD_PITCH:
        centre = min(max((starts[0] + starts[1]) / 2, low + LEAD_PITCH / 2), high - LEAD_PITCH / 2)
        starts = [centre - LEAD_PITCH / 2, centre + LEAD_PITCH / 2]

    # Two leads turning the same way would cross, so the outer one turns a pitch nearer the row.
    rows = [turn, turn]
    toward = -LEAD_PITCH if above else LEAD_PITCH
    if len(targets) == 2 and all(point.x > start for (_, point), start in zip(targets, starts)):
        rows[0] += toward
    if len(targets) == 2 and all(point.x < start for (_, point), start in zip(targets, starts)):
        rows[1] += toward

    drawn = []
    for (pin, point), start, level in zip(targets, starts, rows):
        corners = [db.DPoint(start, edge), db.DPoint(start, level), db.DPoint(point.x, level), point]
        corners = [corner for index, corner in enumerate(corners) if index == 0 or corner != corners[index - 1]]
        name = f"lead_{bit}_{coil}_{pin}"
        path = db.DPath(corners, LEAD_WIDTH)
        cell.shapes(layout.layer(*TOP_METAL2)).insert(path)
        cell.shapes(layout.layer(*TOP_METAL2_TEXT)).insert(db.DText(name, start, (edge + turn) / 2))
        drawn.append((name, pin, db.Region(path.polygon().to_itype(layout.dbu))))
    return drawn


def line(cell, layout, name, start, end):
    """A straight TopMetal2 piece along the row, labelled at its middle."""
    if end - start <= 0:
        raise SystemExit(f"{name}: drawn length {end - start:.2f} um")
    path = db.DPath([db.DPoint(start, 0), db.DPoint(end, 0)], LINE_WIDTH)
    cell.shapes(layout.layer(*TOP_METAL2)).insert(path)
    cell.shapes(layout.layer(*TOP_METAL2_TEXT)).insert(db.DText(name, (start + end) / 2, 0))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wrappers")
    parser.add_argument("cells")
    parser.add_argument("output")
    parser.add_argument("--coil-scale", type=float, default=1.0)
    args = parser.parse_args()

    values = named_coils(args.wrappers)
    layout = db.Layout()
    for bit in CHAIN:
        layout.read(str(Path(args.cells) / f"{bit}.gds"))
    top = layout.create_cell("shifter_floorplan")
    ground = db.Region()

    # BITS AND THEIR COILS
    placed = []
    for bit in CHAIN:
        core_cell = layout.cell(bit)
        pin = pins(core_cell, layout)
        port_y = pin["in"].y if bit in TWO_ARM else pin["out"].y
        core = core_cell.dbbox().moved(db.DVector(0, -port_y))
        pin = {name: point - db.DVector(0, port_y) for name, point in pin.items()}
        # The mid and bypass pins sit a lead's width inside the core's edge, so the input
        # junction is a pitch short of them and the out lead lands a pitch past mid.
        landing = dict(pin)
        if bit not in TWO_ARM:
            landing["in"] = db.DPoint(min(pin["mid"].x, pin["bypass"].x) - LEAD_PITCH, 0)
            landing["out"] = db.DPoint(max(pin["out"].x, pin["mid"].x + LEAD_PITCH), 0)
        coils = {name: value * args.coil_scale for name, value in values[bit].items()}
        keep = (two_arm_coils if bit in TWO_ARM else low_pass_coils)(coils, core, pin)
        placed.append((bit, core_cell, port_y, core, keep, pin, landing))

    # ROW FROM LEFT TO RIGHT
    pad = db.DBox(0, -PAD_SIDE / 2, PAD_SIDE, PAD_SIDE / 2)
    top.shapes(layout.layer(*OUTLINE)).insert(pad)
    top.shapes(layout.layer(*TEXT)).insert(db.DText("pad", pad.center().x, pad.center().y))
    previous, previous_edge = "pad", pad.right
    footprints = [("pad", pad)]
    for bit, core_cell, port_y, core, keep, pin, landing in placed:
        # as close as the keep-outs allow, with a line between the cores
        shift = previous_edge + LINE_MIN - core.left
        for box in [core] + list(keep.values()):
            for _, other in footprints:
                if box.bottom < other.top and other.bottom < box.top:
                    shift = max(shift, other.right - box.left)
        shift += TRIM[bit]
        move = db.DVector(shift, 0)

        top.insert(db.DCellInstArray(core_cell.cell_index(), db.DTrans(db.DVector(shift, -port_y))))
        bit_leads = []
        for name, box in keep.items():
            outer = box.enlarged(-KEEP_OUT * 1e6, -KEEP_OUT * 1e6).moved(move)
            top.shapes(layout.layer(*KEEP)).insert(box.moved(move))
            top.shapes(layout.layer(*COIL)).insert(outer)
            top.shapes(layout.layer(*COIL_TEXT)).insert(db.DText(name, outer.center().x, outer.center().y))
            joined = (TWO_ARM_LEADS if bit in TWO_ARM else LOW_PASS_LEADS)[name]
            targets = [(target, landing[target] + move) for target in joined]
            bit_leads.extend(leads(top, layout, bit, name, box.moved(move), targets))
        reach = round(LEAD_SPACE / layout.dbu) - 1
        for index, (name, joined, shape) in enumerate(bit_leads):
            for other, other_joined, other_shape in bit_leads[index + 1 :]:
                if joined != other_joined and not (shape.sized(reach) & other_shape).is_empty():
                    raise SystemExit(f"{name} is within {LEAD_SPACE:g} um of {other}")
        highest = max(box.top for box in keep.values())
        top.shapes(layout.layer(*TEXT)).insert(db.DText(bit, core.center().x + shift, highest + 8))
        footprints.extend((f"{bit} {name}", box.moved(move)) for name, box in keep.items())
        footprints.append((f"{bit} core", core.moved(move)))
        left, right = core.left + shift, core.right + shift

        # grounded feed up to the core or across the input junction's leads, then the ends to the ports
        if bit in TWO_ARM:
            line(top, layout, f"feed_{previous}_{bit}", previous_edge, left)
            line(top, layout, f"end_{bit}_in", left, pin["in"].x + shift)
        else:
            line(top, layout, f"feed_{previous}_{bit}", previous_edge, landing["in"].x + shift + LEAD_WIDTH / 2)
        ground.insert(db.DBox(previous_edge, -GROUND_WIDTH / 2, left, GROUND_WIDTH / 2).to_itype(layout.dbu))
        line(top, layout, f"end_{bit}_out", pin["out"].x + shift, right)
        previous, previous_edge = bit, right

    # AMPLIFIER INPUT
    vga = db.Layout()
    vga.read(str(Path(args.cells) / "vga_input.gds"))
    size = vga.top_cell().dbbox()
    # The amplifier's other cores sit beyond its input, so no coil reaches past it.
    start = max([previous_edge + LINE_MIN] + [box.right for _, box in footprints]) + TRIM["vga"]
    amplifier = db.DBox(start, -size.height() / 2, start + size.width(), size.height() / 2)
    top.shapes(layout.layer(*OUTLINE)).insert(amplifier)
    top.shapes(layout.layer(*TEXT)).insert(db.DText("vga", amplifier.center().x, amplifier.center().y))
    line(top, layout, f"feed_{previous}_vga", previous_edge, amplifier.left)
    ground.insert(db.DBox(previous_edge, -GROUND_WIDTH / 2, amplifier.left, GROUND_WIDTH / 2).to_itype(layout.dbu))

    top.shapes(layout.layer(*METAL1)).insert(ground.merged())

    # KEEP-OUTS CLEAR OF EACH OTHER, THE CORES AND THE GROUND STRIP
    # Compared on the database grid, as abutting edges computed two ways differ by rounding.
    strip = db.DBox(pad.right, -GROUND_WIDTH / 2, amplifier.left, GROUND_WIDTH / 2).to_itype(layout.dbu)
    footprints = [(name, box.to_itype(layout.dbu)) for name, box in footprints]
    for index, (name, box) in enumerate(footprints):
        for other, other_box in footprints[index + 1 :]:
            if box.overlaps(other_box):
                raise SystemExit(f"{name} overlaps {other}")
        if not name.endswith("core") and name != "pad" and box.overlaps(strip):
            raise SystemExit(f"{name} overlaps the ground strip")

    layout.write(args.output)
    box = top.dbbox()
    print(f"shifter_floorplan: {box.width():.1f} by {box.height():.1f} um")


if __name__ == "__main__":
    main()
