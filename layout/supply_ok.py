# Supply level detector layout
from devices import Drawing, column, res_high_po, rise, tap

# divider: twenty units of four segments in one serpentine, two dummies at each end
UNITS = 20
SEGMENTS = 4
SEGMENT_L = 125.0
SEGMENT_W = 0.35
PITCH = 0.6
DUMMIES = 2
TAPS = {"rt1": 1, "tap": 12, "rb3": 15}

TRACK_PITCH = 0.5
DEVICE_GAP = 1.1

# name, kind, w, l, gate net of each finger, net of each column, gate side of each gate net
# The first inverter of each comparator sits beside it, so that out and outp, driven by a few nA, stay short.
NMOS = [
    ("mi2n", "nfet", 0.42, 0.5, ["goodb"], ["vss", "good"], {}),
    ("mn3n", "nfet", 1.26, 0.5, ["present"], ["stack2", "stack"], {}),
    ("mn2n", "nfet", 1.26, 0.5, ["bias_ok"], ["vss", "stack2"], {}),
    ("mn1n", "nfet", 1.26, 0.5, ["good"], ["stack", "okb"], {}),
    ("mo1n", "nfet", 1.68, 0.5, ["okb"], ["vss", "ok"], {}),
    ("mt", "nfet", 0.42, 8.0, ["vref"], ["vss", "tail"], {"vref": "far"}),
    ("pair", "nfet_lvt", 2.0, 2.0, ["tap", "vref", "vref", "tap"], ["diode", "tail", "out", "tail", "diode"],
     {"vref": "far"}),
    ("mi1n", "nfet", 0.42, 0.5, ["out"], ["vss", "goodb"], {}),
    ("pairp", "nfet_lvt", 1.0, 1.0, ["vref", "rb3", "rb3", "vref"], ["diodep", "tailp", "outp", "tailp", "diodep"],
     {"vref": "far"}),
    ("mi3n", "nfet", 0.42, 0.5, ["outp"], ["vss", "presentb"], {}),
    ("mi4n", "nfet", 0.42, 0.5, ["presentb"], ["vss", "present"], {}),
]
PMOS = [
    ("mhys", "pfet", 0.42, 0.15, ["goodb"], ["vdd", "rt1"], {}),
    ("mi2p", "pfet", 0.42, 0.5, ["goodb"], ["vdd", "good"], {}),
    ("mn1p", "pfet", 0.42, 0.5, ["good"], ["vdd", "okb"], {}),
    ("mn2p", "pfet", 0.42, 0.5, ["bias_ok"], ["vdd", "okb"], {}),
    ("mn3p", "pfet", 0.42, 0.5, ["present"], ["vdd", "okb"], {}),
    ("mo1p", "pfet", 0.84, 0.5, ["okb"], ["vdd", "ok"], {}),
    ("load", "pfet_lvt", 1.0, 4.0, ["diode", "diode"], ["diode", "vdd", "out"], {}),
    ("mi1p", "pfet", 0.42, 0.5, ["out"], ["vdd", "goodb"], {}),
    ("loadp", "pfet_lvt", 1.0, 4.0, ["diodep", "diodep"], ["diodep", "vdd", "outp"], {}),
    ("mi3p", "pfet", 0.42, 0.5, ["outp"], ["vdd", "presentb"], {}),
    ("mi4p", "pfet", 0.42, 0.5, ["presentb"], ["vdd", "present"], {}),
]
# the VREF-present comparator's tail, 20 um long, alone in a strip under the vref track, its drain under a tailp
# column of pairp (the column that TAIL_COLUMN counts) and its gate on the bias track beside it
TAIL = ("mtp", "nfet", 0.5, 20.0, ["bias"], ["vss", "tailp"], {})
TAIL_COLUMN = 1
# channel tracks, bottom up: nets met mostly by the NMOS row first, then in the order that keeps each NMOS stub
# below the track of any PMOS stub of another net that it lines up with
TRACKS = ["stack2", "stack", "tailp", "tail", "rb3", "tap", "ok", "bias_ok", "good", "okb", "presentb", "goodb",
          "outp", "out", "diodep", "present", "diode", "rt1"]


def fet(d, x, top, bottom, w, l, kind, gates, sides, near):
    """Fingers on one diffusion, aligned to top (or bottom), gates brought out near or far from the channel.

    near is "top" or "bottom", the channel's side. Fingers of 1 um and longer are contacted on their own poly;
    a short single finger is contacted beside the diffusion, left of it, so both columns stay free.
    Returns the columns' centres, each gate contact as (net, x, y) and the diffusion's box.
    """
    nf = len(gates)
    length = 0.58 + nf * l + (nf - 1) * 0.29
    y1 = top - w if top is not None else bottom
    y2 = y1 + w
    x1, x2 = x, x + length
    d.box("diff", x1, y1, x2, y2)
    starts = [x1 + 0.29 + index * (l + 0.29) for index in range(nf)]
    columns = [x1 + 0.145] + [s + l + 0.145 for s in starts[:-1]] + [x2 - 0.145]
    for cx in columns:
        column(d, cx, y1, y2)

    # gates and their contacts
    contacts = []
    far = "bottom" if near == "top" else "top"
    for net, gx in zip(gates, starts):
        side = far if sides.get(net) == "far" else near
        if side == "top":
            bar, py1, py2 = y2 + 0.375, y1 - 0.13, y2 + 0.55
        else:
            bar, py1, py2 = y1 - 0.375, y1 - 0.55, y2 + 0.13
        d.box("poly", gx, py1, gx + l, py2)
        if l >= 1.0:
            cx = gx + l / 2
        else:
            cx = x1 - 0.4
            d.box("poly", cx - 0.165, bar - 0.175, gx + l, bar + 0.175)
        d.box("licon", cx - 0.085, bar - 0.085, cx + 0.085, bar + 0.085)
        d.box("npc", cx - 0.185, bar - 0.185, cx + 0.185, bar + 0.185)
        d.box("li", cx - 0.165, bar - 0.085, cx + 0.165, bar + 0.085)
        d.box("mcon", cx - 0.085, bar - 0.085, cx + 0.085, bar + 0.085)
        d.box("met1", cx - 0.145, bar - 0.145, cx + 0.145, bar + 0.145)
        contacts.append((net, cx, bar))

    # implants and wells
    implant = "nsdm" if kind.startswith("nfet") else "psdm"
    d.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind.startswith("pfet"):
        d.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    if kind.endswith("lvt"):
        d.box("lvtn", starts[0] - 0.18, y1 - 0.18, starts[-1] + l + 0.18, y2 + 0.18)
    return {"columns": columns, "contacts": contacts, "left": x1, "right": x2, "bottom": y1, "top": y2}


def place(d, devices, x, top, bottom, near):
    placed = []
    for name, kind, w, l, gates, nets, sides in devices:
        device = fet(d, x, top, bottom, w, l, kind, gates, sides, near)
        device["nets"] = nets
        placed.append(device)
        x = device["right"] + DEVICE_GAP
    return placed


def check_stubs(stubs):
    """Stop on two met1 stubs of different nets closer than met1's spacing."""
    for index, (net1, x1, lo1, hi1) in enumerate(stubs):
        for net2, x2, lo2, hi2 in stubs[index + 1:]:
            if net1 != net2 and abs(x1 - x2) < 0.43 and lo1 < hi2 + 0.43 and lo2 < hi1 + 0.43:
                raise SystemExit(f"supply_ok: {net1} and {net2} stubs meet near x = {x1:.3f}")


def draw(layout):
    d = Drawing(layout, "supply_ok")

    # divider array: segments s, units from s = DUMMIES, bottom end of the first one on vdd
    count = UNITS * SEGMENTS + 2 * DUMMIES
    xs = [index * PITCH for index in range(count)]
    pads = [res_high_po(d, x, 0.0, SEGMENT_L, SEGMENT_W) for x in xs]
    centre = [x + SEGMENT_W / 2 for x in xs]
    bottom_y, top_y = pads[0][0][1], pads[0][1][1]
    first, last = DUMMIES, DUMMIES + UNITS * SEGMENTS - 1

    # serpentine: top joins after odd segments, bottom joins after even ones
    for s in range(first, last):
        y = top_y if (s - first) % 2 == 0 else bottom_y
        d.box("met1", centre[s] - 0.145, y - 0.3, centre[s + 1] + 0.145, y + 0.3)

    # dummies tied to vss with the last unit's bottom end
    for s1, s2, y in ((0, first - 1, bottom_y), (0, first - 1, top_y), (last, count - 1, bottom_y),
                      (last + 1, count - 1, top_y)):
        d.box("met1", centre[s1] - 0.145, y - 0.3, centre[s2] + 0.145, y + 0.3)
    for s in (0, count - 1):
        rise(d, centre[s], bottom_y, top_y)

    # substrate tap under the array
    array_tap = -1.3
    tap(d, xs[0] - 0.2, array_tap, xs[-1] + SEGMENT_W + 0.2, array_tap + 0.41, "ptap")
    for s in (0, last, count - 1):
        rise(d, centre[s], bottom_y, array_tap + 0.2)

    # PMOS row under its well tap, channel, NMOS row
    ntap_y = -3.0
    pmos_bottom = ntap_y - 0.5 - 1.0
    track_y = {net: pmos_bottom - 0.9 - TRACK_PITCH * (len(TRACKS) - 1 - index) for index, net in enumerate(TRACKS)}
    nmos_top = track_y[TRACKS[0]] - 0.9
    pmos = place(d, PMOS, 2.0, None, pmos_bottom, "bottom")
    nmos = place(d, NMOS, 1.0, nmos_top, None, "top")
    right = xs[-1] + SEGMENT_W + 0.2
    tap(d, 0.5, ntap_y, pmos[-1]["right"] + 1.0, ntap_y + 0.41, "ntap")
    d.box("nwell", pmos[0]["left"] - 1.0, pmos_bottom - 0.7, pmos[-1]["right"] + 1.2, ntap_y + 0.6)
    vref_y = nmos_top - 2.0 - 1.0

    # tail strip: bias track, the tail's gate contact on it, the tail, then the substrate tap
    bias_y = vref_y - 0.6
    _, kind, w, l, gates, nets, sides = TAIL
    pairp = nmos[[device[0] for device in NMOS].index("pairp")]
    tail_x = pairp["columns"][TAIL_COLUMN] + 0.145 - (0.58 + l)
    tail = fet(d, tail_x, bias_y - 0.375, None, w, l, kind, gates, sides, "top")
    tail["nets"] = nets
    ptap_y = tail["bottom"] - 0.5
    tap(d, xs[0] - 0.2, ptap_y - 0.41, right, ptap_y, "ptap")

    # stubs from every terminal to its track or rail
    stubs = []
    spans = {}

    def to_track(net, x, y):
        ty = track_y[net]
        rise(d, x, y, ty)
        stubs.append((net, x, min(y, ty), max(y, ty)))
        # join a stub that lands beside another of its net to that one's via in met1
        near = [other for other in spans.get(net, []) if abs(other - x) < 0.5]
        if near:
            d.box("met1", min(x, near[0]) - 0.145, ty - 0.16, max(x, near[0]) + 0.145, ty + 0.16)
            return
        d.via(x, ty, "met1", "met2")
        spans.setdefault(net, []).append(x)

    for row, rail, rail_y in ((nmos, "vss", ptap_y - 0.2), (pmos, "vdd", ntap_y + 0.2)):
        for device in row:
            ymid = (device["bottom"] + device["top"]) / 2
            for net, x in zip(device["nets"], device["columns"]):
                if net == rail:
                    rise(d, x, ymid, rail_y)
                    stubs.append((net, x, min(ymid, rail_y), max(ymid, rail_y)))
                else:
                    to_track(net, x, ymid)
            for net, x, y in device["contacts"]:
                if net == "vref":
                    rise(d, x, y, vref_y)
                    d.via(x, vref_y, "met1", "met2")
                    spans.setdefault("vref", []).append(x)
                    stubs.append((net, x, vref_y, y))
                else:
                    to_track(net, x, y)
    # the tail: source down to the tap, drain up to its pairp column, gate onto the bias track
    ymid = (tail["bottom"] + tail["top"]) / 2
    source_x, drain_x = tail["columns"]
    rise(d, source_x, ymid, ptap_y - 0.2)
    stubs.append(("vss", source_x, ptap_y - 0.2, ymid))
    pair_mid = (pairp["bottom"] + pairp["top"]) / 2
    rise(d, drain_x, ymid, pair_mid)
    stubs.append(("tailp", drain_x, ymid, pair_mid))
    (net, gate_x, gate_y), = tail["contacts"]
    d.via(gate_x, gate_y, "met1", "met2")
    spans.setdefault("bias", []).append(gate_x)
    check_stubs(stubs)

    # divider taps down to their tracks in met3
    for net, unit in TAPS.items():
        s = first + unit * SEGMENTS - 1
        x = (centre[s] + centre[s + 1]) / 2
        d.via(x, bottom_y, "met1", "met3")
        d.wire("met3", [(x, bottom_y), (x, track_y[net])], 0.3)
        d.via(x, track_y[net], "met2", "met3")
        spans[net].append(x)

    # ports at the left edge
    for net in ("ok", "bias_ok"):
        spans[net].append(0.3)
    spans["vref"].append(0.3)
    spans["bias"].append(0.3)

    # tracks
    rows = {"vref": vref_y, "bias": bias_y}
    for net, points in spans.items():
        y = rows.get(net, track_y.get(net))
        d.wire("met2", [(min(points), y), (max(points), y)], 0.2)
    for net in ("ok", "bias_ok"):
        d.label("met2", net, 0.3, track_y[net])
    d.label("met2", "vref", 0.3, vref_y)
    d.label("met2", "bias", 0.3, bias_y)

    # vdd: first unit's bottom end down to the well tap
    x = centre[first]
    d.via(x, bottom_y, "met1", "met2")
    d.wire("met2", [(x, bottom_y), (x, ntap_y + 0.2)], 0.26)
    d.via(x, ntap_y + 0.2, "met1", "met2")
    d.label("met1", "vdd", 1.5, ntap_y + 0.2)

    # vss: array tap down the right edge to the lower tap
    x = right - 0.4
    for y in (array_tap + 0.2, ptap_y - 0.2):
        d.via(x, y, "met1", "met2")
    d.wire("met2", [(x, array_tap + 0.2), (x, ptap_y - 0.2)], 0.26)
    d.label("met1", "vss", 1.5, ptap_y - 0.2)

    d.finish()
    return d
