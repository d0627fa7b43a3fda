"""Line and load sweeps of the model, table and plots"""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import fit  # noqa: E402

FIELDS = ["corner", "temp", "vdd", "iload", "sweep", "code", "level", "vout"]
SHOWN_CODE = 15


class TableError(ValueError):
    pass


def read_tables(paths):
    rows = []
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != FIELDS:
                raise TableError(f"{path}: columns {reader.fieldnames}, expected {FIELDS}")
            for number, row in enumerate(reader, 2):
                try:
                    parsed = {key: row[key] if key in ("corner", "sweep") else float(row[key]) for key in FIELDS}
                except (TypeError, ValueError) as error:
                    raise TableError(f"{path}:{number}: {error}") from error
                rows.append(parsed)
    if not rows:
        raise TableError("no sweep rows found")
    return rows


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


def regulation_by_code(rows, sweep):
    """{(corner, iload): {code: mV per unit}} from the first and last level of each code's sweep."""
    curves = {}
    for row in rows:
        if row["sweep"] == sweep:
            key = (row["corner"], row["iload"])
            curves.setdefault(key, {}).setdefault(int(row["code"]), []).append((row["level"], row["vout"]))
    # mV per V of supply, or mV per mA of load
    scale = 1e3 if sweep == "line" else 1.0
    return {key: {code: scale * fit.regulation(*zip(*points)) for code, points in codes.items()}
            for key, codes in curves.items()}


def plot(rows, sweep, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for row_key, codes in sorted(regulation_by_code(rows, sweep).items()):
        corner, iload = row_key
        # the load sweep spans 50 to 200 uA whatever the load at which the run fitted its parameters
        label = f"{corner}, {iload * 1e6:.0f} uA" if sweep == "line" else f"{corner}, fitted at {iload * 1e6:.0f} uA"
        points = sorted((row["level"], row["vout"]) for row in rows
                        if row["sweep"] == sweep and row["corner"] == corner and row["iload"] == iload
                        and int(row["code"]) == SHOWN_CODE)
        levels = [level * (1.0 if sweep == "line" else 1e6) for level, _ in points]
        left.plot(levels, [(vout - points[0][1]) * 1e3 for _, vout in points], marker=".", label=label)
        right.plot(sorted(codes), [codes[code] for code in sorted(codes)], marker=".", label=label)
    left.set_xlabel("VDD (V)" if sweep == "line" else "load (uA)")
    left.set_ylabel(f"VOUT change at code {SHOWN_CODE} (mV)")
    right.set_xlabel("trim code")
    right.set_ylabel("line regulation (mV/V)" if sweep == "line" else "load regulation (mV/mA)")
    right.legend(fontsize=7)
    figure.suptitle(f"{sweep.capitalize()} regulation, Verilog-A model (make model-sweeps)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the model bench's runs")
    parser.add_argument("table", help="CSV of every point")
    parser.add_argument("plots", help="folder for the PNG plots")
    arguments = parser.parse_args()
    paths = sorted(pathlib.Path(arguments.runs).glob("*/sweeps.csv"))
    if not paths:
        sys.exit(f"no sweeps.csv under {arguments.runs}")
    print(f"model sweeps: {len(paths)} runs", file=sys.stderr)
    try:
        rows = read_tables(paths)
    except TableError as error:
        sys.exit(f"model sweeps: {error}")
    pathlib.Path(arguments.table).parent.mkdir(parents=True, exist_ok=True)
    write_table(rows, arguments.table)
    for sweep in ("line", "load"):
        target = pathlib.Path(arguments.plots) / f"model_{sweep}.png"
        plot(rows, sweep, target)
        print(f"model sweeps: wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    main()
