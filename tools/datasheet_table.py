"""Electrical table for the datasheet"""
import math
import os
import re
import sys

# label, bench, figure, unit, scale
FIGURES = [
    ("Output error after calibration", "main", "vout_err_mv", "mV", 1),
    ("Output error before trim (code 15)", "main", "vout_untrim_mv", "mV", 1),
    ("Enable to calibrated regulation", "main", "t_reg_us", "us", 1),
    ("EN to rdy", "main", "t_rdy_us", "us", 1),
    ("Quiescent current, clock running (50 uA load excluded)", "main", "iq_ua", "uA", 1),
    ("Quiescent current, clock stopped", "main", "iq_stopped_ua", "uA", 1),
    ("Phase margin, 50 to 200 uA", "stab", "pm_deg", "deg", 1),
    ("Unity-gain frequency, main loop", "stab", "ugf_khz", "kHz", 1),
    ("DC loop gain", "stab", "loop_dc_db", "dB", 1),
    ("DC PSRR at 200 uA", "psrr", "psrr_dc_db", "dB", 1),
    ("PSRR at 100 kHz, 200 uA", "psrr", "psrr_100k_db", "dB", 1),
    ("Undershoot, 50 to 100 uA in 1 us", "step", "undershoot_mv", "mV", 1),
    ("Dropout at 200 uA", "dropout", "dropout_mv", "mV", 1),
    ("Bias start-up", "startup", "t_start_us", "us", 1),
    ("Trim step at the input", "dac", "dac_step_mv", "mV", 1),
    ("Trim range at the input, each side", "dac", "dac_span_mv", "mV", 1),
    ("Supply level that starts the search", "ramp", "search_release_v", "V", 1),
    ("VREF that the supply detector reports present", "vref_level", "vref_present_v", "V", 1),
    ("Output error from a stored code", "stored", "stored_err_mv", "mV", 1),
    ("EN to regulation from a stored code", "stored", "stored_t_reg_us", "us", 1),
    ("EN to rdy from a stored code", "stored", "stored_t_rdy_us", "us", 1),
    ("Trim range at VOUT, codes 0 and 31, each side", "stored", "span_out_mv", "mV", 1),
    ("Output noise, 10 Hz to 1 MHz, 200 uA", "noise", "noise_uvrms", "uVrms", 1),
    ("Output noise density at 1 kHz", "noise", "density_1k_nv", "nV/rtHz", 1),
    ("Output noise density at 10 kHz", "noise", "density_10k_nv", "nV/rtHz", 1),
]
CORNERS = ("tt", "ss_cold", "ff_hot")
# runs at a clock other than the nominal 1 MHz, with a missing or lagging reference, or through a supply dip have
# rows of their own in the datasheet
LEFT_OUT = ("fclk", "tau_ref", "vref_final", "vdip")
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def read_figures(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ValueError(f"{path}: {line.strip()!r} is not a number")
    return values


def corner_of(run):
    # run folders are CORNER or CORNER_key_value...; mismatch samples and the keys of LEFT_OUT are left out
    if "_sample_" in run or any(f"_{key}_" in run for key in LEFT_OUT):
        return None
    for corner in sorted(CORNERS, key=len, reverse=True):
        if run == corner or run.startswith(corner + "_"):
            return corner
    return None


def collect(folder, bench, figure):
    found = {}
    path = os.path.join(folder, bench)
    if not os.path.isdir(path):
        raise FileNotFoundError(f"no runs of bench {bench} in {folder}")
    for run in sorted(os.listdir(path)):
        corner = corner_of(run)
        # a deck's figures are in run.log, its post script's in post.log, a command's in command.log
        logs = [os.path.join(path, run, name) for name in ("run.log", "post.log", "command.log")]
        logs = [log for log in logs if os.path.isfile(log)]
        if corner is None or not logs:
            continue
        values = {}
        for log in logs:
            values.update(read_figures(log))
        log = os.path.join(path, run)
        if figure not in values:
            raise ValueError(f"{log}: no figure {figure}")
        if not math.isfinite(values[figure]):
            raise ValueError(f"{log}: {figure} is not finite")
        found.setdefault(corner, []).append((run, values[figure]))
    if not found:
        raise ValueError(f"bench {bench} has no corner runs in {folder}")
    return found


def span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if math.isclose(low, high, rel_tol=1e-9) else f"{low:.4g} to {high:.4g}"


def main(folder):
    print("| Parameter | Unit | Least | Typical (tt) | Greatest | Runs |")
    print("|---|---|---|---|---|---|")
    for label, bench, figure, unit, scale in FIGURES:
        print(f"reading {bench}.{figure}", file=sys.stderr)
        found = collect(folder, bench, figure)
        every = [value * scale for runs in found.values() for _, value in runs]
        typical = [value * scale for _, value in found.get("tt", [])]
        runs = sum(len(item) for item in found.values())
        print(f"| {label} | {unit} | {min(every):.4g} | {span(typical) if typical else 'not run'} | "
              f"{max(every):.4g} | {bench}, {runs} |")


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit(f"usage: {sys.argv[0]} [spec folder]")
    main(sys.argv[1] if len(sys.argv) == 2 else "build/signoff/inulo/spec")
