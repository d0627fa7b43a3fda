# Miller capacitor layout
from devices import Drawing, mim, mos, rise, tap

CC_UNIT = 31.6
CC_GAP = 2.0


def draw(layout):
    d = Drawing(layout, "miller_cap")

    # Cc, 2 x 2 units, top plate on VOUT
    pitch = CC_UNIT + CC_GAP
    for column in range(2):
        for row in range(2):
            mim(d, column * pitch, row * pitch, CC_UNIT, CC_UNIT)
    for index in range(2):
        d.box("met3", CC_UNIT, index * pitch + 4.0, pitch, index * pitch + 8.0)
        d.box("met3", index * pitch + 4.0, CC_UNIT, index * pitch + 8.0, pitch)
        d.box("met4", CC_UNIT - 0.2, index * pitch + CC_UNIT - 8.0, pitch + 0.2, index * pitch + CC_UNIT - 4.0)
        d.box("met4", index * pitch + CC_UNIT - 8.0, CC_UNIT - 0.2, index * pitch + CC_UNIT - 4.0, pitch + 0.2)
    d.box("met4", -2.0, pitch + CC_UNIT - 3.0, 0.2, pitch + CC_UNIT - 0.2)
    d.label("met4", "vout", -1.5, pitch + CC_UNIT - 1.5)

    # switches below the inner plate
    base = -6.0
    msn = mos(d, 1.0, base, 1.0, 0.15, 4, "nfet_lvt", reach=1.7)
    mhn = mos(d, msn["right"] + 1.0, base, 0.42, 0.15, 1, "nfet", reach=1.7)
    mw = mos(d, mhn["right"] + 1.0, base, 2.0, 0.15, 2, "nfet_lvt", reach=1.1)
    msp = mos(d, mw["right"] + 1.5, base, 2.0, 0.35, 2, "pfet_lvt", reach=1.7)
    mhp = mos(d, msp["right"] + 1.0, base, 0.42, 0.15, 1, "pfet", reach=1.7)
    inner, v1, vt = base - 0.45, base - 0.95, base - 1.45

    # inner plate strap, up to the bottom plates
    for device in (msn, mhn, msp, mhp):
        for x in device["drains"]:
            d.via(x, inner, "met1", "met2")
    d.wire("met2", [(msn["drains"][0], inner), (mhp["right"] + 1.0, inner)])
    d.via(mhp["right"] + 1.0, inner, "met2", "met3")
    d.box("met3", mhp["right"] + 0.6, inner - 0.4, mhp["right"] + 1.4, -0.2)

    # V1 and VT straps
    for x in msn["sources"] + mw["drains"] + msp["sources"]:
        d.via(x, v1, "met1", "met2")
    d.wire("met2", [(msn["sources"][0] - 0.8, v1), (msp["sources"][-1], v1)])
    d.label("met2", "v1", msn["sources"][0] - 0.8, v1)
    for x in mhn["sources"] + mhp["sources"]:
        d.via(x, vt, "met1", "met2")
    d.wire("met2", [(msn["sources"][0] - 0.8, vt), (mhp["sources"][-1], vt)])
    d.label("met2", "vt", msn["sources"][0] - 0.8, vt)

    # V1 clamp gate, down to VT beside the device
    gx, gy = mw["gate"]
    drop = mw["left"] - 0.5
    d.wire("met1", [(gx, gy), (drop, gy), (drop, vt)], 0.26)
    d.via(drop, vt, "met1", "met2")

    # gates: cal on the series PMOS and the NMOS hold, calb on the others
    top = msp["top"] + 1.2
    cal, calb = top, top + 0.5
    for device, y in ((msp, cal), (mhn, cal), (msn, calb), (mhp, calb)):
        gx, gy = device["gate"]
        d.wire("met1", [(gx, gy), (gx, y)], 0.26)
        d.via(gx, y, "met1", "met2")
    for name, y in (("cal", cal), ("calb", calb)):
        d.wire("met2", [(msn["left"] - 0.5, y), (mhp["gate"][0], y)])
        d.label("met2", name, msn["left"] - 0.5, y)

    # substrate and well taps
    taps_y = base - 2.6
    tap(d, msn["left"], taps_y, mhn["right"], taps_y + 0.41, "ptap")
    d.label("met1", "vss", msn["left"] + 0.3, taps_y + 0.2)
    tap(d, msp["left"], taps_y, mhp["right"], taps_y + 0.41, "ntap")
    d.box("nwell", msp["left"] - 0.4, taps_y - 0.4, mhp["right"] + 0.4, msp["top"] + 0.18)
    d.label("met1", "vdd", msp["left"] + 0.3, taps_y + 0.2)

    # V1 clamp's outer columns to VDD, on metal 1 below the straps
    for x in mw["sources"]:
        rise(d, x, base - 1.1, taps_y + 0.41)
    d.box("met1", mw["sources"][0] - 0.13, taps_y, msp["left"], taps_y + 0.41)

    d.finish()
    return d
