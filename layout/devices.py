# Layout device functions
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# cut: lower metal, upper metal, size, space, enclosure below, enclosure above (each: all sides, one pair)
CUTS = {
    "mcon": ("li", "met1", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via": ("met1", "met2", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": ("met2", "met3", 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": ("met3", "met4", 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
    "via4": ("met4", "met5", 0.80, 0.80, (0.19, 0.19), (0.31, 0.31)),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_OF = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

# layers merged at the end, with the gap each one closes
MERGED = {"nwell": 1.27, "nsdm": 0.38, "psdm": 0.38, "lvtn": 0.38, "npc": 0.27, "rpm": 0.84}


def snap(value):
    return int(round(value * 200)) * 5


def cut_positions(low, high, size, space):
    """Centres of as many cuts as fit between low and high, centred."""
    pitch = size + space
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    start = (low + high) / 2 - (count * size + (count - 1) * space) / 2 + size / 2
    return [start + index * pitch for index in range(count)]


class Drawing:
    """One top cell, drawn in um on the kit's layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(
            db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def wire(self, name, points, width=None):
        """Manhattan path with square ends reaching half a width past its end points."""
        width = width or WIDTH[name]
        path = db.Path([db.Point(snap(x), snap(y)) for x, y in points], snap(width), snap(width / 2),
                       snap(width / 2))
        self.cell.shapes(self.layer(name)).insert(path.polygon())

    def label(self, name, text, x, y):
        size = 0.07
        self.cell.shapes(self.layout.layer(*LABELS[name])).insert(db.Text(text, db.Trans(snap(x), snap(y))))
        self.cell.shapes(self.layout.layer(*PINS[name])).insert(
            db.Box(snap(x - size), snap(y - size), snap(x + size), snap(y + size)))

    def cuts(self, name, x1, y1, x2, y2, size, space):
        for x in cut_positions(x1, x2, size, space):
            for y in cut_positions(y1, y2, size, space):
                self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, bottom, top, nx=1, ny=1):
        """Stack of cuts from one metal to another, centred on (x, y), with minimum landing pads."""
        levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
        for lower, upper in zip(levels, levels[1:]):
            _, _, size, space, below, above = CUTS[CUT_OF[lower]]
            wx = nx * size + (nx - 1) * space
            wy = ny * size + (ny - 1) * space
            self.cuts(CUT_OF[lower], x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2, size, space)
            for metal, (side, pair) in ((lower, below), (upper, above)):
                half_x, half_y = wx / 2 + side, wy / 2 + pair
                if metal == "li":
                    half_y = max(half_y, wy / 2 + 0.08)
                if metal == "met1":
                    half_x = max(half_x, 0.145)
                    half_y = max(half_y, 0.145)
                if metal in ("met3", "met4"):
                    half_x, half_y = max(half_x, 0.25), max(half_y, 0.25)
                if metal == "met5":
                    half_x, half_y = max(half_x, 0.8), max(half_y, 0.8)
                self.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def finish(self):
        """Merge wells and implants so that no gap is left narrower than the rule's spacing."""
        for name, gap in MERGED.items():
            index = self.layer(name)
            region = db.Region(self.cell.shapes(index)).merged()
            half = snap(gap / 2)
            region = region.sized(half).sized(-half)
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)
        clash = db.Region(self.cell.shapes(self.layer("nsdm"))) & db.Region(self.cell.shapes(self.layer("psdm")))
        if not clash.is_empty():
            raise SystemExit(f"{self.name}: nsdm and psdm overlap at {clash.bbox()}")

    def area(self):
        box = self.cell.bbox()
        return box.width() * box.height() / 1e6


def column(d, cx, y1, y2, low=None, high=None):
    """Source or drain contacts over diffusion y1..y2, met1 from low to high (default: just the contacts)."""
    ys = cut_positions(y1 + 0.06, y2 - 0.06, 0.17, 0.17)
    for y in ys:
        d.box("licon", cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
    li1, li2 = ys[0] - 0.165, ys[-1] + 0.165
    d.box("li", cx - 0.085, li1, cx + 0.085, li2)
    ms = cut_positions(li1, li2, 0.17, 0.19)
    for y in ms:
        d.box("mcon", cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
    m1, m2 = ms[0] - 0.145, ms[-1] + 0.145
    d.box("met1", cx - 0.13, min(m1, low if low is not None else m1), cx + 0.13, max(m2, high if high is not None else m2))


def mos(d, x, y, w, l, nf, kind, gate="top", reach=0.0):
    """Fingers of one transistor over one diffusion, poly vertical, a source column first at x.

    kind is nfet, pfet, nfet_lvt or pfet_lvt. The gate bar joins the fingers above (gate "top") or below the
    diffusion, with one contact up to met1 at its middle. Column met1 runs reach um past the diffusion on the side
    away from the gate, for straps in met2. Returns the columns' centres (even indices are sources), the
    diffusion's box and the gate contact's centre.
    """
    column_width = 0.17 + 2 * 0.06
    end = 0.06 + 0.17 + 0.06
    length = end * 2 + nf * l + (nf - 1) * column_width
    x1, y1, x2, y2 = x, y, x + length, y + w
    d.box("diff", x1, y1, x2, y2)

    # source and drain columns
    gates = [(x1 + end + index * (l + column_width), x1 + end + index * (l + column_width) + l) for index in range(nf)]
    columns = [x1 + end / 2] + [gates[index][1] + column_width / 2 for index in range(nf - 1)] + [x2 - end / 2]
    for cx in columns:
        if gate == "top":
            column(d, cx, y1, y2, low=y1 - reach)
        else:
            column(d, cx, y1, y2, high=y2 + reach)

    # gates and their bar
    bar = 0.35
    if gate == "top":
        by1, by2 = y2 + 0.2, y2 + 0.2 + bar
        for gx1, gx2 in gates:
            d.box("poly", gx1, y1 - 0.13, gx2, by2)
    else:
        by1, by2 = y1 - 0.2 - bar, y1 - 0.2
        for gx1, gx2 in gates:
            d.box("poly", gx1, by1, gx2, y2 + 0.13)
    gcx = (gates[0][0] + gates[-1][1]) / 2
    gcy = (by1 + by2) / 2
    d.box("poly", min(gates[0][0], gcx - 0.165), by1, max(gates[-1][1], gcx + 0.165), by2)

    # gate contact
    d.box("licon", gcx - 0.085, gcy - 0.085, gcx + 0.085, gcy + 0.085)
    d.box("npc", gcx - 0.185, gcy - 0.185, gcx + 0.185, gcy + 0.185)
    d.box("li", gcx - 0.165, gcy - 0.085, gcx + 0.165, gcy + 0.085)
    d.box("mcon", gcx - 0.085, gcy - 0.085, gcx + 0.085, gcy + 0.085)
    d.box("met1", gcx - 0.145, gcy - 0.145, gcx + 0.145, gcy + 0.145)

    # implants and wells
    implant = "nsdm" if kind.startswith("nfet") else "psdm"
    d.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind.startswith("pfet"):
        d.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    if kind.endswith("lvt"):
        d.box("lvtn", gates[0][0] - 0.18, y1 - 0.18, gates[-1][1] + 0.18, y2 + 0.18)
    return {"columns": columns, "left": x1, "bottom": y1, "right": x2, "top": y2, "gate": (gcx, gcy),
            "sources": columns[0::2], "drains": columns[1::2]}


def tap(d, x1, y1, x2, y2, kind):
    """Substrate (ptap) or well (ntap) tap, li and met1 over its whole length."""
    d.box("tap", x1, y1, x2, y2)
    d.box("psdm" if kind == "ptap" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "ntap":
        grow_x, grow_y = max(0.18, (0.84 - (x2 - x1)) / 2), max(0.18, (0.84 - (y2 - y1)) / 2)
        d.box("nwell", x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y)
    d.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    d.box("li", x1, y1, x2, y2)
    d.cuts("mcon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.17, 0.19)
    d.box("met1", x1, y1, x2, y2)


def mim(d, x, y, w, l):
    """cap_mim_m3_1 of w x l um: met3 bottom plate, capm top plate with a via3 field up to met4."""
    d.box("capm", x, y, x + w, y + l)
    d.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    d.box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    d.cuts("via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, 0.2, 2.0)
    return {"left": x - 0.2, "bottom": y - 0.2, "right": x + w + 0.2, "top": y + l + 0.2}


def res_high_po(d, x, y, l, w=0.69):
    """res_high_po segment, vertical, body l um between its heads; returns the met1 pads' centres.

    A wide segment gets more contact columns across each head, at a 0.36 um pitch.
    """
    head = 2.0 + 2 * 0.08
    y1, y2 = y, y + head + l + head
    cx = x + w / 2
    d.box("poly", x, y1, x + w, y2)
    rpm = max(0.635, w / 2 + 0.2)
    d.box("rpm", cx - rpm, y1 - 0.2, cx + rpm, y2 + 0.2)
    d.box("psdm", x - 0.2, y1 - 0.2, x + w + 0.2, y2 + 0.2)
    d.box("npc", x - 0.095, y1 - 0.095, x + w + 0.095, y2 + 0.095)
    d.box("polyres", x, y1 + head, x + w, y2 - head)

    # contact columns across each head
    count = max(int(0.5 + (w - 0.33) / 0.36), 1)
    xs = [cx + (index - (count - 1) / 2) * 0.36 for index in range(count)]
    pads = []
    for hy in (y1 + 0.08, y2 - 0.08 - 2.0):
        for sx in xs:
            d.box("licon", sx - 0.095, hy, sx + 0.095, hy + 2.0)
            for my in cut_positions(hy - 0.02, hy + 2.02, 0.17, 0.19):
                d.box("mcon", sx - 0.085, my - 0.085, sx + 0.085, my + 0.085)
        d.box("li", xs[0] - 0.175, hy - 0.08, xs[-1] + 0.175, hy + 2.08)
        d.box("met1", xs[0] - 0.145, hy - 0.08, xs[-1] + 0.145, hy + 2.08)
        pads.append((cx, hy + 1.0))
    return pads


def rise(d, x, y1, y2):
    """Column met1 from y1 to y2."""
    d.box("met1", x - 0.13, min(y1, y2), x + 0.13, max(y1, y2))


def drop(d, x, y1, y2, top="met2"):
    """Column met1 from y1 to y2, with a stack up to top at y2."""
    rise(d, x, y1, y2)
    d.via(x, y2, "met1", top)


def strap(d, y, x1, x2, metal="met2"):
    """Horizontal strap on one metal."""
    d.wire(metal, [(x1, y), (x2, y)])


def join(d, xs, y):
    """Bridge between close pads on one strap."""
    d.box("met1", min(xs) - 0.145, y - 0.16, max(xs) + 0.145, y + 0.16)
    d.box("met2", min(xs) - 0.13, y - 0.16, max(xs) + 0.13, y + 0.16)
