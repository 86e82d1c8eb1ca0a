#!/usr/bin/env python3
"""Latch-up and wide-metal spacing checks on SG13G2 layout."""
import argparse
import math
import os
import sys

import klayout.db as db

# Drawn layers, as the kit's deck reads them
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_DISTANCE = 20.0

# Wide-line rules: name, layer, space, width and run to exceed (um)
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_RULES.append((f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0))
    WIDE_RULES.append((f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class LayoutError(Exception):
    pass


def log(message):
    print(f"layout_rules: {message}", file=sys.stderr, flush=True)


def load(path, top):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({str(error).splitlines()[0]})")
    cell = layout.cell(top)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise LayoutError(f"{path}: no cell {top} (top cells: {names})")
    return layout, cell


def flat_layers(layout, cell):
    """Flat, merged region of every layer in LAYERS."""
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merged_semantics = True
        regions[name] = region.merged()
    return regions


def to_dbu(layout, value):
    """Exact database units of a rule value; a rule that the grid can't hold is an error."""
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise LayoutError(f"{value} um is not a whole number of database units ({layout.dbu} um)")
    return int(round(units))


def disk(radius):
    """Polygon inscribed in a circle, with a sagitta below half a database unit."""
    count = max(16, math.ceil(math.pi / math.acos(max(-1.0, 1 - 0.5 / radius))))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                       round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return db.SimplePolygon(points)


def grown(region, radius):
    """Region grown by a Euclidean distance, in database units.

    Each polygon is cut into convex pieces before the Minkowski sum, because the sum of a ring
    with holes is ten times slower in KLayout.
    """
    if radius <= 0:
        return region.dup()
    shape = disk(radius)
    result = db.Region()
    for polygon in region.each():
        for piece in polygon.decompose_convex():
            result.insert(piece.minkowski_sum(shape, False))
    return result.merged()


def measure_lu_b(layout, cell, layers):
    """Parts of N+ active outside NWell farther than LU.b from a substrate tie, and the worst distance.

    The layers are formed as in the kit's deck: PWell is the cell's extent less PWell.block, NWell
    and the edge of DigiSub, and N+ active is Activ less pSD and nSD.block. A tie is Activ and pSD
    on the substrate, that is in PWell but not over nBuLay, where a p-well is isolated, and it must
    be contacted to Metal1. The deck flags a whole N+ shape that no tie reaches, but every part is
    checked here.
    """
    chip = db.Region(cell.bbox())
    digisub_edge = layers["DigiSub"] - layers["DigiSub"].sized(-1)
    pwell = chip - layers["PWell.block"] - layers["NWell"] - digisub_edge
    nactiv = layers["Activ"] - (layers["pSD"] + layers["nSD.block"])
    pactiv = layers["Activ"] & layers["pSD"]
    nplus = (nactiv & pwell).merged()
    substrate_pplus = (pactiv & (pwell - layers["nBuLay"])).merged()
    contacts = layers["Cont"] & layers["Metal1"]
    ties = substrate_pplus.interacting(contacts).merged()
    isolated = (pactiv & pwell & layers["nBuLay"]).merged().count()
    uncontacted = substrate_pplus.not_interacting(contacts).count()
    figures = {"lu_b_nplus_areas": nplus.count(), "lu_b_ties": ties.count()}
    log(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties, "
        f"{isolated} p+ areas in isolated p-wells and {uncontacted} without a contact to Metal1, which tie nothing")

    if nplus.is_empty():
        log("LU.b: no N+ active outside NWell, so there is nothing to check")
        figures["lu_b_violations"] = 0
        return figures, "no N+ active outside NWell, nothing to check"

    if ties.is_empty():
        log("LU.b: no substrate tie at all, so every N+ area fails")
        figures["lu_b_violations"] = nplus.count()
        return figures, "no substrate tie, worst distance undefined"

    limit = to_dbu(layout, LU_B_DISTANCE)
    outside = (nplus - grown(ties, limit)).merged()
    figures["lu_b_violations"] = outside.count()
    for polygon in list(outside.each())[:10]:
        box = polygon.bbox()
        log(f"LU.b: N+ beyond {LU_B_DISTANCE} um of a tie at "
            f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) to "
            f"({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um")

    # Bisect on the growth that covers all N+
    log("LU.b: bisecting the worst distance to a tie")
    if outside.is_empty():
        low, high = 0, limit
    else:
        both = nplus.bbox() + ties.bbox()
        low, high = limit, int(math.hypot(both.width(), both.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    figures["lu_b_worst_um"] = round(high * layout.dbu, 3)
    log(f"LU.b: worst distance {figures['lu_b_worst_um']:.3f} um, limit {LU_B_DISTANCE} um")
    return figures, None


def rule_key(rule):
    return rule.lower().replace(".", "_")


def axis_interval(edge, horizontal):
    if horizontal:
        return min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x)
    return min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)


def clear_stretches(pair, metal):
    """Stretches of a pair's parallel run, on the run's axis, with no metal between its two edges.

    Returns whether the run is horizontal and the stretches, or None for a pair that is not
    axis-parallel, which the caller counts rather than loses.
    """
    gap = db.Region(pair.polygon(0)) & metal
    first, second = pair.first, pair.second
    horizontal = first.dy() == 0 and second.dy() == 0
    vertical = first.dx() == 0 and second.dx() == 0
    if not (horizontal or vertical):
        return None
    low_a, high_a = axis_interval(first, horizontal)
    low_b, high_b = axis_interval(second, horizontal)
    low, high = max(low_a, low_b), min(high_a, high_b)
    blocked = sorted(axis_interval(db.Edge(polygon.bbox().p1, polygon.bbox().p2), horizontal)
                     for polygon in gap.each())
    stretches, position = [], low
    for start, stop in blocked:
        if min(start, high) > position:
            stretches.append((position, min(start, high)))
        position = max(position, stop)
    if high > position:
        stretches.append((position, high))
    return horizontal, stretches


def longest_union(intervals):
    """Longest stretch of the union of intervals, where touching intervals join."""
    longest, current = 0, None
    for start, stop in sorted(intervals):
        if current is not None and start <= current[1]:
            current = (current[0], max(current[1], stop))
        else:
            current = (start, stop)
        longest = max(longest, current[1] - current[0])
    return longest


def owner(polygons, edge):
    """Index of the merged polygon whose boundary holds the edge's midpoint."""
    middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    probe = db.Box(middle.x - 1, middle.y - 1, middle.x + 1, middle.y + 1)
    for index, polygon in enumerate(polygons):
        if polygon.bbox().overlaps(probe) and polygon.touches(probe):
            return index
    return -1


def measure_wide_metal(layout, layers):
    """Spacing violations beside wide lines, one count per merged marker."""
    figures = {}
    total = 0
    for rule, layer, space, width, run in WIDE_RULES:
        metal = layers[layer]
        wide_source = metal - layers["IND"] if layer == "TopMetal2" else metal
        half = to_dbu(layout, width / 2)
        run_dbu = to_dbu(layout, run)

        # Keep the parts of the line wider than the threshold
        wide = wide_source.sized(-half).sized(half)

        # Find every facing edge pair closer than the space, whatever its own run
        # Shielding is applied below rather than by KLayout, because a wide part's own edge lies on
        # its line's edge and shields every pair from the check (two wide lines at any space pass).
        pairs = metal.separation_check(wide, to_dbu(layout, space), shielded=False,
                                       zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)

        # Gather the unshielded stretches of each pair of lines on each axis
        # A run that a jog splits into several edge pairs is measured whole, as their union.
        polygons = list(metal.each())
        runs = {}
        for pair in pairs.each():
            found = clear_stretches(pair, metal)
            key = tuple(sorted((owner(polygons, pair.first), owner(polygons, pair.second))))
            if found is None:
                runs.setdefault(key + ("oblique",), []).append((0, run_dbu + 1))
                continue
            horizontal, stretches = found
            if not stretches:
                log(f"{rule}: pair at {pair.distance() * layout.dbu:.3f} um is shielded by metal between")
            runs.setdefault(key + (horizontal,), []).extend(stretches)

        # Count each pair of lines whose facing run exceeds the threshold
        count = 0
        for key, stretches in runs.items():
            longest = longest_union(stretches)
            if longest > run_dbu:
                count += 1
                log(f"{rule}: lines {key[0]} and {key[1]} closer than {space} um over "
                    f"{longest * layout.dbu:.3f} um")
        figures[f"{rule_key(rule)}_violations"] = count
        total += count
        log(f"{rule}: {metal.count()} {layer} shapes, {wide.count()} wide parts, {count} violations")
    figures["wide_metal_violations"] = total
    return figures


def measure(path, top):
    """Figures of one block, and the notes of checks that had nothing to measure."""
    log(f"reading {path}")
    layout, cell = load(path, top)

    log(f"flattening {top} (database unit {layout.dbu} um)")
    layers = flat_layers(layout, cell)
    for name, region in layers.items():
        if not region.is_empty():
            log(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}: {region.count()} merged shapes")
    drawn = [name for name in ["Activ"] + METALS if not layers[name].is_empty()]
    if not drawn:
        raise LayoutError(f"{top} holds no Activ and no metal, so nothing can be measured")

    figures, lu_b_note = measure_lu_b(layout, cell, layers)
    notes = []
    if lu_b_note:
        notes.append(f"LU.b: {lu_b_note}")
    if all(layers[name].is_empty() for name in METALS):
        notes.append("wide metal: no metal drawn, nothing to check")
        log(notes[-1])
    figures.update(measure_wide_metal(layout, layers))
    return figures, notes


def combine(blocks):
    """Figures over several blocks: counts of violations add up, the worst distance is the largest,
    and the N+ areas and ties are the fewest that any block has, so that a block with nothing to
    check shows."""
    combined = {}
    for _, figures in blocks:
        for name, value in figures.items():
            if name in ("lu_b_nplus_areas", "lu_b_ties"):
                combined[name] = min(combined.get(name, value), value)
            elif name == "lu_b_worst_um":
                combined[name] = max(combined.get(name, value), value)
            else:
                combined[name] = combined.get(name, 0) + value
    return combined


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", metavar="GDS TOP", help="layout file and its top cell, once for each block")
    args = parser.parse_args()
    if len(args.layouts) % 2:
        parser.error("give a top cell after each layout file")

    blocks, notes = [], []
    try:
        for path, top in zip(args.layouts[::2], args.layouts[1::2]):
            figures, block_notes = measure(path, top)
            blocks.append((top, figures))
            notes += [f"{top}: {note}" for note in block_notes]
    except LayoutError as error:
        log(f"error: {error}")
        sys.exit(1)

    # Print once every measurement has run
    for note in notes:
        print(f"# {note}")
    if len(blocks) > 1:
        for top, figures in blocks:
            for name, value in figures.items():
                print(f"{top}_{name} = {value}")
    for name, value in combine(blocks).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
