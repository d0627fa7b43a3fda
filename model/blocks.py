"""Port-level runs of the blocks on transistors, and their parameters"""

import math
import pathlib
import sys

import numpy as np

from model import fit, spice

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loopgain  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
SWEEP = "ac dec 10 100 100meg"
CODE_LINES = [
    f"vd{bit} d{bit} 0 {{vdd*(floor(code/{2**bit}) - 2*floor(code/{2**(bit + 1)}))}}" for bit in range(5)
] + [
    f"vd{bit}b d{bit}b 0 {{vdd*(1 - floor(code/{2**bit}) + 2*floor(code/{2**(bit + 1)}))}}" for bit in range(5)
]
OPERATING_NODES = ("vout", "fby", "vref", "v1", "vpm", "vg", "folda", "foldb")


def complex_sweep(folder, name):
    freqs, values = loopgain.read_sweep(pathlib.Path(folder) / name)
    return fit.sweep(freqs, values)


def complex_sweeps(folder, *names):
    """Sweeps of one run, which must share one frequency grid, and that grid."""
    freqs, first = complex_sweep(folder, names[0])
    values = [first]
    for name in names[1:]:
        other, value = complex_sweep(folder, name)
        if other.shape != freqs.shape or not np.allclose(other, freqs, rtol=1e-9, atol=0):
            raise fit.FitError(f"{name}: its frequencies differ from those of {names[0]}")
        values.append(value)
    return freqs, values


def echo(names):
    lines = []
    for name, expression in names.items():
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    return lines


def operating_point(folder, header, netlist, stab_deck, root, settings):
    """Node voltages of the regulating core on transistors, from the stability deck's circuit."""
    body = spice.circuit_only(spice.deck_body(stab_deck, root))
    control = [".control", "op"] + echo({f"op_{node}": f"v({node})" for node in OPERATING_NODES}) + [".endc"]
    lines = [f".include {header}", f".include {netlist}"] + body + control + [spice.parameters(settings)]
    log = spice.run(folder, "operating_point", lines)
    found = spice.figures(log, [f"op_{node}" for node in OPERATING_NODES])
    return {node: found[f"op_{node}"] for node in OPERATING_NODES}


def first_stage(folder, header, netlist, op, settings):
    """gm1, its poles, ro1, c1, the input offset and the folding nodes, with the DAC at code 15."""
    lines = [
        f".include {header}", f".include {netlist}",
        ".param afb=0 av1=0 afa=0 avdd=0 code=15",
        "xbias vdd 0 en vref ib1 iu ok vix vix bias_ref",
        "xdac vdd 0 d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b folda foldb iu 0 vdd trim_dac",
        "xs1 vdd 0 fb vref 0 vdd 0 vdd v1 vpm folda foldb ib1 ea_stage1",
        "vdd vdd 0 dc {vdd} ac {avdd}", "ren en vdd 1k", f"vref vref 0 {op['vref']:.9g}",
        f"vfb fb 0 dc {op['fby']:.9g} ac {{afb}}",
        f"vv1 v1 0 dc {op['v1']:.9g} ac {{av1}}",
        "ifa 0 folda dc 0 ac {afa}",
    ] + CODE_LINES + [
        ".control", "op",
    ] + echo({"s1_iv1": "i(vv1)", "s1_vpm": "v(vpm)", "s1_folda": "v(folda)"}) + [
        "alterparam afb=1", "reset", SWEEP,
        "wrdata s1_fb_v1.txt i(vv1)", "wrdata s1_fb_vpm.txt v(vpm)", "wrdata s1_fb_in.txt -i(vfb)",
        "alterparam afb=0", "alterparam av1=1", "reset", SWEEP,
        "wrdata s1_v1.txt -i(vv1)",
        "alterparam av1=0", "alterparam afa=1", "reset", SWEEP,
        "wrdata s1_fa.txt v(folda)", "wrdata s1_fa_v1.txt i(vv1)",
        "alterparam afa=0", "alterparam avdd=1", "reset", SWEEP,
        "wrdata s1_vdd_v1.txt i(vv1)", "wrdata s1_vdd_vpm.txt v(vpm)",
        ".endc", spice.parameters(settings),
    ]
    log = spice.run(folder, "first_stage", lines)
    dc = spice.figures(log, ["s1_iv1", "s1_vpm", "s1_folda"])
    freqs, sweeps = complex_sweeps(folder, "s1_fb_v1.txt", "s1_fb_vpm.txt", "s1_fb_in.txt", "s1_v1.txt", "s1_fa.txt",
                                   "s1_fa_v1.txt", "s1_vdd_v1.txt", "s1_vdd_vpm.txt")
    transfer, vpm, input_admittance, v1_admittance, fold_impedance, fold_to_v1, supply_to_v1, supply_to_vpm = sweeps

    gm1 = fit.positive("gm1", fit.at(freqs, transfer, 100).real)
    gmm = fit.positive("gmm", 0.5 * gm1 / -fit.at(freqs, vpm, 100).real)
    fold_admittance = 1 / fold_impedance
    gfold = fit.positive("gfold", fit.at(freqs, fold_admittance, 100).real)
    share = min(fit.positive("cascode share", fit.at(freqs, fold_to_v1, 100).real), 1.0)
    # The cascodes' slow gate bias makes the folding node look inductive below a few MHz, so its
    # capacitance is read where the node itself sets the pole.
    cfold = fit.positive("cfold", fit.capacitance(freqs, fold_admittance, 3e7))

    # VPM's capacitance, less the folding node's pole that the same transfer carries
    band = (freqs > 1e4) & (freqs < 1e6)
    apparent = float(np.median((-0.5 * gm1 / vpm).imag[band] / (2 * math.pi * freqs[band])))
    cpm = fit.positive("cpm", apparent - gmm * cfold / gfold)
    ro1 = 1 / fit.positive("1/ro1", fit.at(freqs, v1_admittance, 100).real)
    gsup = fit.at(freqs, supply_to_v1, 100).real
    kv = 1 - fit.at(freqs, supply_to_vpm, 100).real
    c1 = fit.positive("c1", fit.capacitance(freqs, v1_admittance, 1e5))
    cin = fit.positive("cin", fit.capacitance(freqs, input_admittance, 1e5))

    # input offset: the model's V1 current at this point matches the transistors'
    vid = op["fby"] - op["vref"]
    vos = vid - dc["s1_iv1"] / gm1
    # tail current of a weak-inversion pair with a slope factor near 1.4, whose tanh has the slope gm1
    ut = BOLTZMANN_OVER_Q * (settings["temp"] + 273.15)
    return {
        "gm1": gm1, "itail": 2 * 1.4 * ut * gm1, "vos": vos, "gfold": gfold, "cfold": cfold,
        "vfold": dc["s1_folda"], "gmm": gmm, "vsgm": settings["vdd"] - dc["s1_vpm"],
        "ro1": ro1, "v1q": op["v1"], "vdq": settings["vdd"], "gsup": gsup, "kv": kv, "share": share,
        "c1": c1, "cpm": cpm, "cin": cin,
    }


def trim(folder, header, netlist, op, settings):
    """Unit current and half unit of the DAC with the folding nodes held at their operating point."""
    lines = [
        f".include {header}", f".include {netlist}",
        ".param code=0 calon=0",
        "xbias vdd 0 en vref ib1 iu ok vix vix bias_ref",
        "xdac vdd 0 d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b folda foldb iu cal calb trim_dac",
        "rib1 ib1 0 1meg",
        "vdd vdd 0 {vdd}", "ren en vdd 1k", f"vref vref 0 {op['vref']:.9g}",
        "vcal cal 0 {vdd*calon}", "vcalb calb 0 {vdd*(1 - calon)}",
        f"vfa folda 0 {op['folda']:.9g}", f"vfb foldb 0 {op['foldb']:.9g}",
    ] + CODE_LINES + [
        ".control", "op",
    ] + echo({"dac_a0": "i(vfa)", "dac_b0": "i(vfb)"}) + [
        "alterparam code=31", "reset", "op",
    ] + echo({"dac_a31": "i(vfa)", "dac_b31": "i(vfb)"}) + [
        "alterparam calon=1", "reset", "op",
    ] + echo({"dac_a31cal": "i(vfa)"}) + [".endc", spice.parameters(settings)]
    log = spice.run(folder, "trim", lines)
    dc = spice.figures(log, ["dac_a0", "dac_b0", "dac_a31", "dac_b31", "dac_a31cal"])
    iunit = fit.positive("iunit", (dc["dac_a31"] - dc["dac_a0"]) / 31)
    half = fit.positive("half", (dc["dac_a31"] - dc["dac_a31cal"]) / iunit)

    # the units leave foldb as they join folda
    complement = (dc["dac_b0"] - dc["dac_b31"]) / 31 / iunit
    if abs(complement - 1) > 0.05:
        raise fit.FitError(f"foldb loses {complement:.3f} units for each unit folda gains")
    return {"iunit": iunit, "half": half}


def second_stage(folder, header, netlist, op, settings):
    """gm2 and its mirror pole, gmf, the output conductances, cg, Rdmp-Cdmp and the input loads."""
    vdd = settings["vdd"]
    lines = [
        f".include {header}", f".include {netlist}",
        ".param av1=0 avpm=0 avg=0 avdd=0",
        "xs2 vdd 0 v1 vpm vg 0 ea_stage2",
        "vdd vdd 0 dc {vdd} ac {avdd}",
        f"vv1 v1 vdd dc {op['v1'] - vdd:.9g} ac {{av1}}",
        f"vvpm vpm vdd dc {op['vpm'] - vdd:.9g} ac {{avpm}}",
        f"vvg vg 0 dc {op['vg']:.9g} ac {{avg}}",
        ".control", "op",
    ] + echo({"s2_inet": "i(vvg)", "s2_ivdd": "-i(vdd)"}) + [
        "alterparam av1=1", "reset", SWEEP,
        "wrdata s2_v1_vg.txt i(vvg)", "wrdata s2_v1_in.txt -i(vv1)",
        "alterparam av1=0", "alterparam avpm=1", "reset", SWEEP,
        "wrdata s2_vpm_vg.txt i(vvg)", "wrdata s2_vpm_in.txt -i(vvpm)",
        "alterparam avpm=0", "alterparam avg=1", "reset", SWEEP,
        "wrdata s2_vg.txt -i(vvg)",
        "alterparam avg=0", "alterparam avdd=1", "reset", SWEEP,
        "wrdata s2_vdd_vg.txt i(vvg)",
        ".endc", spice.parameters(settings),
    ]
    log = spice.run(folder, "second_stage", lines)
    dc = spice.figures(log, ["s2_inet", "s2_ivdd"])
    freqs, sweeps = complex_sweeps(folder, "s2_v1_vg.txt", "s2_v1_in.txt", "s2_vpm_vg.txt", "s2_vpm_in.txt",
                                   "s2_vg.txt", "s2_vdd_vg.txt")
    forward, v1_admittance, feedforward, vpm_admittance, vg_admittance, supply = sweeps

    gm2 = fit.positive("gm2", fit.at(freqs, forward, 100).real)
    tau2 = fit.single_pole(freqs, forward, gm2)
    gmf = fit.positive("gmf", -fit.at(freqs, feedforward, 100).real)
    cgdf = fit.positive("cgdf", fit.capacitance(freqs, feedforward, 1e7))
    # Rdmp and Cdmp are distributed in the drawn cell, so the lumped branch is fitted up to 30 MHz only
    band = (freqs >= 1e3) & (freqs <= 3e7)
    node = fit.damped_node(freqs[band], vg_admittance[band])
    gtotal = fit.positive("1/ro2", fit.at(freqs, vg_admittance, 100).real)
    gup = min(max(fit.at(freqs, supply, 100).real, 0.0), gtotal)
    return {
        "gm2": gm2, "tau2": tau2, "gmf": gmf, "i2": 0.8 * dc["s2_ivdd"], "inet": dc["s2_inet"],
        "vsg2": vdd - op["v1"], "vsgf": vdd - op["vpm"], "gdown": gtotal - gup, "gup": gup,
        "vgq": op["vg"], "vdq": vdd, "cg": fit.remainder("cg", node["c"], cgdf), "rdmp": node["rd"],
        "cdmp": node["cd"], "cin1": fit.positive("cin1", fit.capacitance(freqs, v1_admittance, 1e5)),
        "cinf": fit.positive("cinf", fit.capacitance(freqs, vpm_admittance, 1e5) - cgdf), "cgdf": cgdf,
    }


def miller(folder, header, netlist, op, settings):
    """Cc, its switch resistance and its inner plate's load."""
    lines = [
        f".include {header}", f".include {netlist}",
        "xcc vdd 0 v1 vout vt 0 vdd miller_cap",
        "vdd vdd 0 {vdd}",
        f"vv1 v1 0 dc {op['v1']:.9g} ac 1",
        f"vvout vout 0 dc {op['vout']:.9g}",
        f"vvt vt 0 dc {op['vpm']:.9g}",
        ".control", SWEEP,
        "wrdata cc_through.txt i(vvout)", "wrdata cc_in.txt -i(vv1)",
        ".endc", spice.parameters(settings),
    ]
    spice.run(folder, "miller", lines)
    freqs, (through, admittance) = complex_sweeps(folder, "cc_through.txt", "cc_in.txt")
    rsw, cc = fit.series_rc(freqs, through, 1e3, 1e7)
    cpar = max(fit.capacitance(freqs, admittance - through, 1e3), 0.0)
    return {"cc": cc, "rsw": rsw, "cpar": cpar}


def pass_divider(folder, header, netlist, op, settings):
    """Pass device's current over VSG and VSD, its capacitances, and the divider with Cff."""
    vdd = settings["vdd"]
    lines = [
        f".include {header}", f".include {netlist}",
        ".param ag=0 ao=0 af=0",
        "xpf vdd 0 vg vout fb vdd pass_fb",
        "vdd vdd 0 {vdd}",
        f"vvg vg 0 dc {op['vg']:.9g} ac {{ag}}",
        f"vvout vout 0 dc {op['vout']:.9g} ac {{ao}}",
        f"vfb fb 0 dc {op['fby']:.9g} ac {{af}}",
        ".control",
        f"dc vvg {vdd - 1.5:.4f} {vdd - 0.3:.4f} 0.02 vvout {vdd - 0.9:.4f} {vdd - 0.02:.4f} 0.04",
        "let drain = -i(vdd)", "wrdata pass_grid.txt v(vg) v(vout) drain",
        "alterparam ag=1", "reset", SWEEP,
        "wrdata pass_vg_in.txt -i(vvg)", "wrdata pass_vg_out.txt i(vvout)",
        "alterparam ag=0", "alterparam ao=1", "reset", SWEEP,
        "wrdata pass_vout_in.txt -i(vvout)", "wrdata pass_vout_fb.txt i(vfb)",
        "alterparam ao=0", "alterparam af=1", "reset", SWEEP,
        "wrdata pass_fb_in.txt -i(vfb)",
        ".endc", spice.parameters(settings),
    ]
    spice.run(folder, "pass_divider", lines)
    freqs, sweeps = complex_sweeps(folder, "pass_vg_in.txt", "pass_vg_out.txt", "pass_vout_in.txt",
                                   "pass_vout_fb.txt", "pass_fb_in.txt")
    gate, gate_to_out, out_admittance, out_to_fb, fb_admittance = sweeps
    cgd = fit.positive("cgd", fit.capacitance(freqs, gate_to_out, 1e6))
    cgs = fit.positive("cgs", fit.capacitance(freqs, gate, 1e6) - cgd)
    r1 = 1 / fit.positive("1/r1", fit.at(freqs, out_to_fb, 100).real)
    cff = fit.positive("cff", fit.capacitance(freqs, out_to_fb, 1e5))
    r2 = 1 / fit.positive("1/r2", fit.at(freqs, fb_admittance, 100).real - 1 / r1)
    cfb = max(fit.capacitance(freqs, fb_admittance, 1e5) - cff, 0.0)
    cdb = max(fit.capacitance(freqs, out_admittance, 1e5) - cff - cgd, 0.0)
    gm = fit.positive("pass gm", -fit.at(freqs, gate_to_out, 100).real)
    gds = fit.positive("pass gds", fit.at(freqs, out_admittance, 100).real - 1 / r1)

    # Fitted above 10 uA, since the device carries at least the 50 uA load and the divider in
    # regulation, with its slopes held at the operating point.
    rows = np.array(spice.read_columns(pathlib.Path(folder) / "pass_grid.txt", 6))
    vsg, vsd, current = vdd - rows[:, 1], vdd - rows[:, 3], rows[:, 5]
    ut = BOLTZMANN_OVER_Q * (settings["temp"] + 273.15)
    device = fit.pass_device(vsg, vsd, current, ut, floor=10e-6,
                             anchor=(vdd - op["vg"], vdd - op["vout"], gm, gds))
    return {
        "ispec": device["ispec"], "vth": device["vth"], "n": device["n"], "lambda": device["lambda"],
        "theta": device["theta"], "sigma": device["sigma"], "ut": ut, "cgs": cgs, "cgd": cgd, "cdb": cdb,
        "r1": r1, "r2": r2, "cff": cff, "cfb": cfb,
        "fit_worst": device["worst_strong"],
    }


def latch(folder, header, netlist, op, settings):
    """Input capacitance of the latch with its clock and preamplifier off, as after cal."""
    lines = [
        f".include {header}", f".include {netlist}",
        "xlat vdd 0 inp inn 0 0 q qb sa_latch",
        "vdd vdd 0 {vdd}",
        f"vinp inp 0 dc {op['v1']:.9g} ac 1",
        f"vinn inn 0 dc {op['vpm']:.9g}",
        ".control", SWEEP, "wrdata latch_in.txt -i(vinp)", ".endc", spice.parameters(settings),
    ]
    spice.run(folder, "latch", lines)
    freqs, admittance = complex_sweep(folder, "latch_in.txt")
    return {"cin": fit.positive("latch cin", fit.capacitance(freqs, admittance, 1e5))}
