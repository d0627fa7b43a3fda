# I/O buffer layout
from devices import Drawing, rise, tap
from io_inv import TAP_GAP, inverter, output


def draw(layout):
    d = Drawing(layout, "io_buf")

    # two inverters side by side between the substrate and well taps, PMOS bottoms aligned
    base = 0.41 + TAP_GAP
    n1, p1 = inverter(d, 0.3, base + 0.08, 0.42, 1.0)
    n2, p2 = inverter(d, n1["right"] + 0.8, base, 0.5, 4.0)
    right = p2["right"] + 0.3
    top = max(p1["top"], p2["top"]) + TAP_GAP
    tap(d, 0.0, 0.0, right, 0.41, "ptap")
    tap(d, 0.0, top, right, top + 0.41, "ntap")
    d.box("nwell", -0.18, min(p1["bottom"], p2["bottom"]) - 0.18, right + 0.18, top + 0.59)

    # sources to the rails
    for mn, mp in ((n1, p1), (n2, p2)):
        rise(d, mn["sources"][0], 0.2, mn["top"])
        rise(d, mp["sources"][0], mp["top"] - 0.2, top + 0.2)

    # mid: first stage's drains to the second gate
    gx, gy = n2["gate"]
    output(d, n1, p1, n1["bottom"] + 0.21, p1["bottom"] + 0.5, gy)
    d.via(gx, gy, "met1", "met2")
    d.wire("met2", [(p1["drains"][0], gy), (gx, gy)], 0.26)

    # y: second stage's drains, around the second gate's via
    xn, xp = n2["drains"][0], p2["drains"][0]
    ya, yb = base + 0.25, p2["bottom"] + 1.0
    d.via(xn, ya, "met1", "met2")
    d.via(xp, yb, "met1", "met2")
    side = xp + 0.45
    d.wire("met2", [(xn, ya), (side, ya), (side, yb), (xp, yb)], 0.26)

    # ports
    d.label("met1", "vss", 0.6, 0.2)
    d.label("met1", "vdd", 0.6, top + 0.2)
    d.label("met1", "a", *n1["gate"])
    d.label("met2", "y", side, gy)

    d.finish()
    return d
