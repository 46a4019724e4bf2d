# magic writes rppd without its extblock (111/0): add it around the poly and the resistor body (128/0),
# 0.18 um out, and rename the cell
import sys
import klayout.db as db

source, target, name = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
cell = layout.top_cell()
poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
poly += db.Region(cell.begin_shapes_rec(layout.layer(128, 0)))
poly.merge()
cell.shapes(layout.layer(111, 0)).insert(poly.sized(int(round(0.18 / layout.dbu))))
cell.name = name
layout.write(target)
