# Offset latch layout
import klayout.db as db

from devices import Drawing, drop, mos, res_high_po, rise, strap, tap

SEGMENTS = 12
SEGMENT_L = 16.0
SEGMENT_PITCH = 0.6
RES_X = 8.8
LINK_X = 7.2
VSS_X = 6.5
TAP_X = 6.7
SHIELD_X = 5.8

# rows and tracks, bottom to top
Y_VDD_LOW = -3.8
Y_REPLICA = -2.6
Y_NB = -2.9
Y_TAP0 = 0.0
Y_AT = 1.0
Y_BIAS = 1.6
Y_NBIAS = 2.975
Y_EN = 4.0
Y_IN = 4.6
Y_PAIR = 5.6
Y_AS = 8.5
Y_AP = 9.1
Y_TAP1 = 9.7
Y_INPUT = 11.0
Y_TAIL = 13.4
Y_CROSS_TOP = 15.0
Y_SHIELD = (16.2, 18.0)
Y_OUT = (16.8, 17.4)
Y_PMOS = 19.0
Y_PTRACK = 20.4
Y_NTAP = 21.0
Y_SR_TRACK = 21.85
Y_SR_PMOS = 22.2
Y_SR_RESET = 24.9
Y_Q = (25.6, 26.2)
Y_SR_NMOS = 27.275
Y_SR_NTRACK = 28.1
Y_TAP3 = 28.6


def gate_line(d, device_low, device_high):
    """Met1 from the gate contact of one row to the one above."""
    x, y1 = device_low["gate"]
    _, y2 = device_high["gate"]
    rise(d, x, y1, y2)


def riser(d, x, y1, y2):
    """Met3 column between two landings."""
    d.wire("met3", [(x, y1), (x, y2)], 0.3)


def draw_half(d):
    """The side of inp, ap, dp, outp, reset and q, right of the axis; the other side is its mirror image."""
    # bias row: three tail-mirror fingers, gates above
    tail = mos(d, 1.9, Y_BIAS, 1.0, 1.0, 3, "nfet", gate="top")
    for x in tail["sources"]:
        rise(d, x, Y_BIAS + 0.3, Y_TAP0 + 0.2)
    for x in tail["drains"]:
        drop(d, x, Y_BIAS + 0.3, Y_AT)
    strap(d, Y_AT, 0.0, tail["drains"][-1])
    d.via(*tail["gate"], "met1", "met2")
    strap(d, Y_NBIAS, 0.0, tail["gate"][0])

    # preamplifier pair, gates below, source strap across the axis
    pair = mos(d, 1.7, Y_PAIR, 2.0, 0.5, 2, "nfet", gate="bottom")
    top = Y_PAIR + 2.0
    for x in pair["sources"]:
        drop(d, x, top - 0.3, Y_AS)
    strap(d, Y_AS, 0.0, pair["sources"][-1])
    gx, gy = pair["gate"]
    drop(d, gx, gy, Y_IN)
    strap(d, Y_IN, gx, TAP_X - 0.7)
    ax = pair["drains"][0]
    drop(d, ax, top - 0.3, Y_AP)

    # join the two lower substrate taps outside the rows
    rise(d, VSS_X, Y_TAP0 + 0.2, Y_TAP1 + 0.2)

    # latch input device, gate below from ap
    input_ = mos(d, 1.0, Y_INPUT, 2.0, 0.5, 1, "nfet", gate="bottom")
    ix, iy = input_["gate"]
    d.wire("met2", [(ax, Y_AP), (ix, Y_AP), (ix, iy)])
    d.via(ix, iy, "met1", "met2")
    strap(d, Y_AP, ax, LINK_X)
    d.via(LINK_X, Y_AP, "met1", "met2")
    tail_x, dp_x = input_["columns"]
    drop(d, tail_x, Y_INPUT + 1.7, Y_TAIL)
    strap(d, Y_TAIL, 0.0, tail_x)
    drop(d, dp_x, Y_INPUT + 1.7, Y_TAIL)

    # regeneration nmos and output inverter nmos, top-aligned, gates above
    cross_n = mos(d, 2.45, Y_CROSS_TOP - 1.0, 1.0, 0.15, 1, "nfet", gate="top")
    inverter_n = mos(d, 4.7, Y_CROSS_TOP - 0.42, 0.42, 0.15, 1, "nfet", gate="top")
    source_x, out_x = cross_n["columns"]
    drop(d, source_x, Y_CROSS_TOP - 0.7, Y_TAIL)
    rise(d, out_x, Y_CROSS_TOP - 0.7, Y_TAIL)
    d.via(out_x, Y_TAIL, "met1", "met3")
    inverter_vss, reset_x = inverter_n["columns"]
    rise(d, inverter_vss, Y_CROSS_TOP - 0.2, Y_TAP1 + 0.2)
    rise(d, reset_x, Y_CROSS_TOP - 0.2, Y_TAIL)
    d.via(reset_x, Y_TAIL, "met1", "met3")

    # pmos row: drain precharge, regeneration pmos, output precharge, inverter pmos; gates below
    clear = mos(d, 1.0, Y_PMOS, 0.42, 0.15, 1, "pfet", gate="bottom")
    cross_p = mos(d, 2.45, Y_PMOS, 1.0, 0.15, 1, "pfet", gate="bottom")
    precharge = mos(d, 3.5, Y_PMOS, 0.42, 0.15, 1, "pfet", gate="bottom")
    inverter_p = mos(d, 4.7, Y_PMOS, 0.84, 0.15, 1, "pfet", gate="bottom")
    for device, vdd_column in ((clear, 0), (cross_p, 0), (precharge, 1), (inverter_p, 0)):
        rise(d, device["columns"][vdd_column], Y_PMOS + 0.2, Y_NTAP + 0.2)
    dp_p = clear["columns"][1]
    rise(d, dp_p, Y_PMOS + 0.2, Y_PTRACK)
    d.via(dp_p, Y_PTRACK, "met1", "met3")
    rise(d, out_x, Y_PMOS + 0.2, Y_PTRACK)
    d.via(out_x, Y_PTRACK, "met1", "met3")
    drop(d, precharge["columns"][0], Y_PMOS + 0.2, Y_PTRACK)
    strap(d, Y_PTRACK, out_x, precharge["columns"][0])
    rise(d, reset_x, Y_PMOS + 0.2, Y_PTRACK)
    d.via(reset_x, Y_PTRACK, "met1", "met3")

    # dp: input drain and regeneration source below, precharge above, one met3 column
    strap(d, Y_TAIL, dp_p, source_x)
    d.via(dp_p, Y_TAIL, "met2", "met3")
    d.box("met2", dp_p - 0.14, Y_TAIL - 0.185, dp_x + 0.13, Y_TAIL + 0.185)
    riser(d, dp_p, Y_TAIL, Y_PTRACK)
    riser(d, out_x, Y_TAIL, Y_PTRACK)

    # gate lines between the rows: outm on the regeneration pair, outp on the inverter
    gate_line(d, cross_n, cross_p)
    gate_line(d, inverter_n, inverter_p)

    # clock strap under the pmos row, to both precharge gates and across the axis
    for device in (clear, precharge):
        d.via(*device["gate"], "met1", "met2")
    strap(d, clear["gate"][1], 0.0, precharge["gate"][0])

    # shields above and below the crossing tracks, tied to the middle substrate tap
    rise(d, SHIELD_X, Y_TAP1 + 0.2, Y_SHIELD[1])
    for y in Y_SHIELD:
        strap(d, y, 0.0, SHIELD_X)
        d.via(SHIELD_X, y, "met1", "met2")

    # well over both pmos rows
    d.box("nwell", 0.0, Y_PMOS - 0.2, SHIELD_X, Y_SR_PMOS + 1.68 + 0.2)

    # SR latch pmos: stack from vdd through the qb gate, then the reset gate to q; gates above
    stack_qb = mos(d, 1.0, Y_SR_PMOS, 1.68, 0.15, 1, "pfet", gate="top")
    stack_reset = mos(d, 3.6, Y_SR_PMOS, 1.68, 0.15, 1, "pfet", gate="top")
    rise(d, stack_qb["columns"][0], Y_SR_PMOS + 0.3, Y_NTAP + 0.2)
    drop(d, stack_qb["columns"][1], Y_SR_PMOS + 0.3, Y_SR_TRACK)
    drop(d, stack_reset["columns"][0], Y_SR_PMOS + 0.3, Y_SR_TRACK)
    strap(d, Y_SR_TRACK, stack_qb["columns"][1], stack_reset["columns"][0])
    q_x = stack_reset["columns"][1]
    rise(d, q_x, Y_SR_PMOS + 0.3, Y_SR_TRACK)
    d.via(q_x, Y_SR_TRACK, "met1", "met3")

    # SR latch nmos under the same gates; gates below
    pull_qb = mos(d, 1.0, Y_SR_NMOS, 0.42, 0.15, 1, "nfet", gate="bottom")
    pull_reset = mos(d, 3.6, Y_SR_NMOS, 0.42, 0.15, 1, "nfet", gate="bottom")
    for device in (pull_qb, pull_reset):
        rise(d, device["columns"][0], Y_SR_NMOS + 0.2, Y_TAP3 + 0.2)
    drop(d, pull_qb["columns"][1], Y_SR_NMOS + 0.2, Y_SR_NTRACK)
    rise(d, q_x, Y_SR_NMOS + 0.2, Y_SR_NTRACK)
    d.via(q_x, Y_SR_NTRACK, "met1", "met3")
    strap(d, Y_SR_NTRACK, pull_qb["columns"][1], q_x)
    riser(d, q_x, Y_SR_TRACK, Y_SR_NTRACK)
    gate_line(d, stack_qb, pull_qb)
    gate_line(d, stack_reset, pull_reset)

    # reset: inverter drains to the SR latch's reset gates
    riser(d, reset_x, Y_TAIL, Y_SR_RESET)
    d.via(reset_x, Y_SR_RESET, "met2", "met3")
    rx = stack_reset["gate"][0]
    strap(d, Y_SR_RESET, rx, reset_x)
    d.via(rx, Y_SR_RESET, "met1", "met2")

    # vss: met3 from the middle tap to the top one
    for y in (Y_TAP1 + 0.2, Y_TAP3 + 0.2):
        d.via(VSS_X, y, "met1", "met3")
    riser(d, VSS_X, Y_TAP1 + 0.2, Y_TAP3 + 0.2)

    # load: serpentine of res_high_po, ap at the inner foot, vdd at the outer one
    ry0 = 1.5
    pads = [res_high_po(d, RES_X + index * SEGMENT_PITCH - 0.175, ry0, SEGMENT_L, w=0.35)
            for index in range(SEGMENTS)]
    for index in range(SEGMENTS - 1):
        end = 1 if index % 2 == 0 else 0
        (x1, y1), (x2, _) = pads[index][end], pads[index + 1][end]
        d.wire("met1", [(x1, y1), (x2, y1)], 0.26)
    fx, fy = pads[0][0]
    d.wire("met1", [(LINK_X, Y_AP), (LINK_X, fy), (fx, fy)], 0.26)

    # vdd: from the outer foot up to the well tap and down to the replica's tap
    vx, vy = pads[-1][0]
    d.via(vx, vy, "met1", "met3")
    rail = Y_NTAP + 0.2
    d.wire("met3", [(vx, vy), (vx, rail), (TAP_X + 0.6, rail)], 0.3)
    d.via(TAP_X + 0.6, rail, "met1", "met3")
    rise(d, vx, vy, Y_VDD_LOW + 0.2)
    d.box("met1", 0.0, Y_VDD_LOW, vx + 0.13, Y_VDD_LOW + 0.41)

    return {"tail": tail, "cross_n": cross_n, "cross_p": cross_p, "inverter_n": inverter_n, "out_x": out_x,
            "q_x": q_x, "stack_qb": stack_qb, "pair": pair, "clear": clear}


def axis_device(layout, d, name, cy, w, l, kind):
    """One finger across the axis, turned a quarter so that its drain and source are mirror images.

    The gate is contacted at both ends, so the device is symmetric about the axis. Returns the centres of the
    lower and upper columns and of the two gate contacts.
    """
    part = Drawing(layout, name)
    length = 0.58 + l
    x0 = cy - length / 2
    device = mos(part, x0, -w / 2, w, l, 1, kind, gate="top")
    gx1, gx2 = x0 + 0.29, x0 + 0.29 + l
    gcx = (gx1 + gx2) / 2
    by1, by2 = -w / 2 - 0.55, -w / 2 - 0.2
    part.box("poly", gx1, by1, gx2, -w / 2)
    part.box("poly", min(gx1, gcx - 0.165), by1, max(gx2, gcx + 0.165), by2)
    gcy = (by1 + by2) / 2
    part.box("licon", gcx - 0.085, gcy - 0.085, gcx + 0.085, gcy + 0.085)
    part.box("npc", gcx - 0.185, gcy - 0.185, gcx + 0.185, gcy + 0.185)
    part.box("li", gcx - 0.165, gcy - 0.085, gcx + 0.165, gcy + 0.085)
    part.box("mcon", gcx - 0.085, gcy - 0.085, gcx + 0.085, gcy + 0.085)
    part.box("met1", gcx - 0.145, gcy - 0.145, gcx + 0.145, gcy + 0.145)
    d.cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    _, top_gate = device["gate"]
    return {"columns": device["columns"], "gates": [(-top_gate, gcx), (top_gate, gcx)]}


def crossing(d, y, own_x, via_x, far_x):
    """One output's track across the axis: its own inverter's gate line, its riser, the far side's gate line."""
    strap(d, y, far_x, own_x)
    d.via(own_x, y, "met1", "met2")
    d.via(via_x, y, "met2", "met3")
    d.via(far_x, y, "met1", "met2")


def draw(layout):
    d = Drawing(layout, "sa_latch")

    # balanced half, placed as drawn and mirrored about the axis
    half = Drawing(layout, "sa_latch_half")
    p = draw_half(half)
    d.cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans()))
    d.cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans(db.Trans.M90, 0, 0)))

    # taps across both halves, centred so that their cuts are symmetric too
    for y, kind, reach in ((Y_TAP0, "ptap", TAP_X), (Y_TAP1, "ptap", TAP_X), (Y_NTAP, "ntap", TAP_X + 0.8),
                           (Y_TAP3, "ptap", TAP_X)):
        tap(d, -reach, y, reach, y + 0.41, kind)

    # tail diode on the axis, drain up to its gate
    diode = mos(d, -1.435, Y_BIAS, 1.0, 1.0, 2, "nfet", gate="top")
    for x in diode["sources"]:
        rise(d, x, Y_BIAS + 0.3, Y_TAP0 + 0.2)
    rise(d, 0.0, Y_BIAS + 0.5, Y_NBIAS)
    d.via(0.0, Y_NBIAS, "met1", "met2")

    # preamplifier enable on the axis: at below to the tail mirror, as above to the pair's sources
    enable = axis_device(layout, d, "sa_latch_enable", 6.44, 1.0, 0.5, "nfet")
    at_y, as_y = enable["columns"]
    d.via(0.0, at_y, "met1", "met3")
    riser(d, 0.0, at_y, Y_AT)
    d.via(0.0, Y_AT, "met2", "met3")
    rise(d, 0.0, as_y, Y_AS)
    d.via(0.0, Y_AS, "met1", "met2")
    for gx, gy in enable["gates"]:
        drop(d, gx, gy, Y_EN)
    en_x = 4.4
    strap(d, Y_EN, enable["gates"][0][0], en_x)
    d.label("met2", "en", 2.0, Y_EN)

    # latch tail on the axis, gate below; clock up the axis to the precharge strap
    tail = mos(d, -0.585, Y_INPUT, 1.0, 0.15, 2, "nfet", gate="bottom")
    for x in tail["sources"]:
        rise(d, x, Y_INPUT + 0.3, Y_TAP1 + 0.2)
    drop(d, 0.0, Y_INPUT + 0.7, Y_TAIL)
    gx, gy = tail["gate"]
    clock_y = p["clear"]["gate"][1]
    d.via(gx, gy, "met1", "met3")
    riser(d, 0.0, gy, clock_y)
    d.via(0.0, clock_y, "met2", "met3")
    d.label("met2", "clk", 0.7, clock_y)

    # cross-coupling
    # Each output crosses the axis on its own met2 track between the two vss shields, the outm track the mirror
    # image of the outp track one pitch higher, so both see the same metal, crossings and neighbours.
    g = p["cross_n"]["gate"][0]
    inverter = p["inverter_n"]["gate"][0]
    crossing(d, Y_OUT[0], inverter, p["out_x"], -g)
    crossing(d, Y_OUT[1], -inverter, -p["out_x"], g)

    # SR latch's cross-coupling, the same way without shields
    sg = p["stack_qb"]["gate"][0]
    q_x = p["q_x"]
    strap(d, Y_Q[0], -sg, q_x)
    d.via(q_x, Y_Q[0], "met2", "met3")
    d.via(-sg, Y_Q[0], "met1", "met2")
    strap(d, Y_Q[1], -q_x, sg)
    d.via(-q_x, Y_Q[1], "met2", "met3")
    d.via(sg, Y_Q[1], "met1", "met2")
    d.label("met3", "q", q_x, 23.0)
    d.label("met3", "qb", -q_x, 23.0)

    # replica of a stage-1 mirror finger under the bias row, its own well tap below
    replica = mos(d, -1.29, Y_REPLICA, 1.0, 2.0, 1, "pfet_lvt", gate="top")
    tap(d, -1.6, Y_VDD_LOW, 1.6, Y_VDD_LOW + 0.41, "ntap")
    d.box("nwell", -1.8, Y_VDD_LOW - 0.2, 1.8, Y_REPLICA + 1.18)
    vdd_x, nb_x = replica["columns"]
    rise(d, vdd_x, Y_REPLICA + 0.3, Y_VDD_LOW + 0.2)
    drop(d, nb_x, Y_REPLICA + 0.3, Y_NB)

    # bias switch beside it: nb to nbias, gate on en
    switch = mos(d, 2.5, Y_REPLICA, 0.42, 0.15, 1, "nfet", gate="top")
    switch_nb, switch_nbias = switch["columns"]
    drop(d, switch_nb, Y_REPLICA + 0.2, Y_NB)
    strap(d, Y_NB, nb_x, switch_nb)
    drop(d, switch_nbias, Y_REPLICA + 0.2, Y_NB)
    nbias_x = 3.6
    strap(d, Y_NB, switch_nbias, nbias_x)
    d.via(nbias_x, Y_NB, "met2", "met3")
    riser(d, nbias_x, Y_NB, Y_NBIAS)
    d.via(nbias_x, Y_NBIAS, "met2", "met3")
    d.box("met2", nbias_x - 0.14, Y_NBIAS - 0.185, p["tail"]["gate"][0] + 0.13, Y_NBIAS + 0.185)
    sx, sy = switch["gate"]
    d.via(sx, sy, "met1", "met2")
    strap(d, sy, sx, en_x)
    for y in (sy, Y_EN):
        d.via(en_x, y, "met2", "met3")
    riser(d, en_x, sy, Y_EN)

    # inn to the replica's gate, down the left of the diode
    inn_x = -1.6
    strap(d, Y_IN, -p["pair"]["gate"][0], inn_x)
    d.via(inn_x, Y_IN, "met2", "met3")
    rx, ry = replica["gate"]
    riser(d, inn_x, Y_IN, ry)
    d.via(inn_x, ry, "met2", "met3")
    strap(d, ry, inn_x, rx)
    d.via(rx, ry, "met1", "met2")

    # ports
    d.label("met2", "inp", TAP_X - 0.7, Y_IN)
    d.label("met2", "inn", -(TAP_X - 0.7), Y_IN)
    d.label("met1", "vss", 5.0, Y_TAP0 + 0.2)
    d.label("met1", "vdd", 5.0, Y_NTAP + 0.2)

    d.cell.flatten(-1, True)
    d.finish()
    return d
