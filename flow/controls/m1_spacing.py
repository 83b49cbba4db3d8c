"""Deliberate test bug (a must-fail case of the flow bench; never part of the product): writes a copy of
the logic's GDS with two Metal1 boxes 0.10 um apart in the die's corner, where rule M1.b of the kit's
DRC deck asks 0.18 um, so that the flow bench's DRC must report at least one marker.

    python m1_spacing.py IN.gds OUT.gds      (a Python with the klayout module)
"""
import sys

import klayout.db as db

src, dst = sys.argv[1:3]
layout = db.Layout()
layout.read(src)
top = layout.top_cell()
metal1 = layout.layer(8, 0)
die = top.bbox()
x, y = die.left + 2000, die.bottom + 2000            # 2 um inside the die's corner (dbu 1 nm)
top.shapes(metal1).insert(db.Box(x, y, x + 1000, y + 1000))
top.shapes(metal1).insert(db.Box(x + 1100, y, x + 2100, y + 1000))   # 0.10 um to the first
layout.write(dst)
print(f"m1_spacing: two Metal1 boxes 0.10 um apart at ({x / 1000:.2f}, {y / 1000:.2f}) um in {top.name}")
