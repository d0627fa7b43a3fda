# Analog core layout
import klayout.db as db

from devices import Drawing

LEAVES = ["ea_stage1", "sa_latch", "trim_dac", "pass_fb", "bias_ref", "ea_stage2", "miller_cap", "supply_ok"]

# origin of each leaf in the core and its orientation; by origin, not by box, so that a leaf whose outline
# changes keeps its pins where the wires meet them
PLACES = {
    "ea_stage1": (27.0, 35.215, db.DTrans.M90),
    "sa_latch": (75.035, 35.135, db.DTrans.R180),
    "trim_dac": (104.1, 12.67, db.DTrans.R0),
    "pass_fb": (22.2, 51.8, db.DTrans.R0),
    "bias_ref": (0.29, 117.15, db.DTrans.R0),
    "ea_stage2": (118.2, 48.2, db.DTrans.M45),
    "miller_cap": (101.5, 121.5, db.DTrans.R0),
    "supply_ok": (176.46, 68.31, db.DTrans.R0),
}

# track plan: rows (y) and columns (x) of the top-level wires
EDGE = 0.3
STRIP = (0.3, 3.3)
B_VSS = (0.5, 2.5)
B_VDD = (0.5, 5.5)
B_CAL, B_CALB = 1.1, 2.0
B_STACK = 4.3
H_VSS = (39.4, 40.6)
H_VREF, H_IB1, H_IU, H_BIAS_OK, H_EN = 41.6, 42.3, 43.0, 43.7, 45.1
H_CALB, H_CAL = 45.8, 46.5
H_FB = 46.6
Y_VPM_HIGH, Y_V1_HIGH = 32.2, 36.8
Y_CMPA, Y_STROBE = 12.1, 16.7
Y_FOLDA, Y_FOLDB = 10.37, 11.1
Y_VDD = (73.6, 76.0)
Y_VG = 88.0
Y_VOUT = (65.9, 67.3)
X_FB, X_V1, X_VPM = 47.4, 48.9, 50.3
X_CLAMP, X_CLAMPB, X_CAL, X_CALB, X_REF = 53.0, 53.7, 55.6, 56.6, 57.6
X_STROBE, X_CMPA, X_CAL_UP, X_CALB_UP = 93.7, 94.5, 95.3, 96.1
Y_CAL_SWITCH = 47.0
X_IU, X_VREF, X_BIAS_OK, X_EN, X_IB1 = 90.5, 91.3, 92.1, 92.9, 93.7
X_VOUT = (97.5, 98.3)
X_V1_UP, X_VPM_UP = 101.4, 106.6
X_VSS_UP = 104.2
X_GAP_IB1, X_GAP_VREF = 174.1, 174.9
X_HOLDB = 5.2
X_OK_DOWN, X_BIAS_OK_DOWN = 179.0, 178.0
X_BIAS_OK_UP = 170.0


def place(d, layout):
    """Instances of the leaves, and their labelled pins in the core's coordinates."""
    pins = {}
    for name, (x, y, orientation) in PLACES.items():
        cell = layout.cell(name)
        trans = db.DTrans(x, y) * db.DTrans(orientation)
        d.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype != 5:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    point = trans * db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
                    pins[name, shape.text.string] = (round(point.x, 3), round(point.y, 3))
    return pins


def path(d, metal, points, width=None):
    d.wire(metal, points, width)


def draw(layout):
    d = Drawing(layout, "inulo_core")
    pins = place(d, layout)

    def at(cell, pin):
        return pins[cell, pin]

    top = max(d.cell.dbbox().top, 234.0)

    # supplies: VSS on metal 4, VDD on metal 5, both down the left edge
    d.box("met4", STRIP[0], B_VSS[0], STRIP[1], top - EDGE)
    d.box("met5", STRIP[0], B_VDD[0], STRIP[1], top - EDGE)
    d.label("met4", "vss", STRIP[0] + 0.2, 20.0)
    d.label("met5", "vdd", STRIP[0] + 0.2, 20.0)
    d.box("met4", STRIP[0], B_VSS[0], 167.0, B_VSS[1])
    d.box("met5", STRIP[0], B_VDD[0], 103.0, B_VDD[1])
    d.box("met1", STRIP[0], H_VSS[0], 179.5, H_VSS[1])
    d.via(1.8, sum(H_VSS) / 2, "met1", "met4")
    d.box("met5", STRIP[0], Y_VDD[0], 178.6, Y_VDD[1])

    # ea_stage1 supplies
    bottom = 14.5
    d.box("met1", 45.99, B_STACK - 1.3, 46.4, bottom)
    d.via(46.2, B_STACK - 1.0, "met1", "met4")
    d.box("met4", 45.95, B_VSS[1] - 0.1, 46.45, B_STACK - 0.8)
    d.box("met1", 19.87, B_STACK, 20.13, bottom)
    d.via(20.0, B_STACK, "met1", "met5")

    # sa_latch supplies
    d.box("met1", 74.87, B_STACK - 1.0, 75.13, 6.3)
    d.via(75.0, B_STACK - 1.0, "met1", "met4")
    d.box("met4", 74.75, B_VSS[0], 75.25, B_STACK - 0.8)
    d.via(60.5, 38.7, "met1", "met5")
    d.box("met5", 59.7, B_VDD[0], 61.3, 39.5)

    # trim_dac supplies
    d.box("met1", 101.67, B_STACK, 103.4, 12.3)
    d.via(101.8, B_STACK, "met1", "met5")
    d.box("met1", 165.87, B_STACK - 1.2, 166.13, 7.0)
    d.via(166.0, B_STACK - 1.2, "met1", "met4")
    d.box("met4", 165.75, B_VSS[0], 167.0, B_STACK - 1.0)

    # pass_fb supplies
    d.box("met1", 60.0, H_VSS[1] - 0.1, 60.6, 48.5)
    d.box("met1", 5.9, 74.15, 7.5, 74.56)
    d.via(6.2, 74.35, "met1", "met5")

    # bias_ref supplies
    d.via(1.15, 119.0, "met1", "met4")
    d.via(*at("bias_ref", "vss"), "met2", "met4")
    d.box("met2", 5.2, 232.7, 6.1, 234.0)
    d.via(5.63, 233.0, "met2", "met5")
    d.box("met5", STRIP[0], 232.2, 6.45, 233.8)

    # ea_stage2 and miller_cap supplies
    d.box("met1", X_VSS_UP - 0.3, H_VSS[1] - 0.1, X_VSS_UP + 0.3, 113.2)
    d.box("met1", X_VSS_UP, 54.0, 108.0, 54.6)
    d.box("met1", 107.6, H_VSS[1] - 0.1, 108.0, 49.0)
    d.via(107.8, 80.0, "met1", "met5")
    d.box("met5", 107.0, Y_VDD[0], 108.6, 80.8)
    d.box("met1", 111.37, 110.9, 111.63, 113.2)
    d.via(111.5, 110.9, "met1", "met5")
    d.box("met5", 110.7, Y_VDD[0], 112.3, 111.7)

    # supply_ok supplies
    d.box("met1", 177.0, H_VSS[1] - 0.1, 178.0, 48.3)
    d.via(177.84, 66.4, "met2", "met5")
    d.box("met5", 177.04, 65.6, 178.64, Y_VDD[1])

    signals(d, at)
    d.finish()
    return d


def signals(d, at):
    # FB: first-stage gates to the divider tap
    x, y = at("ea_stage1", "fb")
    path(d, "met2", [(x, y), (X_FB, y)])
    d.via(X_FB, y, "met2", "met4")
    fx, fy = at("pass_fb", "fb")
    path(d, "met4", [(X_FB, y), (X_FB, H_FB), (fx + 0.6, H_FB), (fx + 0.6, fy)])

    # V1 and VPM: first stage to the latch, up beside the second stage to the Miller capacitor
    x, y = at("ea_stage1", "v1")
    path(d, "met2", [(x, y), (X_V1, y)], 0.32)
    d.via(X_V1, y, "met2", "met4")
    path(d, "met4", [(X_V1, y), (X_V1, Y_V1_HIGH), (X_V1_UP, Y_V1_HIGH), (X_V1_UP, 113.3)])
    x, y = at("ea_stage1", "vpm")
    path(d, "met2", [(x, y), (X_VPM, y)], 0.32)
    d.via(X_VPM, y, "met2", "met4")
    path(d, "met4", [(X_VPM, y), (X_VPM, Y_VPM_HIGH), (X_VPM_UP, Y_VPM_HIGH), (X_VPM_UP, 114.05)])

    # latch inputs, turned to face the pair of runs above it
    x, y = at("sa_latch", "inp")
    d.via(x + 0.4, y, "met2", "met3")
    path(d, "met3", [(x + 0.4, y), (x + 0.4, Y_V1_HIGH)])
    d.via(x + 0.4, Y_V1_HIGH, "met3", "met4")
    x, y = at("sa_latch", "inn")
    d.via(x - 0.25, y, "met2", "met4")
    path(d, "met4", [(x - 0.25, y), (x - 0.25, Y_VPM_HIGH)])
    for name, column in (("v1", X_V1_UP), ("vpm", X_VPM_UP)):
        x, y = at("ea_stage2", name)
        d.via(column, y, "met3", "met4")
        path(d, "met3", [(column, y), (x, y)])
        d.via(x, y, "met1", "met3")
    _, y = at("miller_cap", "vt")
    d.via(X_VPM_UP, y, "met2", "met4")
    x, y = at("miller_cap", "v1")
    d.via(X_V1_UP, 113.3, "met2", "met4")
    path(d, "met2", [(X_V1_UP, 113.3), (X_V1_UP, y), (x + 0.3, y)])

    # VG: second stage to the pass device's gate
    x, y = at("ea_stage2", "vg")
    d.via(x, Y_VG, "met2", "met3")
    path(d, "met3", [(x, Y_VG), (16.4, Y_VG), (16.4, 73.57)])
    d.via(16.4, 73.57, "met2", "met3")

    # VOUT: capacitor plate of Cff out to the edge, across to the Miller capacitor's top plate
    d.box("met3", 0.0, Y_VOUT[0], 21.0, Y_VOUT[1])
    d.box("met3", 20.0, Y_VOUT[0], X_VOUT[1], Y_VOUT[1])
    d.via(sum(X_VOUT) / 2, sum(Y_VOUT) / 2, "met3", "met4")
    d.box("met4", X_VOUT[0], Y_VOUT[0], X_VOUT[1], 186.5)
    d.box("met4", X_VOUT[0], 183.7, 101.0, 186.5)
    d.label("met3", "vout", EDGE, sum(Y_VOUT) / 2)

    # VIX: the V-to-I loop's feedback tap to its node
    x, y = at("bias_ref", "vifb")
    path(d, "met2", [(x, y), (x, 148.95), (89.9, 148.95)])
    d.via(89.9, 148.95, "met2", "met3")
    path(d, "met3", [(89.9, 148.95), (89.9, 146.3)])
    d.via(89.9, 146.3, "met2", "met3")
    path(d, "met2", [(89.9, 146.3), (88.62, 146.3)])
    d.via(88.62, 146.3, "met1", "met2")

    # bias lines down the channel beside bias_ref, then along the row above the bottom cells
    x, y = at("bias_ref", "vref")
    path(d, "met2", [(x, y), (x, 148.4)], 0.26)
    path(d, "met2", [(x, 148.4), (X_VREF, 148.4)])
    x, y = at("bias_ref", "iu")
    path(d, "met2", [(x, y), (X_IU, y)])
    iu_y = y
    path(d, "met2", [(87.8, 138.0), (X_BIAS_OK, 138.0)])
    path(d, "met2", [(87.0, 155.28), (X_EN, 155.28)])
    x, y = at("bias_ref", "ib1")
    d.via(x, y, "met3", "met4")
    path(d, "met4", [(x, y), (X_IB1, y)])
    ib1_y = y
    for column, start, row in ((X_VREF, 148.4, H_VREF), (X_IU, iu_y, H_IU), (X_BIAS_OK, 138.0, H_BIAS_OK)):
        d.via(column, start, "met2", "met4")
        path(d, "met4", [(column, start), (column, row)])
        d.via(column, row, "met2", "met4")
    d.via(X_EN, 155.28, "met2", "met4")
    path(d, "met4", [(X_EN, 155.28), (X_EN, H_EN)])
    d.via(X_EN, H_EN, "met3", "met4")
    path(d, "met3", [(X_EN, H_EN), (X_EN, 0.15)])
    d.label("met3", "en", X_EN, EDGE)
    path(d, "met4", [(X_IB1, ib1_y), (X_IB1, H_IB1)])
    d.via(X_IB1, H_IB1, "met2", "met4")

    # VREF: left edge, first stage, bias_ref and the supply detector
    path(d, "met2", [(0.07, H_VREF), (X_GAP_VREF, H_VREF)])
    d.label("met2", "vref", EDGE, H_VREF)
    x, y = at("ea_stage1", "ref")
    path(d, "met2", [(x, y), (X_REF, y), (X_REF, H_VREF)])
    x, y = at("supply_ok", "vref")
    path(d, "met2", [(X_GAP_VREF, H_VREF), (X_GAP_VREF, y), (x, y)])

    # IB1: first stage's and supply detector's bias
    x, y = at("ea_stage1", "bias")
    d.via(x, y - 0.5, "met1", "met4")
    path(d, "met4", [(x, y - 0.5), (x, H_IB1)])
    d.via(x, H_IB1, "met2", "met4")
    path(d, "met2", [(x, H_IB1), (X_GAP_IB1, H_IB1)])
    x, y = at("supply_ok", "bias")
    path(d, "met2", [(X_GAP_IB1, H_IB1), (X_GAP_IB1, y)])
    d.via(X_GAP_IB1, y, "met1", "met2")
    path(d, "met1", [(X_GAP_IB1, y), (x + 0.15, y)])
    d.via(x + 0.15, y, "met1", "met2")

    # IU: DAC's unit current
    x, y = at("trim_dac", "ibias")
    path(d, "met2", [(X_IU, H_IU), (x, H_IU)])
    d.via(x, H_IU, "met2", "met3")
    path(d, "met3", [(x, H_IU), (x, y)])
    d.via(x, y, "met2", "met3")

    # supply detector's flags down to the bottom edge
    path(d, "met2", [(X_BIAS_OK, H_BIAS_OK), (X_BIAS_OK_UP, H_BIAS_OK)])
    d.via(X_BIAS_OK_UP, H_BIAS_OK, "met2", "met4")
    path(d, "met4", [(X_BIAS_OK_UP, H_BIAS_OK), (X_BIAS_OK_DOWN, H_BIAS_OK)])
    for name, column in (("ok", X_OK_DOWN), ("bias_ok", X_BIAS_OK_DOWN)):
        x, y = at("supply_ok", name)
        d.via(column, y, "met2", "met4")
        path(d, "met4", [(column, y), (column, 0.15)])
        d.label("met4", name, column, EDGE)

    # folding nodes to the DAC, as a pair
    for name, row, start, end in (("folda", Y_FOLDA, (36.67, 27.0), (145.0, 10.37)),
                                  ("foldb", Y_FOLDB, (37.4, 26.3), (146.3, 9.57))):
        d.via(*start, "met3", "met4")
        d.via(*end, "met3", "met4")
        path(d, "met4", [start, (start[0], row), (end[0], row), end])

    # code lines and cal straight down to the edge
    for name in ("d0", "d1", "d2", "d3", "d4", "d0b", "d1b", "d2b", "d3b", "d4b", "cal", "calb"):
        x, y = at("trim_dac", name)
        d.box("met2", x - 0.07, 0.0, x + 0.07, y)
        d.label("met2", name, x, EDGE)

    # cal and calb along the bottom edge
    cal_x, _ = at("trim_dac", "cal")
    calb_x, _ = at("trim_dac", "calb")
    for row, start, end, turn in ((B_CAL, X_CAL, cal_x, 142.5), (B_CALB, X_CALB, calb_x, 141.7)):
        path(d, "met2", [(start, row), (turn, row)])
        d.via(turn, row, "met2", "met3")
        path(d, "met3", [(turn, row), (end, row)])
        d.via(end, row, "met2", "met3")
    for name, column, row in (("cal", X_CAL, B_CAL), ("calb", X_CALB, B_CALB)):
        x, y = at("ea_stage1", name)
        path(d, "met2", [(x, y), (column, y)])
        d.via(column, y, "met2", "met3")
        path(d, "met3", [(column, y), (column, row)])
        d.via(column, row, "met2", "met3")

    # cal and calb up to the second stage, the Miller capacitor and the pass device's hold switch
    for column, row in ((X_CAL_UP, B_CAL), (X_CALB_UP, B_CALB)):
        d.via(column, row, "met2", "met3")
        path(d, "met3", [(column, row), (column, Y_CAL_SWITCH)])
        d.via(column, Y_CAL_SWITCH, "met3", "met4")
    for name, column in (("cal", X_CAL_UP), ("calb", X_CALB_UP)):
        x, y = at("miller_cap", name)
        path(d, "met4", [(column, Y_CAL_SWITCH), (column, y)])
        d.via(column, y, "met2", "met4")
        path(d, "met2", [(column, y), (x + 0.2, y)])
    x, y = at("sa_latch", "en")
    d.via(X_CAL_UP, H_CAL, "met2", "met3")
    path(d, "met2", [(X_CAL_UP, H_CAL), (x - 2.4, H_CAL)])
    d.via(x - 2.4, H_CAL, "met2", "met3")
    path(d, "met3", [(x - 2.4, H_CAL), (x - 2.4, 36.6)])
    x, y = at("ea_stage2", "hold")
    d.via(X_CAL_UP, y, "met3", "met4")
    path(d, "met3", [(X_CAL_UP, y), (x, y)])
    d.via(x, y, "met1", "met3")
    d.via(X_CALB_UP, H_CALB, "met2", "met3")
    x, y = at("pass_fb", "holdb")
    path(d, "met2", [(X_CALB_UP, H_CALB), (X_HOLDB, H_CALB), (X_HOLDB, y)])
    d.via(X_HOLDB, y, "met1", "met2")
    path(d, "met1", [(X_HOLDB, y), (x, y)])

    # clamp lines down to the edge
    for name, column in (("clamp", X_CLAMP), ("clampb", X_CLAMPB)):
        x, y = at("ea_stage1", name)
        path(d, "met2", [(x, y), (column, y)], 0.32)
        d.via(column, y, "met2", "met3")
        path(d, "met3", [(column, y), (column, 0.15)])
        d.label("met3", name, column, EDGE)

    # strobe in and decision out of the latch
    x, y = at("sa_latch", "clk")
    clk = (x + 0.57, Y_STROBE)
    d.via(*clk, "met3", "met4")
    path(d, "met4", [clk, (X_STROBE, clk[1])])
    d.via(X_STROBE, clk[1], "met3", "met4")
    path(d, "met3", [(X_STROBE, clk[1]), (X_STROBE, 0.15)])
    d.label("met3", "strobe", X_STROBE, EDGE)
    x, y = at("sa_latch", "q")
    q = (x, Y_CMPA)
    d.via(*q, "met3", "met4")
    path(d, "met4", [q, (X_CMPA, Y_CMPA)])
    d.via(X_CMPA, Y_CMPA, "met3", "met4")
    path(d, "met3", [(X_CMPA, Y_CMPA), (X_CMPA, 0.15)])
    d.label("met3", "cmpa", X_CMPA, EDGE)
