# Second stage layout
from devices import Drawing, mim, mos, res_high_po, tap

CD = 55.0
SEGMENTS = 8
SEGMENT_L = 13.0
SEGMENT_PITCH = 2.0


def draw(layout):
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
