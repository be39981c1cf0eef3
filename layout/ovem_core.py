import math
import os
import re
import sys
import tempfile

PDK = os.environ["PDK_ROOT"]
sys.path.insert(0, PDK + "/ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, PDK + "/ihp-sg13g2/libs.tech/klayout/python/pycell4klayout-api/source/python")

import klayout.db as db

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and
# deletes them, so two drawings started at once break each other; each run takes a folder of its own.
with tempfile.TemporaryDirectory(prefix="ovem_pycell_") as folder:
    tempfile.tempdir = folder
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    tempfile.tempdir = None

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "ovem_core.gds")
TOP = "ovem_core"

# Routing scheme: devices sit in rows, each row with a routing channel below it. Every pin drops a
# vertical Metal2 stub into its row's channel, where each net has a horizontal Metal3 track. Nets that
# leave a row run on vertical Metal4 buses over the left end of the rows. The npn13G2 array keeps its
# tracks over its own units, and the capacitors come last so that no bus runs under a plate.

ROW_WIDTH = 200.0
DEVICE_GAP = 0.4
RESISTOR_GAP = 1.3
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
STUB_WIDTH = 0.2
BUS_PITCH = 0.5
BUS_WIDTH = 0.26
FINGER_MAX = 10.0
RESISTOR_LEG = 110.0
ROW_GAP = 1.0
RING_MARGIN = 1.5
SECTION_GAP = 3.0
QUIET_GAP = 3.0
REFERENCE = {"VBG", "VREFI", "VREF", "NBIAS"}
RAIL_FOLLOWERS = ("Xbuffer/PB", "Xbandgap/SU", "Xbandgap/PG")
# in bus order: the comparator outputs, high-impedance and tied to VREFI through their pairs, far from
# the fast edges of SB and RGOOD
DIGITAL = ["Xrefgood/" + net for net in ("OA", "OB", "OC", "OAB", "OBB", "OCB", "YB", "SY", "QC", "SB")]
# RGOOD's bus stands a quiet gap clear of SB and QC. Beside SB it took 62 fF, through which SB, lagging the
# rail at start-up, lifted the flag.
FLAG = ["RGOOD"]

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "thickgateox": (44, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal4_pin": (50, 2), "metal4_label": (50, 25),
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError("can't read value " + text)
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_subcircuits():
    subcircuits = {}
    for name in sorted(os.listdir(os.path.join(ROOT, "cells"))):
        if not name.endswith(".sp"):
            continue
        lines = []
        with open(os.path.join(ROOT, "cells", name)) as handle:
            for raw in handle:
                line = raw.split("$")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line and not line.startswith("*"):
                    lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = {"ports": words[2:], "instances": []}
                subcircuits[words[1]] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["instances"].append((words[0], nodes[:-1], nodes[-1], params))
    return subcircuits


def flatten(subcircuits, cell, prefix="", netmap=None):
    netmap = netmap or {}
    devices = []
    for name, nodes, model, params in subcircuits[cell]["instances"]:
        nets = [netmap.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            devices += flatten(subcircuits, model, prefix + name + "/", inner)
        else:
            devices.append({"name": prefix + name, "model": model, "nets": nets,
                            "params": {key.lower(): val for key, val in params.items()}})
    return devices


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.layers = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        kit = db.Layout()
        kit.read(PDK + "/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
        self.npn = self.layout.create_cell("npn13G2")
        self.npn.copy_tree(kit.cell("npn13G2"))
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def shapes(self, cell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        found = [item.shape().dbox.transformed(item.dtrans()) for item in cell.begin_shapes_rec(index)]
        return sorted(found, key=lambda item: (item.left, item.bottom))

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def via(self, name, x, y):
        self.box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def microns(number):
    return "%gu" % round(number * 1e6, 4)


# devices, each drawn at the origin and returning its pins as (net, x, y) at Via1

def draw_mos(drawing, device, width, fingers):
    model = device["model"]
    length = value(device["params"]["l"])
    drain, gate, source, bulk = device["nets"]
    cell = drawing.pcell("nmosHV" if model == "sg13_hv_nmos" else "pmosHV",
                         {"w": microns(width), "l": microns(length), "ng": fingers})
    strips = drawing.shapes(cell, "metal1")
    polys = drawing.shapes(cell, "gatpoly")
    height = strips[0].top
    pins = []
    for index, strip in enumerate(strips):
        pins.append((source if index % 2 == 0 else drain, strip.center().x, 0.145))

    # gate strap over the finger ends, one contact a finger
    bar = db.DBox(polys[0].left, height + 0.10, polys[-1].right, height + 0.48)
    extra = [("gatpoly", bar), ("metal1", db.DBox(bar.left, height + 0.18, bar.right, height + 0.48))]
    for poly in polys:
        center = poly.center().x
        extra.append(("cont", db.DBox(center - 0.08, height + 0.25, center + 0.08, height + 0.41)))
    gate_x = polys[0].center().x
    extra.append(("via1", db.DBox(gate_x - 0.095, height + 0.235, gate_x + 0.095, height + 0.425)))
    pins.append((gate, gate_x, height + 0.33))
    for net, x, y in pins[:-1]:
        extra.append(("metal1", db.DBox(x - 0.145, y - 0.145, x + 0.145, y + 0.145)))
        extra.append(("via1", db.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095)))
    left = min(item.left for item in polys + strips)
    right = max(item.right for item in polys + strips)
    return {"cell": cell, "extra": extra, "pins": pins, "bulk": bulk,
            "box": db.DBox(left, 0, right, height + 0.48), "kind": "nmos" if model == "sg13_hv_nmos" else "pmos"}


def draw_resistor(drawing, device):
    params = device["params"]
    width = value(params["w"])
    length = value(params["l"])
    bends = int(params.get("b", "0"))
    cell = drawing.pcell(device["model"], {"w": microns(width), "l": microns(length), "b": bends})
    pads = drawing.shapes(cell, "metal1")
    body = cell.dbbox()
    extra = []
    pins = []
    middle = (body.bottom + body.top) / 2
    for net, pad in zip(device["nets"][:2], sorted(pads, key=lambda item: (item.bottom, item.left))):
        center = pad.center()
        if pad.top < middle:
            pins.append((net, center.x, center.y))
        else:
            x = body.right + 0.45
            extra.append(("metal1", db.DBox(center.x, pad.bottom, x + 0.145, pad.top)))
            pins.append((net, x, center.y))
        extra.append(("metal1", db.DBox(pins[-1][1] - 0.145, center.y - 0.15, pins[-1][1] + 0.145, center.y + 0.15)))
        extra.append(("via1", db.DBox(pins[-1][1] - 0.095, center.y - 0.095, pins[-1][1] + 0.095, center.y + 0.095)))
    right = max(body.right, max(x for _, x, _ in pins) + 0.2)
    return {"cell": cell, "extra": extra, "pins": pins,
            "box": db.DBox(body.left, body.bottom, right, body.top), "kind": "res"}


def draw_capacitor(drawing, device):
    width = value(device["params"]["w"])
    length = value(device["params"]["l"])
    cell = drawing.pcell("cmim", {"w": microns(width), "l": microns(length)})
    top_net, bottom_net = device["nets"][:2]
    extra = []
    # bottom plate, taken down from the Metal5 rim
    bottom_x, bottom_y = -0.3, 0.8
    for name in ["via2", "via3", "via4"]:
        extra.append((name, db.DBox(bottom_x - 0.095, bottom_y - 0.095, bottom_x + 0.095, bottom_y + 0.095)))
    for name in ["metal2", "metal3", "metal4"]:
        extra.append((name, db.DBox(bottom_x - 0.2, bottom_y - 0.2, bottom_x + 0.2, bottom_y + 0.2)))
    # top plate, through a TopMetal1 tab beyond the rim
    tab_x = width * 1e6 / 2
    island_y = -3.0
    extra.append(("topmetal1", db.DBox(tab_x - 0.82, island_y - 0.82, tab_x + 0.82, 1.0)))
    extra.append(("topvia1", db.DBox(tab_x - 0.21, island_y - 0.21, tab_x + 0.21, island_y + 0.21)))
    extra.append(("metal5", db.DBox(tab_x - 0.31, island_y - 0.31, tab_x + 0.31, island_y + 0.31)))
    for name in ["via2", "via3", "via4"]:
        extra.append((name, db.DBox(tab_x - 0.095, island_y - 0.095, tab_x + 0.095, island_y + 0.095)))
    for name in ["metal2", "metal3", "metal4"]:
        extra.append((name, db.DBox(tab_x - 0.2, island_y - 0.2, tab_x + 0.2, island_y + 0.2)))
    pins = [(bottom_net, bottom_x, bottom_y), (top_net, tab_x, island_y)]
    body = cell.dbbox()
    return {"cell": cell, "extra": extra, "pins": pins,
            "box": db.DBox(body.left, island_y - 0.82, body.right, body.top), "kind": "cap"}


# placement plan, by flattened instance name; devices left out land in rows of their kind

MATCHED = [
    ["Xbandgap/XN1", "Xbandgap/XN2"],
    ["Xbuffer/XPIN", "Xbuffer/XPFB"],
    ["Xbuffer/XNL1", "Xbuffer/XNL2"],
    ["Xamplifier/XM1", "Xamplifier/XM2"],
    ["Xamplifier/XM3", "Xamplifier/XM4"],
    ["Xrefgood/XC1", "Xrefgood/XC2"],
    ["Xrefgood/XMA1", "Xrefgood/XMA2"],
    ["Xrefgood/XMB1", "Xrefgood/XMB2"],
    ["Xrefgood/XMC1", "Xrefgood/XMC2"],
]

# The output resistor is drawn as straight legs joined in metal, with the PTAT resistor in the middle
# of them. Each leg is lengthened by its share of the bends that the schematic's b counts, at the
# kit model's 2 w / 1.85 + ps for each bend.
SPLIT = ["Xbandgap/XROUT"]

ORDERED = [
    ["Xbandgap/XP1A", "Xbandgap/XP2A", "Xbandgap/XP3A", "Xbandgap/XP1B", "Xbandgap/XP2B",
     "Xbandgap/XP4", "Xbandgap/XP1C", "Xbandgap/XP2C", "Xbandgap/XP3B"],
    ["Xbandgap/XSU4a", "Xbandgap/XSU4b", "Xbandgap/XSU4c", "Xbandgap/XSU4d"],
    ["Xbandgap/XROUT", "Xbandgap/XRPTAT"],
    ["Xrefgood/XA1a", "Xrefgood/XA2", "Xrefgood/XA1b"],
    ["Xrefgood/XB2a", "Xrefgood/XB1", "Xrefgood/XB2b"],
    ["Xrefgood/XRD0", "Xrefgood/XRD7", "Xrefgood/XRD1", "Xrefgood/XRD2", "Xrefgood/XRD8", "Xrefgood/XRD3",
     "Xrefgood/XRD9", "Xrefgood/XRD4", "Xrefgood/XRD5", "Xrefgood/XRD10", "Xrefgood/XRD6"],
]


def network_order(names):
    feedback = sorted((name for name in names if "/XFB" in name), key=lambda name: int(name.split("XFB")[1]))
    others = [name for name in names if name not in feedback]
    order = list(feedback)
    for count, name in enumerate(others):
        order.insert(int(round((count + 1) * len(order) / (len(others) + 1))), name)
    return order


def trim_order(names):
    def key(name):
        match = re.search(r"XRT(\d+)_(\d+)$", name)
        return (-int(match.group(1)), int(match.group(2)))
    return sorted(names, key=key)


def split_legs(device, count=None):
    params = device["params"]
    width = value(params["w"]) * 1e6
    bends = int(params.get("b", "0"))
    bend = 2 / 1.85 * (width + 0.006) + 0.18
    count = count or bends + 1
    leg = round(((bends + 1) * value(params["l"]) * 1e6 + bends * bend) / count, 2)
    nets = [device["nets"][0]] + ["%s.%d" % (device["name"], index) for index in range(1, count)] + [device["nets"][1]]
    legs = []
    for index in range(count):
        legs.append(dict(device, name="%s.%d" % (device["name"], index), nets=[nets[index], nets[index + 1]],
                         params=dict(params, l="%gu" % leg, b="0")))
    return legs


def unit_device(device, units):
    return dict(device, unit_width=value(device["params"]["w"]) / units, unit_fingers=1)


def build():
    subcircuits = read_subcircuits()
    devices = flatten(subcircuits, TOP, "", {port: port for port in subcircuits[TOP]["ports"]})
    ports = subcircuits[TOP]["ports"]
    by_name = {device["name"]: device for device in devices}
    drawing = Drawing()
    used = set()
    groups = []

    # matched pairs, interleaved unit by unit in ABBA order
    for pair in MATCHED:
        if not all(name in by_name for name in pair):
            continue
        first, second = (by_name[name] for name in pair)
        units = max(int(first["params"].get("ng", "1")), 2)
        sequence = []
        for index in range(units):
            order = (first, second) if index % 2 == 0 else (second, first)
            for device in order:
                sequence.append(unit_device(device, units))
        groups.append(sequence)
        used.update(pair)

    for names in ORDERED:
        present = [by_name[name] for name in names if name in by_name]
        used.update(device["name"] for device in present)
        if present and present[0]["name"] in SPLIT:
            legs = split_legs(present[0])
            present = legs[:len(legs) // 2] + present[1:] + legs[len(legs) // 2:]
        groups.append(present)

    trim = [device["name"] for device in devices if re.search(r"/XRT\d+_\d+$", device["name"])]
    groups.append([by_name[name] for name in trim_order(trim)])
    used.update(trim)
    network = [device["name"] for device in devices
               if device["name"].startswith("Xnetwork/") and device["model"] == "rppd"]
    groups.append([by_name[name] for name in network_order(network)])
    used.update(network)

    for device in devices:
        if device["name"] in used or device["model"] == "npn13G2":
            continue
        if device["model"] == "rppd" and int(device["params"].get("b", "0")) == 0 \
                and value(device["params"]["l"]) > RESISTOR_LEG * 1e-6:
            groups.append(split_legs(device, math.ceil(value(device["params"]["l"]) / (RESISTOR_LEG * 1e-6))))
        else:
            groups.append([device])

    for device in devices:
        if device["model"] == "sg13_hv_nmos" and device["nets"][3] != "VSS":
            raise SystemExit("%s has its body off the substrate" % device["name"])

    rows = []
    for group in groups:
        drawn = []
        for device in group:
            model = device["model"]
            if model.startswith("sg13_hv"):
                width = device.get("unit_width", value(device["params"]["w"]))
                fingers = device.get("unit_fingers", int(device["params"].get("ng", "1")))
                fingers *= math.ceil(round(width * 1e6 / fingers / FINGER_MAX, 6))
                drawn.append(draw_mos(drawing, device, width, fingers))
            elif model in ("rppd", "rhigh"):
                drawn.append(draw_resistor(drawing, device))
            elif model == "cap_cmim":
                drawn.append(draw_capacitor(drawing, device))
            else:
                raise SystemExit("no drawing for %s (%s)" % (device["name"], model))
        kind = drawn[0]["kind"]
        bulk = drawn[0].get("bulk")
        if kind == "res" and max(item["box"].height() for item in drawn) < 20.0:
            kind = "res:short"
        gap = RESISTOR_GAP if kind.startswith("res") else (3.0 if kind == "cap" else DEVICE_GAP)
        width = sum(item["box"].width() for item in drawn) + gap * (len(drawn) - 1)
        if kind in ("nmos", "pmos"):
            width += 2 * RING_MARGIN
        for row in rows:
            if row["kind"] != kind:
                continue
            joined = row["sections"][-1][0] == bulk
            extra = gap if joined else SECTION_GAP
            if row["width"] + extra + width - (2 * RING_MARGIN if joined and kind in ("nmos", "pmos") else 0) <= ROW_WIDTH:
                break
        else:
            row = {"kind": kind, "sections": [], "width": -SECTION_GAP, "gap": gap}
            rows.append(row)
            joined = False
        if joined:
            row["sections"][-1][1].extend(drawn)
            row["width"] += gap + width - (2 * RING_MARGIN if kind in ("nmos", "pmos") else 0)
        else:
            row["sections"].append([bulk, list(drawn)])
            row["width"] += SECTION_GAP + width

    npn = [device for device in devices if device["model"] == "npn13G2"]
    order = {"res": 0, "res:short": 1, "cap": 3}
    rows.sort(key=lambda row: order.get(row["kind"], 2))
    route(drawing, rows, npn, ports)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)


# npn13G2 array: 3 x 3 blocks with the 1x unit in the centre, a row of output units between block
# rows, and a ring of dummies

NPN_PITCH_X = 6.7
NPN_PITCH_Y = 7.11
NPN_BLOCKS_X = 8
NPN_BLOCK_ROWS = 3


def npn_roles(npn):
    sides = {}
    for device in npn:
        collector, base, emitter = device["nets"][:3]
        if collector != base:
            raise SystemExit("npn13G2 %s is not diode-connected" % device["name"])
        sides.setdefault((collector, emitter), []).append(device)
    counts = sorted(sides.items(), key=lambda item: len(item[1]))
    if [len(item[1]) for item in counts] != [16, 24, 192]:
        raise SystemExit("npn13G2 array is not 24 + 192 + 16 units")
    return {"out": counts[0][0], "one": counts[1][0], "eight": counts[2][0]}


def npn_grid(roles, ground):
    columns = NPN_BLOCKS_X * 3
    outputs = 16 // (NPN_BLOCK_ROWS - 1)
    first = (columns - outputs) // 2
    inner = []
    for block_row in range(NPN_BLOCK_ROWS):
        if block_row > 0:
            inner.append([roles["out"] if first <= column < first + outputs else (ground, ground)
                          for column in range(columns)])
        for row in range(3):
            inner.append([roles["one"] if row == 1 and column % 3 == 1 else roles["eight"]
                          for column in range(columns)])
    dummy = [(ground, ground)] * (columns + 2)
    return [dummy] + [[(ground, ground)] + line + [(ground, ground)] for line in inner] + [dummy]


def route(drawing, rows, npn, ports):
    ground = "VSS"
    roles = npn_roles(npn)
    grid = npn_grid(roles, ground)

    # pins of each row, relative to the row's origin
    for row in rows:
        x = 0.0
        row["pins"] = []
        row["rings"] = []
        row["items"] = [item for _, items in row["sections"] for item in items]
        row["bottom"] = min(item["box"].bottom for item in row["items"])
        row["top"] = max(item["box"].top for item in row["items"])
        tied = row["kind"] in ("nmos", "pmos")
        for bulk, items in row["sections"]:
            start = x
            if tied:
                x += RING_MARGIN
            for item in items:
                item["x"] = x - item["box"].left
                for net, px, py in item["pins"]:
                    row["pins"].append((net, item["x"] + px, py))
                x += item["box"].width() + row["gap"]
            x -= row["gap"]
            if tied:
                x += RING_MARGIN
                ring = db.DBox(start, row["bottom"] - 1.7, x, row["top"] + 1.7)
                row["rings"].append((bulk, ring))
                row["pins"].append((bulk, ring.left + 0.25, ring.bottom + 0.25))
            x += SECTION_GAP
        if tied:
            row["bottom"] -= 1.7
            row["top"] += 1.7

    array_rows = []
    for line in grid:
        upper = sorted({cell[0] for cell in line})
        lower = sorted({cell[1] for cell in line})
        array_rows.append((upper, lower))

    # global nets run on the buses
    where = {}
    for index, row in enumerate(rows):
        for net, _, _ in row["pins"]:
            where.setdefault(net, set()).add(index)
    for upper, lower in array_rows:
        for net in upper + lower:
            where.setdefault(net, set()).add("array")
    where.setdefault(ground, set()).add("array")
    # Three groups of buses, QUIET_GAP apart: the reference's nets and NBIAS, then the amplifier's and the rest,
    # then the reference-good logic, which switches the full rail in a few ns. The trim pins, which
    # never move, and VSS start the middle group, beside the reference.
    # The mirror gate PG and the start-up node SU follow the rail as it ramps, and their capacitance to the
    # loop's nodes moves the loop's currents and lifts VBG, so their buses run last, beside Xbuffer/PB and VDD,
    # which follow the rail too.
    buses = [net for net in ports if net in where] + sorted(
        net for net, places in where.items() if len(places) > 1 and net not in ports)
    reference = [net for net in buses if (net in REFERENCE or net.startswith(("Xbandgap/", "Xbuffer/")))
                 and net not in RAIL_FOLLOWERS] + list(RAIL_FOLLOWERS) + ["VDD"]
    digital = sorted((net for net in buses if net in DIGITAL), key=DIGITAL.index)
    flag = [net for net in buses if net in FLAG]
    middle = [net for net in buses if net not in reference and net not in digital and net not in flag]
    middle.sort(key=lambda net: (not net.startswith("TRIM"), net != "VSS"))
    origin_x = 1.5
    bus_x = {}
    x = origin_x + 0.5
    for group in (reference, middle, digital, flag):
        for net in group:
            bus_x[net] = x
            x += BUS_PITCH
        x += QUIET_GAP
    bus_points = {net: [] for net in bus_x}

    def channel(pins):
        nets = {}
        for net, x, _ in pins:
            nets.setdefault(net, []).append(x)
        spans = []
        for net, xs in nets.items():
            if net in bus_x:
                spans.append((min(xs + [bus_x[net]]) - 0.25, max(xs + [bus_x[net]]) + 0.25, net))
            elif len(xs) > 1:
                spans.append((min(xs) - 0.25, max(xs) + 0.25, net))
        spans.sort()
        tracks = []
        assigned = {}
        for left, right, net in spans:
            if net in RAIL_FOLLOWERS[1:] or net in FLAG:
                # a track of its own, with an empty track on each side
                tracks.extend([float("inf")] * 3)
                assigned[net] = (len(tracks) - 2, left, right)
                continue
            for index, end in enumerate(tracks):
                if end + 0.35 < left:
                    tracks[index] = right
                    break
            else:
                index = len(tracks)
                tracks.append(right)
            assigned[net] = (index, left, right)
        return assigned, len(tracks)

    def draw_channel(pins, assigned, top):
        for net, (index, left, right) in assigned.items():
            y = top - 0.5 - index * TRACK_PITCH
            drawing.box("metal3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
            if net in bus_x:
                drawing.via("via3", bus_x[net], y)
                bus_points[net].append(y)
        for net, x, y in pins:
            if net not in assigned:
                print("note: %s has one pin and is left unrouted" % net)
                continue
            track_y = top - 0.5 - assigned[net][0] * TRACK_PITCH
            drawing.box("metal2", x - STUB_WIDTH / 2, track_y - 0.145, x + STUB_WIDTH / 2, y + 0.145)
            drawing.via("via2", x, track_y)

    # npn array with its ring and channel
    columns = len(grid[0])
    width = columns * NPN_PITCH_X
    height = len(grid) * NPN_PITCH_Y
    ring_pin = [(ground, origin_x - 1.25, 0.25)]
    assigned, count = channel(ring_pin)
    channel_height = count * TRACK_PITCH + 0.6
    ring = db.DBox(origin_x - 1.5, channel_height, origin_x + width + 1.5, channel_height + height + 3.0)
    draw_channel([(ground, origin_x - 1.25, channel_height + 0.25)], assigned, channel_height)
    draw_ring(drawing, ring, "ptap")
    drawing.via("via1", ring.left + 0.25, ring.bottom + 0.25)
    base_y = ring.bottom + 1.5
    for row_index, line in enumerate(grid):
        center_y = base_y + row_index * NPN_PITCH_Y + 3.33
        upper, lower = array_rows[row_index]
        track_y = {}
        for index, net in enumerate(upper):
            track_y[net, "upper"] = center_y + 1.75 + index * TRACK_PITCH
        for index, net in enumerate(lower):
            track_y[net, "lower"] = center_y - 1.75 - index * TRACK_PITCH
        for (net, side), ty in track_y.items():
            drawing.box("metal3", origin_x, ty - TRACK_WIDTH / 2, origin_x + width, ty + TRACK_WIDTH / 2)
            drawing.via("via3", bus_x[net], ty)
            bus_points[net].append(ty)
        for column, (collector, emitter) in enumerate(line):
            center_x = origin_x + column * NPN_PITCH_X + 3.35
            drawing.place(drawing.npn, center_x, center_y)
            # diode connection, collector strip to base strip
            drawing.box("metal1", center_x + 0.9, center_y + 1.01, center_x + 1.5, center_y + 1.25)
            drawing.box("metal1", center_x + 0.9, center_y - 1.26, center_x + 1.5, center_y - 1.02)
            drawing.box("metal1", center_x + 1.2, center_y - 1.26, center_x + 1.5, center_y + 1.25)
            # contacts on the unit's own p+ ring, so that no collector is far from a tie
            drawing.box("metal1", center_x - 3.1, center_y - 0.5, center_x - 2.7, center_y + 0.5)
            for offset in (-0.25, 0.25):
                drawing.box("cont", center_x - 2.98, center_y + offset - 0.08,
                            center_x - 2.82, center_y + offset + 0.08)
            collector_y = center_y + 1.13
            drawing.via("via1", center_x, collector_y)
            top_y = track_y[collector, "upper"]
            drawing.box("metal2", center_x - 0.1, collector_y - 0.145, center_x + 0.1, top_y + 0.145)
            drawing.via("via2", center_x, top_y)
            bottom_y = track_y[emitter, "lower"]
            drawing.box("metal2", center_x - 0.1, bottom_y - 0.145, center_x + 0.1, center_y - 0.6)
            drawing.via("via2", center_x, bottom_y)
    y = ring.top + ROW_GAP

    # device rows, each above its channel
    for row in rows:
        assigned, count = channel([(net, origin_x + px, py) for net, px, py in row["pins"]])
        channel_height = count * TRACK_PITCH + 0.6
        shift_y = y + channel_height - row["bottom"]
        pins = [(net, origin_x + px, shift_y + py) for net, px, py in row["pins"]]
        draw_channel(pins, assigned, y + channel_height)
        for item in row["items"]:
            drawing.place(item["cell"], origin_x + item["x"], shift_y)
            for layer, shape in item["extra"]:
                drawing.box(layer, origin_x + item["x"] + shape.left, shift_y + shape.bottom,
                            origin_x + item["x"] + shape.right, shift_y + shape.top)
        for bulk, ring in row["rings"]:
            ring = ring.moved(origin_x, shift_y)
            drawing.via("via1", ring.left + 0.25, ring.bottom + 0.25)
            inner = ring.enlarged(-0.85, -0.85)
            drawing.box("thickgateox", inner.left, inner.bottom, inner.right, inner.top)
            if row["kind"] == "nmos":
                draw_ring(drawing, ring, "ptap")
            else:
                draw_ring(drawing, ring, "ntap")
                outer = ring.enlarged(0.4, 0.4)
                drawing.box("nwell", outer.left, outer.bottom, outer.right, outer.top)
                core = ring.enlarged(-1.0, -1.0)
                drawing.box("psd", core.left, core.bottom, core.right, core.top)
        y = shift_y + row["top"] + ROW_GAP

    # buses and port labels
    for net, points in bus_points.items():
        if not points:
            continue
        low, high = min(points), max(points)
        if high - low < 2.0:
            high = low + 2.0
        x = bus_x[net]
        drawing.box("metal4", x - BUS_WIDTH / 2, low - 0.15, x + BUS_WIDTH / 2, high + 0.15)
        if net in ports:
            drawing.box("metal4_pin", x - BUS_WIDTH / 2, high - 1.0, x + BUS_WIDTH / 2, high + 0.15)
            text = db.DText(net, db.DTrans(x, high - 0.4))
            drawing.top.shapes(drawing.layers["metal4_label"]).insert(text)
            drawing.top.shapes(drawing.layers["metal4_pin"]).insert(text)
    missing = [net for net in ports if net not in bus_points or not bus_points[net]]
    if missing:
        raise SystemExit("ports with no wiring: " + " ".join(missing))


def draw_ring(drawing, ring, kind):
    sides = [db.DBox(ring.left, ring.bottom, ring.right, ring.bottom + 0.5),
             db.DBox(ring.left, ring.top - 0.5, ring.right, ring.top),
             db.DBox(ring.left, ring.bottom, ring.left + 0.5, ring.top),
             db.DBox(ring.right - 0.5, ring.bottom, ring.right, ring.top)]
    for index, side in enumerate(sides):
        drawing.box("activ", side.left, side.bottom, side.right, side.top)
        drawing.box("metal1", side.left, side.bottom, side.right, side.top)
        if kind == "ptap":
            drawing.box("psd", side.left - 0.1, side.bottom - 0.1, side.right + 0.1, side.top + 0.1)
        if index < 2:
            count = int((side.width() - 0.5) // 1.0) + 1
            points = [(side.left + 0.25 + step * 1.0, side.center().y) for step in range(count)]
        else:
            count = int((side.height() - 2.5) // 1.0) + 1
            points = [(side.center().x, side.bottom + 1.25 + step * 1.0) for step in range(count)]
        for x, y in points:
            drawing.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


if __name__ == "__main__":
    build()
