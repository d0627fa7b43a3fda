# Bias reference layout
from devices import Drawing, mim, mos, res_high_po, rise, tap

# resistor array: end dummies, then 38 active segments with Rb at these active positions
SEGMENT_L = 105.0
SEGMENT_W = 0.69
SEGMENT_PITCH = 1.0
END_DUMMIES = 2
ACTIVE = 38
RB_AT = (2, 7, 12, 17, 20, 25, 30, 35)
R_Y = 3.0

# unit array, bottom row first: A XM1, B an XM2 unit, C an XMb copy, D dummy; a thin dummy row below and above
UNIT_MAP = ["CBC", "BBB", "DAD", "BBB", "CBC"]
UNITS = {"A": ("vdd", "drain1"), "B": ("degenerated", "drain2"), "C": ("vdd", "drainb"), "D": ("vdd", "vdd")}
UNIT_W, UNIT_L, DUMMY_W = 20.0, 2.0, 2.0
SLOT_X, ROW_Y = 7.6, 21.8
WELL_GAP = 1.4
XA = 44.2
Y_DUMMY = 0.5

# met2 tracks over each unit row, height above the row's diffusion
ROW_TRACKS = {
    "CBC": {"vdd": 3.0, "degenerated": 7.0, "drainb": 11.0, "drain2": 15.0},
    "BBB": {"degenerated": 7.0, "drain2": 15.0},
    "DAD": {"vdd": 3.0, "drain1": 6.5, "drain2": 8.5, "drainb": 10.5},
}

# rails and long tracks outside the arrays
Y_VSS, Y_VIX, Y_DEG, Y_VDD = -1.4, -0.7, 113.2, 116.6

# third column: lanes (met3 verticals) of the nets that join its rows, right of the cascode block
LANE_NETS = ["vss", "kickn", "kick", "tail", "drive", "mirror", "vix", "sense", "started", "ok", "okb", "enb",
             "en", "pullup"]
LANE_PITCH = 0.9
THIRD_W = 22.0
TRACK_PITCH = 0.6
# Tracks are as wide as a via2 pad, so that a via1 and a via2 side by side on one track leave no notch narrower
# than the met2 spacing.
TRACK_W = 0.38

# rows of the third column, bottom up: rail net, devices (name, kind, w, l, fingers, column nets, gate net),
# source-drain tracks from the rail up, gate tracks from the gate contacts up
LOWER_ROWS = [
    ("vss", [("XMst1", "nfet", 0.6, 20.0, 1, ["gate", "kickn"], "kick")],
     ["gate", "kickn"], ["kick"]),
    ("vss", [("XMst2", "nfet", 0.6, 20.0, 1, ["kickn", "vss"], "kick")],
     ["kickn"], ["kick"]),
    ("vss", [("XM3, XM4", "nfet", 2.0, 8.0, 2, ["core", "vss", "gate"], "core"),
             ("XMi1n", "nfet", 1.68, 0.5, 1, ["vss", "started"], "sense"),
             ("XMi3n", "nfet", 1.68, 0.5, 1, ["ok", "vss"], "okb")],
     ["core", "gate", "started", "ok"], ["core", "sense", "okb"]),
    ("vss", [("XMt", "nfet", 2.0, 8.0, 1, ["tail", "vss"], "core"),
             ("XMsn", "nfet", 1.0, 8.0, 1, ["vss", "sense"], "core"),
             ("XMk3", "nfet", 0.42, 0.5, 1, ["vss", "kick"], "enb"),
             ("XMk4", "nfet", 0.42, 0.5, 1, ["kick", "vss"], "ok")],
     ["tail", "sense", "kick"], ["core", "enb", "ok"]),
    ("vss", [("XMcs", "nfet", 0.42, 8.0, 1, ["cascode", "vss"], "core"),
             ("XMstc", "nfet", 0.42, 4.0, 1, ["vss", "cascode"], "kick"),
             ("XMpa", "nfet_lvt", 4.0, 1.0, 1, ["mirror", "tail"], "vref"),
             ("XMpb", "nfet_lvt", 4.0, 1.0, 1, ["tail", "drive"], "vifb"),
             ("XMvi", "nfet", 4.0, 1.0, 1, ["iu", "vix"], "drive")],
     ["cascode", "mirror", "tail", "drive", "iu", "vix"], ["core", "kick", "vref", "vifb", "drive"]),
    ("vss", [("XMoffd", "nfet", 0.42, 0.5, 1, ["vss", "drive"], "enb"),
             ("XMoffn", "nfet", 0.42, 0.5, 1, ["vss", "core"], "enb"),
             ("XMenn", "nfet", 0.42, 0.5, 1, ["vss", "enb"], "en"),
             ("XMi2n", "nfet", 0.42, 0.5, 1, ["vss", "okb"], "started")],
     ["drive", "core", "enb", "okb"], ["enb", "en", "started"]),
]
UPPER_ROWS = [
    ("vdd", [("XMcd", "pfet_lvt", 0.42, 8.0, 1, ["cascode", "vdd"], "cascode"),
             ("XMla, XMlb", "pfet_lvt", 1.0, 4.0, 2, ["mirror", "vdd", "drive"], "mirror"),
             ("XMsp", "pfet_lvt", 2.0, 2.0, 1, ["vdd", "pullup"], "gate")],
     ["cascode", "mirror", "drive", "pullup"], ["cascode", "mirror", "gate"]),
    ("vdd", [("XMsk", "pfet", 0.42, 0.5, 1, ["pullup", "sense"], "kick"),
             ("XMsr", "pfet", 0.42, 0.5, 1, ["sense", "vdd"], "en"),
             ("XMenp", "pfet", 0.42, 0.5, 1, ["vdd", "enb"], "en"),
             ("XMoffp", "pfet", 0.42, 0.5, 1, ["gate", "vdd"], "en"),
             ("XMi1p", "pfet", 0.42, 0.5, 1, ["vdd", "started"], "sense"),
             ("XMi2p", "pfet", 1.68, 0.5, 1, ["okb", "vdd"], "started"),
             ("XMi3p", "pfet", 0.84, 0.5, 1, ["vdd", "ok"], "okb"),
             ("XMk1", "pfet", 0.42, 0.5, 1, ["vdd", "kickp"], "enb"),
             ("XMk2", "pfet", 0.42, 0.5, 1, ["kickp", "kick"], "ok")],
     ["pullup", "sense", "enb", "gate", "started", "okb", "ok", "kickp", "kick"],
     ["en", "kick", "sense", "started", "okb", "enb", "ok"]),
]
DEVICE_GAP = 0.6
LVT_GAP = 1.0


class Lanes:
    """Met3 verticals at fixed x, each joined by via2 to its net's met2 tracks."""

    def __init__(self, d, xs):
        self.d = d
        self.xs = xs
        self.ys = {net: [] for net in xs}

    def tie(self, net, y, bottom="met2"):
        x = self.xs[net]
        self.d.via(x, y, bottom, "met3")
        self.ys[net].append(y)

    def reach(self, net, y):
        self.ys[net].append(y)

    def draw(self):
        for net, ys in self.ys.items():
            if len(ys) > 1:
                self.d.wire("met3", [(self.xs[net], min(ys)), (self.xs[net], max(ys))], 0.3)


def resistors(d):
    """Rb and Rdac interleaved in one row of equal segments; returns the x of each terminal."""
    count = ACTIVE + 2 * END_DUMMIES
    rb = [a + END_DUMMIES for a in RB_AT]
    rdac = [a + END_DUMMIES for a in range(ACTIVE) if a not in RB_AT]
    dummies = list(range(END_DUMMIES)) + list(range(count - END_DUMMIES, count))
    pads = [res_high_po(d, j * SEGMENT_PITCH, R_Y, SEGMENT_L, SEGMENT_W) for j in range(count)]
    bottom_y, top_y = pads[0][0][1], pads[0][1][1]

    # series joins, alternating ends; neighbours in met1, jumps over an Rb segment in met2
    for chain, first, (track_bottom, track_top) in ((rb, 0, (-0.5, 0.5)), (rdac, 1, (0.5, -0.5))):
        for k in range(len(chain) - 1):
            end = (k + first) % 2
            j1, j2 = chain[k], chain[k + 1]
            x1, y = pads[j1][end]
            x2 = pads[j2][end][0]
            if j2 - j1 == 1:
                d.box("met1", x1 - 0.145, y - 0.15, x2 + 0.145, y + 0.15)
            else:
                ty = y + (track_top if end else track_bottom)
                for x in (x1, x2):
                    d.via(x, ty, "met1", "met2")
                d.wire("met2", [(x1, ty), (x2, ty)], 0.2)

    # dummies shorted over their bodies, to vss below
    for j in dummies:
        x = pads[j][0][0]
        rise(d, x, bottom_y, top_y)
        rise(d, x, Y_VSS, bottom_y)
        d.via(x, Y_VSS, "met1", "met2")

    # terminals: Rb from vdd at the top to degenerated at the top, Rdac from vix at the bottom to vss at the bottom
    ends = {"vdd": (rb[0], 1, Y_VDD), "degenerated": (rb[-1], 1, Y_DEG),
            "vix": (rdac[0], 0, Y_VIX), "vss": (rdac[-1], 0, Y_VSS)}
    terminals = {}
    for net, (j, end, y) in ends.items():
        x, py = pads[j][end]
        rise(d, x, py, y)
        d.via(x, y, "met1", "met2")
        terminals[net] = x
    return terminals


def unit_array(d):
    """XM1, the eight XM2 units and the four XMb copies in one array, each unit in its own well with its tap."""
    rows = [("dummy", Y_DUMMY, DUMMY_W)]
    y = Y_DUMMY + DUMMY_W + 0.18 + WELL_GAP + 0.18
    for index, kinds in enumerate(UNIT_MAP):
        rows.append((kinds, y + index * ROW_Y, UNIT_W))
    rows.append(("dummy", rows[-1][1] + UNIT_W + 0.18 + WELL_GAP + 0.18, DUMMY_W))

    x_deg, x_vdd = XA - 1.4, XA - 0.6
    x_gate = XA + (6.175 + SLOT_X) / 2
    x_drain2 = x_gate + SLOT_X
    x_drainb = x_drain2 + SLOT_X
    spines = {"degenerated": x_deg, "vdd": x_vdd, "gate": x_gate, "drain2": x_drain2, "drainb": x_drainb}
    spine_ys = {net: [] for net in spines}
    gate_tracks = []
    middle = {}

    for kinds, y, w in rows:
        tracks = {"vdd": 1.0} if kinds == "dummy" else ROW_TRACKS[kinds]
        points = {net: [] for net in tracks}
        gate_points = []
        for c in range(3):
            kind = "D" if kinds == "dummy" else kinds[c]
            source, drain = UNITS[kind]
            left = XA + c * SLOT_X
            tap(d, left + 0.215, y, left + 0.625, y + w, "ntap")
            d.box("nwell", left, y - 0.18, left + 6.175, y + w + 0.18)
            m = mos(d, left + 1.125, y, w, UNIT_L, 2, "pfet_lvt", gate="top")
            s0, dc, s1 = m["columns"]
            for x, net in ((left + 0.42, source), (s0, source), (s1, source), (dc, drain)):
                d.via(x, y + tracks[net], "met1", "met2")
                points[net].append(x)
            gx, gy = m["gate"]
            if kind == "D":
                rise(d, dc, y + w - 0.2, gy)
            else:
                d.via(gx, gy, "met1", "met2")
                gate_points.append(gx)

        if kinds == "DAD":
            middle = {net: xs + ([spines[net]] if net in spines else []) for net, xs in points.items()}

        # row tracks to the spines
        for net, offset in tracks.items():
            xs = points[net]
            if net in spines:
                xs = xs + [spines[net]]
                spine_ys[net].append(y + offset)
            if len(xs) > 1:
                d.wire("met2", [(min(xs), y + offset), (max(xs), y + offset)], 0.3)
        if gate_points:
            gy = y + w + 0.375
            spine_ys["gate"].append(gy)
            gate_tracks.append((gy, min(gate_points + [x_gate]), max(gate_points + [x_gate])))

    for gy, x1, x2 in gate_tracks:
        d.wire("met2", [(x1, gy), (x2, gy)], 0.3)
    for net, x in spines.items():
        for sy in spine_ys[net]:
            d.via(x, sy, "met2", "met3")
    return rows, spines, spine_ys, middle


def cascode_block(d, x3, y2, lanes, middle):
    """XMc1, XMc2 and XMcb beside the middle unit row, sources on its drain tracks."""
    top, w = y2 + 15.0, 10.0
    c1 = mos(d, x3 + 0.18, top - w, w, 1.0, 1, "pfet_lvt", gate="top")
    c2 = mos(d, c1["right"] + DEVICE_GAP, top - w, w, 1.0, 1, "pfet_lvt", gate="top")
    cb = mos(d, c2["right"] + DEVICE_GAP, top - w, w, 1.0, 2, "pfet_lvt", gate="top")
    tracks = ROW_TRACKS["DAD"]
    for device, nets in ((c1, ["drain1", "gate"]), (c2, ["drain2", "core"]), (cb, ["drainb", "ib1", "drainb"])):
        for x, net in zip(device["columns"], nets):
            if net in tracks:
                d.via(x, y2 + tracks[net], "met1", "met2")
                d.wire("met2", [(min(middle[net]), y2 + tracks[net]), (x, y2 + tracks[net])], 0.3)
            else:
                d.via(x, y2 + 13.0, "met1", "met3")
    gy = c1["gate"][1]
    d.wire("met1", [(c1["gate"][0], gy), (cb["gate"][0], gy)], 0.26)
    tx = cb["right"] + 0.5
    tap(d, tx, top - w, tx + 0.41, top, "ntap")
    d.box("nwell", x3, top - w - 0.18, tx + 0.41 + 0.215, top + 0.18)
    xs = {"gate": c1["columns"][1], "core": c2["columns"][1], "ib1": cb["columns"][1],
          "cascode": (c1["columns"][1] + c2["columns"][1]) / 2, "vdd": tx + 0.205}
    lanes.xs.update(xs)
    for net in xs:
        lanes.ys.setdefault(net, [])
    for net in ("gate", "core", "ib1"):
        lanes.reach(net, y2 + 13.0)
    d.via(xs["cascode"], gy, "met1", "met3")
    lanes.reach("cascode", gy)
    d.via(xs["vdd"], top - w / 2, "met1", "met3")
    lanes.reach("vdd", top - w / 2)


def device_row(d, x3, x_end, y_rail, spec, lanes, labels):
    """One row of the third column; returns the y where the next row's rail may start."""
    rail, devices, sd_nets, gate_nets = spec
    rail_top = y_rail + 0.41
    sd_y = {net: rail_top + 0.45 + index * TRACK_PITCH for index, net in enumerate(sd_nets)}
    top = max(sd_y.values()) + 0.5 + max(w for _, _, w, *_ in devices)
    gate_y = {net: top + 0.375 + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
    points = {}

    x = x3 + 0.4
    previous = None
    for name, kind, w, l, nf, nets, gate_net in devices:
        if previous is not None:
            x += LVT_GAP if previous.endswith("lvt") != kind.endswith("lvt") else DEVICE_GAP
        m = mos(d, x, top - w, w, l, nf, kind, gate="top")
        for cx, net in zip(m["columns"], nets):
            if net == rail:
                rise(d, cx, y_rail + 0.2, top - w + 0.2)
            else:
                rise(d, cx, sd_y[net], top - w + 0.2)
                d.via(cx, sd_y[net], "met1", "met2")
                points.setdefault(("sd", net), []).append(cx)
        gx, gy = m["gate"]
        if gate_y[gate_net] > gy + 0.01:
            rise(d, gx, gy, gate_y[gate_net])
        d.via(gx, gate_y[gate_net], "met1", "met2")
        points.setdefault(("gate", gate_net), []).append(gx)
        x = m["right"]
        previous = kind

    # tracks, to their lanes
    for (channel, net), xs in points.items():
        y = (sd_y if channel == "sd" else gate_y)[net]
        if net in lanes.xs:
            lanes.tie(net, y)
            xs = xs + [lanes.xs[net]]
        if len(xs) > 1:
            d.wire("met2", [(min(xs), y), (max(xs), y)], TRACK_W)
        labels.setdefault(net, (xs[0], y))

    # rail along the row, to its lane
    tap(d, x3 + 0.1, y_rail, x_end, rail_top, "ptap" if rail == "vss" else "ntap")
    lanes.tie(rail, y_rail + 0.205, bottom="met1")
    if rail == "vdd":
        d.box("nwell", x3, y_rail - 0.2, x_end + 0.2, top + 0.2)
    if x > x_end - 0.2:
        raise SystemExit(f"bias_ref: row at {y_rail} ends at {x:.2f}, past {x_end - 0.2:.2f}")
    return max(gate_y.values()) + 0.8


def draw(layout):
    d = Drawing(layout, "bias_ref")

    # resistor array
    terminals = resistors(d)

    # unit array and its spines
    rows, spines, spine_ys, middle = unit_array(d)
    y2 = rows[3][1]
    x_right = XA + 2 * SLOT_X + 6.175
    x3 = x_right + WELL_GAP

    # lanes of the third column
    lane_x0 = x3 + 9.2
    lanes = Lanes(d, {net: lane_x0 + index * LANE_PITCH for index, net in enumerate(LANE_NETS)})
    x_end = x3 + THIRD_W
    cascode_block(d, x3, y2, lanes, middle)
    labels = {}

    # middle row's gate track on to the gate lane
    gy = y2 + UNIT_W + 0.375
    d.wire("met2", [(spines["gate"], gy), (lanes.xs["gate"], gy)], 0.3)
    lanes.tie("gate", gy)

    # rows below and above the cascode block
    y = 0.3
    for spec in LOWER_ROWS:
        y = device_row(d, x3, x_end, y, spec, lanes, labels)
    if y > y2 + 4.0:
        raise SystemExit(f"bias_ref: lower rows reach {y:.2f}, past the cascode block at {y2 + 4.0:.2f}")
    y = gy + 1.2
    for spec in UPPER_ROWS:
        y = device_row(d, x3, x_end, y, spec, lanes, labels)
    if y > Y_VDD - 0.6:
        raise SystemExit(f"bias_ref: upper rows reach {y:.2f}, past the vdd track")

    # global rails and the vix track
    d.wire("met2", [(0.0, Y_VSS), (lanes.xs["vss"], Y_VSS)], 0.5)
    lanes.tie("vss", Y_VSS)
    d.wire("met2", [(terminals["vix"], Y_VIX), (lanes.xs["vix"], Y_VIX)], 0.3)
    lanes.tie("vix", Y_VIX)
    d.wire("met2", [(terminals["vdd"], Y_VDD), (lanes.xs["vdd"], Y_VDD)], 0.5)
    lanes.tie("vdd", Y_VDD)
    d.wire("met2", [(terminals["degenerated"], Y_DEG), (spines["degenerated"], Y_DEG)], 0.3)
    for net, y_end in (("vdd", Y_VDD), ("degenerated", Y_DEG)):
        d.via(spines[net], y_end, "met2", "met3")
        spine_ys[net].append(y_end)
    for net, x in spines.items():
        ys = spine_ys[net]
        d.wire("met3", [(x, min(ys)), (x, max(ys))], 0.3)

    # MIMs over the resistors, centred on the array so that they cover it symmetrically: Cc with its bottom
    # plate to vss below, Cs with its bottom plate to vdd above, top plates to their lanes in met4
    axis = ((ACTIVE + 2 * END_DUMMIES - 1) * SEGMENT_PITCH + SEGMENT_W) / 2
    for size, y, y_plate, net, y_net in ((16.0, 8.0, Y_VSS, "drive", 16.0), (6.0, 100.0, Y_VDD, "sense", 103.0)):
        cap = mim(d, axis - size / 2, y, size, size)
        tab = axis - size / 2 + 1.5
        if y_plate < y:
            d.box("met3", tab - 0.5, y_plate - 0.25, tab + 0.5, cap["bottom"] + 0.5)
        else:
            d.box("met3", tab - 0.5, cap["top"] - 0.5, tab + 0.5, y_plate + 0.25)
        d.via(tab, y_plate, "met2", "met3")
        d.wire("met4", [(cap["right"] - 1.0, y_net), (lanes.xs[net], y_net)], 0.6)
        d.via(lanes.xs[net], y_net, "met3", "met4")
        lanes.reach(net, y_net)
    lanes.draw()

    # ports
    d.label("met2", "vss", 0.5, Y_VSS)
    d.label("met2", "vdd", terminals["vdd"] + 1.0, Y_VDD)
    d.label("met2", "vix", terminals["vix"] + 1.0, Y_VIX)
    d.label("met3", "ib1", lanes.xs["ib1"], y2 + 13.0)
    for net in ("en", "ok"):
        d.label("met3", net, lanes.xs[net], max(lanes.ys[net]))
    for net in ("iu", "vref", "vifb"):
        d.label("met2", net, *labels[net])

    d.finish()
    return d
