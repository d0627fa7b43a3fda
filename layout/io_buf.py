# I/O buffer layout
from devices import Drawing, rise, tap
from io_inv import TAP_GAP, inverter


def draw(layout):
    d = Drawing(layout, "io_buf")

    # two inverters side by side between the substrate and well taps, NMOS tops aligned
    base = 0.41 + TAP_GAP
    n1, p1 = inverter(d, 0.3, base + 0.58, 0.42, 0.84)
    n2, p2 = inverter(d, n1["right"] + 0.8, base, 1.0, 2.0)
    right = n2["right"] + 0.6
    top = max(p1["top"], p2["top"]) + TAP_GAP
    tap(d, 0.0, 0.0, right, 0.41, "ptap")
    tap(d, 0.0, top, right, top + 0.41, "ntap")
    d.box("nwell", -0.18, p2["bottom"] - 0.18, right + 0.18, top + 0.59)

    # sources to the rails
    for mn, mp in ((n1, p1), (n2, p2)):
        rise(d, mn["sources"][0], 0.2, mn["bottom"] + 0.2)
        rise(d, mp["sources"][0], mp["top"] - 0.2, top + 0.2)

    # mid: first stage's drains to the second gate
    x1 = n1["drains"][0]
    ya, yb = n1["bottom"] + 0.21, p1["bottom"] + 0.42
    d.via(x1, ya, "met1", "met2")
    d.via(x1, yb, "met1", "met2")
    d.wire("met2", [(x1, ya), (x1, yb)], 0.26)
    gx, gy = n2["gate"]
    d.via(gx, gy, "met1", "met2")
    d.wire("met2", [(x1, gy), (gx, gy)], 0.26)

    # y: second stage's drains, around the second gate's via
    x2 = n2["drains"][0]
    ya, yb = base + 0.5, p2["bottom"] + 1.0
    d.via(x2, ya, "met1", "met2")
    d.via(x2, yb, "met1", "met2")
    d.wire("met2", [(x2, ya), (x2 + 0.45, ya), (x2 + 0.45, yb), (x2, yb)], 0.26)

    # ports
    d.label("met1", "vss", 0.6, 0.2)
    d.label("met1", "vdd", 0.6, top + 0.2)
    d.label("met1", "a", *n1["gate"])
    d.label("met2", "y", x2 + 0.45, gy)

    d.finish()
    return d
