"""Common-centroid placement of a binary-weighted header"""

import math

FILLER = "FILL"
EDGE = "EDGE"
BIAS = "GB"


def weight_names(bits):
    """Gate net of each leg, LSB first, and its unit count."""
    names = {f"G{bit}": 2 ** bit for bit in range(bits)}
    names[BIAS] = 2 ** (bits + 2)
    return names


def grid_size(bits):
    """Smallest odd side that holds every unit; the spare sites are fillers."""
    units = sum(weight_names(bits).values())
    side = math.isqrt(units)
    if side * side < units:
        side += 1
    if side % 2 == 0:
        side += 1
    return side


def site_pairs(half):
    """One site of each pair that is point-symmetric through the centre, nearest first,
    then by angle from the +x axis."""
    sites = [(column, row) for column in range(-half, half + 1) for row in range(-half, half + 1)
             if column > 0 or (column == 0 and row > 0)]
    return sorted(sites, key=lambda site: (site[0] ** 2 + site[1] ** 2,
                                           math.atan2(site[1], site[0]) % (2 * math.pi)))


def leg_map(bits):
    """Name of each site, keyed (column, row) with the centre at (0, 0): a gate net
    G0..G{bits-1} or GB, FILL for a filler, EDGE for the edge-dummy ring one site
    beyond the grid."""
    side = grid_size(bits)
    half = side // 2
    counts = weight_names(bits)

    # LSB on the centre site
    placement = {(0, 0): "G0"}

    # other weights, nearest pairs first, the bias after them
    pairs = site_pairs(half)
    names = [name for name in counts if name != "G0"]
    for name in names:
        for _ in range(counts[name] // 2):
            column, row = pairs.pop(0)
            placement[(column, row)] = name
            placement[(-column, -row)] = name

    # spare pairs, the outermost, are fillers
    for column, row in pairs:
        placement[(column, row)] = FILLER
        placement[(-column, -row)] = FILLER

    # edge-dummy ring
    edge = half + 1
    for column in range(-edge, edge + 1):
        for row in range(-edge, edge + 1):
            if max(abs(column), abs(row)) == edge:
                placement[(column, row)] = EDGE
    return placement


def centroid(placement, name):
    sites = [site for site, held in placement.items() if held == name]
    return (sum(column for column, _ in sites) / len(sites), sum(row for _, row in sites) / len(sites))


def map_problems(placement, bits):
    """What is wrong with a site map: unit counts, centroids, point symmetry, the edge ring."""
    problems = []
    side = grid_size(bits)
    half = side // 2
    grid = {site: name for site, name in placement.items() if max(abs(site[0]), abs(site[1])) <= half}
    ring = {site: name for site, name in placement.items() if max(abs(site[0]), abs(site[1])) == half + 1}

    # every grid site used once, nothing beyond the ring
    if len(grid) != side * side:
        problems.append(f"{len(grid)} grid sites filled, not {side * side}")
    if len(grid) + len(ring) != len(placement):
        problems.append("sites beyond the edge-dummy ring")

    # unit count and centroid of each weight
    counts = weight_names(bits)
    for name, units in counts.items():
        held = sum(1 for held_name in grid.values() if held_name == name)
        if held != units:
            problems.append(f"{name} holds {held} units, not {units}")
        elif centroid(grid, name) != (0.0, 0.0):
            problems.append(f"{name} centroid at {centroid(grid, name)}, not the centre")

    # fillers take the spare sites; the LSB sits on the centre
    spare = side * side - sum(counts.values())
    fillers = sum(1 for name in grid.values() if name == FILLER)
    if fillers != spare:
        problems.append(f"{fillers} fillers, not {spare}")
    unknown = sorted(set(grid.values()) - set(counts) - {FILLER})
    if unknown:
        problems.append(f"unknown site names {unknown}")
    if grid.get((0, 0)) != "G0":
        problems.append(f"centre site holds {grid.get((0, 0))}, not G0")

    # point symmetry through the centre
    for (column, row), name in grid.items():
        if grid.get((-column, -row)) != name:
            problems.append(f"site ({column}, {row}) holds {name}, its mirror {grid.get((-column, -row))}")

    # edge dummies on every site of the ring
    ring_sites = 8 * (half + 1)
    edges = sum(1 for name in ring.values() if name == EDGE)
    if edges != ring_sites:
        problems.append(f"{edges} edge-dummy sites, not {ring_sites}")
    return problems


def show(placement):
    """Rows of the map, top row first, as text."""
    edge = max(max(abs(column), abs(row)) for column, row in placement)
    width = max(len(name) for name in placement.values())
    return "\n".join(" ".join(placement.get((column, row), ".").rjust(width)
                              for column in range(-edge, edge + 1))
                     for row in range(edge, -edge - 1, -1))


if __name__ == "__main__":
    print(show(leg_map(4)))
