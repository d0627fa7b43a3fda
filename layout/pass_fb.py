# Pass device and divider layout
from devices import Drawing, column, mos, res_high_po, rise, tap

# divider: four units of eight segments, mirrored about the centre
UNITS = "abcd"
SEGMENTS = 8
SEGMENT_L = 53.75
SEGMENT_W = 1.41
PITCH = 1.8
HEAD = 2.16
LEFT_HALF = UNITS * (SEGMENTS // 2)

# Units a, b, c, d run from vout to n1, n1 to fb, fb to n2 and n2 to vss. Their chains run left to right (a, c)
# or right to left (b, d), so that every junction lies between neighbours at the array's ends.
ASCENDING = {"a": True, "b": False, "c": True, "d": False}

PASS_W = 5.0
PASS_L = 0.5
PASS_NF = 8
CFF = 16.0


def unit_of(position):
    """Unit drawn at array position 1..32 (0 and 33 are dummies)."""
    if position <= 16:
        return LEFT_HALF[position - 1]
    return LEFT_HALF[32 - position]


def chain(unit):
    positions = [p for p in range(1, 33) if unit_of(p) == unit]
    return positions if ASCENDING[unit] else positions[::-1]


def pass_row(d, x, y, w, l, nf, up, down):
    """PMOS fingers on one diffusion, gate bars above and below contacted at both ends.

    Sources (even columns) run up to y + w + up, drains down to y - down.
    """
    end = 0.29
    length = 2 * end + nf * l + (nf - 1) * 0.29
    x1, y1, x2, y2 = x, y, x + length, y + w
    d.box("diff", x1, y1, x2, y2)
    gates = [x1 + end + index * (l + 0.29) for index in range(nf)]
    columns = [x1 + end / 2] + [g + l + 0.145 for g in gates[:-1]] + [x2 - end / 2]
    for index, cx in enumerate(columns):
        if index % 2 == 0:
            column(d, cx, y1, y2, high=y2 + up)
        else:
            column(d, cx, y1, y2, low=y1 - down)

    # fingers and both bars, contacts at the bar ends
    bars = ((y1 - 0.55, y1 - 0.2), (y2 + 0.2, y2 + 0.55))
    for gx in gates:
        d.box("poly", gx, bars[0][0], gx + l, bars[1][1])
    contacts = []
    for by1, by2 in bars:
        gy = (by1 + by2) / 2
        d.box("poly", x1 - 0.55, by1, x2 + 0.55, by2)
        for gx in (x1 - 0.35, x2 + 0.35):
            d.box("licon", gx - 0.085, gy - 0.085, gx + 0.085, gy + 0.085)
            d.box("npc", gx - 0.185, gy - 0.185, gx + 0.185, gy + 0.185)
            d.box("li", gx - 0.165, gy - 0.085, gx + 0.165, gy + 0.085)
            d.box("mcon", gx - 0.085, gy - 0.085, gx + 0.085, gy + 0.085)
            d.box("met1", gx - 0.145, gy - 0.145, gx + 0.145, gy + 0.145)
            contacts.append((gx, gy))
    d.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    d.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    return {"columns": columns, "left": x1, "right": x2, "bottom": y1, "top": y2, "contacts": contacts,
            "bars": [(by1 + by2) / 2 for by1, by2 in bars]}


def cff(d, x, y, strip_y):
    """Cff with one met4 strip over its top plate at strip_y.

    A met4 sheet over the whole plate adds its overlap with the bottom plate to FB in Magic's extraction, about
    23 fF in parallel with Cff, so the top plate is reached by one row of via3 only.
    """
    d.box("capm", x, y, x + CFF, y + CFF)
    d.box("met3", x - 0.2, y - 0.2, x + CFF + 0.2, y + CFF + 0.2)
    d.box("met4", x + 0.2, strip_y - 0.3, x + CFF - 0.2, strip_y + 0.3)
    d.cuts("via3", x + 0.4, strip_y - 0.1, x + CFF - 0.4, strip_y + 0.1, 0.2, 2.0)


def draw(layout):
    d = Drawing(layout, "pass_fb")

    # divider array: dummies at positions 0 and 33
    top = HEAD + SEGMENT_L + HEAD
    xs = [index * PITCH for index in range(34)]
    pads = [res_high_po(d, x, 0.0, SEGMENT_L, SEGMENT_W) for x in xs]
    centre = [x + SEGMENT_W / 2 for x in xs]
    rows_top = {unit: top + 0.6 + 0.6 * index for index, unit in enumerate(UNITS)}
    rows_bottom = {unit: -0.8 - 0.6 * index for index, unit in enumerate(UNITS)}

    # series joins: top after even steps of a chain, bottom after odd ones, each unit on its own track
    for unit in UNITS:
        positions = chain(unit)
        for step, (p1, p2) in enumerate(zip(positions, positions[1:])):
            side = 1 if step % 2 == 0 else 0
            track = rows_top[unit] if side else rows_bottom[unit]
            for p in (p1, p2):
                rise(d, centre[p], pads[p][side][1], track)
                d.via(centre[p], track, "met1", "met2")
            d.wire("met2", [(centre[p1], track), (centre[p2], track)], 0.2)

    # junctions between neighbours at the bottom ends
    pad_y = pads[0][0][1]
    for p1, p2 in ((2, 3), (29, 30), (31, 32)):
        d.box("met1", centre[p1], pad_y - 0.3, centre[p2], pad_y + 0.3)

    # substrate tap under the array; vss end and dummies down to it
    strap_y = -3.6
    tap(d, xs[0] - 0.2, strap_y, xs[33] + SEGMENT_W + 0.2, strap_y + 0.41, "ptap")
    for p in (0, 33):
        rise(d, centre[p], pads[p][0][1], pads[p][1][1])
    for p in (0, 4, 33):
        rise(d, centre[p], pads[p][0][1], strap_y + 0.2)
    d.label("met1", "vss", centre[33], strap_y + 0.2)

    # Cff beside the divider's fb end; the bottom plate's substrate capacitance goes on vout, the stiff node
    cx2 = xs[0] - 1.5
    cx1 = cx2 - CFF
    cy1 = strap_y
    fb_x, fb_y = (centre[2] + centre[3]) / 2, -1.4
    cff(d, cx1, cy1, fb_y)

    # fb: junction of b and c over to the top plate in met4
    rise(d, fb_x, pad_y, fb_y)
    d.via(fb_x, fb_y, "met1", "met4")
    d.wire("met4", [(fb_x, fb_y), (cx2 - 1.0, fb_y)], 0.6)
    d.label("met4", "fb", fb_x - 1.0, fb_y)

    # vout: end of a down to the bottom plate in met3
    vo_x, vo_y = centre[1], -2.4
    rise(d, vo_x, pad_y, vo_y)
    d.via(vo_x, vo_y, "met1", "met3")
    d.wire("met3", [(vo_x, vo_y), (cx2 + 0.1, vo_y)], 0.5)

    # pass row above Cff, hold switch beside it
    row_y = cy1 + CFF + 4.0
    px = cx1 + 5.0
    tap_gap = 0.95
    p = pass_row(d, px, row_y, PASS_W, PASS_L, PASS_NF, tap_gap + 0.2, 1.3)
    rail = p["top"] + tap_gap
    bus = p["bottom"] - 1.3
    hold = mos(d, px - 2.6, p["top"] - 1.0, 1.0, 0.15, 1, "pfet", gate="bottom")
    tap(d, hold["left"] - 0.3, rail, p["right"] + 0.9, rail + 0.41, "ntap")
    d.box("nwell", hold["left"] - 0.6, bus - 0.4, p["right"] + 1.2, rail + 0.6)
    d.label("met1", "vdd", p["right"] + 0.5, rail + 0.2)

    # vg: both bars' ends joined on each side and across the top bar, hold drain to the left side
    (lb, rb, lt, rt) = p["contacts"]
    for (x, y1), (_, y2) in ((lb, lt), (rb, rt)):
        rise(d, x, y1, y2)
    for x, y in (lt, rt):
        d.via(x, y, "met1", "met2")
    d.wire("met2", [lt, rt], 0.26)
    hd = hold["drains"][0]
    d.box("met1", hd - 0.13, hold["top"] - 0.5, lb[0] + 0.13, hold["top"] - 0.2)
    d.label("met1", "vg", lb[0], (lb[1] + lt[1]) / 2)

    # hold source to the rail, gate to its port
    rise(d, hold["sources"][0], hold["top"] - 0.2, rail + 0.2)
    d.label("met1", "holdb", *hold["gate"])

    # vout bus under the drains, down to the bottom plate
    drains = p["columns"][1::2]
    d.box("met1", drains[0] - 0.13, bus - 0.2, drains[-1] + 0.13, bus + 0.2)
    bx = (drains[0] + drains[-1]) / 2
    d.via(bx, bus, "met1", "met3")
    d.wire("met3", [(bx, bus), (bx, cy1 + CFF)], 1.0)
    d.label("met3", "vout", bx, bus - 1.0)

    d.finish()
    return d
