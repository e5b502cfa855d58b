# Adds EXTBlock (111/0) over every rppd of a Magic GDS, which Magic leaves out on this kit
import sys
import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if bodies.is_empty():
    sys.exit(f"extblock: {source} holds no rppd")
heads = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).interacting(bodies)

# Blocks of neighbouring resistors closer than the 0.31 um EXTBlock space are merged.
grow, close = (int(round(value / layout.dbu)) for value in (0.18, 0.16))
block = (bodies + heads).merged().sized(grow).sized(close).sized(-close)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(target)
