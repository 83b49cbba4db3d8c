"""MEELO div2: add to Magic's GDS the one layer that its IHP output leaves out.

Magic writes the kit's rppd without EXTBlock (111/0), which the kit's KLayout decks need to see a
resistor. In every cell that holds a poly resistor (PolyRes 128/0), EXTBlock is drawn over the resistor's
poly and heads grown by the pSD enclosure (0.18 um) and over its SalBlock, as the kit's own rppd PCell
draws it; a guard ring's pSD stays outside (its contacts are no resistor contacts).
Usage: $PYTHON_EXE layout/gds_fix.py build/layout/div2.gds
"""
import sys

import klayout.db as db

GATPOLY, SALBLOCK, POLYRES, EXTBLOCK = (5, 0), (28, 0), (128, 0), (111, 0)
PSD_OVER = 180  # nm, Rppd.b


def main(path):
    layout = db.Layout()
    layout.read(path)
    li = {k: layout.layer(*k) for k in (GATPOLY, SALBLOCK, POLYRES, EXTBLOCK)}
    fixed = 0
    for cell in layout.each_cell():
        res = db.Region(cell.shapes(li[POLYRES]))
        if res.is_empty():
            continue
        poly = (db.Region(cell.shapes(li[GATPOLY])) + res).merged()
        ext = poly.sized(PSD_OVER) + db.Region(cell.shapes(li[SALBLOCK]))
        cell.shapes(li[EXTBLOCK]).insert(ext.merged())
        fixed += 1
    if fixed == 0:
        sys.exit("gds_fix: no poly resistor found in " + path)
    layout.write(path)
    print(f"gds_fix: EXTBlock added in {fixed} resistor cells of {path}")


if __name__ == "__main__":
    main(sys.argv[1])
