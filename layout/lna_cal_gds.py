# Copies the routed lna_cal from the stock flow to build/cal/lna_cal.gds with its port labels where
# LVS and extraction read them. Each label is named as scripts/netlist_to_spice.py names the port
# (code[5] becomes CODE5, clk becomes CLK), and each label moves onto the drawn metal of its pin: the flow puts it
# at the middle of the pin shape, which reaches the die's edge beyond the drawn wire. Nothing else
# changes.
# $PYTHON_EXE layout/lna_cal_gds.py FLOW_GDS OUT_GDS
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from netlist_to_spice import spice_name  # noqa: E402  the netlist's own naming of a port

# sky130 GDS purposes: 5 label, 16 pin, 20 drawing
LABEL, PIN, DRAWING = 5, 16, 20


def on_metal(layout, top, layer, point):
    """A point on the drawn metal of the pin shape under point, or None."""
    pins = layout.find_layer(layer, PIN)
    drawn = layout.find_layer(layer, DRAWING)
    if drawn is None:
        return None
    probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
    metal = db.Region(top.begin_shapes_rec(drawn))
    if not (metal & db.Region(probe)).is_empty():
        return point
    if pins is None:
        return None
    for pin in db.Region(top.shapes(pins)).each():
        if pin.inside(point) or pin.bbox().contains(point):
            overlap = (db.Region(pin) & metal).merged()
            for piece in overlap.each():
                centre = piece.bbox().center()
                if piece.inside(centre):
                    return centre
    return None


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "lna_cal":
        sys.exit(f"lna_cal_gds: {source} has top cells {[cell.name for cell in tops]}, not lna_cal alone")
    top = tops[0]
    renamed = moved = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            name = spice_name(text.string)
            if name != text.string:
                text.string = name
                renamed += 1
            point = db.Point(text.x, text.y)
            place = on_metal(layout, top, info.layer, point)
            if place is None:
                sys.exit(f"lna_cal_gds: label {text.string} on {info} lies on no drawn metal of its pin")
            if place != point:
                text.trans = db.Trans(text.trans.rot, text.trans.is_mirror(), place.x, place.y)
                moved += 1
            shape.text = text
    if renamed == 0:
        sys.exit(f"lna_cal_gds: no label in {source} needed the netlist's name")
    layout.write(target)
    print(f"lna_cal_gds: {renamed} labels renamed, {moved} moved onto drawn metal, {target} written")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lna_cal_gds.py FLOW_GDS OUT_GDS")
    main(sys.argv[1], sys.argv[2])
