"""EXTBlock for rppd resistors"""

# Run by KLayout as `klayout -b -r scripts/add_extblock.py -rd gds=FILE`.

import sys

import klayout.db as db

# Magic writes rppd without the EXTBlock layer (111/0), without which LVS sees no resistor.
# The block covers each resistor's poly and marker by 0.18 um, as the kit's rules ask. It grows by
# 0.34 um and shrinks back by 0.16 um, so that series segments standing closer than 0.32 um share
# one block instead of leaving a gap under the layer's least space of 0.31 um.
POLY = (5, 0)
MARKER = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.34
SHRINK_UM = 0.16

path = globals().get("gds")
if not path:
    sys.exit("add_extblock: no GDS given; run with -rd gds=FILE")
print(f"add_extblock: reading {path}")
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

# take the resistors' poly and marker
poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
marker = db.Region(top.begin_shapes_rec(layout.layer(*MARKER)))
resistors = (poly + marker).merged().interacting(marker)

# draw the block around them
grow = int(round(GROW_UM / layout.dbu))
shrink = int(round(SHRINK_UM / layout.dbu))
top.shapes(layout.layer(*EXTBLOCK)).insert(resistors.sized(grow).sized(-shrink))
layout.write(path)
print(f"add_extblock: {resistors.count()} resistor shapes covered, written to {path}")
