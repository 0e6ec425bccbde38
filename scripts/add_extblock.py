import sys

import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE_UM = 0.2

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
gatpoly, polyres = (layout.layer(*pair) for pair in (GATPOLY, POLYRES))
extblock = layout.layer(*EXTBLOCK)
margin = round(ENCLOSURE_UM / layout.dbu)
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    poly = db.Region(cell.shapes(gatpoly)).interacting(bodies) + bodies
    cell.shapes(extblock).insert(poly.bbox().enlarged(margin, margin))
layout.write(path)
