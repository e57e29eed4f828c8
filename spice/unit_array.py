import math
import sys

BINARY_CELLS = 4
UNARY_CELLS = 15
UNARY_UNITS = 16
DIODE_UNITS = 8

# GRID
# Inner field of 12 x 22 units inside a ring of dummies. Both sides are even, so
# every place has a distinct mirror through the centre and no place sits on it.
INNER_ROWS = 12
INNER_COLUMNS = 22
ROWS = INNER_ROWS + 2
COLUMNS = INNER_COLUMNS + 2

# CENTRAL BLOCK
# Binary cells and bias diode units, 4 x 6 places in the middle of the inner field.
# Keys are places in the block; each one also claims its mirror through the centre.
# The single unit of cell 0 cannot be centred, so its mirror is a dummy.
BLOCK_ROWS = 4
BLOCK_COLUMNS = 6
BLOCK_TOP = (INNER_ROWS - BLOCK_ROWS) // 2
BLOCK_LEFT = (INNER_COLUMNS - BLOCK_COLUMNS) // 2
BLOCK = {
    (1, 2): ("cell", 0),
    (1, 3): ("cell", 1),
    (1, 1): ("cell", 2),
    (1, 4): ("cell", 2),
    (0, 2): ("cell", 3),
    (0, 4): ("cell", 3),
    (1, 0): ("cell", 3),
    (0, 5): ("cell", 3),
    (0, 3): ("diode", None),
    (0, 1): ("diode", None),
    (1, 5): ("diode", None),
    (0, 0): ("diode", None),
}


def mirror(row, column, rows, columns):
    return rows - 1 - row, columns - 1 - column


def place_block(grid):
    for (row, column), kind in BLOCK.items():
        grid[BLOCK_TOP + row][BLOCK_LEFT + column] = kind
        mirror_row, mirror_column = mirror(row, column, BLOCK_ROWS, BLOCK_COLUMNS)
        twin = ("dummy", None) if kind == ("cell", 0) else kind
        grid[BLOCK_TOP + mirror_row][BLOCK_LEFT + mirror_column] = twin


def in_block(row, column):
    return BLOCK_TOP <= row < BLOCK_TOP + BLOCK_ROWS and BLOCK_LEFT <= column < BLOCK_LEFT + BLOCK_COLUMNS


# UNARY CELLS
# Each place in the upper half takes its mirror in the lower half with it, so every
# unary cell has its centroid on the centre. The pairs are sorted by distance and angle
# and dealt out in snake order, so each cell gets the same spread of radii.
def place_unary(grid):
    centre_row = (INNER_ROWS - 1) / 2
    centre_column = (INNER_COLUMNS - 1) / 2
    upper = [(row, column) for row in range(INNER_ROWS // 2) for column in range(INNER_COLUMNS)
             if not in_block(row, column)]
    if len(upper) != UNARY_CELLS * UNARY_UNITS // 2:
        raise SystemExit(f"{len(upper)} pairs of places for {UNARY_CELLS * UNARY_UNITS // 2}")

    def order(place):
        dy, dx = place[0] - centre_row, place[1] - centre_column
        return (round(dx * dx + dy * dy, 6), math.atan2(dy, dx))

    owner = {}
    for index, place in enumerate(sorted(upper, key=order)):
        round_number, seat = divmod(index, UNARY_CELLS)
        owner[place] = seat if round_number % 2 == 0 else UNARY_CELLS - 1 - seat
    balance(owner, centre_row, centre_column)

    for (row, column), seat in owner.items():
        grid[row][column] = ("cell", BINARY_CELLS + seat)
        mirror_row, mirror_column = mirror(row, column, INNER_ROWS, INNER_COLUMNS)
        grid[mirror_row][mirror_column] = ("cell", BINARY_CELLS + seat)


# Swap pairs between unary cells until no swap brings the cells' second moments
# (x squared, y squared, x times y) closer together, so a bowl or saddle gradient
# moves every cell alike. Deterministic: fixed order, first improving swap taken.
def balance(owner, centre_row, centre_column):
    places = sorted(owner)
    terms = {place: ((place[1] - centre_column) ** 2, (place[0] - centre_row) ** 2,
                     (place[1] - centre_column) * (place[0] - centre_row)) for place in places}
    sums = [[0.0, 0.0, 0.0] for _ in range(UNARY_CELLS)]
    for place in places:
        for axis in range(3):
            sums[owner[place]][axis] += terms[place][axis]
    means = [sum(cell[axis] for cell in sums) / UNARY_CELLS for axis in range(3)]

    def cost(cell_sums):
        return sum((value - means[axis]) ** 2 for axis, value in enumerate(cell_sums))

    improved = True
    while improved:
        improved = False
        for first_index, first in enumerate(places):
            for second in places[first_index + 1:]:
                a, b = owner[first], owner[second]
                if a == b:
                    continue
                delta = [terms[second][axis] - terms[first][axis] for axis in range(3)]
                new_a = [sums[a][axis] + delta[axis] for axis in range(3)]
                new_b = [sums[b][axis] - delta[axis] for axis in range(3)]
                if cost(new_a) + cost(new_b) < cost(sums[a]) + cost(sums[b]) - 1e-9:
                    sums[a], sums[b] = new_a, new_b
                    owner[first], owner[second] = b, a
                    improved = True


def build():
    inner = [[None] * INNER_COLUMNS for _ in range(INNER_ROWS)]
    place_block(inner)
    place_unary(inner)
    grid = [[("dummy", None)] * COLUMNS for _ in range(ROWS)]
    for row in range(INNER_ROWS):
        for column in range(INNER_COLUMNS):
            grid[row + 1][column + 1] = inner[row][column]
    return grid


# CHECKS
def check(grid):
    weights = [1 << cell for cell in range(BINARY_CELLS)] + [UNARY_UNITS] * UNARY_CELLS
    centre = ((ROWS - 1) / 2, (COLUMNS - 1) / 2)
    places = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            kind, cell = grid[row][column]
            places.setdefault((kind, cell), []).append((row, column))

    for cell, weight in enumerate(weights):
        found = places.get(("cell", cell), [])
        if len(found) != weight:
            raise SystemExit(f"cell {cell} has {len(found)} units, {weight} expected")
        if weight > 1:
            for axis in (0, 1):
                mean = sum(place[axis] for place in found) / weight
                if abs(mean - centre[axis]) > 1e-9:
                    raise SystemExit(f"cell {cell} centroid is off the centre")
    if len(places.get(("diode", None), [])) != DIODE_UNITS:
        raise SystemExit("wrong number of bias diode units")


# NETLIST
def label(kind, cell):
    if kind == "cell":
        return f"{cell:02d}"
    return "bd" if kind == "diode" else "--"


def top_net(kind, cell):
    return f"VS{cell}" if kind == "cell" else "VDIODE"


def write(grid, out):
    ports = " ".join([f"VS{cell}" for cell in range(BINARY_CELLS + UNARY_CELLS)] + ["VDIODE", "VG", "VC", "VSS"])
    out.write("* generated by spice/unit_array.py\n")
    out.write("* MAP\n")
    out.write("* Cell number of each unit, bd for a bias diode unit, -- for a dummy; row 0 at the top.\n")
    out.write("*     " + " ".join(f"c{column:02d}" for column in range(COLUMNS)) + "\n")
    for row in range(ROWS):
        out.write(f"* r{row:02d} " + " ".join(f" {label(*grid[row][column])}" for column in range(COLUMNS)) + "\n")
    out.write("\n")
    out.write("* Dummies are drawn with every terminal on VSS and left out here: LVS drops shorted devices,\n")
    out.write("* and each would cost two device evaluations in every bench.\n")
    out.write(f".subckt unit_array {ports}\n")
    for row in range(ROWS):
        for column in range(COLUMNS):
            kind, cell = grid[row][column]
            name = f"xr{row:02d}c{column:02d}"
            if kind != "dummy":
                out.write(f"{name} {top_net(kind, cell)} VG VC VSS unit_source\n")
    out.write(".ends unit_array\n")


# MAP FOR THE LAYOUT
# One Tcl list a row, row 0 at the top: a cell number, d for a bias diode unit, - for a dummy.
def write_tcl(grid, out):
    token = {"diode": "d", "dummy": "-"}
    out.write("# generated by spice/unit_array.py --tcl\n")
    out.write(f"set unit_cells {BINARY_CELLS + UNARY_CELLS}\n")
    out.write("set unit_map {\n")
    for row in grid:
        out.write("    {" + " ".join(str(cell) if kind == "cell" else token[kind] for kind, cell in row) + "}\n")
    out.write("}\n")


def main():
    grid = build()
    check(grid)
    if sys.argv[1:] == ["--tcl"]:
        write_tcl(grid, sys.stdout)
    elif sys.argv[1:]:
        raise SystemExit("usage: unit_array.py [--tcl]")
    else:
        write(grid, sys.stdout)


if __name__ == "__main__":
    main()
