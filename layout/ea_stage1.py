# First stage layout
from devices import Drawing, drop, join, mos, rise, strap, tap

S1_GAP = 0.4
S1_DUMMY_GAP = 0.27
RIGHT = 26.6



def draw(layout):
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
    mnp = mos(d, 8.725 + 0.5, sb, 0.5, 4.0, 1, "nfet", gate="bottom")
    mnq = mos(d, mnp["right"] + 0.5, sb, 0.5, 8.0, 1, "nfet", gate="bottom")
    bar_y = sb - 0.375
    d.box("poly", mnb["left"] + 0.29, sb - 0.55, mnq["right"] - 0.29, sb - 0.2)
    bx = mnb["columns"][0]
    rise(d, bx, sb + 0.5, bar_y)
    d.box("met1", bx - 0.13, bar_y - 0.145, mnb["gate"][0], bar_y + 0.145)
    rise(d, bx, sb + 0.5, sb + 1.6)
    d.label("met1", "bias", bx, sb + 1.4)

    # substrate tap
    pt = -11.6
    px1, px2 = -19.4, 23.6
    tap(d, px1, pt, px2, pt + 0.41, "ptap")
    d.label("met1", "vss", px1 + 1.0, pt + 0.2)
    for x in (sc[1], sc[3], mnb["columns"][1], mnp["columns"][0], mnq["columns"][0]):
        rise(d, x, sb + 0.3, pt + 0.2)

    # bias diodes for the cascodes
    mpc = mos(d, 9.8, kt - 0.42, 0.42, 14.0, 1, "pfet_lvt", gate="top")
    rise(d, mpc["columns"][0], kt - 0.2, rail_y + 0.2)
    drop(d, mpc["columns"][1], kt - 0.2, vcp_y)
    d.via(*mpc["gate"], "met1", "met2")
    # vcn diode in two halves, the upper one under the NMOS cascodes and the lower one beside the sinks
    mnc = mos(d, 9.225, ct - 1.0, 0.42, 13.0, 1, "nfet", gate="bottom")
    drop(d, mnc["columns"][0], ct - 0.8, vcn_y)
    d.via(*mnc["gate"], "met1", "met2")
    mnd = mos(d, 9.225, -7.9, 0.42, 13.0, 1, "nfet", gate="top")
    rise(d, mnd["gate"][0], mnd["gate"][1], vcn_y)
    rise(d, mnc["columns"][1], ct - 0.8, mnd["bottom"] + 0.2)
    rise(d, mnd["columns"][0], mnd["bottom"] + 0.2, pt + 0.2)

    # vcp from its NMOS leg
    qx_vcp = mnq["columns"][1]
    drop(d, qx_vcp, sb + 0.25, sb + 1.2, "met3")
    d.wire("met3", [(qx_vcp, sb + 1.2), (qx_vcp, vcp_y)], 0.3)
    d.via(qx_vcp, vcp_y, "met2", "met3")
    strap(d, vcp_y, centres[0], max(qx_vcp, mpc["columns"][1]))

    # top well tap
    tap(d, -10.6, rail_y, RIGHT, rail_y + 0.41, "ntap")
    d.box("nwell", -10.6, kt - 1.0 - 0.3, RIGHT + 0.4, rail_y + 0.41 + 0.2)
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
    mpb = mos(d, mt["right"] + S1_GAP, ib, 0.51, 2.0, 1, "pfet_lvt", gate="bottom")
    mpq = mos(d, mpb["right"] + S1_GAP, ib, 0.5, 4.0, 1, "pfet_lvt", gate="bottom")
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
    d.via(nx, sb + 0.25, "met1", "met3")
    d.wire("met3", [(nx, sb + 0.25), (nx, vbp_y), (vx, vbp_y)], 0.3)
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
    tap(d, -14.6, bt, RIGHT, bt + 0.41, "ntap")
    d.box("nwell", -14.6, bt - 0.2, RIGHT + 0.4, it + 1.6)

    # ptap down the left side, beside the NMOS switches
    tap(d, px1, bt, px1 + 0.41, pt, "ptap")

    # vdd spine
    spine = RIGHT - 0.2
    for y in (rail_y + 0.2, bt + 0.2):
        d.via(spine, y, "met1", "met3")
    d.wire("met3", [(spine, rail_y + 0.2), (spine, bt + 0.2)], 0.6)

    d.finish()
    return d
