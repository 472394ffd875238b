import sys

import klayout.db as db

# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD; the layers go on the
# resistor's body (PolyRes) and its poly heads grown by 0.18 um (Rhi.c, Rhi.e), in each
# resistor cell under the top cell
POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18

gds, top_name = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
top = layout.cell(top_name)
if top is None:
    sys.exit(f"{gds}: no cell {top_name}")

poly = layout.layer(*POLY)
polyres = layout.layer(*POLYRES)
nsd = layout.layer(*NSD)
extblock = layout.layer(*EXTBLOCK)
growth = int(round(GROWTH_UM / layout.dbu))

marked = 0
for index in top.called_cells():
    cell = layout.cell(index)
    kind = cell.name.split("_")[0]
    if kind not in ("rhigh", "rppd"):
        continue
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        sys.exit(f"{gds}: resistor cell {cell.name} has no PolyRes")
    heads = db.Region(cell.shapes(poly)).interacting(bodies)
    marker = (heads + bodies).merged().sized(growth)
    cell.shapes(extblock).insert(marker)
    if kind == "rhigh":
        cell.shapes(nsd).insert(marker)
    marked += 1

layout.write(gds)
print(f"resistor_marker: {marked} resistor cells marked in {gds}")
