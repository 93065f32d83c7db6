# ============================================================================
# extblock.py  Adds EXTBlock over the rppd resistors of a Magic GDS
# ============================================================================
# Magic leaves EXTBlock (111/0) out of its GDS. It is drawn here as the kit's
# PCell draws it: the resistor body (PolyRes) and its contact heads (GatPoly
# touching it), grown by the pSD overlap of 0.18 um.
import pya

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
dbu = layout.dbu

body = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
heads = poly.interacting(body)

grow = int(round(0.18 / dbu))
merge = int(round(0.155 / dbu))
block = (body + heads).merged().sized(grow).sized(merge).sized(-merge)

top.shapes(layout.layer(111, 0)).insert(block)
layout.write(target)
