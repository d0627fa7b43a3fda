# I/O inverter layout
from devices import Drawing, mos, rise, tap

TAP_GAP = 0.4
LN, LP = 0.15, 0.25


def inverter(d, x, base, wn, wp):
    """NMOS over base, PMOS above it on the same gate bar; returns both devices."""
    mn = mos(d, x, base, wn, LN, 1, "nfet", gate="top")
    # centre the longer PMOS gate on the NMOS one, so that both gate contacts fall on one spot
    mp = mos(d, x - (LP - LN) / 2, base + wn + 0.75, wp, LP, 1, "pfet", gate="bottom")
    return mn, mp


def output(d, mn, mp, ya, yb, ym):
    """Both drains up to met2, joined by a wire that steps across between the columns at ym."""
    xn, xp = mn["drains"][0], mp["drains"][0]
    d.via(xn, ya, "met1", "met2")
    d.via(xp, yb, "met1", "met2")
    d.wire("met2", [(xn, ya), (xn, ym), (xp, ym), (xp, yb)], 0.26)


def draw(layout):
    d = Drawing(layout, "io_inv")

    # devices between the substrate and well taps
    base = 0.41 + TAP_GAP
    mn, mp = inverter(d, 0.3, base, 0.5, 4.0)
    top = mp["top"] + TAP_GAP
    right = mp["right"] + 0.3
    tap(d, 0.0, 0.0, right, 0.41, "ptap")
    tap(d, 0.0, top, right, top + 0.41, "ntap")
    d.box("nwell", -0.18, mp["bottom"] - 0.18, right + 0.18, top + 0.59)

    # sources to the rails
    rise(d, mn["sources"][0], 0.2, mn["top"])
    rise(d, mp["sources"][0], mp["top"] - 0.5, top + 0.2)

    # output in met2, clear of the gate contact
    yb = mp["bottom"] + 1.0
    output(d, mn, mp, base + 0.25, yb, yb)

    # ports
    d.label("met1", "vss", 0.6, 0.2)
    d.label("met1", "vdd", 0.6, top + 0.2)
    d.label("met1", "a", *mn["gate"])
    d.label("met2", "y", mp["drains"][0], yb)

    d.finish()
    return d
