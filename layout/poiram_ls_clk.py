#!/usr/bin/env python3
"""Clock level shifter layout"""
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CELL = "poiram_ls_clk"
OUTPUT = os.path.join(ROOT, "build", "layout", f"{CELL}.gds")
SCHEMATIC = os.path.join(ROOT, "ip", f"{CELL}.spice")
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

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)
if db.Library.library_by_name("SG13_dev") is None:
    sys.exit(f"{CELL}: the SG13_dev PCell library did not load")

LAYERS = {"activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
          "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "thickox": (44, 0)}
METALS = ["metal1", "metal2", "metal3"]


def rect(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, x, y, **params):
    cell = layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        sys.exit(f"{CELL}: no PCell {pcell}")
    return top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def via(name, x, y, size=0.19):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(net, metal, x1, y1, x2, y2):
    number = LAYERS[metal][0]
    rect(metal, x1, y1, x2, y2)
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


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


def require(condition, message):
    if not condition:
        sys.exit(f"{CELL}: {message}")


# Place the substrate ring
print(f"{CELL}: placing the substrate ring and the wells")
place("ptap1", 0, 0, w=f"{WIDTH}u", l=f"{RING}u")
place("ptap1", 0, HEIGHT - RING, w=f"{WIDTH}u", l=f"{RING}u")
side_length = round(HEIGHT - 2 * RING - 0.6, 3)
for x in (0, WIDTH - RING):
    place("ptap1", x, RING + 0.3, w=f"{RING}u", l=f"{side_length}u")
    for y in (RING - 0.1, HEIGHT - RING - 0.4):
        rect("activ", x, y, x + RING, y + 0.5)
        rect("psd", x - 0.03, y, x + RING + 0.03, y + 0.5)
for x1, y1, x2, y2 in [(0, 0, WIDTH, RING), (0, HEIGHT - RING, WIDTH, HEIGHT), (0, 0, RING, HEIGHT), (WIDTH - RING, 0, WIDTH, HEIGHT)]:
    rect("metal1", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)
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


def read_schematic():
    """Devices of the schematic: name to kind, W, L (um) and nets."""
    devices, inside = {}, False
    with open(SCHEMATIC) as file:
        for text in file:
            words = text.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == CELL
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "xX":
                values = dict(word.split("=") for word in words[6:])
                size = {key: float(values[key].rstrip("u")) for key in ("w", "l")}
                devices[words[0]] = {"kind": "PMOS" if "pmos" in words[5] else "NMOS", **size,
                                     "nets": dict(zip("dgsb", words[1:5]))}
    return devices


def extract():
    """Devices and nets of the drawn cell, from its layers, as KLayout's netlist extractor finds them."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(CELL)
    cell.copy_tree(top)
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    drawn = {name: l2n.make_polygon_layer(flat.layer(*LAYERS[name]), name) for name in LAYERS if name != "thickox"}
    bulk = l2n.make_polygon_layer(flat.layer(1000, 0), "bulk")
    derived = {"pgate": drawn["activ"] & drawn["poly"] & drawn["nwell"],
               "ngate": (drawn["activ"] & drawn["poly"]) - drawn["nwell"],
               "pdiff": ((drawn["activ"] & drawn["psd"]) & drawn["nwell"]) - drawn["poly"],
               "ndiff": ((drawn["activ"] - drawn["psd"]) - drawn["nwell"]) - drawn["poly"],
               "ntie": (drawn["activ"] - drawn["psd"]) & drawn["nwell"],
               "ptie": (drawn["activ"] & drawn["psd"]) - drawn["nwell"]}
    for name, region in derived.items():
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": derived["pdiff"], "G": derived["pgate"], "P": drawn["poly"], "W": drawn["nwell"]})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": derived["ndiff"], "G": derived["ngate"], "P": drawn["poly"], "W": bulk})
    stack = [derived["pdiff"], derived["ndiff"], derived["ntie"], derived["ptie"], drawn["poly"]]
    for layer in stack:
        l2n.connect(layer)
        l2n.connect(layer, drawn["cont"])
    chain = ["cont", "metal1", "via1", "metal2", "via2", "metal3"]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(drawn[lower])
        l2n.connect(drawn[lower], drawn[upper])
    l2n.connect(drawn["metal3"])
    l2n.connect(drawn["nwell"])
    l2n.connect(drawn["nwell"], derived["ntie"])
    l2n.connect_global(bulk, "substrate")
    l2n.connect_global(derived["ptie"], "substrate")
    for metal in METALS:
        texts = l2n.make_text_layer(flat.layer(LAYERS[metal][0], 25), f"{metal}_text")
        l2n.connect(drawn[metal], texts)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(CELL)
    return flat, l2n, circuit, drawn, derived


def match(schematic, devices, names):
    """Pair each schematic device with a drawn one of the same kind and size, with one-to-one nets throughout."""
    forward, backward, used, result = dict(names), {value: key for key, value in names.items()}, set(), {}
    order = sorted(schematic, key=lambda name: -sum(net in names for net in schematic[name]["nets"].values()))

    def bind(pairs):
        added = []
        for wanted, found in pairs:
            if forward.get(wanted, found) != found or backward.get(found, wanted) != wanted:
                for name in added:
                    del backward[forward.pop(name)]
                return None
            if wanted not in forward:
                forward[wanted], backward[found] = found, wanted
                added.append(wanted)
        return added

    def solve(index):
        if index == len(order):
            return True
        wanted = schematic[order[index]]
        for number, found in enumerate(devices):
            if number in used or found["kind"] != wanted["kind"]:
                continue
            if abs(found["w"] - wanted["w"]) > 0.001 or abs(found["l"] - wanted["l"]) > 0.001:
                continue
            for source, drain in (("s", "d"), ("d", "s")):
                nets = wanted["nets"]
                added = bind([(nets["g"], found["g"]), (nets["s"], found[source]), (nets["d"], found[drain]),
                              (nets["b"], found["b"])])
                if added is None:
                    continue
                used.add(number)
                result[order[index]] = number
                if solve(index + 1):
                    return True
                used.discard(number)
                del result[order[index]]
                for name in added:
                    del backward[forward.pop(name)]
        return False

    return (result, forward) if solve(0) else (None, None)


def merged(l2n, refs):
    region = db.Region()
    for ref in refs:
        for part in l2n.shapes_of_terminal(ref).values():
            region += part
    return region.merged()


def net_shapes(l2n, net, layers):
    return [l2n.shapes_of_net(net, layer, True).merged() for layer in layers]


# Extract the drawn cell and match it device by device to the schematic
print(f"{CELL}: extracting the drawn devices and nets")
flat, l2n, circuit, drawn, derived = extract()
schematic = read_schematic()
devices, terminals, named = [], [], {}
for device in circuit.each_device():
    kind = device.device_class().name
    nets = {key: device.net_for_terminal(device.device_class().terminal_id(key.upper())) for key in "sgdb"}
    devices.append({"kind": kind, "w": device.parameter("W"), "l": device.parameter("L"),
                    **{key: net.cluster_id for key, net in nets.items()}})
    terminals.append(device)
for net in circuit.each_net():
    for name in net.name.split(","):
        if name in PORTS:
            require(name not in named, f"{name} is on more than one net")
            named[name] = net.cluster_id
require(len(devices) == len(schematic), f"{len(devices)} devices drawn, {len(schematic)} in the schematic")
assignment, nets = match(schematic, devices, {port: named[port] for port in PORTS if port in named})
require(assignment is not None, "the drawn devices and nets do not match the schematic")
by_id = {net.cluster_id: net for net in circuit.each_net()}
print(f"{CELL}: {len(devices)} devices and {len(nets)} nets match the schematic")

# Check that only avss taps the substrate, and that each well sits on its own supply
ties = {name: l2n.shapes_of_net(by_id[nets[name]], derived["ptie"], True) for name in ("avss", "dvss")}
require(ties["dvss"].is_empty(), "dvss taps the substrate")
require((ties["avss"] ^ derived["ptie"]).is_empty(), "a substrate tie is not on avss")
for supply in ("dvdd", "avdd"):
    require(not l2n.shapes_of_net(by_id[nets[supply]], drawn["nwell"], True).is_empty(), f"no well on {supply}")
require(schematic["XIN"]["nets"]["s"] == "dvss" and schematic["XIN"]["nets"]["b"] == "avss", "XIN must have its source on dvss and its body on avss")

# Check that every port has a text on a pin box of its metal, and out_b on the bottom edge
found = {}
for metal in METALS:
    number = LAYERS[metal][0]
    pins = db.Region(top.shapes(layout.layer(number, 2)))
    for shape in top.shapes(layout.layer(number, 25)).each():
        if shape.is_text():
            spot = shape.text.trans.disp
            touched = pins.interacting(db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1)))
            if not touched.is_empty():
                found[shape.text.string] = touched.bbox()
missing = [port for port in PORTS if port not in found]
require(not missing, f"ports without a pin label on metal: {', '.join(missing)}")
edge = drawn["activ"].bbox()
require(found["out_b"].bottom <= edge.bottom and found["out_b"].center().x == edge.center().x,
        "out_b must reach the middle of the bottom edge, which faces the latch's clk_b")

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
box = top.dbbox()
print(f"{CELL}: wrote {os.path.relpath(OUTPUT, ROOT)}, {box.width():.2f} x {box.height():.2f} um")
print(f"{CELL}: out_b on Metal3 at the middle of the bottom edge, x = {found['out_b'].center().x * layout.dbu:.2f} um")
