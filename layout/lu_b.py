import argparse
import sys

import gdstk

# kit layers: N+ is Activ not covered by pSD or the nSD block, and a p-tie is Activ under pSD,
# both counted only in p-well (outside NWell and the p-well block)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

REACH = 20.0


def layer(cell, key):
    return cell.get_polygons(layer=key[0], datatype=key[1])


def violations(cell, reach=REACH):
    activ = layer(cell, ACTIV)
    outside_pwell = layer(cell, NWELL) + layer(cell, PWELL_BLOCK)
    nplus = gdstk.boolean(activ, layer(cell, PSD) + layer(cell, NSD_BLOCK) + outside_pwell, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, layer(cell, PSD), "and"), outside_pwell, "not")

    # the round growth is drawn inside the true circle, so a point a few nm short of the reach may be flagged
    covered = gdstk.offset(ties, reach, join="round", tolerance=0.002)
    return [polygon for polygon in gdstk.boolean(nplus, covered, "not") if polygon.area() > 1e-6]


def main():
    parser = argparse.ArgumentParser(description="every part of N+ in p-well within 20 um of a p-tie")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()

    try:
        library = gdstk.read_gds(arguments.gds)
    except Exception as error:
        print(f"lu_b: cannot read {arguments.gds}: {error}", file=sys.stderr)
        return 2
    tops = library.top_level()
    if arguments.cell:
        tops = [cell for cell in tops if cell.name == arguments.cell]
    if len(tops) != 1:
        print(f"lu_b: expected one top cell in {arguments.gds}, found {len(tops)}", file=sys.stderr)
        return 2
    top = tops[0]
    if not layer(top, ACTIV):
        print(f"lu_b: no Activ in {top.name}", file=sys.stderr)
        return 2

    found = violations(top)
    for polygon in found:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        print(f"LU.b violation in {top.name}: N+ from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um, "
              f"{polygon.area():.3f} um2 farther than {REACH:g} um from a p-tie")
    print(f"lu_b: {len(found)} violations in {top.name}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
