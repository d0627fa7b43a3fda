#!/usr/bin/env python3
# Inulo core layout
# Usage: $PYTHON_EXE layout/core.py [folder [cell ...]] writes folder/CELL.gds (default build/layout) for the
# drawn cells ea_stage1, trim_dac, ea_stage2 and miller_cap, each its own top cell.
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut: lower metal, upper metal, size, space, enclosure below, enclosure above (each: all sides, one pair)
CUTS = {
    "mcon": ("li", "met1", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via": ("met1", "met2", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": ("met2", "met3", 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": ("met3", "met4", 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_OF = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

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
    """res_high_po segment, vertical, body l um between its heads; returns the met1 pads' centres."""
    head = 2.0 + 2 * 0.08
    y1, y2 = y, y + head + l + head
    d.box("poly", x, y1, x + w, y2)
    d.box("rpm", x + w / 2 - 0.635, y1 - 0.2, x + w / 2 + 0.635, y2 + 0.2)
    d.box("psdm", x - 0.2, y1 - 0.2, x + w + 0.2, y2 + 0.2)
    d.box("npc", x - 0.095, y1 - 0.095, x + w + 0.095, y2 + 0.095)
    d.box("polyres", x, y1 + head, x + w, y2 - head)
    pads = []
    cx = x + w / 2
    for hy in (y1 + 0.08, y2 - 0.08 - 2.0):
        d.box("licon", cx - 0.095, hy, cx + 0.095, hy + 2.0)
        d.box("li", cx - 0.175, hy - 0.08, cx + 0.175, hy + 2.08)
        for my in cut_positions(hy - 0.02, hy + 2.02, 0.17, 0.19):
            d.box("mcon", cx - 0.085, my - 0.085, cx + 0.085, my + 0.085)
        d.box("met1", cx - 0.145, hy - 0.08, cx + 0.145, hy + 2.08)
        pads.append((cx, hy + 1.0))
    return pads


# --- First stage layout

S1_GAP = 0.4
S1_DUMMY_GAP = 0.27


def rise(d, x, y1, y2):
    """Column met1 from y1 to y2."""
    d.box("met1", x - 0.13, min(y1, y2), x + 0.13, max(y1, y2))


def drop(d, x, y1, y2, top="met2"):
    """Column met1 from y1 to y2, with a stack up to top at y2."""
    rise(d, x, y1, y2)
    d.via(x, y2, "met1", top)


def strap(d, y, x1, x2, metal="met2"):
    d.wire(metal, [(x1, y), (x2, y)])


def join(d, xs, y):
    """Bridge between close pads on one strap."""
    d.box("met1", min(xs) - 0.145, y - 0.16, max(xs) + 0.145, y + 0.16)
    d.box("met2", min(xs) - 0.13, y - 0.16, max(xs) + 0.13, y + 0.16)


def draw_ea_stage1(layout):
    d = Drawing(layout, "ea_stage1")

    # PMOS mirror, A A B B B B A A, gates below
    ml = mos(d, -9.305, 0.0, 1.0, 2.0, 8, "pfet_lvt", gate="bottom")
    lc = ml["columns"]
    nta_y, ntb_y = -1.0, -1.5
    rail_y = 1.6
    for x in lc[0::2]:
        rise(d, x, 0.5, rail_y + 0.2)
    for x in (lc[1], lc[7]):
        drop(d, x, 0.5, nta_y)
    for x in (lc[3], lc[5]):
        drop(d, x, 0.5, ntb_y)

    # PMOS cascodes, A B B A pairs, gates above
    kt = -2.4
    pitch = 4.86
    centres = [-1.5 * pitch, -0.5 * pitch, 0.5 * pitch, 1.5 * pitch]
    kas = []
    for index, cx in enumerate(centres):
        k = mos(d, cx - 0.935, kt - 1.0, 1.0, 0.5, 2, "pfet_lvt", gate="top")
        kas.append(k)
        net_y = nta_y if index in (0, 3) else ntb_y
        for x in (k["columns"][0], k["columns"][2]):
            drop(d, x, kt - 0.5, net_y)
    join(d, [kas[0]["columns"][2], lc[1]], nta_y)
    join(d, [kas[3]["columns"][0], lc[7]], nta_y)
    strap(d, nta_y, kas[0]["columns"][0], kas[3]["columns"][2])
    strap(d, ntb_y, kas[1]["columns"][0], kas[2]["columns"][2])
    vcp_y = kt + 0.375

    # NMOS cascodes, A B B A pairs, gates below
    ct = -4.6
    cas = [mos(d, cx - 1.435, ct - 1.0, 1.0, 1.0, 2, "nfet", gate="bottom") for cx in centres]
    vcn_y = ct - 1.0 - 0.375

    # V1 and VPM, straight from the PMOS cascodes to the NMOS ones
    vpm_y, v1_y = -3.75, -4.25
    for index, cx in enumerate(centres):
        rise(d, cx, kt - 0.5, ct - 0.5)
        d.via(cx, v1_y if index in (0, 3) else vpm_y, "met1", "met2")

    # mirror gate down to VPM
    d.via(0.0, -0.375, "met1", "met3")
    d.wire("met3", [(0.0, -0.375), (0.0, vpm_y)], 0.3)
    d.via(0.0, vpm_y, "met2", "met3")

    # clamp switches beside V1 and VPM
    qx = -10.0
    qp = mos(d, qx, kt - 1.0, 0.42, 0.15, 1, "pfet", gate="top")
    qn = mos(d, qx, ct - 0.42, 0.42, 0.15, 1, "nfet", gate="bottom")
    rise(d, qp["columns"][0], kt - 0.8, ct - 0.2)
    rise(d, qp["columns"][1], kt - 0.8, ct - 0.2)
    d.via(qp["columns"][0], v1_y, "met1", "met2")
    d.via(qp["columns"][1], vpm_y, "met1", "met2")
    strap(d, v1_y, qp["columns"][0], centres[3])
    strap(d, vpm_y, qp["columns"][1], centres[2])
    for device, name in ((qp, "clampb"), (qn, "clamp")):
        gx, gy = device["gate"]
        d.via(gx, gy, "met1", "met2")
        strap(d, gy, qx - 1.0, gx)
        d.label("met2", name, qx - 1.0, gy)
    d.label("met2", "v1", qp["columns"][0] - 0.6, v1_y)
    d.label("met2", "vpm", qp["columns"][1] - 0.6, vpm_y)
    strap(d, v1_y, qp["columns"][0] - 0.6, qp["columns"][0])
    strap(d, vpm_y, qp["columns"][1] - 0.6, qp["columns"][1])

    # folding sinks, A B B A, gates below
    st = -7.5
    ms = mos(d, -8.725, st - 2.75, 2.75, 4.0, 4, "nfet", gate="bottom")
    sc = ms["columns"]
    folda_y, foldb_y = -6.5, -7.0
    for x in (sc[0], sc[4]):
        drop(d, x, st - 1.0, folda_y)
    drop(d, sc[2], st - 1.0, foldb_y)
    for index, c in enumerate(cas):
        net_y = folda_y if index in (0, 3) else foldb_y
        for x in (c["columns"][0], c["columns"][2]):
            drop(d, x, ct - 0.5, net_y)
    for x in (sc[0], sc[4]):
        rise(d, x, ct - 0.5, st - 0.5)
    fa, fb = 9.6, 10.4
    strap(d, folda_y, -fa, fa)
    strap(d, foldb_y, -fb, fb)
    d.label("met2", "folda", -fa, folda_y)
    d.label("met2", "foldb", -fb, foldb_y)

    # gates of the cascodes
    for k in kas:
        d.via(*k["gate"], "met1", "met2")
    for c in cas:
        d.via(*c["gate"], "met1", "met2")

    # bias mirror beside the sinks: diode, vbp and vcp legs
    sb = st - 2.75
    mnb = mos(d, -8.725 - 0.5 - 4.58, sb, 1.0, 4.0, 1, "nfet", gate="bottom")
    mnp = mos(d, 8.725 + 0.5, sb, 1.0, 4.0, 1, "nfet", gate="bottom")
    mnq = mos(d, mnp["right"] + 0.5, sb, 0.5, 4.0, 1, "nfet", gate="bottom")
    bar_y = sb - 0.375
    d.box("poly", mnb["left"] + 0.29, sb - 0.55, mnq["right"] - 0.29, sb - 0.2)
    bx = mnb["columns"][0]
    rise(d, bx, sb + 0.5, bar_y)
    d.box("met1", bx - 0.13, bar_y - 0.145, mnb["gate"][0], bar_y + 0.145)
    rise(d, bx, sb + 0.5, sb + 1.6)
    d.label("met1", "bias", bx, sb + 1.4)

    # substrate tap
    pt = -11.6
    px1, px2 = -19.4, 22.2
    tap(d, px1, pt, px2, pt + 0.41, "ptap")
    d.label("met1", "vss", px1 + 1.0, pt + 0.2)
    for x in (sc[1], sc[3], mnb["columns"][1], mnp["columns"][0], mnq["columns"][0]):
        rise(d, x, sb + 0.3, pt + 0.2)

    # bias diodes for the cascodes
    mpc = mos(d, 9.8, kt - 0.42, 0.42, 8.0, 1, "pfet_lvt", gate="top")
    rise(d, mpc["columns"][0], kt - 0.2, rail_y + 0.2)
    drop(d, mpc["columns"][1], kt - 0.2, vcp_y)
    d.via(*mpc["gate"], "met1", "met2")
    mnc = mos(d, 9.3, ct - 1.0, 0.42, 12.0, 1, "nfet", gate="bottom")
    drop(d, mnc["columns"][0], ct - 0.8, vcn_y)
    d.via(*mnc["gate"], "met1", "met2")
    rise(d, mnc["columns"][1], ct - 0.8, pt + 0.2)

    # vcp from its NMOS leg
    qx_vcp = mnq["columns"][1]
    drop(d, qx_vcp, sb + 0.25, sb + 1.2, "met3")
    d.wire("met3", [(qx_vcp, sb + 1.2), (qx_vcp, vcp_y)], 0.3)
    d.via(qx_vcp, vcp_y, "met2", "met3")
    strap(d, vcp_y, centres[0], qx_vcp)

    # top well tap
    tap(d, -10.6, rail_y, 24.8, rail_y + 0.41, "ntap")
    d.box("nwell", -10.6, kt - 1.0 - 0.3, 24.8 + 0.4, rail_y + 0.41 + 0.2)
    d.label("met1", "vdd", -10.0, rail_y + 0.2)

    # input pair, D A B B A D, four fingers a device, gates below
    it = -13.6
    ib = it - 5.0
    group = 0.58 + 4 + 3 * 0.29
    x0 = -(0.58 + 16 + 15 * 0.29) / 2
    pair = []
    for index in range(4):
        pair.append(mos(d, x0 + index * (group - 0.29), ib, 5.0, 1.0, 4, "pfet_lvt", gate="bottom"))
    tail_y, ifoldb_y, ifolda_y = -13.2, -12.7, -12.2
    # columns: tail, then the drains of A1, B1, B2, A2 two by two
    columns = sorted({round(x, 3) for p in pair for x in p["columns"]})
    for index, x in enumerate(columns):
        if index % 2 == 0:
            drop(d, x, it - 1.0, tail_y)
        elif index < 4 or index > 12:
            drop(d, x, it - 1.0, ifoldb_y)
        else:
            drop(d, x, it - 1.0, ifolda_y)
    strap(d, ifolda_y, -fa, fa)
    strap(d, ifoldb_y, -fb, fb)
    for x, y in ((fa, folda_y), (-fa, folda_y), (fb, foldb_y), (-fb, foldb_y)):
        d.via(x, y, "met2", "met3")
        d.via(x, ifolda_y if y == folda_y else ifoldb_y, "met2", "met3")
        d.wire("met3", [(x, y), (x, ifolda_y if y == folda_y else ifoldb_y)], 0.3)

    # input gates: ref on the inner devices, fbg on the outer ones
    ref_y, fbg_y, fb_y = ib - 0.375, ib - 0.9, ib - 1.4
    edge = -19.0
    for p in pair[1:3]:
        d.via(*p["gate"], "met1", "met2")
    for p in (pair[0], pair[3]):
        gx, gy = p["gate"]
        drop(d, gx, gy, fbg_y)
    strap(d, ref_y, edge, pair[2]["gate"][0])
    strap(d, fbg_y, -17.3, pair[3]["gate"][0])
    d.label("met2", "ref", edge, ref_y)

    # dummies, all on vdd
    bt = -21.0
    dummies = [mos(d, x0 - S1_DUMMY_GAP - 1.58, ib, 5.0, 1.0, 1, "pfet_lvt", gate="bottom"),
               mos(d, -x0 + S1_DUMMY_GAP, ib, 5.0, 1.0, 1, "pfet_lvt", gate="bottom")]
    for m in dummies:
        for x in m["columns"]:
            rise(d, x, it - 1.0, bt + 0.2)
        outer = m["columns"][0] if m is dummies[0] else m["columns"][1]
        gx, gy = m["gate"]
        d.box("met1", min(outer, gx) - 0.13, gy - 0.145, max(outer, gx) + 0.13, gy + 0.145)

    # tail and vbp diode, vcn leg
    mt = mos(d, dummies[1]["right"] + S1_GAP, ib, 3.0, 2.0, 2, "pfet_lvt", gate="bottom")
    mpb = mos(d, mt["right"] + S1_GAP, ib, 1.0, 2.0, 1, "pfet_lvt", gate="bottom")
    mpq = mos(d, mpb["right"] + S1_GAP, ib, 0.5, 2.0, 1, "pfet_lvt", gate="bottom")
    d.box("poly", mt["left"] + 0.29, ib - 0.55, mpq["right"] - 0.29, ib - 0.2)
    drop(d, mt["columns"][1], ib + 1.0, tail_y)
    strap(d, tail_y, columns[0], mt["columns"][1])
    for x in (mt["columns"][0], mt["columns"][2], mpb["columns"][1], mpq["columns"][0]):
        rise(d, x, ib + 0.3, bt + 0.2)
    vx = mpb["columns"][0]
    rise(d, vx, ib + 0.5, ref_y)
    d.box("met1", vx - 0.13, ref_y - 0.145, mpb["gate"][0], ref_y + 0.145)

    # vbp from its NMOS leg
    nx = mnp["columns"][1]
    vbp_y = ib + 1.6
    d.via(nx, sb + 0.5, "met1", "met3")
    d.wire("met3", [(nx, sb + 0.5), (nx, vbp_y), (vx, vbp_y)], 0.3)
    drop(d, vx, ib + 0.5, vbp_y, "met3")

    # vcn from its PMOS leg
    cx = mpq["columns"][1]
    drop(d, cx, ib + 0.25, ib + 1.2, "met3")
    d.wire("met3", [(cx, ib + 1.2), (cx, vcn_y)], 0.3)
    d.via(cx, vcn_y, "met2", "met3")
    strap(d, vcn_y, centres[0], cx)

    # cal switches beside FBG
    sy = ib + 0.18
    switches = [mos(d, -17.66, sy, 0.42, 0.15, 1, "nfet"),
                mos(d, -15.93, sy, 0.42, 0.15, 1, "nfet"),
                mos(d, -14.2, sy, 0.42, 0.15, 1, "pfet")]
    (fn, rn, fp) = switches
    for device, left, right in ((fn, fb_y, fbg_y), (rn, fbg_y, ref_y), (fp, fb_y, fbg_y)):
        drop(d, device["columns"][0], sy + 0.2, left)
        drop(d, device["columns"][1], sy + 0.2, right)
    strap(d, fb_y, edge, fp["columns"][0])
    d.label("met2", "fb", edge, fb_y)
    cal_y, calb_y = sy + 1.6, sy + 2.1
    for device, y in ((rn, cal_y), (fp, cal_y), (fn, calb_y)):
        gx, gy = device["gate"]
        drop(d, gx, gy, y)
    strap(d, cal_y, edge, fp["gate"][0])
    strap(d, calb_y, edge, fn["gate"][0])
    d.label("met2", "cal", edge, cal_y)
    d.label("met2", "calb", edge, calb_y)

    # bottom well tap, well over the input pair
    tap(d, -14.6, bt, 24.8, bt + 0.41, "ntap")
    d.box("nwell", -14.6, bt - 0.2, 24.8 + 0.4, it + 1.6)

    # ptap down the left side, beside the NMOS switches
    tap(d, px1, bt, px1 + 0.41, pt, "ptap")

    # vdd spine
    spine = 24.6
    for y in (rail_y + 0.2, bt + 0.2):
        d.via(spine, y, "met1", "met3")
    d.wire("met3", [(spine, rail_y + 0.2), (spine, bt + 0.2)], 0.6)

    d.finish()
    return d


# --- Trim DAC layout

# inner 7 x 7 array, top row first: R reference diode (ibias), 0-4 a unit of that bit (unit0-unit4),
# H half unit (half), D spare dummy; a ring of dummies surrounds it
DAC_MAP = """
R 4 4 R 4 4 D
4 3 R 3 R 3 4
4 R 2 0 2 R 4
R 3 1 H 1 3 R
4 R 2 R 2 R 4
4 3 R 3 R 3 4
D 4 4 R 4 4 R
"""

# unit pitch, columns and rows
DAC_PX, DAC_PY = 12.9, 2.6
DAC_W, DAC_L = 1.5, 12.0

# met2 tracks: array column -> {unit kind: x offset in the column}
TRACKS = {
    1: {"R": 11.6, "4": 10.9},
    2: {"R": 11.6, "4": 10.9, "3": 10.2},
    3: {"R": 11.6, "2": 10.9, "4": 7.6, "1": 4.3},
    4: {"R": 11.6, "H": 8.5, "0": 5.0, "3": 1.5},
    5: {"R": 11.6, "4": 10.9, "2": 10.2, "1": 9.5},
    6: {"R": 11.6, "4": 10.9, "3": 10.2},
    7: {"R": 11.6, "4": 10.9},
}
# met3 lines joining a bit's tracks
LINES = {"3": 10.2, "1": 11.0, "2": 11.8, "4": 12.6}

# switch pairs, left to right: unit kind, array column of the track they hang from, left gate, right gate, right node
SWITCHES = [("1", 3, "d1", "d1b", "foldb"), ("4", 3, "d4", "d4b", "foldb"), ("2", 3, "d2", "d2b", "foldb"),
            ("3", 4, "d3", "d3b", "foldb"), ("0", 4, "d0", "d0b", "foldb"), ("H", 4, "cal", "calb", "folda")]

# folding wires below the array, in met3
Y_FOLD = {"folda": -2.3, "foldb": -3.1}
Y_JUMP = Y_FOLD["foldb"] - 0.7
Y_SWITCH = Y_JUMP - 0.5 - 0.42
Y_PTAP = Y_SWITCH - 1.28
Y_PORT = Y_PTAP - 0.6
Y_NTAP = 8 * DAC_PY + DAC_W + 0.7
Y_TOP = Y_NTAP + 0.2


def grid():
    rows = [line.split() for line in DAC_MAP.strip().splitlines()][::-1]
    full = [["D"] * 9 for _ in range(9)]
    for i, row in enumerate(rows):
        for j, kind in enumerate(row):
            full[i + 1][j + 1] = kind
    return full


def draw_trim_dac(layout):
    d = Drawing(layout, "trim_dac")
    cells = grid()
    right = 8 * DAC_PX + 2 * 0.29 + DAC_L

    # unit array
    stubs = {}
    gates = {}
    for i in range(9):
        y = i * DAC_PY
        top = y + DAC_W
        for j in range(9):
            kind = cells[i][j]
            x = j * DAC_PX
            m = mos(d, x, y, DAC_W, DAC_L, 1, "pfet_lvt", gate="top")
            src, drn = m["sources"][0], m["drains"][0]
            d.box("met1", src - 0.13, y - 0.4, src + 0.13, y + 0.1)
            if kind == "D":
                # dummy: gate, drain and source on vdd
                d.box("met1", drn - 0.13, y - 0.4, drn + 0.13, y + 0.1)
                d.box("met1", src - 0.13, top - 0.2, src + 0.13, top + 0.52)
                d.box("met1", drn - 0.13, top - 0.2, drn + 0.13, top + 0.52)
                d.box("met1", src - 0.13, top + 0.23, drn + 0.13, top + 0.52)
                continue
            tx = x + TRACKS[j][kind]
            d.box("met1", tx - 0.13, y + DAC_W / 2 - 0.13, drn + 0.13, y + DAC_W / 2 + 0.13)
            d.via(tx, y + DAC_W / 2, "met1", "met2")
            stubs.setdefault((j, kind), []).append(y + DAC_W / 2)
            gates.setdefault(i, []).append(j)

    # gate lines, one a row, joined by the reference tracks
    for i, columns in gates.items():
        top = i * DAC_PY + DAC_W
        d.box("met1", min(columns) * DAC_PX + 0.6, top + 0.23, max(columns) * DAC_PX + 12.0, top + 0.52)
        for j in columns:
            d.via(j * DAC_PX + TRACKS[j]["R"], top + 0.375, "met1", "met2")
            stubs.setdefault((j, "R"), []).append(top + 0.375)

    # vdd lines under each row, joined at both sides; well taps below and above the array
    for i in range(9):
        d.box("met1", -0.81, i * DAC_PY - 0.4, right + 0.81, i * DAC_PY - 0.2)
    for x1 in (-0.81, right + 0.4):
        d.box("met1", x1, -0.78, x1 + 0.41, Y_NTAP + 0.41)
    for y1 in (-0.78, Y_NTAP):
        tap(d, -0.81, y1, right + 0.81, y1 + 0.41, "ntap")
    d.box("nwell", -1.1, -1.0, right + 1.1, Y_NTAP + 0.65)
    d.label("met1", "vdd", -0.6, 4 * DAC_PY)

    # switch columns hang from their tracks
    hang = {(column, kind): Y_JUMP for kind, column, *_ in SWITCHES}
    hang[(4, "R")] = Y_TOP

    # met2 tracks and the met3 lines joining them
    joins = {}
    for j, tracks in TRACKS.items():
        for kind, offset in tracks.items():
            x = j * DAC_PX + offset
            ys = list(stubs.get((j, kind), []))
            if kind in LINES:
                ys.append(LINES[kind])
                d.via(x, LINES[kind], "met2", "met3")
                joins.setdefault(kind, []).append(x)
            if (j, kind) in hang:
                ys.append(hang[(j, kind)])
            d.wire("met2", [(x, min(ys)), (x, max(ys))], 0.2)
    for kind, xs in joins.items():
        d.wire("met3", [(min(xs), LINES[kind]), (max(xs), LINES[kind])])
    d.label("met2", "ibias", 4 * DAC_PX + TRACKS[4]["R"], Y_TOP)

    # switches
    lw, sl, gap = 0.42, 0.5, 0.5
    length = 2 * 0.29 + sl
    lefts, rights = [], []
    for kind, j, left_gate, right_gate, right_node in SWITCHES:
        cx = j * DAC_PX + TRACKS[j][kind]
        a = mos(d, cx - gap / 2 - length, Y_SWITCH, lw, sl, 1, "nfet", gate="bottom")
        b = mos(d, cx + gap / 2, Y_SWITCH, lw, sl, 1, "nfet", gate="bottom")
        top = Y_SWITCH + lw
        outer_a, inner_a = a["columns"]
        inner_b, outer_b = b["columns"]
        # unit net jumper
        for x in (inner_a, inner_b):
            d.box("met1", x - 0.13, top - 0.1, x + 0.13, Y_JUMP + 0.16)
        d.box("met1", inner_a - 0.13, Y_JUMP - 0.16, inner_b + 0.13, Y_JUMP + 0.16)
        d.via(cx, Y_JUMP, "met1", "met2")
        # folding nodes (the half unit's left switch dumps to vss, its right one joins folda)
        if kind == "H":
            d.via(outer_a, Y_SWITCH + lw / 2, "met1", "met2")
            d.wire("met2", [(outer_a, Y_SWITCH + lw / 2), (outer_a, Y_PTAP + 0.205)])
            d.via(outer_a, Y_PTAP + 0.205, "met1", "met2")
        else:
            d.box("met1", outer_a - 0.13, top - 0.1, outer_a + 0.13, Y_FOLD["folda"])
            d.via(outer_a, Y_FOLD["folda"], "met1", "met3")
        d.box("met1", outer_b - 0.13, top - 0.1, outer_b + 0.13, Y_FOLD[right_node])
        d.via(outer_b, Y_FOLD[right_node], "met1", "met3")
        # gates down to the ports
        for device, name in ((a, left_gate), (b, right_gate)):
            gx, gy = device["gate"]
            d.via(gx, gy, "met1", "met2")
            d.wire("met2", [(gx, gy), (gx, Y_PORT)])
            d.label("met2", name, gx, Y_PORT)
        lefts.append(a["left"])
        rights.append(b["right"])

    # folding wires, equal length
    x1, x2 = min(lefts) - 0.8, max(rights) + 0.8
    for name, y in Y_FOLD.items():
        d.wire("met3", [(x1, y), (x2, y)])
        d.label("met3", name, x1, y)

    # substrate tap
    tap(d, x1, Y_PTAP, x2, Y_PTAP + 0.41, "ptap")
    d.label("met1", "vss", x1 + 0.3, Y_PTAP + 0.205)

    d.finish()
    return d


# --- Second stage layout

CD = 55.0
SEGMENTS = 8
SEGMENT_L = 13.0
SEGMENT_PITCH = 2.0


def draw_ea_stage2(layout):
    d = Drawing(layout, "ea_stage2")

    # Cdmp, top plate on VDD
    mim(d, 0.0, 0.0, CD, CD)

    # device row: MNH, N1 N2 ND N3 N4, Mp7, Mpf (fingers A B A B A B A B); w=1 fingers as in stage 1's mirror
    base, reach = -8.0, 1.2
    x = 0.6
    row = {}
    for name, w, l in (("mnh", 0.42, 0.15), ("n1", 1.0, 2.0), ("n2", 1.0, 2.0), ("nd", 1.0, 2.0),
                       ("n3", 1.0, 2.0), ("n4", 1.0, 2.0)):
        row[name] = mos(d, x, base, w, l, 1, "nfet", reach=reach)
        x = row[name]["right"] + (1.6 if name == "mnh" else 0.6)
    x += 1.4
    row["mp7"] = mos(d, x, base, 1.0, 2.0, 2, "pfet_lvt", reach=reach)
    row["mpf"] = mos(d, row["mp7"]["right"] + 0.6, base, 1.0, 2.0, 8, "pfet_lvt", reach=reach)
    nd_y, vg_y = base - 0.5, base - 1.0

    # nd strap: MNH, ND and Mp7 drains
    for name in ("mnh", "nd", "mp7"):
        d.via(row[name]["drains"][0], nd_y, "met1", "met2")
    gate_via_x = row["mnh"]["right"] + 0.8
    d.wire("met2", [(row["mnh"]["drains"][0], nd_y), (row["mp7"]["drains"][0], nd_y)])

    # mirror gates, joined to nd
    gy = row["n1"]["gate"][1]
    d.wire("met1", [(gate_via_x, gy), (row["n4"]["gate"][0], gy)], 0.26)
    d.via(gate_via_x, gy, "met1", "met2")
    d.wire("met2", [(gate_via_x, gy), (gate_via_x, nd_y)])

    # vg strap: N1 to N4 and Mpf drains
    vg_x = []
    for name in ("n1", "n2", "n3", "n4", "mpf"):
        vg_x += row[name]["drains"]
    for xd in vg_x:
        d.via(xd, vg_y, "met1", "met2")

    # sources down to the taps
    tap_y = base - reach - 1.0
    for name in row:
        for xs in row[name]["sources"]:
            d.box("met1", xs - 0.13, tap_y, xs + 0.13, base)
    tap(d, row["mnh"]["left"], tap_y - 0.41, row["n4"]["right"], tap_y, "ptap")
    tap(d, row["mp7"]["left"], tap_y - 0.41, row["mpf"]["right"], tap_y, "ntap")
    d.box("nwell", row["mp7"]["left"] - 0.6, tap_y - 0.8, row["mpf"]["right"] + 0.6, row["mpf"]["top"] + 0.18)
    d.label("met1", "vss", row["mnh"]["left"] + 0.3, tap_y - 0.2)
    d.label("met1", "vdd", row["mp7"]["left"] + 0.3, tap_y - 0.2)

    # gates to their ports
    for name, port in (("mnh", "hold"), ("mp7", "v1"), ("mpf", "vpm")):
        gx, gy2 = row[name]["gate"]
        d.label("met1", port, gx, gy2)

    # Rdmp, serpentine of res_high_po segments beside the row
    rx = row["mpf"]["right"] + 2.0
    ry = -SEGMENT_L - 5.5
    pads = [res_high_po(d, rx + index * SEGMENT_PITCH, ry, SEGMENT_L) for index in range(SEGMENTS)]
    for index in range(SEGMENTS - 1):
        end = 1 if index % 2 == 0 else 0
        (x1, y1), (x2, _) = pads[index][end], pads[index + 1][end]
        d.wire("met1", [(x1, y1), (x2, y1)], 0.26)

    # vg: strap to the first segment's foot
    fx, fy = pads[0][0]
    d.wire("met2", [(row["n1"]["drains"][0], vg_y), (fx - 1.0, vg_y), (fx - 1.0, fy), (fx, fy)])
    d.via(fx, fy, "met1", "met2")
    d.label("met2", "vg", row["n1"]["drains"][0], vg_y)

    # nr: last segment's foot up to the bottom plate
    lx, ly = pads[-1][0]
    d.via(lx, ly, "met1", "met3")
    d.wire("met3", [(lx, ly), (lx, -0.5), (CD - 4.0, -0.5)], 0.6)

    # vdd: top plate down to the well tap
    vx = row["mpf"]["left"] + 1.0
    d.via(vx, tap_y - 0.2, "met1", "met4")
    d.wire("met4", [(vx, tap_y - 0.2), (vx, 1.0)], 1.0)

    d.finish()
    return d


# --- Miller capacitor layout

CC_UNIT = 31.6
CC_GAP = 2.0


def draw_miller_cap(layout):
    d = Drawing(layout, "miller_cap")

    # Cc, 2 x 2 units, top plate on VOUT
    pitch = CC_UNIT + CC_GAP
    for column in range(2):
        for row in range(2):
            mim(d, column * pitch, row * pitch, CC_UNIT, CC_UNIT)
    for index in range(2):
        d.box("met3", CC_UNIT, index * pitch + 4.0, pitch, index * pitch + 8.0)
        d.box("met3", index * pitch + 4.0, CC_UNIT, index * pitch + 8.0, pitch)
        d.box("met4", CC_UNIT - 0.2, index * pitch + CC_UNIT - 8.0, pitch + 0.2, index * pitch + CC_UNIT - 4.0)
        d.box("met4", index * pitch + CC_UNIT - 8.0, CC_UNIT - 0.2, index * pitch + CC_UNIT - 4.0, pitch + 0.2)
    d.box("met4", -2.0, pitch + CC_UNIT - 3.0, 0.2, pitch + CC_UNIT - 0.2)
    d.label("met4", "vout", -1.5, pitch + CC_UNIT - 1.5)

    # switches below the inner plate
    base = -6.0
    msn = mos(d, 1.0, base, 1.0, 0.15, 4, "nfet_lvt", reach=1.7)
    mhn = mos(d, msn["right"] + 1.0, base, 0.42, 0.15, 1, "nfet", reach=1.7)
    msp = mos(d, mhn["right"] + 3.0, base, 2.0, 0.35, 2, "pfet_lvt", reach=1.7)
    mhp = mos(d, msp["right"] + 1.0, base, 0.42, 0.15, 1, "pfet", reach=1.7)
    inner, v1, vt = base - 0.45, base - 0.95, base - 1.45

    # inner plate strap, up to the bottom plates
    for device in (msn, mhn, msp, mhp):
        for x in device["drains"]:
            d.via(x, inner, "met1", "met2")
    d.wire("met2", [(msn["drains"][0], inner), (mhp["right"] + 1.0, inner)])
    d.via(mhp["right"] + 1.0, inner, "met2", "met3")
    d.box("met3", mhp["right"] + 0.6, inner - 0.4, mhp["right"] + 1.4, -0.2)

    # V1 and VT straps
    for x in msn["sources"] + msp["sources"]:
        d.via(x, v1, "met1", "met2")
    d.wire("met2", [(msn["sources"][0] - 0.8, v1), (msp["sources"][-1], v1)])
    d.label("met2", "v1", msn["sources"][0] - 0.8, v1)
    for x in mhn["sources"] + mhp["sources"]:
        d.via(x, vt, "met1", "met2")
    d.wire("met2", [(msn["sources"][0] - 0.8, vt), (mhp["sources"][-1], vt)])
    d.label("met2", "vt", msn["sources"][0] - 0.8, vt)

    # gates: cal on the series PMOS and the NMOS hold, calb on the others
    top = msp["top"] + 1.2
    cal, calb = top, top + 0.5
    for device, y in ((msp, cal), (mhn, cal), (msn, calb), (mhp, calb)):
        gx, gy = device["gate"]
        d.wire("met1", [(gx, gy), (gx, y)], 0.26)
        d.via(gx, y, "met1", "met2")
    for name, y in (("cal", cal), ("calb", calb)):
        d.wire("met2", [(msn["left"] - 0.5, y), (mhp["gate"][0], y)])
        d.label("met2", name, msn["left"] - 0.5, y)

    # substrate and well taps
    taps_y = base - 2.6
    tap(d, msn["left"], taps_y, mhn["right"], taps_y + 0.41, "ptap")
    d.label("met1", "vss", msn["left"] + 0.3, taps_y + 0.2)
    tap(d, msp["left"], taps_y, mhp["right"], taps_y + 0.41, "ntap")
    d.box("nwell", msp["left"] - 0.4, taps_y - 0.4, mhp["right"] + 0.4, msp["top"] + 0.18)
    d.label("met1", "vdd", msp["left"] + 0.3, taps_y + 0.2)

    d.finish()
    return d


CELLS = {"ea_stage1": draw_ea_stage1, "trim_dac": draw_trim_dac, "ea_stage2": draw_ea_stage2,
         "miller_cap": draw_miller_cap}


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    names = sys.argv[2:] or list(CELLS)
    os.makedirs(target, exist_ok=True)
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        drawing = CELLS[name](layout)
        layout.write(os.path.join(target, f"{name}.gds"))
        print(f"{name}: {drawing.area():.0f} um2")


if __name__ == "__main__":
    main()
