# Resistor marker layers
# Adds the layers that Magic does not write for the kit's poly resistors to a GDS in place:
# klayout -b -r layout/resistor_marks.py -rd gds=FILE -rd kind=rppd|rhigh
import pya

BODY, CONT, PSD, NSD, EXTBLOCK = (128, 0), (5, 0), (14, 0), (7, 0), (111, 0)

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
body = pya.Region(top.begin_shapes_rec(layout.layer(*BODY)))

# rppd: EXTBlock over the body and its heads, and pSD in the notch Magic leaves between the heads
if kind == "rppd":
    heads = pya.Region(top.begin_shapes_rec(layout.layer(*CONT))).interacting(body)
    block = (body + heads).extents().sized(180)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    implant = pya.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
    top.shapes(layout.layer(*PSD)).insert(implant.holes().interacting(block))

# rhigh: nSD and EXTBlock equal to the pSD over each body
elif kind == "rhigh":
    implant = pya.Region(top.begin_shapes_rec(layout.layer(*PSD))).interacting(body)
    top.shapes(layout.layer(*NSD)).insert(implant)
    top.shapes(layout.layer(*EXTBLOCK)).insert(implant)

else:
    raise SystemExit(f"resistor_marks.py: unknown kind {kind!r}")

layout.write(gds)
print(f"resistor marks ({kind}) added to {gds}")
