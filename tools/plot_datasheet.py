"""Datasheet curves from the sign-off runs"""
# The PNGs in doc/ (loop_gain, psrr, trim_transfer, enable) are written by this script.
import argparse
import math
import os
import re
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
# Import the benches' readers without a __pycache__ in benches/, since the script writes only in doc/ and build/.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loopgain  # noqa: E402
import trim  # noqa: E402

CONFIG = "signoff/inulo.toml"
LIMITS = "signoff/inulo.limits.toml"
WHOLE_RUN = os.path.join("build", "signoff", "inulo", "spec")
SIZE_INCHES = (6.0, 4.0)
DPI = 100


class DataError(ValueError):
    pass


# run folders

def corner_temperatures(root=ROOT):
    with open(os.path.join(root, LIMITS), "rb") as handle:
        corners = {corner["name"]: float(corner["temp"]) for corner in tomllib.load(handle).get("corner", [])}
    if not corners:
        raise DataError(f"{LIMITS}: no corners")
    return corners


def parse_run_name(name, corners):
    """Corner and parameters of a run folder such as ss_cold_iload_200u_temp_-20."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, {}
        if name.startswith(corner + "_"):
            fields = name[len(corner) + 1:].split("_")
            if len(fields) % 2:
                raise DataError(f"run folder {name}: parameters do not pair up")
            return corner, dict(zip(fields[::2], fields[1::2]))
    raise DataError(f"run folder {name}: no known corner")


def number(text):
    # SPICE value with an optional scale letter
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = text.lower()
    scale = 1.0
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lowered.endswith(suffix):
            lowered, scale = lowered[: -len(suffix)], scales[suffix]
            break
    try:
        value = float(lowered) * scale
    except ValueError as error:
        raise DataError(f"not a SPICE value: {text}") from error
    if not math.isfinite(value):
        raise DataError(f"not a SPICE value: {text}")
    return value


def bench_folder(spec, bench, per_bench):
    if per_bench:
        return os.path.join(ROOT, "build", "signoff", f"inulo.sim.{bench}", "spec", bench)
    return os.path.join(spec, bench)


def runs(folder, corners):
    """Every run folder of a bench, as (corner, parameters, path)."""
    if not os.path.isdir(folder):
        raise DataError(f"{folder}: no such run folder")
    found = []
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name)
        if not os.path.isdir(path):
            continue
        corner, parameters = parse_run_name(name, corners)
        found.append((corner, parameters, path))
    if not found:
        raise DataError(f"{folder}: no runs")
    order = list(corners)
    return sorted(found, key=lambda run: (order.index(run[0]), temperature(run[0], run[1], corners),
                                          number(run[1].get("iload", "0"))))


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error


def run_conditions(path):
    """Corner line and load of a run, from the head of its deck."""
    deck = os.path.join(path, "run.sp")
    text = read_text(deck)
    head = re.match(r"\* run at (.+)\n", text)
    loads = re.findall(r"^\.param iload=(\S+)$", text, re.MULTILINE)
    if not head or not loads:
        raise DataError(f"{deck}: no corner line or no load")
    return head.group(1), number(loads[-1])


def view(paths):
    """Netlist view of a set of runs, from the cells each run simulated."""
    views = set()
    for path in paths:
        cells = os.path.join(path, "cells.spice")
        text = read_text(cells)
        if ".subckt" not in text:
            raise DataError(f"{cells}: no subcircuit")
        views.add("extracted core" if "extracted by Magic" in text else "schematic")
    if len(views) != 1:
        raise DataError(f"runs mix views: {', '.join(sorted(views))}")
    return views.pop()


def parameter(parameters, name, path):
    if name not in parameters:
        raise DataError(f"{path}: run has no {name}")
    return number(parameters[name])


def temperature(corner, parameters, corners):
    # a row's own temperature, else the corner's
    if "temp" in parameters:
        return number(parameters["temp"])
    return corners[corner]


def read_sweep(path):
    try:
        return loopgain.read_sweep(path)
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error


def read_transfer(path):
    try:
        return trim.read_transfer(path)
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error


def read_waveforms(path, names):
    """wrdata of several transient vectors, each as a pair of columns: time, value."""
    columns = 2 * len(names)
    times, values = [], [[] for _ in names]
    try:
        handle = open(path)
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error
    with handle:
        for line_number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise DataError(f"{path}:{line_number}: expected {columns} columns, got {len(fields)}")
            try:
                row = [float(field) for field in fields]
            except ValueError as error:
                raise DataError(f"{path}:{line_number}: not a number") from error
            if not all(math.isfinite(value) for value in row):
                raise DataError(f"{path}:{line_number}: not a finite number")
            if any(row[2 * k] != row[0] for k in range(len(names))):
                raise DataError(f"{path}:{line_number}: time columns differ")
            if times and row[0] < times[-1]:
                raise DataError(f"{path}:{line_number}: time runs back")
            times.append(row[0])
            for k in range(len(names)):
                values[k].append(row[2 * k + 1])
    if len(times) < 2:
        raise DataError(f"{path}: fewer than two points")
    return times, dict(zip(names, values))


# curves

def loop_gain_curves(folder, corners):
    """Main loop gain at 50 and 200 uA, at tt and at the corner of the worst margin, both at its temperature."""
    found = runs(folder, corners)
    sweeps = {}
    for corner, parameters, path in found:
        freqs, gains = read_sweep(os.path.join(path, "main.txt"))
        try:
            frequency, margin = loopgain.worst_margin(freqs, gains)
        except ValueError as error:
            raise DataError(f"{path}: {error}") from error
        load_ua = round(parameter(parameters, "iload", path) * 1e6, 6)
        key = (corner, load_ua, temperature(corner, parameters, corners))
        sweeps[key] = (freqs, gains, margin, path)
        print(f"  stab {os.path.basename(path)}: main loop margin {margin:.1f} deg at {frequency / 1e3:.0f} kHz")
    worst_key = min(sweeps, key=lambda key: sweeps[key][2])
    worst_corner, _, worst_temp = worst_key
    curves = []
    for corner in dict.fromkeys(("tt", worst_corner)):
        for load_ua in (50, 200):
            key = (corner, load_ua, worst_temp)
            if key not in sweeps:
                raise DataError(f"{folder}: no stab run at {corner}, {load_ua} uA, {worst_temp:g} C")
            freqs, gains, margin, _ = sweeps[key]
            curves.append((f"{corner}, {load_ua} uA, PM {margin:.1f} deg", freqs, gains))
    print(f"  worst main loop margin {sweeps[worst_key][2]:.1f} deg at {worst_corner}, "
          f"{worst_key[1]:g} uA, {worst_temp:g} C")
    return {"curves": curves, "temp": worst_temp, "view": view([item[3] for item in sweeps.values()])}


def psrr_curves(folder, corners):
    """PSRR at 200 uA, every corner at each temperature."""
    curves, paths = [], []
    for corner, parameters, path in runs(folder, corners):
        if not math.isclose(parameter(parameters, "iload", path), 200e-6):
            raise DataError(f"{path}: psrr run not at 200 uA")
        freqs, gains = read_sweep(os.path.join(path, "psrr.txt"))
        rejection = [-20 * math.log10(abs(gain)) for gain in gains]
        temp = temperature(corner, parameters, corners)
        curves.append((f"{corner}, {temp:g} C", freqs, rejection))
        paths.append(path)
        print(f"  psrr {os.path.basename(path)}: {rejection[0]:.1f} dB at {freqs[0]:g} Hz")
    return {"curves": curves, "view": view(paths)}


def trim_curves(folder, corners):
    """Trim transfer, code against the balancing input, every corner."""
    curves, paths = [], []
    for corner, parameters, path in runs(folder, corners):
        codes, inputs = read_transfer(os.path.join(path, "trim.txt"))
        lsb, dnl, inl, reversed_steps = trim.linearity(inputs)
        temp = temperature(corner, parameters, corners)
        curves.append((f"{corner}, {temp:g} C, {abs(lsb):.3f} mV/LSB", codes, inputs))
        paths.append(path)
        print(f"  trim {os.path.basename(path)}: LSB {abs(lsb):.3f} mV, DNL {trim.worst(dnl):+.3f}, "
              f"INL {trim.worst(inl):+.3f} LSB, {reversed_steps} reversed steps")
    return {"curves": curves, "view": view(paths)}


def waveforms_at_tt(folder, bench, file_name, names, shown, title):
    """A transient's waveforms at tt, panels in the order of shown."""
    path = os.path.join(folder, "tt")
    times, values = read_waveforms(os.path.join(path, file_name), names)
    conditions, load = run_conditions(path)
    print(f"  {bench} tt: {len(times)} points to {times[-1] * 1e6:.0f} us, VOUT ends at {values['vout'][-1]:.4f} V")
    return {"times": times, "values": values, "view": view([path]), "names": shown,
            "title": f"{title}, {conditions}, {load * 1e6:g} uA"}


def enable_curves(folder, corners):
    """Enable waveform of the whole macro at tt."""
    names = ("en", "cal", "rdy", "vout")
    return waveforms_at_tt(folder, "main", "enable.txt", names, names, "Enable")


def stored_curves(folder, corners):
    """A search, then starts from the stored code and from codes 0 and 31, at tt."""
    return waveforms_at_tt(folder, "stored", "stored.txt", ("en", "cal", "rdy", "vout", "load"),
                           ("en", "load", "cal", "rdy", "vout"), "Search, stored code, codes 0 and 31")


# drawing

def figure():
    import matplotlib.pyplot as plt
    return plt.figure(figsize=SIZE_INCHES, dpi=DPI)


def finish(fig, path, source):
    import matplotlib.pyplot as plt
    fig.text(0.01, 0.01, source, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def draw_loop_gain(data, path, source):
    fig = figure()
    magnitude, phase = fig.subplots(2, 1, sharex=True)
    for label, freqs, gains in data["curves"]:
        magnitude.semilogx(freqs, [20 * math.log10(abs(gain)) for gain in gains], label=label)
        phase.semilogx(freqs, loopgain.unwrapped_phases(gains), label=label)
    magnitude.set_title(f"Main loop gain, {data['view']}, {data['temp']:g} C", fontsize=10)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    magnitude.legend(fontsize=6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.axhline(-180, color="0.5", linewidth=0.6)
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    finish(fig, path, source)


def draw_psrr(data, path, source):
    fig = figure()
    axes = fig.subplots()
    for label, freqs, rejection in data["curves"]:
        axes.semilogx(freqs, rejection, label=label)
    axes.set_title(f"PSRR at 200 uA, {data['view']}", fontsize=10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    finish(fig, path, source)


def draw_trim(data, path, source):
    fig = figure()
    axes = fig.subplots()
    for label, codes, inputs in data["curves"]:
        axes.plot(inputs, codes, marker=".", markersize=3, linewidth=0.8, label=label)
    axes.set_title(f"Trim transfer, {data['view']}", fontsize=10)
    axes.set_xlabel("input offset that the code balances (mV)")
    axes.set_ylabel("code")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6)
    finish(fig, path, source)


def draw_enable(data, path, source):
    fig = figure()
    names = data["names"]
    ratios = tuple(3 if name == "vout" else 1 for name in names)
    panels = fig.subplots(len(names), 1, sharex=True, gridspec_kw={"height_ratios": ratios})
    times = [time * 1e6 for time in data["times"]]
    for axes, name in zip(panels, names):
        axes.plot(times, data["values"][name], linewidth=0.8, color="black" if name == "vout" else "tab:blue")
        axes.set_ylabel(f"{name.upper()} (V)" if name == "vout" else name, fontsize=8)
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
    panels[0].set_title(f"{data['title']}, {data['view']}", fontsize=10)
    panels[-1].set_xlabel("time (us)")
    finish(fig, path, source)


# main

PLOTS = (
    ("stab", "loop_gain.png", loop_gain_curves, draw_loop_gain),
    ("psrr", "psrr.png", psrr_curves, draw_psrr),
    ("trim", "trim_transfer.png", trim_curves, draw_trim),
    ("main", "enable.png", enable_curves, draw_enable),
    ("stored", "stored.png", stored_curves, draw_enable),
)

# Line and load regulation of the model across the codes are drawn by make model-sweeps, from the model bench's runs.
NOT_DRAWN = ("the model's line and load regulation across the codes, which make model-sweeps draws",)


def allowed_output(folder):
    # only doc/ and build/ of the project
    real = os.path.realpath(folder)
    return any(real == base or real.startswith(base + os.sep)
               for base in (os.path.realpath(os.path.join(ROOT, part)) for part in ("doc", "build")))


def source_line(bench, per_bench, spec):
    if per_bench:
        return f"runs of signoff sim {CONFIG} {bench}"
    return f"runs of signoff run {CONFIG}, in {os.path.relpath(spec, ROOT)}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves from sign-off run folders.")
    parser.add_argument("spec", nargs="?", default=os.path.join(ROOT, WHOLE_RUN),
                        help="spec folder of a whole sign-off run (default build/signoff/inulo/spec)")
    parser.add_argument("--per-bench", action="store_true",
                        help="read each bench from build/signoff/inulo.sim.BENCH/spec instead")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs, in doc/ or build/")
    args = parser.parse_args(argv)
    if not allowed_output(args.out):
        parser.error(f"{args.out}: the PNGs go in doc/ or build/ of the project")

    # Keep matplotlib's font cache in build/ so that nothing is written to the home folder.
    os.environ.setdefault("MPLCONFIGDIR", os.path.join(ROOT, "build", "matplotlib"))
    import matplotlib
    matplotlib.use("Agg")

    # read every run before drawing, so that a bad file leaves doc/ as it was
    try:
        corners = corner_temperatures()
        read = []
        for bench, name, reader, drawer in PLOTS:
            folder = bench_folder(args.spec, bench, args.per_bench)
            print(f"reading {bench} from {os.path.relpath(folder, ROOT)}")
            read.append((bench, name, reader(folder, corners), drawer))
    except (ValueError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    for bench, name, data, drawer in read:
        drawer(data, os.path.join(args.out, name), source_line(bench, args.per_bench, args.spec))
    for item in NOT_DRAWN:
        print(f"not drawn: {item}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
