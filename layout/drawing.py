import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "npc": (95, 20), "urpm": (79, 20),
    "polyres": (66, 13), "capm": (89, 44),
}
LABEL = 5  # datatype of a net label on a metal

# RULES IN NM
CUT = 170  # licon and mcon
CUT_PITCH = 360
CONTACTED = 450  # source or drain between two gates
DIFF_ENCLOSURE = 120
OVERHANG = 150
HEAD_SPACE = {"p": 235, "n": 190}  # gate contact to diffusion
HEAD = {kind: space + CUT + 80 for kind, space in HEAD_SPACE.items()}
HEAD_INSET = 200
TAP = 410
RING_GAP = 600
WELL_OVERLAP = 330
BAR = 320  # metal over a contact row, and a via1 pad
WIDE = 370  # metal 3 trunks
VIAS = {  # lower metal, cut, upper metal, cut size, lower pad, upper pad
    1: ("met1", "via1", "met2", 150, 320, 320),
    2: ("met2", "via2", "met3", 200, 370, 500),
    3: ("met3", "via3", "met4", 200, 500, 500),
}
METALS = ["met1", "met2", "met3", "met4"]


def nm(microns):
    return int(round(microns * 200)) * 5


def snap(value):
    return int(round(value / 5)) * 5


# DRAWING
class Drawing:
    def __init__(self):
        self.shapes = defaultdict(db.Region)
        self.texts = []

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes[layer].insert(box)
        return box

    def box(self, layer, box):
        self.shapes[layer].insert(box)
        return box

    def cuts(self, layer, box, size=CUT, pitch=CUT_PITCH):
        across = max(1, (box.width() - size) // pitch + 1)
        up = max(1, (box.height() - size) // pitch + 1)
        x0 = snap(box.center().x - ((across - 1) * pitch + size) / 2)
        y0 = snap(box.center().y - ((up - 1) * pitch + size) / 2)
        for i in range(across):
            for j in range(up):
                self.rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
        return db.Box(x0, y0, x0 + (across - 1) * pitch + size, y0 + (up - 1) * pitch + size)

    def wire(self, layer, points, width=BAR):
        half = width // 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def via(self, level, x, y):
        lower, cut, upper, size, lower_pad, upper_pad = VIAS[level]
        self.rect(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        self.rect(lower, x - lower_pad // 2, y - lower_pad // 2, x + lower_pad // 2, y + lower_pad // 2)
        self.rect(upper, x - upper_pad // 2, y - upper_pad // 2, x + upper_pad // 2, y + upper_pad // 2)

    def stack(self, x, y, lower, upper):
        for level in range(METALS.index(lower) + 1, METALS.index(upper) + 1):
            self.via(level, x, y)

    def label(self, layer, text, point):
        self.texts.append((layer, text, point.x, point.y))

    def merge(self, other, dx, dy):
        for layer, region in other.shapes.items():
            self.shapes[layer] += region.moved(dx, dy)
        self.texts += [(layer, text, x + dx, y + dy) for layer, text, x, y in other.texts]

    def extent(self):
        return sum((region.bbox() for layer, region in self.shapes.items() if layer in LAYERS), db.Box())

    def write(self, path, name):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, region in self.shapes.items():
            if layer in LAYERS:
                cell.shapes(layout.layer(*LAYERS[layer])).insert(region.merged())
        for layer, text, x, y in self.texts:
            cell.shapes(layout.layer(LAYERS[layer][0], LABEL)).insert(db.Text(text, x, y))
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))


class Group:
    def __init__(self):
        self.drawing = Drawing()
        self.terminals = {}

    def place(self, main, dx, dy):
        main.merge(self.drawing, dx, dy)
        shift = db.Vector(dx, dy)
        return {name: place.moved(shift) if isinstance(place, db.Box) else place + shift for name, place in self.terminals.items()}


# DEVICES
class Gate:
    def __init__(self, length, net, head="top"):
        self.length, self.net, self.head = nm(length), net, head


class Strip:
    """One diffusion strip; the items alternate between source or drain nets (None: no contact) and gates."""

    def __init__(self, drawing, x, y, width, items, kind):
        self.kind, self.y0, self.y1 = kind, y, y + nm(width)
        self.regions, self.gates = [], []
        for item in items:
            if isinstance(item, Gate):
                self.gates.append((x, x + item.length, item))
                x += item.length
            else:
                self.regions.append((x, x + CONTACTED, item))
                x += CONTACTED
        self.x0, self.x1 = self.regions[0][0], self.regions[-1][1]
        drawing.rect("diff", self.x0, self.y0, self.x1, self.y1)
        drawing.rect(kind + "diff", self.x0, self.y0, self.x1, self.y1)
        self.straps = [self._contacts(drawing, x0, x1) if net else None for x0, x1, net in self.regions]
        self.heads = [self._gate(drawing, x0, x1, gate) for x0, x1, gate in self.gates]
        for number in range(len(self.gates) - 1):
            gate, following = self.gates[number][2], self.gates[number + 1][2]
            if (gate.net, gate.head) == (following.net, following.head):
                head = self.heads[number]
                drawing.rect("met1", head.left, head.bottom, self.heads[number + 1].right, head.top)
        low = min(self.y0 - (HEAD[kind] if gate.head == "bottom" else OVERHANG) for *_, gate in self.gates)
        high = max(self.y1 + (HEAD[kind] if gate.head == "top" else OVERHANG) for *_, gate in self.gates)
        self.box = db.Box(self.x0, low, self.x1, high)

    def _contacts(self, drawing, x0, x1):
        centre = (x0 + x1) // 2
        column = drawing.cuts("licon", db.Box(centre - CUT // 2, self.y0 + DIFF_ENCLOSURE, centre + CUT // 2, self.y1 - DIFF_ENCLOSURE))
        drawing.cuts("mcon", column)
        drawing.rect("li", column.left, column.bottom - 100, column.right, column.top + 100)
        return drawing.rect("met1", centre - BAR // 2, column.bottom - 100, centre + BAR // 2, column.top + 100)

    def _gate(self, drawing, x0, x1, gate):
        kind = self.kind
        drawing.rect("poly", x0, self.y0 - (HEAD[kind] if gate.head == "bottom" else OVERHANG),
                     x1, self.y1 + (HEAD[kind] if gate.head == "top" else OVERHANG))
        # Head contacts stay HEAD_INSET inside the gate's edges, so that a strap line may pass beside a head.
        if gate.head == "top":
            row = db.Box(x0 + HEAD_INSET, self.y1 + HEAD_SPACE[kind], x1 - HEAD_INSET, self.y1 + HEAD_SPACE[kind] + CUT)
        else:
            row = db.Box(x0 + HEAD_INSET, self.y0 - HEAD_SPACE[kind] - CUT, x1 - HEAD_INSET, self.y0 - HEAD_SPACE[kind])
        row = drawing.cuts("licon", row)
        drawing.cuts("mcon", row)
        drawing.rect("li", row.left - 100, row.bottom, row.right + 100, row.top)
        drawing.rect("npc", row.left - 100, row.bottom - 100, row.right + 100, row.top + 100)
        middle = row.center().y
        return drawing.rect("met1", row.left - 60, middle - BAR // 2, row.right + 60, middle + BAR // 2)

    def centre(self, index):
        return self.straps[index].center().x

    def tie(self, drawing):
        """Gate, source and drain of a dummy on one net, so that LVS drops it as a shorted dummy."""
        bar = sum(self.heads[1:], self.heads[0])
        level = bar.top if self.gates[0][2].head == "top" else bar.bottom
        for strap in self.straps:
            drawing.rect("met1", strap.left, min(strap.bottom, level), strap.right, max(strap.top, level))
        drawing.rect("met1", self.straps[0].left, bar.bottom, self.straps[-1].right, bar.top)


def diode(drawing, strap, head):
    drawing.rect("met1", strap.left, min(strap.bottom, head.bottom), strap.right, max(strap.top, head.top))
    drawing.rect("met1", min(head.left, strap.left), head.bottom, max(head.right, strap.right), head.top)


def ring(drawing, inner, kind):
    """A tap ring of kind round inner, on an n-well when it is an n-tap."""
    outer = inner.enlarged(TAP, TAP)
    frame = db.Region(outer) - db.Region(inner)
    drawing.shapes["tap"] += frame
    drawing.shapes[kind + "tap"] += frame
    rows = [db.Box(inner.left + 100, outer.bottom, inner.right - 100, inner.bottom),
            db.Box(inner.left + 100, inner.top, inner.right - 100, outer.top)]
    columns = [db.Box(outer.left, inner.bottom + 320, inner.left, inner.top - 320),
               db.Box(inner.right, inner.bottom + 320, outer.right, inner.top - 320)]
    for side in rows + columns:
        drawing.cuts("mcon", drawing.cuts("licon", side))
    edge = (TAP - CUT) // 2
    drawing.shapes["li"] += db.Region(outer.enlarged(-edge, -edge)) - db.Region(inner.enlarged(edge, edge))
    drawing.shapes["met1"] += frame
    if kind == "n":
        drawing.box("nwell", outer.enlarged(WELL_OVERLAP, WELL_OVERLAP))
    return outer


def to_ring(drawing, strap, inner, side):
    if side == "left":
        drawing.rect("met1", inner.left - 100, strap.bottom, strap.right, strap.top)
    elif side == "bottom":
        drawing.rect("met1", strap.left, inner.bottom - 100, strap.right, strap.top)
    else:
        drawing.rect("met1", strap.left, strap.bottom, strap.right, inner.top + 100)


def units(drawing, x, y, width, length, roles, nets, kind, pitch):
    found = []
    for role in roles:
        source, gate, drain = nets[role]
        found.append(Strip(drawing, x, y, width, [source, Gate(length, gate), drain], kind))
        y += pitch
    return found


def extent_of(strips):
    return sum((strip.box for strip in strips[1:]), strips[0].box)


# PASSIVES
def xhigh_resistor(length, width=0.35):
    """A res_xhigh_po body of length by width um (0.35 or 0.69), drawn as the kit's generator draws it: one 0.19 by
    2 um contact slot at each end."""
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    body, half = nm(length), nm(width) // 2
    drawing.rect("poly", -2080, -half, body + 2080, half)
    drawing.rect("polyres", 0, -half, body, half)
    for name, start in (("left", -2000), ("right", body)):
        drawing.rect("licon", start, -95, start + 2000, 95)
        drawing.rect("li", start - 80, -175, start + 2080, 175)
        drawing.cuts("mcon", db.Box(start, -85, start + 2000, 85))
        terminals[name] = drawing.rect("met1", start - 50, -BAR // 2, start + 2050, BAR // 2).center()
    drawing.rect("npc", -2175, -half - 95, body + 2175, half + 95)
    drawing.rect("urpm", -2280, -half - 460, body + 2280, half + 460)
    drawing.rect("psdm", -2355, -half - 775, body + 2355, half + 775)
    return group


def mim(width, length=None):
    """A cap_mim_m3_1 of width by length um (square if no length): met3 bottom plate and capm, the top plate met4 on a
    via3 array over the whole capm."""
    group = Group()
    drawing, terminals = group.drawing, group.terminals
    across, up = nm(width), nm(length if length is not None else width)
    drawing.rect("capm", 0, 0, across, up)
    terminals["bottom"] = drawing.rect("met3", -200, -200, across + 200, up + 200)
    drawing.cuts("via3", db.Box(400, 400, across - 400, up - 400), size=200, pitch=400)
    terminals["top"] = drawing.rect("met4", 195, 195, across - 195, up - 195)
    return group


# DERIVED LAYERS
def finish(drawing):
    shapes = drawing.shapes

    def grown(region, amount):
        return region.sized(amount).merged()

    def closed(region, gap):
        return region.sized(gap // 2).sized(-(gap // 2)).merged()

    # Implants
    n_type, p_type = shapes["ndiff"] + shapes["ntap"], shapes["pdiff"] + shapes["ptap"]
    shapes["nsdm"] = closed(grown(n_type, 125), 380) - grown(p_type, 125)
    shapes["psdm"] = closed(grown(p_type, 125), 380) - grown(n_type, 125) + shapes["psdm"]

    # Magic draws hvntm itself; it is drawn here for the KLayout deck and the mask.
    shapes["hvntm"] = closed(grown(shapes["ndiff"], 185), 700) - shapes["ptap"]
    shapes["npc"] = closed(shapes["npc"], 270)

    # Thick oxide over the whole block
    every = sum((shapes[layer].bbox() for layer in ("diff", "tap", "poly", "nwell")), db.Box())
    shapes["hvi"] = db.Region(every.enlarged(500, 500))


# ENTRY
def draw_cell(build, name):
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout") / f"{name}.gds"
    drawing = Drawing()
    build(drawing)
    finish(drawing)
    drawing.write(path, name)
