"""Planted DRC miss for tests/signoff_spine.rs: copy a GDS and draw one Metal1 (8/0) square of
0.10 um, below Metal1's minimum width (0.16 um), where no Metal1 lies within 1 um.
Usage: draw_metal1_sliver.py IN.gds OUT.gds TOPCELL   (needs the klayout module: $PYTHON_EXE)."""
import sys

import klayout.db as db

src, dst, top = sys.argv[1:4]
ly = db.Layout()
ly.read(src)
cell = ly.cell(top)
m1 = ly.layer(8, 0)
um = lambda x: int(round(x / ly.dbu))
bb = cell.bbox()
for step in range(1, 200):
    x, y = bb.left + um(0.5 * step), bb.bottom + um(0.5 * step)
    square = db.Box(x, y, x + um(0.1), y + um(0.1))
    if cell.begin_shapes_rec_overlapping(m1, square.enlarged(um(1.0), um(1.0))).at_end():
        cell.shapes(m1).insert(square)
        ly.write(dst)
        print(f"Metal1 sliver at ({x * ly.dbu:.3f}, {y * ly.dbu:.3f}) um")
        sys.exit(0)
sys.exit("no free spot for the sliver")
