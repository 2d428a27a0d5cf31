import gdstk

ACTIV = {"layer": 1, "datatype": 0}
PSD = {"layer": 14, "datatype": 0}
NWELL = {"layer": 31, "datatype": 0}


def nplus(cell, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), **ACTIV))


def tie(cell, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), **ACTIV))
    cell.add(gdstk.rectangle((x0 - 0.1, y0 - 0.1), (x1 + 0.1, y1 + 0.1), **PSD))


def strip_tied_at_ends(cell):
    nplus(cell, 0, 0, 68, 4)
    tie(cell, -2, 0, -1, 4)
    tie(cell, 69, 0, 70, 4)


def strip_tied_along(cell):
    nplus(cell, 0, 0, 68, 4)
    tie(cell, 0, 5, 68, 5.6)


def area_far_from_ties(cell):
    nplus(cell, 0, 0, 5, 5)
    tie(cell, -23, 0, -22, 5)


def area_within_reach(cell):
    nplus(cell, 0, 0, 5, 5)
    tie(cell, -14, 0, -13, 5)


def pmos_in_a_well(cell):
    tie(cell, -40, 0, -39, 5)
    tie(cell, 0, 0, 5, 5)
    cell.add(gdstk.rectangle((-1, -1), (6, 6), **NWELL))
    nplus(cell, 2, 8, 3, 9)
    cell.add(gdstk.rectangle((1, 7), (4, 10), **NWELL))


SHAPES = {
    "strip_tied_at_ends": strip_tied_at_ends,
    "strip_tied_along": strip_tied_along,
    "area_far_from_ties": area_far_from_ties,
    "area_within_reach": area_within_reach,
    "pmos_in_a_well": pmos_in_a_well,
}


def write(name, folder):
    library = gdstk.Library()
    cell = library.new_cell(name)
    SHAPES[name](cell)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path
