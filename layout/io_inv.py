# I/O inverter layout
from devices import Drawing, mos, rise, tap

TAP_GAP = 0.4


def inverter(d, x, base, wn, wp):
    """NMOS over base, PMOS above it on the same gate bar; returns both devices."""
    mn = mos(d, x, base, wn, 0.15, 1, "nfet", gate="top")
    mp = mos(d, x, base + wn + 0.75, wp, 0.15, 1, "pfet", gate="bottom")
    return mn, mp


def draw(layout):
    d = Drawing(layout, "io_inv")

    # devices between the substrate and well taps
    base = 0.41 + TAP_GAP
    mn, mp = inverter(d, 0.3, base, 1.0, 2.0)
    top = mp["top"] + TAP_GAP
    tap(d, 0.0, 0.0, 1.33, 0.41, "ptap")
    tap(d, 0.0, top, 1.33, top + 0.41, "ntap")
    d.box("nwell", -0.18, mp["bottom"] - 0.18, 1.51, top + 0.59)

    # sources to the rails
    rise(d, mn["sources"][0], 0.2, base + 0.5)
    rise(d, mp["sources"][0], mp["top"] - 0.5, top + 0.2)

    # output in met2, clear of the gate contact
    xd = mn["drains"][0]
    ya, yb = base + 0.5, mp["bottom"] + 1.0
    d.via(xd, ya, "met1", "met2")
    d.via(xd, yb, "met1", "met2")
    d.wire("met2", [(xd, ya), (xd, yb)], 0.26)

    # ports
    d.label("met1", "vss", 0.6, 0.2)
    d.label("met1", "vdd", 0.6, top + 0.2)
    d.label("met1", "a", *mn["gate"])
    d.label("met2", "y", xd, yb)

    d.finish()
    return d
