#!/usr/bin/env python3
"""Sample-and-hold layout"""
import math

from common import LAYERS, METALS, VIAS, Cell, db

CELL = "poiram_sh"
PORTS = ["vin", "vhold", "trk", "trk_b", "avdd", "avss"]

# C_H units on a 27 um pitch, three below and two above, with the switch in the sixth place
UNIT_PITCH = 27.0
UNITS = [(0, 0), (1, 0), (2, 0), (0, 1), (1, 1)]

# Switch origin (lower left of XMN's active), PMOS row height and the vhold bar between the rows
SWITCH_X = 62.6
SWITCH_Y = 30.5
ROW_P = 3.5
BAR = 2.25

# Vertical tracks, relative to the switch origin
TRACK_AVDD = -4.7
TRACK_TRK = -3.5
TRACK_VIN = 0.98
TRACK_TRK_B = 4.5
CONTACT = -0.68

# Guard ring (outer edge) and the cell's top edge, where the Metal2 ports end
RING = (54.5, 27.5, 69.7, 39.5)
RING_WIDTH = 0.8
TOP = 54.0

# Largest distance from the top-plate contact to the edge of a switch or dummy device
NEAR = 6.0

cell = Cell(CELL)
layout, top = cell.layout, cell.top
rect, place, via, stack, label, require = cell.rect, cell.place, cell.via, cell.stack, cell.label, cell.require
contacts = cell.contacts


def mos(kind, x, y, w, fingers, gate_below):
    """A MOS PCell with its gate contacted on one side. Returns the instance, strip centres and gate bar height."""
    instance = place(kind, SWITCH_X + x, SWITCH_Y + y, w=f"{w}u", l="0.45u", ng=fingers)
    height = w / fingers
    pitch = 0.45 + 0.38
    left, right = SWITCH_X + x + 0.34, SWITCH_X + x + 0.34 + (fingers - 1) * pitch + 0.45
    sign, edge = (-1, SWITCH_Y + y) if gate_below else (1, SWITCH_Y + y + height)
    rect("poly", left, edge + sign * 0.18, right, edge + sign * 0.64)
    contacts(left, right, edge + sign * 0.41)
    rect("metal1", left, edge + sign * 0.24, right, edge + sign * 0.58)
    strips = [SWITCH_X + x + 0.15 + index * pitch for index in range(fingers + 1)]
    return instance, strips, edge + sign * 0.41


def gate_to(gate_y, start, track):
    """Extend a gate's Metal1 bar to a Metal2 track and drop onto it."""
    x = SWITCH_X + track
    rect("metal1", min(start, x - 0.2), gate_y - 0.17, max(start, x + 0.2), gate_y + 0.17)
    stack(x, gate_y, 1, 2)



# Place C_H and strap the top plates (vhold) on TopMetal1
print("poiram_sh: placing C_H")
units = [place("cmim", 0.6 + UNIT_PITCH * column, 0.6 + UNIT_PITCH * row, w="25.8u", l="25.8u") for column, row in UNITS]
for column in range(2):
    rect("topmetal1", 26 + UNIT_PITCH * column, 11.5, 28 + UNIT_PITCH * column, 15.5)
rect("topmetal1", 26, 38.5, 28, 42.5)
for column in range(2):
    rect("topmetal1", 11.5 + UNIT_PITCH * column, 26, 15.5 + UNIT_PITCH * column, 28)
label("vhold", "topmetal1", 76.0, 11.5, 80.0, 15.5)

# Join the bottom plates (avss) into one Metal5 sheet that also covers the ring's lower side
rect("metal5", 0, 0, 81, 27)
rect("metal5", 0, 27, 54, 54)
rect("metal5", 54, 27, RING[2], RING[1] + RING_WIDTH + 0.3)

# Place the switch rows, NMOS below and PMOS above, with the dummies diagonally opposite
print("poiram_sh: placing the switch and its dummies")
devices = {}
devices["XMN"] = mos("nmosHV", 0, 0, 2, 2, gate_below=True)
devices["XDN"] = mos("nmosHV", 2.5, 0, 1, 1, gate_below=True)
devices["XMP"] = mos("pmosHV", 0, ROW_P, 4, 2, gate_below=False)
devices["XDP"] = mos("pmosHV", -2.5, ROW_P, 2, 1, gate_below=False)
tie = place("ntap1", SWITCH_X - 5.2, SWITCH_Y + ROW_P, w="1u", l="2u")

# Cover the PMOS row and its tie with one well, and every device with one thick-oxide shape
rect("nwell", SWITCH_X - 5.82, SWITCH_Y + 2.5, SWITCH_X + 2.58, SWITCH_Y + ROW_P + 3.3)
rect("thickox", RING[0] - 0.5, RING[1] - 0.5, RING[2] + 0.5, RING[3] + 0.5)

# Join the switch's outer strips, and the dummies' strips, on the vhold bar between the rows
print("poiram_sh: routing")
bar_y = SWITCH_Y + BAR
low, high = SWITCH_Y + 1.0, SWITCH_Y + ROW_P
for x in (devices["XMN"][1][0], devices["XMN"][1][2]):
    rect("metal1", x - 0.08, low, x + 0.08, high)
    stack(x, bar_y, 1, 2)
for x in devices["XDN"][1]:
    rect("metal1", x - 0.08, low, x + 0.08, bar_y + 0.2)
    stack(x, bar_y, 1, 2)
for x in devices["XDP"][1]:
    rect("metal1", x - 0.08, bar_y - 0.2, x + 0.08, high)
    stack(x, bar_y, 1, 2)
rect("metal2", devices["XDP"][1][0] - 0.2, bar_y - 0.15, devices["XDN"][1][1] + 0.2, bar_y + 0.15)

# Take vhold from the bar up to the lower right unit's top plate
contact_x = SWITCH_X + CONTACT
stack(contact_x, bar_y, 2, 5)
rect("metal5", contact_x - 0.5, bar_y - 0.5, contact_x + 0.5, bar_y + 0.5)
via("topvia1", contact_x, bar_y, 0.42)
rect("topmetal1", contact_x - 0.82, 25.0, contact_x + 0.82, bar_y + 0.82)

# Link the vin strips of both rows on Metal1 across the bar, and take vin up to the top edge on Metal2
vin_x = SWITCH_X + TRACK_VIN
rect("metal1", vin_x - 0.08, low, vin_x + 0.08, high)
stack(vin_x, SWITCH_Y + ROW_P + 1.0, 1, 2)
rect("metal2", vin_x - 0.15, SWITCH_Y + ROW_P + 1.0, vin_x + 0.15, TOP)
label("vin", "metal2", vin_x - 0.15, TOP - 1.0, vin_x + 0.15, TOP)

# Bring the gates to trk on the left and trk_b on the right, each on a Metal2 track to the top edge
gate_to(devices["XMN"][2], SWITCH_X + 0.34, TRACK_TRK)
gate_to(devices["XDP"][2], SWITCH_X - 2.16, TRACK_TRK)
gate_to(devices["XDN"][2], SWITCH_X + 3.29, TRACK_TRK_B)
gate_to(devices["XMP"][2], SWITCH_X + 1.62, TRACK_TRK_B)
for net, track in (("trk", TRACK_TRK), ("trk_b", TRACK_TRK_B)):
    x = SWITCH_X + track
    rect("metal2", x - 0.15, devices["XMN"][2], x + 0.15, TOP)
    label(net, "metal2", x - 0.15, TOP - 1.0, x + 0.15, TOP)

# Take the well tie to the top edge as avdd
avdd_x = SWITCH_X + TRACK_AVDD
stack(avdd_x, SWITCH_Y + ROW_P + 1.0, 1, 2)
rect("metal2", avdd_x - 0.15, SWITCH_Y + ROW_P + 1.0, avdd_x + 0.15, TOP)
label("avdd", "metal2", avdd_x - 0.15, TOP - 1.0, avdd_x + 0.15, TOP)

# Draw the guard ring as one closed substrate tie, and tie it to the Metal5 sheet along its lower side
print("poiram_sh: drawing the guard ring")
outer = db.DBox(*RING)
ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(outer.enlarged(-RING_WIDTH, -RING_WIDTH).to_itype(layout.dbu))
for name, grow in (("activ", 0), ("substrate", 0), ("metal1", 0), ("psd", 0.1)):
    top.shapes(layout.layer(*LAYERS[name])).insert(ring.sized(round(grow / layout.dbu)))
middle = RING_WIDTH / 2
for y in (RING[1] + middle, RING[3] - middle):
    contacts(RING[0] + RING_WIDTH + 0.2, RING[2] - RING_WIDTH - 0.2, y)
for x in (RING[0] + middle, RING[2] - middle):
    contacts(RING[1] + RING_WIDTH + 0.2, RING[3] - RING_WIDTH - 0.2, x, vertical=True)
for x in (56.0, 58.5, 66.0, 68.5):
    stack(x, RING[1] + middle, 1, 5)
label("avss", "metal1", RING[0], RING[1] + 2.0, RING[0] + RING_WIDTH, RING[1] + 4.0)

# Extract the nets of the drawn metal, named by the port labels
print("poiram_sh: checking")
flat = db.Layout()
flat.dbu = layout.dbu
flat_top = flat.create_cell("poiram_sh")
flat_top.copy_tree(top)
flat_top.flatten(True)
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
regions = {name: l2n.make_layer(flat.layer(*LAYERS[name]), name) for name in METALS + VIAS}
for metal in METALS:
    l2n.connect(regions[metal])
    l2n.connect(regions[metal], l2n.make_text_layer(flat.layer(LAYERS[metal][0], 25), f"{metal}_text"))
for lower, cut, upper in zip(METALS, VIAS, METALS[1:]):
    l2n.connect(regions[lower], regions[cut])
    l2n.connect(regions[cut], regions[upper])
l2n.extract_netlist()


def net_at(metal, x, y):
    net = l2n.probe_net(regions[metal], db.DPoint(x, y))
    return net.name if net is not None and net.name else "unnamed"


# Check that C_H is five units, three below and two above, top plates on vhold and bottom plates on avss
require(len(units) == 5, f"C_H has {len(units)} units, not 5")
spots = sorted((round(unit.dbbox().left / UNIT_PITCH), round(unit.dbbox().bottom / UNIT_PITCH)) for unit in units)
require(spots == sorted(UNITS), f"C_H units at {spots}")
for unit in units:
    box = unit.dbbox()
    centre = box.center()
    require(abs(box.width() - UNIT_PITCH) < 0.01, f"C_H unit at {centre} is {box.width():.2f} um wide")
    require(net_at("topmetal1", centre.x, centre.y) == "vhold", f"C_H unit at {centre}: top plate not on vhold")
    require(net_at("metal5", box.left + 0.3, box.bottom + 0.3) == "avss", f"C_H unit at {centre}: bottom plate not on avss")

# Check the device terminals' nets and the switch's distance from the top-plate contact
contacts_found = [shape.dbbox().center() for shape in flat_top.shapes(flat.layer(*LAYERS["topvia1"])).each()]
plate_contacts = [spot for spot in contacts_found if net_at("topmetal1", spot.x, spot.y) == "vhold"]
require(len(plate_contacts) == 1, f"{len(plate_contacts)} TopVia1 contacts on vhold, expected one")
plate = plate_contacts[0]
expected = {"XMN": (["vhold", "vin", "vhold"], "trk"), "XMP": (["vhold", "vin", "vhold"], "trk_b"),
            "XDN": (["vhold", "vhold"], "trk_b"), "XDP": (["vhold", "vhold"], "trk")}
distances = {}
for name, (instance, strips, gate_y) in devices.items():
    box = instance.dbbox()
    middle_y = box.center().y
    nets = [net_at("metal1", x, middle_y) for x in strips]
    gate = net_at("metal1", (strips[0] + strips[1]) / 2, gate_y)
    require(nets == expected[name][0], f"{name} strips on {nets}")
    require(gate == expected[name][1], f"{name} gate on {gate}")
    dx = max(box.left - plate.x, 0, plate.x - box.right)
    dy = max(box.bottom - plate.y, 0, plate.y - box.top)
    distances[name] = math.hypot(dx, dy)
    require(distances[name] <= NEAR, f"{name} is {distances[name]:.1f} um from the top-plate contact")
require(net_at("metal1", tie.dbbox().center().x, tie.dbbox().center().y) == "avdd", "the well tie is not on avdd")
require(net_at("metal1", RING[0] + middle, RING[1] + middle) == "avss", "the guard ring is not on avss")

# Check that every port has a text on a pin box of its metal
cell.check_ports(PORTS)

# Write the GDS
cell.write()
print("poiram_sh: distance from the top-plate contact " + ", ".join(f"{name} {value:.2f} um" for name, value in distances.items()))
