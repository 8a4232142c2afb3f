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

# The ground between two neighbours is kept as long as it is wide, so that no line
# between bits shrinks to a bare end where two keep-outs meet.
GROUND_MIN = GROUND_WIDTH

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


def two_arm_coils(values, core, pin):
    """Keep-outs of a bit with port coils and low- and high-pass arms, by coil."""
    side = {name: outer_side(value) * 1e6 + 2 * KEEP_OUT * 1e6 for name, value in values.items()}
    top = max(core.top, LINE_WIDTH / 2)
    bottom = min(core.bottom, -LINE_WIDTH / 2)
    mid = pin["lp_mid"].x
    hp = pin["hp_mid"].x - side["hp_coil"] / 2
    return {
        "lp_arm_in": box_at(mid - side["lp_arm_in"], top, side["lp_arm_in"]),
        "lp_arm_out": box_at(mid, top, side["lp_arm_out"]),
        "hp_coil": box_at(hp, bottom - side["hp_coil"], side["hp_coil"]),
        "port_in": box_at(hp - side["port_in"], bottom - side["port_in"], side["port_in"]),
        "port_out": box_at(hp + side["hp_coil"], bottom - side["port_out"], side["port_out"]),
    }


def low_pass_coils(values, core, pin):
    """Keep-outs of a bit whose arms meet at mid and whose bypass coil leaves from in."""
    side = {name: outer_side(value) * 1e6 + 2 * KEEP_OUT * 1e6 for name, value in values.items()}
    top = max(core.top, LINE_WIDTH / 2)
    bottom = min(core.bottom, -LINE_WIDTH / 2)
    mid = pin["mid"].x
    return {
        "bypass_coil": box_at(pin["bypass"].x - side["bypass_coil"] / 2, top, side["bypass_coil"]),
        "arm_in": box_at(mid - side["arm_in"], bottom - side["arm_in"], side["arm_in"]),
        "arm_out": box_at(mid, bottom - side["arm_out"], side["arm_out"]),
    }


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
        coils = {name: value * args.coil_scale for name, value in values[bit].items()}
        keep = (two_arm_coils if bit in TWO_ARM else low_pass_coils)(coils, core, pin)
        port_in = core.left
        port_out = core.right if bit in TWO_ARM else pin["out"].x
        placed.append((bit, core_cell, port_y, core, keep, port_in, port_out))

    # ROW FROM LEFT TO RIGHT
    band = db.DBox(-1e6, -GROUND_WIDTH / 2, 1e6, GROUND_WIDTH / 2)
    pad = db.DBox(0, -PAD_SIDE / 2, PAD_SIDE, PAD_SIDE / 2)
    top.shapes(layout.layer(*OUTLINE)).insert(pad)
    top.shapes(layout.layer(*TEXT)).insert(db.DText("pad", pad.center().x, pad.center().y))
    previous, previous_edge = "pad", pad.right
    footprints = []
    for bit, core_cell, port_y, core, keep, port_in, port_out in placed:
        boxes = [core] + list(keep.values())
        blocking = [box for box in boxes if box.overlaps(band) or box.touches(band)]
        shift = previous_edge + GROUND_MIN - min(box.left for box in blocking)
        move = db.DVector(shift, 0)
        top.insert(db.DCellInstArray(core_cell.cell_index(), db.DTrans(db.DVector(shift, -port_y))))
        for name, box in keep.items():
            outer = box.enlarged(-KEEP_OUT * 1e6, -KEEP_OUT * 1e6).moved(move)
            top.shapes(layout.layer(*KEEP)).insert(box.moved(move))
            top.shapes(layout.layer(*COIL)).insert(outer)
            top.shapes(layout.layer(*COIL_TEXT)).insert(db.DText(name, outer.center().x, outer.center().y))
        highest = max(box.top for box in boxes)
        top.shapes(layout.layer(*TEXT)).insert(db.DText(bit, core.center().x + shift, highest + 8))
        footprints.extend((f"{bit} {name}", box.moved(move)) for name, box in keep.items())
        footprints.append((f"{bit} core", core.moved(move)))
        left = min(box.left for box in blocking) + shift
        right = max(box.right for box in blocking) + shift

        # feed from the neighbour, then the ungrounded end up to the port
        line(top, layout, f"feed_{previous}_{bit}", previous_edge, left)
        ground.insert(db.DBox(previous_edge, -GROUND_WIDTH / 2, left, GROUND_WIDTH / 2).to_itype(layout.dbu))
        line(top, layout, f"end_{bit}_in", left, port_in + shift)
        line(top, layout, f"end_{bit}_out", port_out + shift, right)
        previous, previous_edge = bit, right

    # AMPLIFIER INPUT
    vga = db.Layout()
    vga.read(str(Path(args.cells) / "vga_input.gds"))
    size = vga.top_cell().dbbox()
    start = previous_edge + GROUND_MIN
    amplifier = db.DBox(start, -size.height() / 2, start + size.width(), size.height() / 2)
    top.shapes(layout.layer(*OUTLINE)).insert(amplifier)
    top.shapes(layout.layer(*TEXT)).insert(db.DText("vga", amplifier.center().x, amplifier.center().y))
    line(top, layout, f"feed_{previous}_vga", previous_edge, amplifier.left)
    ground.insert(db.DBox(previous_edge, -GROUND_WIDTH / 2, amplifier.left, GROUND_WIDTH / 2).to_itype(layout.dbu))

    top.shapes(layout.layer(*METAL1)).insert(ground.merged())

    # KEEP-OUTS CLEAR OF EACH OTHER, THE CORES AND THE LINE
    # Compared on the database grid, as abutting edges computed two ways differ by rounding.
    row = db.DBox(pad.right, -LINE_WIDTH / 2, amplifier.left, LINE_WIDTH / 2).to_itype(layout.dbu)
    footprints = [(name, box.to_itype(layout.dbu)) for name, box in footprints]
    for index, (name, box) in enumerate(footprints):
        for other, other_box in footprints[index + 1 :]:
            if box.overlaps(other_box):
                raise SystemExit(f"{name} overlaps {other}")
        if not name.endswith("core") and box.overlaps(row):
            raise SystemExit(f"{name} overlaps the signal row")

    layout.write(args.output)
    box = top.dbbox()
    print(f"shifter_floorplan: {box.width():.1f} by {box.height():.1f} um")


if __name__ == "__main__":
    main()
