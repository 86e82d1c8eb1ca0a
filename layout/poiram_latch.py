#!/usr/bin/env python3
"""Latch layout"""
from common import METALS as ALL_METALS, Cell, db, extract, match_drawn, merged, net_shapes, read_schematic

CELL = "poiram_latch"
PORTS = ["inp", "inn", "clk_b", "out", "out_b", "avdd", "avss"]

# Right half nets and their mirror images on the left
MIRROR = {"inn": "inp", "db": "da", "xb": "xa", "s2": "s1", "out_b": "out"}
MIRROR.update({left: right for right, left in list(MIRROR.items())})
PAIRS = [("XM1", "XM2"), ("XM3", "XM4"), ("XM5", "XM6"), ("XR1", "XR2"), ("XR3", "XR4"),
         ("XS1", "XS5"), ("XS2", "XS6"), ("XS3", "XS7"), ("XS4", "XS8")]

# Floorplan: the axis, the ring and the rows (um)
AXIS = 8.98
RING = 0.78
ROW_N = 3.1
ROW_B = 4.67
ROW_A = 6.17
TAIL = ROW_A + 1.38
NTAP = 9.2
TOP = 12.3
WELL_EDGE = 7.46
OXIDE_EDGE = 7.8

# Metal2 tracks and their nets. xa and xb cross over the gate contacts of the NMOS and PMOS rows, which stand
# only as far apart as the well needs, because each fF on them costs about 0.2 ns at slow. out and out_b cross
# under the NMOS row on either side of the clock, so that both have the same neighbours. Both stand as far
# from the clock track as the ring and the reset gate contacts allow, because clk_b swings every cycle.
TRACKS = {"out": ("out", 1.03), "clk_b": ("clk_b", 1.765), "out_b": ("out_b", 2.5), "xa": ("xa", ROW_N + 0.71),
          "xb": ("xb", ROW_B - 0.41)}
PAIR_TRACKS = {"xa": ("xa", "xb"), "xb": ("xa", "xb"), "out": ("out", "out_b"), "out_b": ("out", "out_b")}
JOG = (ROW_N + ROW_B + 0.3) / 2

cell = Cell(CELL)
layout, top = cell.layout, cell.top
rect, place, via, label, require = cell.rect, cell.place, cell.via, cell.label, cell.require
METALS = ALL_METALS[:3]


def both(name, u1, y1, u2, y2):
    """A rectangle given in the right half's coordinates, drawn with its mirror image."""
    for side in (1, -1):
        rect(name, AXIS + side * u1, y1, AXIS + side * u2, y2)


# Track name to the x positions that land on it
tracks = {name: [] for name in TRACKS}


def line(u, y1, y2):
    """A Metal1 line at u on both sides."""
    both("metal1", u - 0.08, y1, u + 0.08, y2)


def tap(net, u, y):
    """Carry a right-half terminal at (u, y) on Metal1 to its track, and its mirror image to the mirror net's track.

    A net of a crossing pair spans both tracks of the pair, with a pad at each, so that the Metal1 of the
    two nets is the same shape mirrored; only the via and the track differ.
    """
    for side in (1, -1):
        name = net if side == 1 else MIRROR.get(net, net)
        own = [track for track, (carried, _) in TRACKS.items() if track == name or carried == name][0]
        heights = [TRACKS[track][1] for track in PAIR_TRACKS.get(name, (own,))]
        x = AXIS + side * u
        low, high = min(heights + [y]), max(heights + [y])
        rect("metal1", x - 0.08, low, x + 0.08, high)
        # Pads closer than a pad and a space are drawn as one, to leave no notch between them (M1.b)
        if max(heights) - min(heights) < 0.47:
            rect("metal1", x - 0.105, min(heights) - 0.145, x + 0.105, max(heights) + 0.145)
        for height in heights:
            rect("metal1", x - 0.105, height - 0.145, x + 0.105, height + 0.145)
        via("via1", x, TRACKS[own][1])
        tracks[own].append(x)


def mos(kind, u, y, w, l, gate_above, gate_below=False):
    """A MOS PCell at u (right half) and its mirror image on the left, each gate contacted on one or both ends."""
    place(kind, AXIS + u, y, w=f"{w}u", l=f"{l}u", ng=1)
    place(kind, AXIS - u, y, mirror=True, w=f"{w}u", l=f"{l}u", ng=1)
    gate = u + 0.34 + l / 2
    contacts = []
    for edge, sign in [(y + w, 1)] * gate_above + [(y, -1)] * (gate_below or not gate_above):
        both("poly", u + 0.34, edge + sign * 0.1, u + 0.34 + l, edge + sign * 0.64)
        for side in (1, -1):
            via("cont", AXIS + side * gate, edge + sign * 0.41, 0.16)
        both("metal1", gate - 0.08, edge + sign * 0.28, gate + 0.08, edge + sign * 0.54)
        contacts.append(edge + sign * 0.41)
    return {"strips": (u + 0.15, u + 0.53 + l), "gate": gate, "contact": contacts[0], "contacts": contacts}


# Place the substrate ring
print(f"{CELL}: placing the substrate ring and the wells")
cell.substrate_ring(2 * AXIS, TOP, RING)
label("avss", "metal1", AXIS - 1.0, 0.09, AXIS + 1.0, RING - 0.09)

# Cover the devices with one well, pSD and thick-oxide shape each, because the PCells' own shapes leave gaps
# that break pSD.b, NW.b and TGO.e
rect("nwell", AXIS - WELL_EDGE, ROW_B - 0.62, AXIS + WELL_EDGE, NTAP + 1.0 + 0.62)
rect("psd", AXIS - 7.02, ROW_B - 0.4, AXIS + 7.02, TAIL + 1.31)
rect("thickox", AXIS - OXIDE_EDGE, 1.2, AXIS + OXIDE_EDGE, NTAP + 1.0 + 0.62)
place("ntap1", AXIS - 6.84, NTAP, w="13.68u", l="1u")
label("avdd", "metal1", AXIS - 1.0, NTAP + 0.2, AXIS + 1.0, NTAP + 0.8)

# Place the NMOS row
print(f"{CELL}: placing the devices")
xm6 = mos("nmosHV", 0.35, ROW_N, 0.3, 0.45, True)
xr2 = mos("nmosHV", 1.69, ROW_N, 0.3, 0.45, False)
xr4 = mos("nmosHV", 3.03, ROW_N, 0.3, 0.45, False)
xs7 = mos("nmosHV", 4.37, ROW_N, 0.3, 0.45, True)
xs8 = mos("nmosHV", 5.71, ROW_N, 0.3, 0.45, True, gate_below=True)

# Place the PMOS rows
xm4 = mos("pmosHV", 0.35, ROW_B, 0.6, 0.45, False)
xs5 = mos("pmosHV", 4.37, ROW_B, 0.6, 0.45, False)
xs6 = mos("pmosHV", 5.71, ROW_B, 0.6, 0.45, False)
xm2 = mos("pmosHV", 1.18, ROW_A, 1.2, 1.25, False)

# Place the tail on the axis, turned so that its drain and its source are each symmetric about the axis
place("pmosHV", AXIS + 0.225, TAIL, rotate=True, w="0.45u", l="0.45u", ng=1)
both("poly", 0.3, TAIL + 0.34, 0.865, TAIL + 0.79)
for side in (1, -1):
    via("cont", AXIS + side * 0.635, TAIL + 0.565, 0.16)
    via("via1", AXIS + side * 0.635, TAIL + 0.565)
both("metal1", 0.49, TAIL + 0.42, 0.82, TAIL + 0.71)
rect("metal2", AXIS - 0.82, TAIL + 0.42, AXIS + 0.82, TAIL + 0.71)
via("via2", AXIS, TAIL + 0.565)

# Join the tail
print(f"{CELL}: routing")
rect("metal1", AXIS - xm2["strips"][1] - 0.08, TAIL + 0.07, AXIS + xm2["strips"][1] + 0.08, TAIL + 0.23)
line(xm2["strips"][1], ROW_A + 1.1, TAIL + 0.1)

# Tie the sources to the rails
rect("metal1", AXIS - 0.08, TAIL + 1.0, AXIS + 0.08, NTAP + 0.5)
line(xs5["strips"][0], ROW_B + 0.5, NTAP + 0.5)
for device, strip in ((xm6, 1), (xr2, 1), (xr4, 0), (xs7, 1), (xs8, 0)):
    line(device["strips"][strip], 0.5, ROW_N + 0.1)

# Bring the inputs out
y_in = xm2["contact"]
for side, net in ((1, "inn"), (-1, "inp")):
    x = AXIS + side * xm2["gate"]
    rect("metal1", x - 0.18, y_in - 0.145, x + 0.18, y_in + 0.145)
    via("via1", x, y_in)
    rect("metal2", x - side * 0.2, y_in - 0.15, AXIS + side * AXIS, y_in + 0.15)
    edge = AXIS + side * (AXIS - 0.5)
    label(net, "metal2", min(edge, edge + side * 0.5), y_in - 0.15, max(edge, edge + side * 0.5), y_in + 0.15)

# Join db and da
line(xm4["strips"][1], ROW_B + 0.5, ROW_A + 0.1)
line(xm4["strips"][1], JOG - 0.08, ROW_B + 0.1)
line(xr2["strips"][0], ROW_N + 0.2, JOG + 0.08)
both("metal1", xm4["strips"][1] - 0.08, JOG - 0.08, xr2["strips"][0] + 0.08, JOG + 0.08)

# Join the regenerative pairs
line(xm6["gate"], xm6["contact"], xm4["contact"])
line(xm6["strips"][0], ROW_N + 0.2, ROW_B + 0.1)
tap("xa", xm6["gate"], xm6["contact"])
tap("xb", xm6["strips"][0], ROW_N + 0.2)

# Join the xb reset switch and SR gates
line(xs7["gate"], xs7["contact"], xs5["contact"])
line(xr4["strips"][1], ROW_N + 0.2, xs7["contact"])
both("metal1", xr4["strips"][1] - 0.08, xs7["contact"] - 0.08, xs7["gate"] + 0.08, xs7["contact"] + 0.08)
tap("xb", xr4["strips"][1], ROW_N + 0.2)

# Join the SR latch. XS8's gate is contacted at both ends, so that out passes through it to its track.
line(xs8["gate"], xs8["contacts"][0], xs6["contact"])
tap("out", xs8["gate"], xs8["contacts"][1])
both("metal1", xs5["strips"][1] - 0.08, ROW_B + 0.22, xs6["strips"][0] + 0.08, ROW_B + 0.38)
line(xs8["strips"][1], ROW_N + 0.2, ROW_B + 0.1)
tap("out_b", xs8["strips"][1], ROW_N + 0.1)
tap("out_b", xs7["strips"][0], ROW_N + 0.1)

# Clock the reset switches
for device in (xr2, xr4):
    tap("clk_b", device["gate"], device["contact"])

# Draw the tracks
for name, xs in tracks.items():
    y = TRACKS[name][1]
    rect("metal2", min(xs) - 0.2, y - 0.12, max(xs) + 0.2, y + 0.12)

# Run the clock up the axis
via("via2", AXIS, TRACKS["clk_b"][1])
rect("metal3", AXIS - 0.14, TRACKS["clk_b"][1] - 0.2, AXIS + 0.14, TOP)
label("clk_b", "metal3", AXIS - 0.14, TOP - 0.6, AXIS + 0.14, TOP)

# Label the outputs on their tracks
label("out", "metal2", AXIS - 6.1, TRACKS["out"][1] - 0.12, AXIS - 5.7, TRACKS["out"][1] + 0.12)
label("out_b", "metal2", AXIS + 5.7, TRACKS["out_b"][1] - 0.12, AXIS + 6.1, TRACKS["out_b"][1] + 0.12)


# Extract the drawn cell and match it device by device to the schematic
print(f"{CELL}: extracting the drawn devices and nets")
l2n, circuit, drawn, derived = extract(cell, METALS)
layers = [drawn[name] for name in ("poly", "cont", "metal1", "via1", "metal2", "via2", "metal3")]
layers += [derived["pdiff"], derived["ndiff"]]
schematic = read_schematic(CELL)
terminals, assignment, nets, by_id = match_drawn(cell, circuit, schematic, PORTS)

# Collect each device's gate and diffusion shapes
shapes = {}
for name, number in assignment.items():
    device = terminals[number]
    refs = {key: [] for key in "GSD"}
    for net in circuit.each_net():
        for ref in net.each_terminal():
            if ref.device().id() == device.id() and ref.terminal_id() < 3:
                refs["SGD"[ref.terminal_id()]].append(ref)
    shapes[name] = {"gate": merged(l2n, refs["G"]), "diffusion": merged(l2n, refs["S"] + refs["D"])}

# Check that each matched pair is mirrored about the axis and the tail sits on it
mirror = db.ICplxTrans(db.Trans(db.Trans.M90, db.Vector(round(2 * AXIS / layout.dbu), 0)))
for first, second in PAIRS:
    for part in ("gate", "diffusion"):
        image = shapes[first][part].transformed(mirror)
        require((image ^ shapes[second][part]).is_empty(), f"{first} and {second}: the {part} is not mirrored about the axis")
    wanted = {key: MIRROR.get(net, net) for key, net in schematic[first]["nets"].items()}
    require(wanted == schematic[second]["nets"], f"{first} and {second} are not a mirrored pair")
for part in ("gate", "diffusion"):
    require((shapes["XMT"][part].transformed(mirror) ^ shapes["XMT"][part]).is_empty(), f"XMT: the {part} is off the axis")

# Check that the clock and the tail are symmetric about the axis
for net in ("clk_b", "tail"):
    for region in net_shapes(l2n, by_id[nets[net]], layers):
        require((region.transformed(mirror) ^ region).is_empty(), f"{net} is not symmetric about the axis")


def mirror_equal(first, second):
    """Per layer, the second net equals the first one's mirror image, but for pieces moved by one common step.

    Returns the step (um) and the layers on which pieces moved.
    """
    steps, moved = set(), []
    for number, (one, other) in enumerate(zip(net_shapes(l2n, by_id[nets[first]], layers),
                                              net_shapes(l2n, by_id[nets[second]], layers))):
        image = one.transformed(mirror)
        lost, gained = image - other, other - image
        require(image.area() == other.area() and image.perimeter() == other.perimeter(),
                f"{first} and {second} differ in area or perimeter on {l2n.layer_name(layers[number])}")
        if lost.is_empty() and gained.is_empty():
            continue
        step = gained.bbox().bottom - lost.bbox().bottom
        require((lost.moved(0, step) ^ gained).is_empty(), f"{first} and {second} differ in shape on {l2n.layer_name(layers[number])}")
        steps.add(step)
        moved.append(l2n.layer_name(layers[number]))
    require(len(steps) <= 1, f"{first} and {second} move by more than one step")
    return (steps.pop() * layout.dbu if steps else 0.0), moved


# Check that out and out_b (and xa and xb) are the same wiring mirrored, their crossing tracks one step apart
crossings = {pair: mirror_equal(*pair) for pair in (("out", "out_b"), ("xa", "xb"))}

# Check that every port has a text on a pin box of its metal
found = cell.check_ports(PORTS)

# Check that clk_b reaches the top edge on the axis, where the clock shifter's out_b meets it
require(found["clk_b"].top >= round(TOP / layout.dbu) and found["clk_b"].center().x == round(AXIS / layout.dbu),
        "clk_b must reach the top edge on the axis")

# Write the GDS
cell.write(digits=2)
print(f"{CELL}: {len(PAIRS)} pairs mirrored about x = {AXIS} um, XMT and the clk_b and tail nets symmetric")
for (first, second), (step, moved) in crossings.items():
    print(f"{CELL}: {second} is {first} mirrored, its crossing ({', '.join(moved)}) {step:+.2f} um higher")
