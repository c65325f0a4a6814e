# ==========================================================================
# int1_layout.py  First integrator layout from kit PCells
# ==========================================================================

import math
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.environ.get("INT1_NETLIST", os.path.join(ROOT, "spice", "int1.sp"))
GDS = os.environ.get("INT1_GDS", os.path.join(ROOT, "build", "int1.gds"))

# --------------------------------------------------------------------------
# Rules and pitches (um)
# --------------------------------------------------------------------------
GRID       = 0.005
PAD        = 0.29     # via pad, 0.05 around a 0.19 via
VIA        = 0.19
WIRE       = 0.20
TRACK      = 1.20     # channel and spine pitch
GAP        = 1.20     # between neighbours in a row
CHANNEL    = 1.00     # device edge to first track
MAX_WIDTH  = 30.0     # widest MOS part, keeps latch-up taps within 20 um
MAX_RES    = 40.5     # longest rppd segment
RES_GAP    = 1.40
TAP_W      = 1.00
CAP_GAP    = 3.00     # between C1 units
CAP_TAB    = 1.64     # top-plate tab, TopMetal1 minimum width

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}
PORTS = "inp inn dp dn sp sn gp gn outp outn cmo cmg ib vcm rst_n vdd vss".split()


def snap(value):
    return round(value / GRID) * GRID


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------
def read_devices(path):
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = {}
    inside = False
    for line in lines:
        if line.lower().startswith(".subckt int1"):
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if not inside or not line or line[0] in "*+.":
            continue
        words = line.split()
        params = dict(w.split("=") for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        if model == "cparasitic":
            continue
        size = {k: si(v) * (1e6 if k in ("w", "l") else 1) for k, v in params.items()}
        devices[words[0].lower()] = {"nodes": nodes, "model": model, **size}
    return devices


# --------------------------------------------------------------------------
# Layout database
# --------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("int1")
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"PCell {name} not found (KLAYOUT_PATH?)")
            self.cells[key] = cell
        cell = self.cells[key]
        trans = pya.DCplxTrans(1, 0, False, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox()

    def via(self, lower, upper, x, y):
        low, high = METALS.index(lower), METALS.index(upper)
        for level in range(low, high):
            self.square(METALS[level], x, y, PAD if level == low else 0.38)
            self.square(VIAS[(METALS[level], METALS[level + 1])], x, y, VIA)
            self.square(METALS[level + 1], x, y, PAD)

    def contacts(self, x1, y1, x2, y2, pitch=0.36):
        """Cont array inside a box, centred."""
        columns = max(1, int((x2 - x1 - 0.16) / pitch) + 1)
        rows = max(1, int((y2 - y1 - 0.16) / pitch) + 1)
        x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                self.square("Cont", x0 + i * pitch, y0 + j * pitch, 0.16)

    def label(self, net, x, y):
        text = pya.DText(net, pya.DTrans(snap(x), snap(y)))
        self.top.shapes(self.index["Metal4.text"]).insert(text)
        self.square("Metal4.pin", x, y, 0.3)


# --------------------------------------------------------------------------
# Row items
# --------------------------------------------------------------------------
# Each item draws itself with its lower left at (x, y) and returns its pins
# as (net, x, y, stub layer, channel side).
class Item:
    width = 0.0
    bottom = 0.0
    top = 0.0
    nwell = None

    def draw(self, drawing, x, y):
        raise NotImplementedError


class Mos(Item):
    def __init__(self, model, w, l, ng, drain, gate, source):
        self.model, self.l, self.ng = model, l, ng
        self.finger = snap(w / ng)
        self.w = self.finger * ng
        self.nets = (drain, gate, source)
        self.width = None
        self.bottom = -0.70
        self.top = self.finger + 0.61

    def draw(self, drawing, x, y):
        kind = "pmos" if self.model.endswith("pmos") else "nmos"
        params = {"model": self.model, "w": f"{self.w:.3f}u", "l": f"{self.l:.3f}u", "ng": str(self.ng)}
        drawing.pcell(kind, params, x, y)
        strips = self.strips(drawing, kind, params)
        height = self.finger
        drain, gate, source = self.nets
        pins = []

        # gate bar
        gates = strips["gates"]
        gx1, gx2 = gates[0][0], gates[-1][1]
        centre = (gx1 + gx2) / 2
        gx1, gx2 = min(gx1, centre - 0.25), max(gx2, centre + 0.25)
        for gl, gr in gates:
            drawing.box("GatPoly", x + gl, y + height, x + gr, y + height + 0.25)
        drawing.box("GatPoly", x + gx1, y + height + 0.25, x + gx2, y + height + 0.61)
        drawing.contacts(x + gx1 + 0.07, y + height + 0.35, x + gx2 - 0.07, y + height + 0.51, pitch=0.40)
        drawing.box("Metal1", x + gx1, y + height + 0.30, x + gx2, y + height + 0.56)
        gmid = x + (gx1 + gx2) / 2
        drawing.via("Metal1", "Metal2", gmid, y + height + 0.43)
        pins.append((gate, gmid, y + height + 0.43, "Metal2", "up"))

        # source bar, even strips
        sd = strips["sd"]
        sources = sd[0::2]
        drains = sd[1::2]
        for cx in sources:
            drawing.box("Metal1", x + cx - 0.08, y - 0.40, x + cx + 0.08, y)
        drawing.box("Metal1", x + sources[0] - 0.08, y - 0.70, x + sources[-1] + 0.08, y - 0.40)
        scx = x + sources[len(sources) // 2]
        drawing.via("Metal1", "Metal2", scx, y - 0.555)
        pins.append((source, scx, y - 0.555, "Metal2", "down"))

        # drain bar, odd strips
        dy = y + height - 0.25
        for cx in drains:
            drawing.via("Metal1", "Metal2", x + cx, dy)
        drawing.box("Metal2", x + drains[0] - PAD / 2, dy - PAD / 2, x + drains[-1] + PAD / 2, dy + PAD / 2)
        dcx = x + drains[len(drains) // 2]
        pins.append((drain, dcx, dy, "Metal2", "down"))
        return pins

    def strips(self, drawing, kind, params):
        cell = drawing.cells[(kind, tuple(sorted(params.items())))]
        layout = drawing.layout
        poly = pya.Region(cell.begin_shapes_rec(drawing.index["GatPoly"])).merged()
        cont = pya.Region(cell.begin_shapes_rec(drawing.index["Cont"])).merged()
        gates = sorted((b.left * layout.dbu, b.right * layout.dbu) for b in (p.bbox() for p in poly.each()))
        sd = sorted({round((b.left + b.right) / 2 * layout.dbu, 3) for b in (p.bbox() for p in cont.each())})
        return {"gates": gates, "sd": sd}

    def measure(self, drawing):
        kind = "pmos" if self.model.endswith("pmos") else "nmos"
        params = {"model": self.model, "w": f"{self.w:.3f}u", "l": f"{self.l:.3f}u", "ng": str(self.ng)}
        key = (kind, tuple(sorted(params.items())))
        if key not in drawing.cells:
            drawing.cells[key] = drawing.layout.create_cell(kind, "SG13_dev", params)
        activ = pya.Region(drawing.cells[key].begin_shapes_rec(drawing.index["Activ"])).bbox()
        self.width = activ.width() * drawing.layout.dbu


class Tap(Item):
    """Substrate (p) or well (n) tie strip."""

    def __init__(self, net, height, kind):
        self.net, self.height, self.kind = net, height, kind
        self.width = TAP_W
        self.bottom = 0.0
        self.top = height

    def draw(self, drawing, x, y):
        drawing.box("Activ", x, y, x + TAP_W, y + self.height)
        if self.kind == "p":
            drawing.box("pSD", x - 0.03, y - 0.03, x + TAP_W + 0.03, y + self.height + 0.03)
        drawing.contacts(x + 0.07, y + 0.07, x + TAP_W - 0.07, y + self.height - 0.07)
        drawing.box("Metal1", x + 0.05, y + 0.05, x + TAP_W - 0.05, y + self.height - 0.05)
        drawing.via("Metal1", "Metal2", x + TAP_W / 2, y + 0.25)
        return [(self.net, x + TAP_W / 2, y + 0.25, "Metal2", "down")]


class Resistor(Item):
    """Series rppd segments, joined end to end next to each other."""

    def __init__(self, w, l, top, bottom):
        self.w = w
        count = max(1, math.ceil(l / MAX_RES))
        self.segment = snap(l / count)
        self.count = count
        self.ends = (top, bottom)
        self.pitch = w + RES_GAP
        self.width = count * self.pitch - RES_GAP
        self.bottom = -0.45
        self.top = self.segment + 0.45

    def draw(self, drawing, x, y):
        params = {"w": f"{self.w:.3f}u", "l": f"{self.segment:.3f}u", "b": "0"}
        top, bottom = self.ends
        for index in range(self.count):
            drawing.pcell("rppd", params, x + index * self.pitch, y)
        for index in range(self.count - 1):
            left = x + index * self.pitch
            if index % 2 == 1:
                ylow, yhigh = y + self.segment + 0.13, y + self.segment + 0.43
            else:
                ylow, yhigh = y - 0.43, y - 0.13
            drawing.box("Metal1", left + 0.02, ylow, left + self.pitch + self.w - 0.02, yhigh)
        pins = []
        xa = x + self.w / 2
        drawing.via("Metal1", "Metal2", xa, y + self.segment + 0.28)
        pins.append((top, xa, y + self.segment + 0.28, "Metal2", "up"))
        xb = x + (self.count - 1) * self.pitch + self.w / 2
        if self.count % 2 == 1:
            drawing.via("Metal1", "Metal2", xb, y - 0.28)
            pins.append((bottom, xb, y - 0.28, "Metal2", "down"))
        else:
            drawing.via("Metal1", "Metal2", xb, y + self.segment + 0.28)
            pins.append((bottom, xb, y + self.segment + 0.28, "Metal2", "up"))
        return pins


class Capacitor(Item):
    """One cap_cmim with a Metal5 tab down and a TopMetal1 tab up."""

    def __init__(self, w, l, top, bottom):
        self.w, self.l = w, l
        self.nets = (top, bottom)
        self.width = max(w + 1.2, 2 * CAP_TAB + 2.0)
        self.bottom = -0.6 - 2.0
        self.top = l + 0.6 + 3.2

    def draw(self, drawing, x, y):
        top, bottom = self.nets
        cx = x + 0.6
        drawing.pcell("cmim", {"w": f"{self.w:.3f}u", "l": f"{self.l:.3f}u"}, cx, y)
        pins = []

        # bottom plate tab
        bx = cx + self.w / 2
        drawing.box("Metal5", bx - 0.5, y - 2.4, bx + 0.5, y - 0.6)
        drawing.via("Metal4", "Metal5", bx, y - 2.0)
        pins.append((bottom, bx, y - 2.0, "Metal4", "down"))

        # top plate tab over a Metal5 island
        tx = bx
        drawing.box("TopMetal1", tx - CAP_TAB / 2, y + self.l - 0.22 - CAP_TAB, tx + CAP_TAB / 2, y + self.l + 3.0)
        iy = y + self.l + 0.6 + 0.21 + 1.0
        drawing.square("Metal5", tx, iy, 0.8)
        drawing.square("TopVia1", tx, iy, 0.42)
        drawing.via("Metal4", "Metal5", tx, iy)
        pins.append((top, tx, iy, "Metal4", "up"))
        return pins


class Spacer(Item):
    def __init__(self, width):
        self.width = width

    def draw(self, drawing, x, y):
        return []


def sides(item):
    """Channel side of each pin, known before drawing."""
    if isinstance(item, Mos):
        drain, gate, source = item.nets
        return [(gate, "up"), (source, "down"), (drain, "down")]
    if isinstance(item, Tap):
        return [(item.net, "down")]
    if isinstance(item, Resistor):
        top, bottom = item.ends
        return [(top, "up"), (bottom, "down" if item.count % 2 else "up")]
    if isinstance(item, Capacitor):
        top, bottom = item.nets
        return [(bottom, "down"), (top, "up")]
    return []


# --------------------------------------------------------------------------
# Rows, channels and spines
# --------------------------------------------------------------------------
def side_order(net, nets):
    """Positive sides first and negative sides last, so that partners never run side by side."""
    partner = {"p": net[:-1] + "n", "n": net[:-1] + "p"}.get(net[-1:])
    if partner in nets:
        return (0 if net.endswith("p") else 2, net)
    return (1, net)


# --------------------------------------------------------------------------
# Router
# --------------------------------------------------------------------------
class Router:
    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = []          # (net, y, [x])
        self.direct = []          # (net, x, y)

    def row(self, items, x, y):
        """Place a row with its lower and upper channel from y up; returns the next free y."""
        drawing = self.drawing
        for item in items:
            if isinstance(item, Mos) and item.width is None:
                item.measure(drawing)
        lower, upper = [], []
        for item in items:
            for net, side in sides(item):
                channel = lower if side == "down" else upper
                if net not in channel:
                    channel.append(net)
        bottom = min(item.bottom for item in items if not isinstance(item, Spacer))
        top = max(item.top for item in items if not isinstance(item, Spacer))
        lower.sort(key=lambda n: side_order(n, lower))
        upper.sort(key=lambda n: side_order(n, upper))
        low_track = {net: y + TRACK / 2 + i * TRACK for i, net in enumerate(lower)}
        origin = y + len(lower) * TRACK + CHANNEL - bottom
        up_start = origin + top + CHANNEL
        up_track = {net: up_start + TRACK / 2 + i * TRACK for i, net in enumerate(upper)}

        pins = []
        cursor = x
        wells = []
        for item in items:
            pins += item.draw(drawing, cursor, origin)
            if item.nwell:
                if wells and wells[-1][0] == item.nwell and wells[-1][2] >= cursor - GAP - 0.01:
                    wells[-1][2] = cursor + item.width
                else:
                    wells.append([item.nwell, cursor, cursor + item.width])
            cursor += item.width + GAP
        for net, x1, x2 in wells:
            drawing.box("NWell", x1 - 0.5, origin - 1.0, x2 + 0.5, origin + top + 0.3)

        for net, px, py, layer, side in pins:
            ty = (low_track if side == "down" else up_track)[net]
            drawing.box(layer, px - WIRE / 2, py, px + WIRE / 2, ty)
            if layer == "Metal2":
                drawing.via("Metal2", "Metal3", px, ty)
            else:
                drawing.via("Metal3", "Metal4", px, ty)
        for channel in (low_track, up_track):
            for net, ty in channel.items():
                xs = [px for n, px, py, layer, side in pins if n == net and (low_track if side == "down" else up_track) is channel]
                self.tracks.append((net, ty, xs))
        return {"next": up_start + len(upper) * TRACK + CHANNEL, "origin": origin,
                "low": y, "high": up_start + len(upper) * TRACK, "right": cursor - GAP}

    def spines(self, x0, ports):
        drawing = self.drawing
        count = {}
        for net, ty, xs in self.tracks:
            count[net] = count.get(net, 0) + 1
        for net, x, y in self.direct:
            count[net] = count.get(net, 0) + 2
        nets = sorted(ports, key=lambda n: side_order(n, ports)) + sorted(
            (n for n in count if count[n] > 1 and n not in ports), key=lambda n: side_order(n, count))
        spine_x = {net: x0 + i * TRACK for i, net in enumerate(nets)}
        end = x0 + len(nets) * TRACK + 0.6
        reach = {net: [] for net in nets}

        # Connections from the right cross the spine column on Metal5, so
        # that they never meet a left-hand track at the same height.
        def join(net, ty, xs):
            if min(xs) > end:
                drawing.box("Metal3", end, ty - WIRE / 2, max(xs), ty + WIRE / 2)
                drawing.via("Metal3", "Metal5", end, ty)
                drawing.box("Metal5", spine_x[net], ty - WIRE / 2, end, ty + WIRE / 2)
                drawing.via("Metal4", "Metal5", spine_x[net], ty)
            else:
                drawing.box("Metal3", min(xs + [spine_x[net]]), ty - WIRE / 2, max(xs + [spine_x[net]]), ty + WIRE / 2)
                drawing.via("Metal3", "Metal4", spine_x[net], ty)
            reach[net].append(ty)

        for net, ty, xs in self.tracks:
            if net in spine_x:
                join(net, ty, list(xs))
            elif len(xs) > 1:
                drawing.box("Metal3", min(xs), ty - WIRE / 2, max(xs), ty + WIRE / 2)
        for net, x, y in self.direct:
            join(net, y, [x])
        for net in nets:
            xs = spine_x[net]
            if not reach[net]:
                sys.exit(f"net {net} reaches no spine")
            y1, y2 = min(reach[net]), max(reach[net])
            if y2 - y1 < 2.0:
                y2 = y1 + 2.0
            drawing.box("Metal4", xs - 0.15, y1, xs + 0.15, y2)
            if net in ports:
                drawing.label(net, xs, y2 - 0.5)
        return x0 + len(nets) * TRACK


# --------------------------------------------------------------------------
# Guard ring
# --------------------------------------------------------------------------
def ring(drawing, x1, y1, x2, y2, width=0.8):
    outer = pya.Region(pya.Box(*(round(v / 0.001) for v in (x1 - width, y1 - width, x2 + width, y2 + width))))
    inner = pya.Region(pya.Box(*(round(v / 0.001) for v in (x1, y1, x2, y2))))
    band = outer - inner
    for layer, grow in (("Activ", 0), ("pSD", 30), ("Metal1", -50)):
        shapes = drawing.top.shapes(drawing.index[layer])
        shapes.insert(band.sized(grow) if grow else band)
    step = 0.36
    for cx0, cy0, cx1, cy1 in ((x1 - width, y1 - width, x2 + width, y1),
                                (x1 - width, y2, x2 + width, y2 + width)):
        count = int((cx1 - cx0 - 0.46) / step)
        for i in range(count + 1):
            drawing.square("Cont", cx0 + 0.23 + i * step, (cy0 + cy1) / 2, 0.16)
    for cx0, cy0, cx1, cy1 in ((x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)):
        count = int((cy1 - cy0 - 0.76) / step)
        for i in range(count + 1):
            drawing.square("Cont", (cx0 + cx1) / 2, cy0 + 0.38 + i * step, 0.16)
    drawing.via("Metal1", "Metal3", x1 - width / 2, y1 - width / 2)
    return ("vss", x1 - width / 2, y1 - width / 2)


# --------------------------------------------------------------------------
# Device groups
# --------------------------------------------------------------------------
def mos_parts(device, drain, gate, source, count=None):
    pitch = device["l"] + 0.38
    ng = int(device.get("ng", 1))
    if count is None:
        count = max(1, math.ceil(ng * pitch / MAX_WIDTH))
    finger = device["w"] / ng
    shares = [ng // count + (1 if i < ng % count else 0) for i in range(count)]
    return [Mos(device["model"], finger * share, device["l"], share, drain, gate, source)
            for share in shares if share]


def dummy(device, rail):
    finger = device["w"] / int(device.get("ng", 1))
    return Mos(device["model"], finger * 2, device["l"], 2, rail, rail, rail)


def mos_row(devices, names, rail, well=None):
    """Devices side by side, taps between them, dummies at both ends."""
    tap = (lambda: Tap(rail, 1.0, "p")) if well is None else (lambda: Tap(well, 1.0, "n"))
    first, last = devices[names[0]], devices[names[-1]]
    items = [tap(), dummy(first, rail)]
    for name in names:
        device = devices[name]
        drain, gate, source, _ = device["nodes"]
        for part in mos_parts(device, drain, gate, source):
            items += [part, tap()]
    items += [dummy(last, rail), tap()]
    height = max(i.finger for i in items if isinstance(i, Mos))
    for item in items:
        if isinstance(item, Tap):
            item.height = item.top = height
        if well and isinstance(item, (Mos, Tap)):
            item.nwell = well
    return items


def well_row(devices, groups):
    """PMOS groups that each sit in their own n-well."""
    items = []
    for index, (names, well) in enumerate(groups):
        if index:
            items.append(Spacer(3.0))
        items += mos_row(devices, names, well, well)
    return items


def pair_rows(devices, first, second, parts=4):
    """Common-centroid input pair: ABBA over BAAB with end dummies."""
    a = devices[first]
    b = devices[second]
    a_parts = mos_parts(a, a["nodes"][0], a["nodes"][1], a["nodes"][2], parts)
    b_parts = mos_parts(b, b["nodes"][0], b["nodes"][1], b["nodes"][2], parts)
    rows = []
    for order in ("ABBA", "BAAB"):
        items = [Tap("vss", 1.0, "p"), dummy(a, "vss")]
        for letter in order:
            items.append((a_parts if letter == "A" else b_parts).pop(0))
        items += [dummy(a, "vss"), Tap("vss", 1.0, "p")]
        height = max(i.finger for i in items if isinstance(i, Mos))
        for item in items:
            if isinstance(item, Tap):
                item.height = item.top = height
        rows.append(items)
    return rows


def resistor_pairs(devices, names):
    """Interleaved halves of matched resistors, dummies at both ends."""
    halves = []
    for name in names:
        device = devices[name]
        top, bottom, _ = device["nodes"]
        middle = f"{name}_mid"
        halves.append((Resistor(device["w"], device["l"] / 2, top, middle),
                       Resistor(device["w"], device["l"] / 2, middle, bottom)))
    w, l = devices[names[0]]["w"], devices[names[0]]["l"] / 2
    items = [Resistor(w, l, "vss", "vss")]
    items += [first for first, _ in halves]
    items += [second for _, second in reversed(halves)]
    items += [Resistor(w, l, "vss", "vss")]
    return items


def resistor_row(devices, names):
    items = []
    first = devices[names[0]]
    items.append(Resistor(first["w"], min(first["l"], MAX_RES), "vss", "vss"))
    for name in names:
        device = devices[name]
        top, bottom, _ = device["nodes"]
        items.append(Resistor(device["w"], device["l"], top, bottom))
    last = devices[names[-1]]
    items.append(Resistor(last["w"], min(last["l"], MAX_RES), "vss", "vss"))
    return items


def capacitor_row(devices, names):
    items = []
    for name in names:
        device = devices[name]
        top, bottom = device["nodes"][:2]
        items.append(Capacitor(device["w"], device["l"], top, bottom))
    return items


# --------------------------------------------------------------------------
# C1 array
# --------------------------------------------------------------------------
def c1_array(drawing, router, devices, x, y):
    """Common-centroid C1 units inside a ring of dummy units."""
    side_p = sorted(n for n in devices if n.startswith("xc1p"))
    side_n = sorted(n for n in devices if n.startswith("xc1n"))
    unit = devices[side_p[0]]
    size_w, size_l = unit["w"], unit["l"]
    plate_w, plate_l = size_w + 1.2, size_l + 1.2
    pitch_x, pitch_y = plate_w + CAP_GAP, plate_l + CAP_GAP
    columns = len(side_p)
    pattern = ["".join("ABBA"[i % 4] for i in range(columns)), "".join("BAAB"[i % 4] for i in range(columns))]
    nets = {"A": devices[side_p[0]]["nodes"][:2], "B": devices[side_n[0]]["nodes"][:2]}
    ax = x + 6.0
    ay = y + 3.0
    params = {"w": f"{size_w:.3f}u", "l": f"{size_l:.3f}u"}
    lines = {}
    for row in range(4):
        for column in range(columns + 2):
            ux = ax + column * pitch_x
            uy = ay + row * pitch_y
            drawing.pcell("cmim", params, ux + 0.6, uy + 0.6)
            active = 0 < row < 3 and 0 < column <= columns
            if not active:
                # dummy: both plates on the ring, tab outwards
                if column in (0, columns + 1):
                    sign = -1 if column == 0 else 1
                    edge = ux if column == 0 else ux + plate_w
                    middle = uy + plate_l / 2
                    drawing.box("Metal5", edge, middle - 1.0, edge + sign * 1.2, middle + 1.0)
                    drawing.box("TopMetal1", edge - sign * 1.5, middle - 0.82, edge + sign * 1.25, middle + 0.82)
                    drawing.square("TopVia1", edge + sign * 0.6, middle, 0.42)
                    drawing.via("Metal1", "Metal5", edge + sign * 0.6, middle + 0.6)
                    drawing.box("Metal1", edge + sign * 0.6, middle + 0.455, edge + sign * 2.2, middle + 0.745)
                else:
                    sign = -1 if row == 0 else 1
                    edge = uy if row == 0 else uy + plate_l
                    middle = ux + plate_w / 2
                    drawing.box("Metal5", middle - 1.0, edge, middle + 1.0, edge + sign * 1.2)
                    drawing.box("TopMetal1", middle - 0.82, edge - sign * 1.5, middle + 0.82, edge + sign * 1.25)
                    drawing.square("TopVia1", middle, edge + sign * 0.6, 0.42)
                    drawing.via("Metal1", "Metal5", middle + 0.6, edge + sign * 0.6)
                    drawing.box("Metal1", middle + 0.455, edge + sign * 0.6, middle + 0.745, edge + sign * 2.2)
                continue
            letter = pattern[row - 1][column - 1]
            top, bottom = nets[letter]
            ty = uy + 8.0 + {"A": 0, "B": 1}[letter] * 8.0
            drawing.square("TopVia2", ux + plate_w / 2, ty, 0.9)
            lines[(top, ty)] = max(lines.get((top, ty), 0), ux + plate_w / 2)

            # Bottom plates reach their Metal4 line in the gap next to the
            # row, so that no line runs under a plate of the other side.
            down = (row == 1) == (letter == "A")
            edge = uy if down else uy + plate_l
            gap = edge - CAP_GAP / 2 if down else edge + CAP_GAP / 2
            cx = ux + plate_w / 2
            drawing.box("Metal5", cx - 0.5, edge, cx + 0.5, gap - 0.3 if down else gap + 0.3)
            drawing.via("Metal4", "Metal5", cx, gap)
            lines[(bottom, gap)] = max(lines.get((bottom, gap), 0), cx)

    stack = ax - 4.0
    for (net, line_y), reach in sorted(lines.items(), key=lambda item: item[0][1]):
        if net in (nets["A"][0], nets["B"][0]):
            drawing.box("TopMetal2", stack - 0.95, line_y - 1.0, reach + 0.95, line_y + 1.0)
            drawing.square("TopVia2", stack, line_y, 0.9)
            drawing.square("TopMetal1", stack, line_y, 1.9)
            drawing.square("TopVia1", stack, line_y, 0.42)
            drawing.square("Metal5", stack, line_y, 0.8)
            drawing.via("Metal3", "Metal5", stack, line_y)
        else:
            drawing.box("Metal4", stack, line_y - 0.25, reach, line_y + 0.25)
            drawing.via("Metal3", "Metal4", stack, line_y)
        router.direct.append((net, stack, line_y))
    right = ax + (columns + 2) * pitch_x - CAP_GAP
    top_y = ay + 4 * pitch_y - CAP_GAP
    router.direct.append(ring(drawing, ax - 1.8, ay - 1.8, right + 1.8, top_y + 1.8))
    return top_y + 4.0, right + 2.6


# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------
PAIR       = ["xm1p", "xm1n"]
INTERLEAVE = ["xrinp", "xrdacp", "xrinn", "xrdacn"]
NMOS_ROWS  = [["xm7", "xm8", "xm9", "xmb", "xmt"],
              ["xm6p", "xm6n", "xm6cp", "xm6cn"],
              ["xrin", "xswpn", "xswnn"]]
PMOS_ROWS  = [["xm4p", "xm4n", "xm3p", "xm3n"],
              ["xrip", "xm11", "xm10", "xm5p", "xm5n"]]
ROW_BUDGET = 130.0


def groups(devices):
    """Every device of the netlist in exactly one place; new ones join the last row of their kind."""
    c1 = [n for n in devices if n.startswith("xc1")]
    taken = set(PAIR + INTERLEAVE + c1)
    nmos = [[n for n in row if n in devices] for row in NMOS_ROWS]
    pmos = [[n for n in row if n in devices] for row in PMOS_ROWS]
    taken |= {n for row in nmos + pmos for n in row}
    wells = {}
    for name, device in devices.items():
        if name in taken:
            continue
        model = device["model"]
        if model.endswith("nmos"):
            nmos[-1].append(name)
        elif model.endswith("pmos") and device["nodes"][3] == "vdd":
            pmos[-1].append(name)
        elif model.endswith("pmos"):
            wells.setdefault(device["nodes"][3], []).append(name)
    resistors = [n for n, d in devices.items() if d["model"] == "rppd" and n not in taken]
    capacitors = [n for n, d in devices.items() if d["model"] == "cap_cmim" and n not in taken]
    return nmos, pmos, wells, resistors, capacitors


def width(drawing, items):
    for item in items:
        if isinstance(item, Mos) and item.width is None:
            item.measure(drawing)
    return sum(item.width for item in items) + GAP * (len(items) - 1)


def resistor_rows(devices, names):
    rows, current, used = [], [], 0.0
    for name in names:
        device = devices[name]
        size = math.ceil(device["l"] / MAX_RES) * (device["w"] + RES_GAP)
        if current and used + size > ROW_BUDGET:
            rows.append(current)
            current, used = [], 0.0
        current.append(name)
        used += size
    return rows + [current] if current else rows


def main():
    devices = read_devices(NETLIST)
    drawing = Drawing()
    router = Router(drawing)
    nmos, pmos, wells, resistors, capacitors = groups(devices)
    nets = {n for d in devices.values() for n in d["nodes"] if not n.startswith("sg13")}
    spine_x = 0.0
    spine_room = (len(nets) + len(INTERLEAVE) + 4) * TRACK

    # left column, right-aligned to the spines
    def left(items, y, margin=3.0):
        x = spine_x - margin - width(drawing, items)
        return router.row(items, x, y)

    y = 0.0
    placed = left(resistor_pairs(devices, INTERLEAVE), y)
    for names in resistor_rows(devices, resistors):
        placed = left(resistor_row(devices, names), placed["next"])

    # input pair inside its guard ring
    ring_low = placed["next"] + 1.0
    first, second = pair_rows(devices, *PAIR)
    pair_x = spine_x - 6.0 - max(width(drawing, first), width(drawing, second))
    low = router.row(first, pair_x, ring_low + 1.0)
    placed = router.row(second, pair_x, low["next"])
    ring_right = max(low["right"], placed["right"]) + 2.0
    router.direct.append(ring(drawing, pair_x - 2.2, ring_low + 0.8, ring_right, placed["high"] + 1.0))
    y = placed["high"] + 3.0

    # nmos rows, then pmos rows with the switch wells on the summing nodes
    for names in nmos:
        placed = left(mos_row(devices, names, "vss"), y)
        y = placed["next"]
    for names in pmos:
        placed = left(mos_row(devices, names, "vdd", "vdd"), y + 1.0)
        y = placed["next"]
    if wells:
        placed = left(well_row(devices, [(names, net) for net, names in wells.items()]), y + 1.0)

    # right column: compensation, load and sense capacitors, then C1
    x = spine_x + spine_room
    placed = router.row(capacitor_row(devices, capacitors), x, 0.0)
    c1_array(drawing, router, devices, x - 4.0, placed["next"] + 2.0)

    router.spines(spine_x, PORTS)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    bbox = drawing.top.dbbox()
    print(f"int1: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.width() * bbox.height():.0f} um2 -> {GDS}")


main()
