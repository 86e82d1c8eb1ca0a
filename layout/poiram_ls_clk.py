#!/usr/bin/env python3
"""Clock level shifter layout"""
from common import METALS as ALL_METALS, Cell, extract, match_drawn, read_schematic

CELL = "poiram_ls_clk"
PORTS = ["in", "out_b", "dvdd", "dvss", "avdd", "avss"]

# Floorplan (um). NMOS hang from ROW_N and PMOS stand on ROW_P. The output inverter's drain sits on the middle
# of the cell, and everything else is placed from it.
RING = 0.78
MIDDLE = 7.37
WIDTH = 2 * MIDDLE
HEIGHT = 10.05
ROW_N = 3.95
ROW_P = 5.25
OUTPUT_X = MIDDLE - 0.98
SHIFTER_X = OUTPUT_X - 1.98
PITCH = 1.0
INPUT_X = OUTPUT_X + 4.22

# Poly crossings of the cross-coupled loads: x_b over the PMOS row, x through the channel
CROSS_XB = ROW_P + 0.55
CROSS_X = ROW_N + 0.65

# Gate contacts of the pull-downs under the NMOS row, with the in_b and in lines on Metal2 below them
LINE_IN_B = ROW_N - 2.41
LINE_IN = LINE_IN_B - 0.5

cell = Cell(CELL)
layout = cell.layout
rect, place, via, label, require = cell.rect, cell.place, cell.via, cell.label, cell.require
METALS = ALL_METALS[:3]


def line(x, y1, y2):
    rect("metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


def pad(x, y):
    """Metal1 landing for a Via1 on a vertical line."""
    rect("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via("via1", x, y)


def poly_contact(x, y):
    rect("poly", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    via("cont", x, y, 0.16)


def mos(kind, x, w, l):
    """A MOS PCell, NMOS hanging from ROW_N and PMOS standing on ROW_P, its gate not yet contacted."""
    y = ROW_N - w if kind == "nmosHV" else ROW_P
    place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
    return {"strips": (x + 0.15, x + 0.53 + l), "gate": (x + 0.34, x + 0.34 + l), "bottom": y, "top": y + w}


def contact_below(device):
    """Contact a gate under its device, returning the contact centre."""
    left, right = device["gate"]
    centre, edge = (left + right) / 2, device["bottom"]
    rect("poly", left, edge - 0.1, right, edge - 0.64)
    via("cont", centre, edge - 0.41, 0.16)
    rect("metal1", centre - 0.08, edge - 0.28, centre + 0.08, edge - 0.54)
    return centre, edge - 0.41


# Place the substrate ring
print(f"{CELL}: placing the substrate ring and the wells")
cell.substrate_ring(WIDTH, HEIGHT, RING)
label("avss", "metal1", 1.0, 0.09, 3.0, RING - 0.09)

# Draw the avdd and dvdd wells, 1.85 um apart because NW.b1 asks 1.8 um between wells on different nets
left_edge, right_edge = SHIFTER_X - PITCH - 1.43, OUTPUT_X + 1.13
place("ntap1", left_edge, ROW_P + 1.1, w=f"{round(right_edge - left_edge, 3)}u", l="1u")
rect("nwell", left_edge - 0.62, ROW_P - 0.62, right_edge + 0.62, ROW_P + 2.72)
rect("psd", left_edge - 0.18, ROW_P - 0.4, right_edge + 0.18, ROW_P + 0.7)
label("avdd", "metal1", MIDDLE - 2.5, ROW_P + 1.3, MIDDLE - 0.5, ROW_P + 1.9)
place("ntap1", INPUT_X + 1.43, ROW_P, w="1u", l="3u")
rect("nwell", INPUT_X - 0.62, ROW_P - 0.62, INPUT_X + 3.05, ROW_P + 3.62)
rect("thickox", left_edge - 0.62, ROW_N - 2.6, INPUT_X + 3.05, ROW_P + 3.62)
label("dvdd", "metal1", INPUT_X + 1.63, ROW_P + 1.0, INPUT_X + 2.23, ROW_P + 2.0)

# Place the devices. The pull-down pairs face each other with their drains, x on the left and x_b on the right.
print(f"{CELL}: placing the devices")
x_left = SHIFTER_X - PITCH
xp1 = mos("pmosHV", x_left - 1.28, 0.3, 0.9)
xn1 = mos("nmosHV", x_left - 0.83, 2, 0.45)
xp2 = mos("pmosHV", SHIFTER_X, 0.3, 0.9)
xn2 = mos("nmosHV", SHIFTER_X, 2, 0.45)
xop = mos("pmosHV", OUTPUT_X, 0.6, 0.45)
xon = mos("nmosHV", OUTPUT_X, 0.3, 0.45)
xip = mos("pmosHV", INPUT_X, 3, 0.45)
xin = mos("nmosHV", INPUT_X, 1, 0.45)
x_node, x_b_node = xn1["strips"][1], xn2["strips"][0]
require(abs(x_node - xp1["strips"][1]) < 0.001 and abs(x_b_node - xp2["strips"][0]) < 0.001,
        "each pull-down drain must sit under its load's drain")
require(abs(xon["strips"][1] - MIDDLE) < 0.001, "the output inverter's drain must sit on the middle")

# Tie the sources to the rails
print(f"{CELL}: routing")
for device, strip in ((xn1, 0), (xn2, 1), (xon, 0)):
    line(device["strips"][strip], 0.5, device["bottom"] + 0.1)
for device, strip in ((xp1, 0), (xp2, 1), (xop, 0)):
    line(device["strips"][strip], device["top"] - 0.1, ROW_P + 1.5)
rect("metal1", xip["strips"][1] - 0.08, ROW_P + 1.3, INPUT_X + 1.63, ROW_P + 1.7)

# Take dvss out on Metal2. XIN's source must never touch the ring, which is avss and the only substrate tie.
y_dvss = (xin["bottom"] + xin["top"]) / 2
pad(xin["strips"][1], y_dvss)
rect("metal2", xin["strips"][1] - 0.2, y_dvss - 0.15, WIDTH, y_dvss + 0.15)
label("dvss", "metal2", WIDTH - 0.5, y_dvss - 0.15, WIDTH, y_dvss + 0.15)

# Join the input inverter, its gates through the channel in poly
rect("poly", xin["gate"][0], ROW_N + 0.1, xin["gate"][1], ROW_P - 0.1)
line(xin["strips"][0], LINE_IN_B, ROW_P + 0.1)
pad(xin["strips"][0], LINE_IN_B)
x_gate, y_gate = contact_below(xin)
line(x_gate, y_gate, LINE_IN)
pad(x_gate, LINE_IN)

# Drive the pull-downs from below on Metal2, away from x and x_b
x_gate, y_gate = contact_below(xn1)
rect("metal1", x_gate - 0.13, y_gate - 0.2, x_gate + 0.13, y_gate + 0.2)
via("via1", x_gate, y_gate)
rect("metal2", x_gate - 0.2, LINE_IN_B - 0.12, xin["strips"][0] + 0.2, LINE_IN_B + 0.12)
x_gate, y_gate = contact_below(xn2)
line(x_gate, y_gate, LINE_IN)
pad(x_gate, LINE_IN)
rect("metal2", x_gate - 0.2, LINE_IN - 0.12, WIDTH, LINE_IN + 0.12)
label("in", "metal2", WIDTH - 0.5, LINE_IN - 0.12, WIDTH, LINE_IN + 0.12)

# Join the drains across the channel
for x in (x_node, x_b_node, xon["strips"][1]):
    line(x, ROW_N - 0.1, ROW_P + 0.1)

# Cross-couple the loads in poly. XP1's gate crosses over XP1's drain above the PMOS row and XP2's gate
# crosses under XP2's drain in the channel, so that x and x_b never run side by side and need no Metal2.
right = xp1["gate"][1]
x_contact = x_b_node - 0.4
rect("poly", right - 0.3, ROW_P + 0.4, right, CROSS_XB + 0.1)
rect("poly", right - 0.3, CROSS_XB - 0.1, x_contact, CROSS_XB + 0.1)
poly_contact(x_contact, CROSS_XB)
rect("metal1", x_contact - 0.13, CROSS_XB - 0.08, x_b_node + 0.08, CROSS_XB + 0.08)
line(x_b_node, xp2["top"] - 0.1, CROSS_XB + 0.08)
right = xp2["gate"][1]
rect("poly", right - 0.3, ROW_P - 0.1, right, CROSS_X)
poly_contact(x_node, CROSS_X)

# Run x on in the same poly to the output inverter's gates, joined across the channel
left, right = xon["gate"]
rect("poly", x_node, CROSS_X - 0.1, left + 0.26, CROSS_X + 0.1)
rect("poly", left, ROW_N + 0.1, left + 0.26, ROW_P - 0.1)
rect("poly", left, ROW_N - 0.1, right, ROW_N + 0.1)
rect("poly", left, ROW_P - 0.1, right, ROW_P + 0.1)

# Take out_b from XON's drain straight down on Metal3 to the middle of the bottom edge, where it meets the
# latch's clk_b with the shifter centred over the latch
y_out = ROW_N - 0.15
pad(MIDDLE, y_out)
rect("metal2", MIDDLE - 0.2, y_out - 0.2, MIDDLE + 0.2, y_out + 0.2)
via("via2", MIDDLE, y_out)
rect("metal3", MIDDLE - 0.14, 0, MIDDLE + 0.14, y_out + 0.2)
label("out_b", "metal3", MIDDLE - 0.14, 0, MIDDLE + 0.14, 0.6)


# Extract the drawn cell and match it device by device to the schematic
print(f"{CELL}: extracting the drawn devices and nets")
l2n, circuit, drawn, derived = extract(cell, METALS)
schematic = read_schematic(CELL)
_, _, nets, by_id = match_drawn(cell, circuit, schematic, PORTS)

# Check that only avss taps the substrate, and that each well sits on its own supply
ties = {name: l2n.shapes_of_net(by_id[nets[name]], derived["ptie"], True) for name in ("avss", "dvss")}
require(ties["dvss"].is_empty(), "dvss taps the substrate")
require((ties["avss"] ^ derived["ptie"]).is_empty(), "a substrate tie is not on avss")
for supply in ("dvdd", "avdd"):
    require(not l2n.shapes_of_net(by_id[nets[supply]], drawn["nwell"], True).is_empty(), f"no well on {supply}")
require(schematic["XIN"]["nets"]["s"] == "dvss" and schematic["XIN"]["nets"]["b"] == "avss", "XIN must have its source on dvss and its body on avss")

# Check that every port has a text on a pin box of its metal, and out_b on the bottom edge
found = cell.check_ports(PORTS)
edge = drawn["activ"].bbox()
require(found["out_b"].bottom <= edge.bottom and found["out_b"].center().x == edge.center().x,
        "out_b must reach the middle of the bottom edge, which faces the latch's clk_b")

# Write the GDS
cell.write(digits=2)
print(f"{CELL}: out_b on Metal3 at the middle of the bottom edge, x = {found['out_b'].center().x * layout.dbu:.2f} um")
