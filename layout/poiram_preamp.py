#!/usr/bin/env python3
"""Preamplifier layout"""
from common import LAYERS, METALS, VIAS, Cell, db, read_schematic

CELL = "poiram_preamp"
PORTS = ["inp", "inn", "outp", "outn", "ibias", "avdd", "avss"]

AXIS = 34.5
TRACK_PITCH = 0.8
OUTPUT_PITCH = 1.6
WIRING_TOLERANCE = 0.03

# Placement: pair and load arrays, bottom row first
PAIR = [["dummy", "XM1", "XM2", "XM2", "XM1", "dummy"],
        ["dummy", "XM2", "XM1", "XM1", "XM2", "dummy"]]
PAIR_PITCH = 3.2
LOADS = [["dummy", "dummy", "XM3", "XM5", "XM4", "dummy"],
         ["dummy", "XM6", "XM4", "XM3", "XM6", "dummy"],
         ["dummy", "dummy", "XM5", "XM4", "XM3", "dummy"]]
LOAD_PITCH = 8.78
LOAD_NETS = {"XM3": ("outn", "outn"), "XM4": ("outp", "outp"), "XM5": ("outn", "outp"), "XM6": ("outp", "outn")}

cell = Cell(CELL)
layout, top = cell.layout, cell.top
rect, place, via, stack, label, require = cell.rect, cell.place, cell.via, cell.stack, cell.label, cell.require
contacts = cell.contacts
CHAIN = ["cont"] + [name for pair in zip(METALS, VIAS) for name in pair] + METALS[-1:]


class Channel:
    """Metal3 tracks between two rows, bottom first. A tuple puts nets on one height, left and right of the axis."""

    def __init__(self, name, bottom, levels, pitch=TRACK_PITCH):
        self.name = name
        self.y = {}
        for index, level in enumerate(levels):
            for key in level if isinstance(level, tuple) else (level,):
                self.y[key] = bottom + index * pitch
        self.top = bottom + (len(levels) - 1) * pitch


# Track registry: (channel, key) to the x positions that land on it; a key is a net, or net@tag for a second track
tracks = {}
drops = []


def land(channel, key, x):
    tracks.setdefault((channel.name, key), [channel, []])[1].append(x)
    return channel.y[key]


def drop(channel, key, x, y):
    """A Metal2 drop from a Metal1 point to a track, with Via1 and Via2."""
    target = land(channel, key, x)
    stack(x, y, 1, 2)
    rect("metal2", x - 0.15, y, x + 0.15, target)
    stack(x, target, 2, 3)
    drops.append((x, min(y, target), max(y, target), key.split("@")[0]))


def link(x, stops, metal1=(), edge=None):
    """A Metal4 link through the given (channel, key) tracks, down to Metal1 at each y in metal1, or up to the edge."""
    heights = [land(channel, key, x) for channel, key in stops]
    for height in heights:
        stack(x, height, 3, 4)
    for height in metal1:
        stack(x, height, 1, 4)
    heights += list(metal1)
    low, high = min(heights) - 0.2, max(heights) + 0.2
    rect("metal4", x - 0.15, low, x + 0.15, high if edge is None else edge)


def mos(kind, x, y, w, l, nets, gate, fingers=1, gate_top=True, strips=None, gates=None, gate_x=None, rail=None):
    """A MOS PCell with its strips (nets, left to right) dropped to a channel and its gate contacted.

    A strip net may be (key, channel) to drop elsewhere, "rail" for a Metal1 stub down to the rail at y = rail,
    or None. gate is a net dropped at gate_x, or the index of the strip it is tied to on Metal1.
    """
    place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=fingers)
    height = w / fingers
    pitch = l + 0.38
    left, right = x + 0.34, x + 0.34 + (fingers - 1) * pitch + l
    strips_x = [x + 0.15 + index * pitch for index in range(fingers + 1)]
    sign, edge = (1, y + height) if gate_top else (-1, y)

    # Contact the gates on one poly bar
    if isinstance(gate, int):
        low, high = min(left, strips_x[gate] - 0.08), max(right, strips_x[gate] + 0.08)
        rect("poly", left, edge + sign * 0.18, right, edge + sign * 0.64)
        contacts(left, right, edge + sign * 0.41)
        rect("metal1", low, edge + sign * 0.24, high, edge + sign * 0.58)
        rect("metal1", strips_x[gate] - 0.08, edge - sign * 0.1, strips_x[gate] + 0.08, edge + sign * 0.58)
    else:
        low, high = min(left, gate_x - 0.3), max(right, gate_x + 0.3)
        rect("poly", low, edge + sign * 0.18, high, edge + sign * 0.64)
        contacts(low, high, edge + sign * 0.41)
        rect("metal1", low, edge + sign * 0.24, high, edge + sign * 0.58)
        drop(gates, gate, gate_x, edge + sign * 0.41)

    # Take each strip to its track or rail
    for strip, net in zip(strips_x, nets):
        if net == "rail":
            rect("metal1", strip - 0.08, rail, strip + 0.08, y + 0.1)
        elif net is not None:
            key, channel = net if isinstance(net, tuple) else (net, strips)
            rect("metal1", strip - 0.15, y + height / 2 - 0.15, strip + 0.15, y + height / 2 + 0.15)
            drop(channel, key, strip, y + height / 2)
    return strips_x


def tie_strips(strips_x, edge, sign, x_to):
    """Join a dummy's strips on a Metal1 bar beyond its edge, and run the bar over to a tap at x_to."""
    for strip in strips_x:
        rect("metal1", strip - 0.08, edge - sign * 0.1, strip + 0.08, edge + sign * 0.41)
    low, high = min(strips_x[0] - 0.08, x_to), max(strips_x[-1] + 0.08, x_to)
    rect("metal1", low, edge + sign * 0.24, high, edge + sign * 0.58)


def tap(kind, x, y, width, length, channel=None, key=None, at=None):
    place(kind, x, y, w=f"{width}u", l=f"{length}u")
    if channel:
        drop(channel, key, x + width / 2 if at is None else at, y + length / 2)


def mirror(x, width):
    """Left edge of the mirror image, about the axis, of a device at x of the given width."""
    return 2 * AXIS - x - width


# Rows and channels, bottom up
ch0 = Channel("ch0", 0.6, ["avss", "inn", "glim", "nref", "s2r"])
ROW0 = ch0.top + 1.2
RAIL = ROW0 + 5.2
ROW1 = RAIL + 2.2
ch12 = Channel("ch12", ROW1 + 5.24, [("d1", "d2"), "tail", "ibias", "nref", "s2r", "glim"])
ROW2 = ch12.top + 1.24
ch23 = Channel("ch23", ROW2 + 3.0, ["tail", "s1", "s2", "s2@pair", "s1@pair", "d2", "d1"])
ROW3 = ch23.top + 0.7
ch34 = Channel("ch34", ROW3 + 4.74, ["avss", "inp", "avss@mid", "inn", "avss@top"])
ROW4 = ch34.top + 1.24
ch45 = Channel("ch45", ROW4 + 4.2, ["d2", "d1", "s2", "s1", ("d1@cas", "d2@cas")])
ROW5 = ch45.top + 0.7
ch56 = Channel("ch56", ROW5 + 7.24, [("outn", "outp"), "avss", "outp@loads", "outn@loads"], OUTPUT_PITCH)
LOW_TAP = ROW5 + 7.6
ROW6 = ch56.top + 0.7
LOAD_ROW_PITCH = 1.33 + 0.7 + 4 * OUTPUT_PITCH + 0.7
ROW7 = ROW6 + LOAD_ROW_PITCH
ROW8 = ROW7 + LOAD_ROW_PITCH
ch67 = Channel("ch67", (ROW6 + 1.33 + ROW7) / 2 - OUTPUT_PITCH / 2, ["outp", "outn"], OUTPUT_PITCH)
ch78 = Channel("ch78", ROW7 + 2.03, ["outp", "outn", "avss", "outp@top", "outn@top"], OUTPUT_PITCH)
ch8t = Channel("ch8t", ROW8 + 1.33 + (ch67.y["outp"] - ROW6 - 1.33), ["outp", "outn"], OUTPUT_PITCH)
TOP_TAP = ch8t.top + 0.7
TOP = TOP_TAP + 1.4
WIDTH = 2 * AXIS

# Place the recovery row at the right: held-side replica, bias sink and its substrate tie
print(f"{CELL}: placing the recovery row and the tail mirror")
mos("pmosHV", WIDTH - 6.28, ROW0, 4, 0.6, ["avss", "s2r"], "inn", gate_top=False, strips=ch0, gates=ch0,
    gate_x=WIDTH - 6.83)
mos("nmosHV", WIDTH - 22.44, ROW0, 6, 4, ["avss", "nref", "avss", "glim"], 1, fingers=3, strips=ch0)
tap("ptap1", WIDTH - 24.2, ROW0, 1, 2, ch0, "avss")
rect("nwell", WIDTH - 6.9, ROW0 - 1.0, WIDTH - 4.38, RAIL)

# Place the tail mirror: XMR, XMT, XMB, XMS on one comb, dummies, then the bleeds at its ends
comb = 16 * 2.38 + 0.3
drains = ["s2r", "tail", "tail", "tail", "ibias", "tail", "tail", "tail", "nref"]
tail_nets = [net for drain in drains for net in (drain, "rail")][:-1]
mos("pmosHV", AXIS - comb / 2, ROW1, 64, 2, tail_nets, "ibias", fingers=16, strips=ch12, gates=ch12,
    gate_x=AXIS - 2.38, rail=RAIL + 0.5)
for x in (AXIS - comb / 2 - 3.38, AXIS + comb / 2 + 0.7):
    mos("pmosHV", x, ROW1, 4, 2, ["rail", "rail"], 0, rail=RAIL + 0.5)
bleed = AXIS - comb / 2 - 3.38 - 1.0 - 4.68
mos("pmosHV", bleed, ROW1, 0.4, 4, ["rail", "d1"], "ibias", strips=ch12, gates=ch12,
    gate_x=bleed + 2.34, rail=RAIL + 0.5)
mos("pmosHV", mirror(bleed, 4.68), ROW1, 0.4, 4, ["d2", "rail"], "ibias", strips=ch12, gates=ch12,
    gate_x=mirror(bleed, 4.68) + 2.34, rail=RAIL + 0.5)
tap("ntap1", bleed, RAIL, WIDTH - 2 * bleed, 1)
label("avdd", "metal1", bleed + 0.1, RAIL + 0.1, bleed + 1.0, RAIL + 0.9)
rect("nwell", bleed - 0.62, RAIL - 0.62, WIDTH - bleed + 0.62, ROW1 + 4.94)

# Place the limiters: XML0 in its own well on the axis, a comb of XMLA and XMLB fingers on each side
print(f"{CELL}: placing the limiters and the input pair")
mos("pmosHV", AXIS - 1.43, ROW2, 4.8, 0.9, ["s2r", "glim", "s2r"], 1, fingers=2, gate_top=False, strips=ch12)
tap("ntap1", AXIS - 1.43, ROW2 + 3.2, 2.86, 1)
rect("metal1", AXIS - 1.36, ROW2 + 2.3, AXIS - 1.2, ROW2 + 3.7)
rect("nwell", AXIS - 2.05, ROW2 - 1.0, AXIS + 2.05, ROW2 + 4.82)
half = ["tail"] + [net for index in range(8) for net in ("s1" if index % 2 == 0 else "s2", "tail")]
limiter = 16 * 1.28 + 0.3
for side, nets in ((-1, half), (1, half[::-1])):
    inner, comb_x, outer = AXIS + 4.6, AXIS + 6.88, AXIS + 28.36
    if side < 0:
        inner, comb_x, outer = mirror(inner, 1.58), mirror(comb_x, limiter), mirror(outer, 1.58)
    mos("pmosHV", comb_x, ROW2, 38.4, 0.9, nets, "glim", fingers=16, gate_top=False, strips=ch23, gates=ch12,
        gate_x=comb_x + limiter / 2)
    for x in (inner, outer):
        mos("pmosHV", x, ROW2, 2.4, 0.9, ["tail", "tail"], 0, gate_top=False, strips=ch23)
    tap("ntap1", AXIS + 4.6 if side > 0 else AXIS - 31.8, ROW2 + 3.2, 27.2, 1, ch23, "tail", at=AXIS + side * 31.3)
    link(AXIS + side * 30.5, [(ch12, "tail"), (ch23, "tail")])
    rect("nwell", AXIS + side * 3.98, ROW2 - 1.0, AXIS + side * 32.42, ROW2 + 4.82)

# Place the input pair as a cross-coupled 2 x 4 array with a dummy at each row end
pair_taps = (AXIS - 10.93, AXIS + 9.93)
for row, (y, units) in enumerate(zip((ROW3, ROW4), PAIR)):
    channel = ch23 if row == 0 else ch45
    for column, role in enumerate(units):
        x = AXIS + (column - 2.5) * PAIR_PITCH - 1.13
        if role == "dummy":
            outer = 0 if column == 0 else 2
            strips = mos("pmosHV", x, y, 7, 0.6, [None] * 3, outer, fingers=2, gate_top=row == 0)
            edge, sign = (y, -1) if row == 0 else (y + 3.5, 1)
            tie_strips(strips, edge, sign, pair_taps[0] + 0.5 if column == 0 else pair_taps[1] + 0.5)
            continue
        source, drain, gate = ("s1", "d1", "inp") if role == "XM1" else ("s2", "d2", "inn")
        if row == 0:
            source += "@pair"
        mos("pmosHV", x, y, 7, 0.6, [source, drain, source], gate, fingers=2, gate_top=row == 0, strips=channel,
            gates=ch34, gate_x=x + (0.64 if row == 0 else 1.62))
for x in pair_taps:
    tap("ntap1", x, ROW3 - 0.6, 1, ROW4 - ROW3 + 4.7)

# Shield the held input from the ramp where both cross the pair
for key in ("avss", "avss@mid", "avss@top"):
    land(ch34, key, AXIS + 8.0)
rect("nwell", AXIS - 11.55, ROW3 - 1.22, AXIS + 11.55, ROW5 + 6.94)

# Place the cascodes, XMC1 left and XMC2 right of the axis
print(f"{CELL}: placing the cascodes and the loads")
for x, drain, source, gate_strip in ((AXIS - 10.1, "outn", "d1@cas", 0), (AXIS + 1.0, "outp", "d2@cas", 10)):
    nets = [(source, ch45) if index % 2 == 0 else (drain, ch56) for index in range(11)]
    mos("pmosHV", x, ROW5, 60, 0.5, nets, "avss", fingers=10, gates=ch56, gate_x=x + 0.15 + gate_strip * 0.88)

# Place the loads as a common-centroid array of three rows, with dummies at the row ends and in the gaps
for row, (y, units) in enumerate(zip((ROW6, ROW7, ROW8), LOADS)):
    strips, gates, tag = [(ch56, ch67, "@loads"), (ch78, ch67, ""), (ch78, ch8t, "@top")][row]
    gate_top = row != 1
    for column, role in enumerate(units):
        x = AXIS + (column - 2.5) * LOAD_PITCH - 4.09
        if role == "dummy":
            mos("nmosHV", x, y, 1.33, 7.5, ["avss", "avss"], 0, gate_top=gate_top, strips=strips)
            continue
        drain, gate = LOAD_NETS[role]
        mos("nmosHV", x, y, 1.33, 7.5, [drain + tag, "avss"], gate, gate_top=gate_top, strips=strips, gates=gates,
            gate_x=x + (2.0 if gate_top else 6.18))
tap("ptap1", 0.3, LOW_TAP, WIDTH - 0.6, 1)
tap("ptap1", 0.3, TOP_TAP, WIDTH - 0.6, 1)
label("avss", "metal1", 0.4, TOP_TAP + 0.1, 1.4, TOP_TAP + 0.9)

# Link the channels
print(f"{CELL}: routing")
shields = [(ch34, "avss"), (ch34, "avss@mid"), (ch34, "avss@top")]
link(0.8, [(ch0, "avss")] + shields + [(ch56, "avss"), (ch78, "avss")], metal1=[LOW_TAP + 0.5, TOP_TAP + 0.5])
link(WIDTH - 1.5, [(ch0, "inn"), (ch34, "inn")])
for x, net in ((WIDTH - 12.0, "nref"), (WIDTH - 14.0, "s2r"), (WIDTH - 16.0, "glim")):
    link(x, [(ch0, net), (ch12, net)])
for side, (source, drain) in ((-1, ("s1", "d1")), (1, ("s2", "d2"))):
    link(AXIS + side * 10.43, [], metal1=[RAIL + 0.5, ROW3 + 1.75])
    link(AXIS + side * 12.0, [(ch23, source), (ch23, source + "@pair"), (ch45, source)])
    link(AXIS + side * 13.2, [(ch12, drain), (ch23, drain), (ch45, drain), (ch45, drain + "@cas")])
for side, net in ((-1, "outn"), (1, "outp")):
    x = AXIS + side * 4.5
    stops = [(ch56, net), (ch56, net + "@loads"), (ch67, net), (ch78, net), (ch78, net + "@top"), (ch8t, net)]
    link(x, stops, edge=TOP)
    label(net, "metal4", x - 0.15, TOP - 0.8, x + 0.15, TOP)

# Bring ibias and the ramp input to the left edge, the held input to the right edge
for channel, net, x in ((ch12, "ibias", 0.0), (ch34, "inp", 0.0), (ch34, "inn", WIDTH - 1.0)):
    y = land(channel, net, x + 0.2 if x == 0 else x + 0.8)
    label(net, "metal3", x, y - 0.15, x + 1.0, y + 0.15)

# Draw the tracks; paired nets on separate heights share one span, so that their wiring is equal
spans = {}
for (name, key), (channel, xs) in tracks.items():
    spans[name, key] = [min(xs) - 0.2, max(xs) + 0.2]
PAIRED = [("outn", "outp"), ("outn@loads", "outp@loads"), ("outn@top", "outp@top"), ("d1", "d2"), ("s1", "s2"),
          ("s1@pair", "s2@pair")]
for (name, key), (channel, xs) in tracks.items():
    for first, second in PAIRED:
        if key in (first, second) and (name, first) in spans and (name, second) in spans:
            if channel.y[first] != channel.y[second]:
                both = spans[name, first] + spans[name, second]
                spans[name, key] = [min(both), max(both)]
for (name, key), (low, high) in spans.items():
    channel = tracks[name, key][0]
    rect("metal3", low, channel.y[key] - 0.15, high, channel.y[key] + 0.15)

# Cover the cell with thick oxide
rect("thickox", 0.0, ROW0 - 1.5, WIDTH, TOP_TAP + 1.3)


def extract():
    """Devices and nets of a flat copy of the cell, named by the port labels."""
    flat = layout.dup()
    flat_top = flat.cell(CELL)
    flat_top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    layers = {name: l2n.make_polygon_layer(flat.layer(*LAYERS[name]), name)
              for name in ["activ", "poly", "psd"] + CHAIN}
    pdiff, ndiff = layers["activ"] & layers["psd"], layers["activ"] - layers["psd"]
    terminals = {"pgate": pdiff & layers["poly"], "ngate": ndiff & layers["poly"],
                 "psd": pdiff - layers["poly"], "nsd": ndiff - layers["poly"]}
    for name, region in terminals.items():
        l2n.register(region, "drawn_" + name)
    for kind, side in (("PMOS", "p"), ("NMOS", "n")):
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                            {"SD": terminals[side + "sd"], "G": terminals[side + "gate"], "P": layers["poly"]})
    for region in [terminals["psd"], terminals["nsd"], layers["poly"]] + [layers[name] for name in CHAIN]:
        l2n.connect(region)
    for region in (terminals["psd"], terminals["nsd"], layers["poly"]):
        l2n.connect(region, layers["cont"])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        l2n.connect(layers[lower], layers[upper])
    for metal in METALS:
        l2n.connect(layers[metal], l2n.make_text_layer(flat.layer(LAYERS[metal][0], 25), metal + "_text"))
    l2n.extract_netlist()
    return l2n, layers, l2n.netlist().circuit_by_name(CELL)


# Extract the drawn devices and nets
print(f"{CELL}: extracting the drawn devices")
l2n, layers, circuit = extract()
nets = {}
for net in circuit.each_net():
    nets.setdefault(net.name, []).append(net)
for port in PORTS:
    merged = sorted(name for name in nets if name and port in name.split(",") and name != port)
    require(len(nets.get(port, [])) == 1 and not merged,
            f"port {port} is on {len(nets.get(port, []))} nets, merged into {merged}")


def terminal_nets(device):
    found = {term.name: device.net_for_terminal(term.id()) for term in device.device_class().terminal_definitions()}
    return found["G"].expanded_name(), {found["S"].expanded_name(), found["D"].expanded_name()}


devices = [(device.device_class().name, *terminal_nets(device), device.trans.disp, device.parameter("W"))
           for device in circuit.each_device()]

# Group the matched devices by the nets that their terminals reach
groups = {
    "XM1": [d for d in devices if d[0] == "PMOS" and d[1] == "inp"],
    "XM2": [d for d in devices if d[0] == "PMOS" and d[1] == "inn" and "avss" not in d[2]],
    "XM3": [d for d in devices if d[0] == "NMOS" and d[1] == "outn" and "outn" in d[2]],
    "XM4": [d for d in devices if d[0] == "NMOS" and d[1] == "outp" and "outp" in d[2]],
    "XM5": [d for d in devices if d[0] == "NMOS" and d[1] == "outp" and "outn" in d[2]],
    "XM6": [d for d in devices if d[0] == "NMOS" and d[1] == "outn" and "outp" in d[2]],
}
for limiter, pair in (("XMLA", "XM1"), ("XMLB", "XM2")):
    pair_nets = set().union(*(d[2] for d in groups[pair]))
    groups[limiter] = [d for d in devices if d[0] == "PMOS" and d[1].startswith("$") and d[2] & pair_nets]

# Check each group's total width against the schematic
widths = {name: device["w"] for name, device in read_schematic(CELL).items()}
for name, group in groups.items():
    drawn = sum(d[4] for d in group)
    require(abs(drawn - widths[name]) < 0.005,
            f"{name} has {drawn:.3f} um drawn against {widths[name]} um in the schematic")

# Check the centroids of the matched groups
centroids = {}
for name, group in groups.items():
    weight = sum(d[4] for d in group)
    centroids[name] = (sum(d[3].x * d[4] for d in group) / weight, sum(d[3].y * d[4] for d in group) / weight)
for first, second in (("XM1", "XM2"), ("XMLA", "XMLB"), ("XM3", "XM4"), ("XM5", "XM6")):
    (x1, y1), (x2, y2) = centroids[first], centroids[second]
    require(abs(x1 - x2) < 0.002 and abs(y1 - y2) < 0.002,
            f"{first} centroid ({x1:.3f}, {y1:.3f}) um is not that of {second} ({x2:.3f}, {y2:.3f}) um")

# Check that outp and outn use the same metals over the same area
wiring = {}
for net in ("outp", "outn"):
    shapes = {metal: l2n.shapes_of_net(nets[net][0], layers[metal], True).area() * layout.dbu ** 2 for metal in METALS}
    wiring[net] = {metal: area for metal, area in shapes.items() if area > 0}
require(set(wiring["outp"]) == set(wiring["outn"]),
        f"outp on {sorted(wiring['outp'])}, outn on {sorted(wiring['outn'])}")
for metal, area in wiring["outp"].items():
    other = wiring["outn"][metal]
    require(abs(area - other) <= WIRING_TOLERANCE * max(area, other),
            f"{metal} carries {area:.2f} um2 of outp against {other:.2f} um2 of outn")

# Check that no two Metal2 drops of different nets overlap
for index, (x, low, high, net) in enumerate(drops):
    for other_x, other_low, other_high, other_net in drops[index + 1:]:
        if net != other_net and abs(x - other_x) < 0.51 and low < other_high + 0.4 and other_low < high + 0.4:
            require(False, f"drops of {net} and {other_net} meet at x = {x:.2f} um")

# Check that the pads on each track are apart or identical, to avoid Metal3 notches and merged vias
for (name, key), (channel, xs) in tracks.items():
    places = sorted(set(round(x, 3) for x in xs))
    for left, right in zip(places, places[1:]):
        require(right - left >= 0.61, f"pads at x = {left} and {right} um on {key} in {name} are too close")

# Check that every port has a text on a pin box of its metal
cell.check_ports(PORTS)

# Write the GDS
cell.write()
for first, second in (("XM1", "XM2"), ("XMLA", "XMLB"), ("XM3", "XM4"), ("XM5", "XM6")):
    print(f"{CELL}: centroid {first} and {second} at ({centroids[first][0]:.3f}, {centroids[first][1]:.3f}) um")
for net in ("outp", "outn"):
    areas = ", ".join(f"{metal} {area:.2f}" for metal, area in wiring[net].items())
    print(f"{CELL}: {net} wiring {areas} um2")
