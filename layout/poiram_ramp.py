#!/usr/bin/env python3
"""Ramp core layout"""
from common import LAYERS, METALS, VIAS, Cell, db

CELL = "poiram_ramp"
PORTS = ["ramp", "vctrl", "vcas", "src_en", "src_en_b", "rst", "vrt", "vrb", "avdd", "avss"]

# Mirror row order: D dummy, A reference unit, B source unit
MIRROR = "DAABAAAABAAD"
UNIT_PITCH = 5.6

# Metal3 track heights: one for each net in each channel band
BAND_A = {"ramp": 56.4, "src_c": 57.2, "dump": 58.0, "avss": 58.8, "rst_b": 59.6, "avdd": 60.4, "vrb": 61.2, "tap2": 62.0}
BAND_B = {"rst": 67.0, "rst_b": 67.8, "src_en": 68.6, "src_en_b": 69.4}
BAND_C = {"ref_m": 71.0, "src_m": 71.8, "ref_c": 72.6, "src_c": 73.4, "vi_s": 74.2}
BAND_D = {"ref_c": 81.5, "vcas": 82.3, "vctrl": 83.1}
ROW_RESET = 63.5
RAIL = 75.0
ROW_MIRROR = 77.5
BANK = 85.0
BANK_LEFT = 8.0

cell = Cell(CELL)
layout, top = cell.layout, cell.top
rect, place, via, stack, label, require = cell.rect, cell.place, cell.via, cell.stack, cell.label, cell.require
contacts = cell.contacts


# Track registry: (y, net) to the x positions that land on it
tracks = {}


def land(band, net, x):
    y = band[net]
    tracks.setdefault((y, net), []).append(x)
    return y


def drop(band, net, x, y):
    """A Metal2 drop from a Metal1 point to the net's track, with Via1 and Via2."""
    target = land(band, net, x)
    stack(x, y, 1, 2)
    rect("metal2", x - 0.15, y, x + 0.15, target)
    stack(x, target, 2, 3)


def link(x, band_low, net, band_high=None, y_high=None):
    """A Metal4 link from the net's track in one band to a track in another, or to Metal1 at y_high."""
    low = land(band_low, net, x)
    stack(x, low, 3, 4)
    high = land(band_high, net, x) if band_high else y_high
    stack(x, high, 3 if band_high else 1, 4)
    rect("metal4", x - 0.15, low, x + 0.15, high)


def mos(kind, x, y, w, l, nets, gate, fingers=1, gate_below=False, down=None, up=None):
    """A MOS PCell with its strips (nets, left to right) dropped to a band and its gate contacted.

    gate is a net, or the index of the strip it is tied to on Metal1. A strip on "rail" runs down to the
    mirror's well tie on Metal1.
    """
    instance = place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=fingers)
    height = w / fingers
    pitch = l + 0.38
    left, right = x + 0.34, x + 0.34 + (fingers - 1) * pitch + l
    sign, edge = (-1, y) if gate_below else (1, y + height)
    rect("poly", left, edge + sign * 0.18, right, edge + sign * 0.64)
    contacts(left, right, edge + sign * 0.41)
    strips = [x + 0.15 + index * pitch for index in range(fingers + 1)]
    if isinstance(gate, int):
        rect("metal1", min(left, strips[gate] - 0.08), edge + sign * 0.24, max(right, strips[gate] + 0.08), edge + sign * 0.58)
        rect("metal1", strips[gate] - 0.08, edge - sign * 0.1, strips[gate] + 0.08, edge + sign * 0.58)
    else:
        rect("metal1", left, edge + sign * 0.24, right, edge + sign * 0.58)
        if gate is not None:
            drop(down if gate_below else up, gate, (left + right) / 2, edge + sign * 0.41)
    for strip, net in zip(strips, nets):
        if net == "rail":
            rect("metal1", strip - 0.08, RAIL + 0.5, strip + 0.08, y + height / 2)
        elif net is not None:
            rect("metal1", strip - 0.15, y + height / 2 - 0.15, strip + 0.15, y + height / 2 + 0.15)
            drop(down, net, strip, y + height / 2)
    return instance


def ring(x1, y1, x2, y2, width=0.5):
    """A substrate guard ring: p+ Activ contacted to a Metal1 ring all round."""
    inner = (x1 + width, y1 + width, x2 - width, y2 - width)
    for layer, grow in (("activ", 0), ("metal1", 0), ("psd", 0.18)):
        rect(layer, x1 - grow, y1 - grow, x2 + grow, inner[1] + grow)
        rect(layer, x1 - grow, inner[3] - grow, x2 + grow, y2 + grow)
        rect(layer, x1 - grow, y1 - grow, inner[0] + grow, y2 + grow)
        rect(layer, inner[2] - grow, y1 - grow, x2 + grow, y2 + grow)
    for y in (y1 + width / 2, y2 - width / 2):
        contacts(x1, x2, y)
    count = max(1, int((inner[3] - inner[1] - 0.3) / 0.36))
    for x in (x1 + width / 2, x2 - width / 2):
        for index in range(count):
            via("cont", x, (inner[1] + inner[3]) / 2 + (index - (count - 1) / 2) * 0.36, 0.16)


def tap(kind, x, y, width, length, band=None, net=None):
    place(kind, x, y, w=f"{width}u", l=f"{length}u")
    if band:
        drop(band, net, x + width / 2, y + length / 2)


# Place C0 as a 4 x 2 array of 1 pF units, and strap the top plates (ramp) on TopMetal1
print("poiram_ramp: placing C0")
for column in range(4):
    for row in range(2):
        place("cmim", 0.6 + 27 * column, 0.6 + 27 * row, w="25.8u", l="25.8u")
rect("metal5", 0, 0, 108, 54)
for row in range(2):
    for column in range(3):
        rect("topmetal1", 26 + 27 * column, 11.5 + 27 * row, 28 + 27 * column, 15.5 + 27 * row)
for column in range(4):
    rect("topmetal1", 11.5 + 27 * column, 26, 15.5 + 27 * column, 28)

# Bring the ramp off the top row down to its track, short and clear of the clocked tracks in band B
rect("topmetal1", 47.0, 45.0, 50.5, 57.2)
rect("metal5", 47.0, 55.0, 51.8, 57.2)
for x in (47.81, 48.65):
    via("topvia1", x, 56.11, 0.42)
for x in (50.8, 51.4):
    via("via4", x, BAND_A["ramp"])
    stack(x, land(BAND_A, "ramp", x), 3, 4)
for metal in ("metal3", "metal4"):
    rect(metal, 50.6, 56.2, 51.6, 56.6)
label("ramp", "topmetal1", 47.0, 45.0, 50.5, 57.2)

# Place the reset row: inverter, dump diode, steering pair, reset switch, charge dummy, varactor
print("poiram_ramp: placing the reset row and the mirror row")
tap("ptap1", 30.0, ROW_RESET, 1, 2, BAND_A, "avss")
mos("nmosHV", 33.0, ROW_RESET, 1, 0.45, ["avss", "rst_b"], "rst", down=BAND_A, up=BAND_B)
mos("nmosHV", 35.5, ROW_RESET, 1, 2, ["avss", "dump"], 1, down=BAND_A)
tap("ntap1", 40.0, ROW_RESET, 1, 2, BAND_A, "avdd")
mos("pmosHV", 42.0, ROW_RESET, 2, 0.45, ["avdd", "rst_b"], "rst", down=BAND_A, up=BAND_B)
mos("pmosHV", 47.0, ROW_RESET, 2, 0.45, ["src_c", "dump"], "src_en", down=BAND_A, up=BAND_B)
mos("pmosHV", 49.5, ROW_RESET, 2, 0.45, ["src_c", "ramp"], "src_en_b", down=BAND_A, up=BAND_B)
tap("ntap1", 51.8, ROW_RESET, 1, 2, BAND_A, "avdd")
mos("nmosHV", 55.6, ROW_RESET, 8, 0.45, ["vrb", "ramp"] * 2 + ["vrb"], "rst", fingers=4, down=BAND_A, up=BAND_B)
mos("nmosHV", 59.8, ROW_RESET, 4, 0.45, ["ramp"] * 3, "rst_b", fingers=2, down=BAND_A, up=BAND_B)
mos("pmosHV", 64.9, ROW_RESET, 2.5, 2, ["tap2", "tap2"], "ramp", gate_below=True, down=BAND_A)
tap("ntap1", 68.8, ROW_RESET, 1, 2.5, BAND_A, "tap2")

# Ring the reset switch and its dummy, whose N+ is the ramp node, with the substrate on avss
RING = (54.4, 62.2, 63.0, 67.0)
ring(*RING)
drop(BAND_A, "avss", RING[0] + 0.25, RING[1] + 0.25)

# Cover each row with one thick-oxide shape, and give the reset inverter, the steering pair and
# the varactor a well each; the PCells' own shapes leave gaps that break NW.b and TGO.e
rect("nwell", 39.3, 62.8, 44.4, 66.2)
rect("nwell", 46.3, 62.8, 53.5, 66.2)
rect("nwell", 64.2, 62.8, 70.5, 66.7)
rect("thickox", 29.5, 61.7, 70.9, 67.5)

# Place the mirror row: V-to-I, reference cascode, common-centroid units, source cascode
tap("ptap1", 3.0, ROW_MIRROR, 1, 2)
stack(3.5, ROW_MIRROR + 1, 1, 4)
mos("nmosHV", 6.0, ROW_MIRROR, 8, 2, ["vi_s", "ref_c"] * 2 + ["vi_s"], "vctrl", fingers=4, down=BAND_C, up=BAND_D)
mos("pmosHV", 20.0, ROW_MIRROR, 16, 1, ["ref_m", "ref_c"] * 4 + ["ref_m"], "vcas", fingers=8, down=BAND_C, up=BAND_D)
units = []
for index, role in enumerate(MIRROR):
    x = 33.5 + UNIT_PITCH * index
    drain = {"A": "ref_m", "B": "src_m", "D": "rail"}[role]
    unit = mos("pmosHV", x, ROW_MIRROR, 2, 4, ["rail", drain], 0 if role == "D" else None, down=BAND_C)
    units.append((unit, db.DPoint(x + 0.15 + 4.38, ROW_MIRROR + 1)))

# Join the unit gates (ref_c) on Metal1, dummies excepted
first, last = 33.5 + UNIT_PITCH + 0.34, 33.5 + UNIT_PITCH * (len(MIRROR) - 2) + 4.34
rect("metal1", first, ROW_MIRROR + 2.24, last, ROW_MIRROR + 2.58)
drop(BAND_D, "ref_c", (first + last) / 2, ROW_MIRROR + 2.41)
mos("pmosHV", 102.0, ROW_MIRROR, 4, 1, ["src_m", "src_c", "src_m"], "vcas", fingers=2, down=BAND_C, up=BAND_D)

# Tie the mirror well along the row; its Metal1 is the avdd port
tap("ntap1", 19.5, RAIL, 85.5, 1)
rect("nwell", 18.8, 74.3, 105.7, 80.2)
rect("thickox", 2.5, 74.5, 106.3, 80.3)
label("avdd", "metal1", 19.7, RAIL + 0.1, 25.0, RAIL + 0.9)

# Stack the resistors side by side: degeneration RD1 to RD4, then the divider RV1 to RV12 from vrt on the right
print("poiram_ramp: placing the resistor bank")
segments = [100] * 4 + [96] * 12
for row, length in enumerate(segments):
    y = BANK + 2 * row
    place("rppd", BANK_LEFT + length, y, rotate=True, w="1u", l=f"{length}u", b="0")
    if row not in (3, 15):
        right = (row % 2 == 0) == (row < 4)
        x = BANK_LEFT + length + 0.28 if right else BANK_LEFT - 0.28
        rect("metal1", x - 0.15, y + 0.5, x + 0.15, y + 2.5)

# Put a dummy at each end of the bank, its heads shorted over its body and tied to the bank's substrate tie
for row, length in ((-1, segments[0]), (len(segments), segments[-1])):
    y = BANK + 2 * row
    place("rppd", BANK_LEFT + length, y, rotate=True, w="1u", l=f"{length}u", b="0")
    rect("metal1", 3.5, y + 0.35, BANK_LEFT + length + 0.43, y + 0.65)
tap("ptap1", 3.0, BANK - 2, 1, 2 * len(segments) + 3)


def head(row, x, high):
    """Carry a resistor head out on Metal1 to a stack at x, beyond either end of the bank."""
    y = BANK + 2 * row + 0.5
    end = BANK_LEFT - 0.2 if x < BANK_LEFT else BANK_LEFT + segments[row] + 0.2
    rect("metal1", min(x - 0.2, end), y - 0.2, max(x + 0.2, end), y + 0.2)
    stack(x, y, 1, high)
    return y



# Connect the bank: vi_s and avss on the left, vrt, vrb and the varactor tap on the right
link(6.0, BAND_C, "vi_s", y_high=head(0, 6.0, 1))
head(3, 3.5, 1)
y_vrt = head(4, 105.5, 3)
label("vrt", "metal3", 105.3, y_vrt - 0.2, 108.8, y_vrt + 0.2)
link(106.2, BAND_A, "vrb", y_high=head(15, 106.2, 1))
link(BANK_LEFT + 96.28, BAND_A, "tap2", y_high=BANK + 11.5)

# Link the bands, and tie avss to C0's bottom plate and the substrate ties
print("poiram_ramp: routing")
link(32.0, BAND_C, "ref_c", BAND_D)
link(35.0, BAND_A, "rst_b", BAND_B)
link(46.3, BAND_A, "src_c", BAND_C)
link(38.64, BAND_A, "avdd", y_high=RAIL + 0.5)
rect("metal4", 3.35, 53.0, 3.65, BANK + 0.5)
via("via4", 3.5, 53.2)
stack(3.5, land(BAND_A, "avss", 3.5), 3, 4)
stack(3.5, BANK + 0.5, 1, 4)

# Label the ports on Metal3 at the cell edges
for net, band, x in [("avss", BAND_A, 0.0), ("rst", BAND_B, 0.0), ("src_en", BAND_B, 0.0), ("src_en_b", BAND_B, 0.0),
                     ("vcas", BAND_D, 0.0), ("vctrl", BAND_D, 0.0), ("vrb", BAND_A, 107.8)]:
    y = land(band, net, x)
    label(net, "metal3", x, y - 0.15, x + 1.0, y + 0.15)

# Draw the tracks
for (y, net), xs in tracks.items():
    rect("metal3", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)

# Connect the metal stack of the drawn cell
print("poiram_ramp: tracing the mirror's drains")
wiring = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
conductors = [wiring.make_layer(layout.layer(*LAYERS[name]), name) for name in METALS]
cuts = [wiring.make_layer(layout.layer(*LAYERS[name]), name) for name in VIAS]
for conductor in conductors:
    wiring.connect(conductor)
for lower, cut, upper in zip(conductors, cuts, conductors[1:]):
    wiring.connect(lower, cut)
    wiring.connect(cut, upper)
wiring.extract_netlist()


def net_at(point):
    net = wiring.probe_net(conductors[0], point)
    require(net is not None, f"no Metal1 at ({point.x:.2f}, {point.y:.2f}) um")
    return net.cluster_id


# Take each unit's role from the net its drain reaches: the reference or the source cascode's
# source, or the well rail for a dummy
roles = {net_at(db.DPoint(20.15, ROW_MIRROR + 1)): "A", net_at(db.DPoint(102.15, ROW_MIRROR + 1)): "B",
         net_at(db.DPoint(20.0, RAIL + 0.5)): "D"}
require(len(roles) == 3, "the two cascodes' sources and the well rail are not three nets")
groups = {}
for unit, drain in units:
    role = roles.get(net_at(drain))
    require(role is not None, f"the unit at {unit.dbbox().left:.2f} um drains to none of the mirror's nets")
    groups.setdefault(role, []).append(unit)

# Check the mirror's centroid and unit count
require([len(groups.get(role, [])) for role in "ABD"] == [8, 2, 2], "the mirror needs 8 A, 2 B and 2 dummy units")
centroid = {role: sum(unit.dbbox().center().x for unit in group) / len(group) for role, group in groups.items()}
require(abs(centroid["A"] - centroid["B"]) < 0.001, f"mirror off centroid: A at {centroid['A']:.3f} um, B at {centroid['B']:.3f} um")

# Check that every port has a text on a pin box of its metal
cell.check_ports(PORTS)

# Write the GDS
cell.write()
print(f"poiram_ramp: mirror centroid A {centroid['A']:.3f} um, B {centroid['B']:.3f} um")
