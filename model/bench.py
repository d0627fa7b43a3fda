"""Model bench: fit, compile and compare with the transistors"""

import csv
import math
import os
import pathlib
import subprocess
import sys

from model import blocks, fit, netlist, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODULES = tuple(netlist.MODULES)
CODES = range(32)
LINE = (1.62, 1.98, 0.06)
LOAD = (50e-6, 200e-6, 25e-6)
SCALES = {"us": 1e6, "ns": 1e9, "na": 1e9, "ua": 1e6, "ff": 1e15, "pf": 1e12, "kohm": 1e-3, "mohm": 1e-6,
          "mv": 1e3, "v": 1.0, "one": 1.0}
SHOWN = {
    "ea_stage1": {"gm1": "us", "ro1": "mohm", "gsup": "us", "kv": "one", "share": "one", "c1": "ff", "gmm": "us",
                  "cpm": "ff", "gfold": "us", "cfold": "ff", "cin": "ff", "vos": "mv"},
    "trim_dac": {"iunit": "na", "half": "one"},
    "ea_stage2": {"gm2": "us", "tau2": "ns", "gmf": "us", "gdown": "us", "gup": "us", "cg": "ff", "rdmp": "kohm",
                  "cdmp": "pf", "cin1": "ff", "cinf": "ff", "cgdf": "ff", "i2": "ua"},
    "miller_cap": {"cc": "pf", "rsw": "kohm", "cpar": "ff"},
    "pass_fb": {"vth": "v", "n": "one", "cgs": "ff", "cgd": "ff", "cdb": "ff", "r1": "kohm", "r2": "kohm",
                "cff": "ff", "cfb": "ff"},
}


def emit(name, value):
    if not math.isfinite(value):
        raise fit.FitError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


def settings_from_environment():
    # the stability deck's own load when the run names none
    return {
        "vdd": spice.environment_number("SIGNOFF_VDD"),
        "temp": spice.environment_number("SIGNOFF_TEMP"),
        "iload": spice.environment_number("SIGNOFF_ILOAD", "100u"),
    }


def compile_modules(folder):
    built = []
    for module in MODULES:
        target = folder / f"{module}.osdi"
        result = subprocess.run(["openvaf", str(ROOT / "model" / f"{module}.va"), "-o", str(target)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not target.exists():
            raise spice.SpiceError(f"openvaf failed on {module}.va: {result.stdout}{result.stderr}")
        built.append(str(target))
    progress(f"compiled {len(built)} modules")
    return built


def fit_blocks(folder, header, cells, settings):
    progress("operating point of the transistors")
    op = blocks.operating_point(folder / "op", header, cells, ROOT / "benches" / "stab_leaves.sp", ROOT, settings)
    progress("port-level runs of the blocks")
    parameters = {
        "ea_stage1": blocks.first_stage(folder / "ea_stage1", header, cells, op, settings),
        "trim_dac": blocks.trim(folder / "trim_dac", header, cells, op, settings),
        "ea_stage2": blocks.second_stage(folder / "ea_stage2", header, cells, op, settings),
        "miller_cap": blocks.miller(folder / "miller_cap", header, cells, op, settings),
        "pass_fb": blocks.pass_divider(folder / "pass_fb", header, cells, op, settings),
        "latch": blocks.latch(folder / "latch", header, cells, op, settings),
    }
    checks = {"fit_worst": parameters["pass_fb"].pop("fit_worst")}
    return op, parameters, checks


def run_deck(folder, name, deck, header, cells, settings, osdi=()):
    body = spice.deck_body(ROOT / "benches" / deck, ROOT)
    lines = [f".include {header}", f".include {cells}"] + body + [spice.parameters(settings)]
    return spice.run(folder / name, name, lines, osdi)


def margins(folder, name, header, cells, settings, osdi=()):
    run_deck(folder, name, "stab_leaves.sp", header, cells, settings, osdi)
    found = {}
    for loop in ("main", "inner"):
        freqs, gains = blocks.loopgain.read_sweep(folder / name / f"{loop}.txt")
        found[loop] = blocks.loopgain.worst_margin(freqs, gains)[1]
        if loop == "main":
            found["dc"] = 20 * math.log10(abs(gains[0]))
    return found


def sweep_deck(code_lines, codes):
    lines = [
        f".include {ROOT / 'cells' / 'inulo_core.spice'}",
        ".param code=0",
        "xcore vdd 0 vout vref en cal calb clamp clampb strobe d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b cmpa ok bias_ok inulo_core",
        "ren en vdd 1k", "rcal cal 0 1k", "rcalb calb vdd 1k", "rclamp clamp 0 1k", "rclampb clampb vdd 1k",
        "rstrobe strobe 0 1k",
        "iload vout 0 {iload}", "vdd vdd 0 {vdd}", "vref vref 0 0.6",
    ] + code_lines + [".control"]
    for code in codes:
        lines += [
            f"alterparam code={code}", "reset",
            f"dc vdd {LINE[0]} {LINE[1]} {LINE[2]}", f"wrdata line_{code}.txt v(vout)",
            f"dc iload {LOAD[0]} {LOAD[1]} {LOAD[2]}", f"wrdata load_{code}.txt v(vout)",
        ]
    return lines + [".endc"]


def regulation_at_codes(folder, name, header, cells, settings, codes, osdi=()):
    """Line and load regulation at each code, and every point of the sweeps."""
    target = folder / name
    spice.run(target, name, [f".include {header}", f".include {cells}"] + sweep_deck(blocks.CODE_LINES, codes)
              + [spice.parameters(settings)], osdi)
    line, load, rows = {}, {}, []
    for code in codes:
        for kind, table, scale in (("line", line, 1.0), ("load", load, 1e3)):
            points = spice.read_columns(target / f"{kind}_{code}.txt", 2)
            levels = [point[0] for point in points]
            vout = [point[1] for point in points]
            # regulation in mV per V of supply, or mV per mA of load
            table[code] = 1e3 * fit.regulation(levels, vout) / scale
            rows += [(kind, code, level, value) for level, value in zip(levels, vout)]
    return line, load, rows


def sweeps(folder, header, cells, settings, osdi):
    """Worst line and load regulation of the model over the codes, with the table of every point."""
    line, load, rows = regulation_at_codes(folder, "sweeps", header, cells, settings, CODES, osdi)
    with open(folder / "sweeps.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp", "vdd", "iload", "sweep", "code", "level", "vout"])
        for kind, code, level, value in rows:
            writer.writerow([os.environ.get("SIGNOFF_CORNER", ""), settings["temp"], settings["vdd"],
                             settings["iload"], kind, code, f"{level:.6g}", f"{value:.9g}"])
    return line, load


def main():
    folder, header, cells = spice.run_inputs()
    settings = settings_from_environment()
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {settings}")

    op, parameters, checks = fit_blocks(folder, header, cells, settings)
    osdi = compile_modules(folder)
    model_cells = folder / "model_cells.spice"
    netlist.write(model_cells, parameters)

    # stability on both
    progress("stability deck on the model and on the transistors")
    model = margins(folder, "model_stab", header, model_cells, settings, osdi)
    transistors = margins(folder, "transistor_stab", header, cells, settings)
    difference, _ = fit.worst_difference({"main": model["main"], "inner": model["inner"]},
                                         {"main": transistors["main"], "inner": transistors["inner"]})

    # supply rejection and trim step on both
    progress("supply rejection and trim step on the model and on the transistors")
    psrr, step, span = {}, {}, {}
    for name, netlist_path, modules in (("model", model_cells, osdi), ("transistor", cells, ())):
        log = run_deck(folder, f"{name}_psrr", "psrr.sp", header, netlist_path, settings, modules)
        psrr[name] = spice.figures(log, ["psrr_dc_db"])["psrr_dc_db"]
        log = run_deck(folder, f"{name}_dac", "dac.sp", header, netlist_path, settings, modules)
        found = spice.figures(log, ["dac_step_mv", "dac_span_mv"])
        step[name], span[name] = found["dac_step_mv"], found["dac_span_mv"]

    progress("line and load sweeps of the model over 32 codes, and of the transistors at code 15")
    line, load = sweeps(folder, header, model_cells, settings, osdi)
    (line_code, line_worst), (load_code, load_worst) = fit.worst_code(line), fit.worst_code(load)
    line_transistors, load_transistors, _ = regulation_at_codes(folder, "transistor_sweeps", header, cells,
                                                                settings, [15])

    emit("pm_main_deg", model["main"])
    emit("pm_inner_deg", model["inner"])
    emit("tr_pm_main_deg", transistors["main"])
    emit("tr_pm_inner_deg", transistors["inner"])
    emit("pm_diff_deg", difference)
    emit("loop_dc_db", model["dc"])
    emit("tr_loop_dc_db", transistors["dc"])
    emit("loop_dc_diff_db", abs(model["dc"] - transistors["dc"]))
    emit("psrr_dc_db", psrr["model"])
    emit("tr_psrr_dc_db", psrr["transistor"])
    emit("psrr_dc_diff_db", abs(psrr["model"] - psrr["transistor"]))
    emit("dac_step_mv", step["model"])
    emit("tr_dac_step_mv", step["transistor"])
    emit("dac_step_diff_pct", 100 * abs(step["model"] - step["transistor"]) / abs(step["transistor"]))
    emit("dac_span_mv", span["model"])
    emit("line_reg_mv_per_v", line_worst)
    emit("line_reg_code", line_code)
    emit("load_reg_mv_per_ma", load_worst)
    emit("load_reg_code", load_code)
    emit("line_reg_code15_mv_per_v", line[15])
    emit("tr_line_reg_code15_mv_per_v", line_transistors[15])
    emit("load_reg_code15_mv_per_ma", load[15])
    emit("tr_load_reg_code15_mv_per_ma", load_transistors[15])

    # fitted parameters
    for cell, shown in SHOWN.items():
        for key, unit in shown.items():
            emit(f"{cell}_{key}_{unit}" if unit != "one" else f"{cell}_{key}", parameters[cell][key] * SCALES[unit])
    emit("pass_fb_fit_error_pct", 100 * checks["fit_worst"])
    emit("latch_cin_ff", parameters["latch"]["cin"] * 1e15)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, fit.FitError, OSError, ValueError) as error:
        sys.exit(f"model bench failed: {error}")
