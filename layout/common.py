"""What every Poiram layout script shares: the kit's PCell library, rectangles, vias and pin labels on one
top cell, the port label check and the GDS writer, and for the mirror-symmetric cells the schematic reader,
the device extraction and the device-by-device match. It draws nothing by itself; each block's placement,
wiring and matching stay in its own script."""
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# GDS layer and datatype of each drawing layer that the scripts use
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "substrate": (40, 0), "metal1": (8, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
          "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0),
          "thickox": (44, 0)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
PIN, TEXT = 2, 25


class Cell:
    """One top cell drawn in microns, with the kit's PCells placed into it."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.output = os.path.join(ROOT, "build", "layout", f"{name}.gds")
        if db.Library.library_by_name("SG13_dev") is None:
            sys.exit(f"{name}: the SG13_dev PCell library did not load")

    def require(self, condition, message):
        if not condition:
            sys.exit(f"{self.name}: {message}")

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(box)

    def place(self, pcell, x, y, mirror=False, rotate=False, **params):
        """A PCell of SG13_dev with its origin at (x, y), turned 90 degrees or mirrored about the y axis."""
        cell = self.layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.require(cell is not None, f"no PCell {pcell}")
        code = db.DTrans.R90 if rotate else db.DTrans.M90 if mirror else db.DTrans.R0
        return self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(code, db.DVector(x, y))))

    def via(self, name, x, y, size=0.19):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high):
        """Stacked vias from Metal<low> to Metal<high>, with pads."""
        for level in range(low, high):
            self.via(VIAS[level - 1], x, y)
        for level in range(low, high + 1):
            self.rect(METALS[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def contacts(self, x1, x2, y, vertical=False):
        """One row of contacts centred at y between x1 and x2 (a column at x = y when vertical)."""
        count = max(1, int((x2 - x1 - 0.14 + 0.2) / 0.36))
        start = (x1 + x2) / 2 - (count - 1) * 0.18
        for index in range(count):
            along = start + index * 0.36
            self.via("cont", *((y, along) if vertical else (along, y)), 0.16)

    def substrate_ring(self, width, height, ring):
        """A p+ substrate ring of the given width around a cell, from four ptap1 PCells, its corners filled."""
        self.place("ptap1", 0, 0, w=f"{width}u", l=f"{ring}u")
        self.place("ptap1", 0, height - ring, w=f"{width}u", l=f"{ring}u")
        side_length = round(height - 2 * ring - 0.6, 3)
        for x in (0, width - ring):
            self.place("ptap1", x, ring + 0.3, w=f"{ring}u", l=f"{side_length}u")
            for y in (ring - 0.1, height - ring - 0.4):
                self.rect("activ", x, y, x + ring, y + 0.5)
                self.rect("psd", x - 0.03, y, x + ring + 0.03, y + 0.5)
        for x1, y1, x2, y2 in [(0, 0, width, ring), (0, height - ring, width, height), (0, 0, ring, height),
                               (width - ring, 0, width, height)]:
            self.rect("metal1", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)

    def label(self, net, metal, x1, y1, x2, y2):
        """A pin box with the net's text at its centre, on a metal drawn under it."""
        number = LAYERS[metal][0]
        self.rect(metal, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(number, PIN)).insert(db.DBox(x1, y1, x2, y2))
        text = db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        self.top.shapes(self.layout.layer(number, TEXT)).insert(text)

    def check_ports(self, ports):
        """Require a text on a pin box of its metal for every port; return each port's pin box."""
        found = {}
        for metal in METALS:
            number = LAYERS[metal][0]
            pins = db.Region(self.top.shapes(self.layout.layer(number, PIN)))
            for shape in self.top.shapes(self.layout.layer(number, TEXT)).each():
                if shape.is_text():
                    spot = shape.text.trans.disp
                    touched = pins.interacting(db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1)))
                    if not touched.is_empty():
                        found[shape.text.string] = touched.bbox()
        missing = [port for port in ports if port not in found]
        self.require(not missing, f"ports without a pin label on metal: {', '.join(missing)}")
        return found

    def write(self, digits=1):
        """Write the GDS under build/layout and say its size."""
        os.makedirs(os.path.dirname(self.output), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(self.output, options)
        box = self.top.dbbox()
        print(f"{self.name}: wrote {os.path.relpath(self.output, ROOT)}, "
              f"{box.width():.{digits}f} x {box.height():.{digits}f} um")


def read_schematic(name):
    """Devices of a cell's schematic in ip/: name to kind, W, L (um) and nets."""
    devices, inside = {}, False
    with open(os.path.join(ROOT, "ip", f"{name}.spice")) as file:
        for text in file:
            words = text.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == name
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "xX":
                values = dict(word.split("=") for word in words[6:])
                size = {key: float(values[key].rstrip("u")) for key in ("w", "l")}
                devices[words[0]] = {"kind": "PMOS" if "pmos" in words[5] else "NMOS", **size,
                                     "nets": dict(zip("dgsb", words[1:5]))}
    return devices


def extract(cell, metals):
    """Devices and nets of the drawn cell, from its layers, as KLayout's netlist extractor finds them.

    Four-terminal devices: PMOS bulks on their NWell, NMOS bulks on the substrate, which the p+ ties reach.
    Texts on the given metals name the nets.
    """
    flat = db.Layout()
    flat.dbu = cell.layout.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell.top)
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    names = ["activ", "psd", "poly", "cont"] + [name for pair in zip(metals, VIAS) for name in pair][:-1] + ["nwell"]
    drawn = {name: l2n.make_polygon_layer(flat.layer(*LAYERS[name]), name) for name in names}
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
    chain = ["cont"] + [name for pair in zip(metals, VIAS) for name in pair][:-1]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(drawn[lower])
        l2n.connect(drawn[lower], drawn[upper])
    l2n.connect(drawn[metals[-1]])
    l2n.connect(drawn["nwell"])
    l2n.connect(drawn["nwell"], derived["ntie"])
    l2n.connect_global(bulk, "substrate")
    l2n.connect_global(derived["ptie"], "substrate")
    for metal in metals:
        texts = l2n.make_text_layer(flat.layer(LAYERS[metal][0], TEXT), f"{metal}_text")
        l2n.connect(drawn[metal], texts)
    l2n.extract_netlist()
    return l2n, l2n.netlist().circuit_by_name(cell.name), drawn, derived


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
    """The merged shapes of some device terminals."""
    region = db.Region()
    for ref in refs:
        for part in l2n.shapes_of_terminal(ref).values():
            region += part
    return region.merged()


def net_shapes(l2n, net, layers):
    return [l2n.shapes_of_net(net, layer, True).merged() for layer in layers]


def match_drawn(cell, circuit, schematic, ports):
    """Match the extracted devices to the schematic, with the ports' nets fixed by their labels.

    Returns the drawn devices (KLayout's), the schematic name of each one's index, the schematic net of each
    drawn net's id, and the drawn nets by id.
    """
    devices, terminals, named = [], [], {}
    for device in circuit.each_device():
        kind = device.device_class().name
        nets = {key: device.net_for_terminal(device.device_class().terminal_id(key.upper())) for key in "sgdb"}
        devices.append({"kind": kind, "w": device.parameter("W"), "l": device.parameter("L"),
                        **{key: net.cluster_id for key, net in nets.items()}})
        terminals.append(device)
    for net in circuit.each_net():
        for name in net.name.split(","):
            if name in ports:
                cell.require(name not in named, f"{name} is on more than one net")
                named[name] = net.cluster_id
    cell.require(len(devices) == len(schematic), f"{len(devices)} devices drawn, {len(schematic)} in the schematic")
    assignment, nets = match(schematic, devices, {port: named[port] for port in ports if port in named})
    cell.require(assignment is not None, "the drawn devices and nets do not match the schematic")
    print(f"{cell.name}: {len(devices)} devices and {len(nets)} nets match the schematic")
    return terminals, assignment, nets, {net.cluster_id: net for net in circuit.each_net()}
