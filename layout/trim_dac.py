# Trim DAC layout
from devices import Drawing, mos, tap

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


def draw(layout):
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
