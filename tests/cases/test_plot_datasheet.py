"""Readers of the datasheet plot script"""
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plot_datasheet  # noqa: E402

CORNERS = {"tt": 27.0, "ss_cold": -20.0, "ff_hot": 105.0}
EXTRACTED = "* The cells of bench x\n* ea_stage1, extracted by Magic\n.subckt ea_stage1 a b\n.ends\n"
SCHEMATIC = "* The cells of bench x\n* ea_stage1\n.subckt ea_stage1 a b\n.ends\n"
PLOT_OUT = os.path.join(ROOT, "build", "tests", "plot_datasheet")


def two_pole(gain, p1, p2):
    return lambda s: gain / ((1 + s / p1) * (1 + s / p2))


def sweep(transfer, points=400):
    freqs = [10 ** (1 + 7 * k / (points - 1)) for k in range(points)]
    return freqs, [complex(transfer(2j * math.pi * f)) for f in freqs]


def write_complex(path, freqs, values):
    with open(path, "w") as handle:
        for f, v in zip(freqs, values):
            handle.write(f" {f:.10e}  {v.real:.10e}  {v.imag:.10e} \n")


def make_run(folder, name, cells=EXTRACTED, deck="* run at tt, 1.8 V, 27 C\n.param iload=50u\n"):
    path = os.path.join(folder, name)
    os.makedirs(path)
    with open(os.path.join(path, "cells.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(deck)
    return path


def make_stab(folder, poor_run):
    """Stab runs at every corner, 50 and 200 uA, -20 and 105 C; poor_run has the small margin."""
    good = two_pole(1e4, 2 * math.pi * 100, 2 * math.pi * 10e6)
    poor = two_pole(1e4, 2 * math.pi * 100, 2 * math.pi * 0.5e6)
    for corner in CORNERS:
        for load in ("50u", "200u"):
            for temp in ("-20", "105"):
                name = f"{corner}_iload_{load}_temp_{temp}"
                path = make_run(folder, name)
                write_complex(os.path.join(path, "main.txt"), *sweep(poor if name == poor_run else good))


def make_psrr(folder, magnitude=0.01):
    for corner in CORNERS:
        for temp in ("-20", "105"):
            path = make_run(folder, f"{corner}_iload_200u_temp_{temp}")
            freqs = [10.0, 100.0, 1000.0]
            write_complex(os.path.join(path, "psrr.txt"), freqs, [complex(magnitude * 0.6, magnitude * 0.8)] * 3)


def make_trim(folder):
    for corner in CORNERS:
        path = make_run(folder, corner)
        with open(os.path.join(path, "trim.txt"), "w") as handle:
            for code in range(32):
                handle.write(f" {code:.10e}  {17.0 - 1.1 * code:.10e} \n")


def make_main(folder):
    path = make_run(folder, "tt")
    with open(os.path.join(path, "enable.txt"), "w") as handle:
        for k in range(5):
            t = k * 1e-6
            handle.write(" ".join(f"{t:.6e} {value:.6e}" for value in (1.8, 0.0, 1.8 * (k > 2), 0.3 * k)) + "\n")


def make_stored(folder):
    path = make_run(folder, "tt")
    with open(os.path.join(path, "stored.txt"), "w") as handle:
        for k in range(5):
            t = k * 1e-6
            handle.write(" ".join(f"{t:.6e} {value:.6e}" for value in (1.8, 0.0, 1.8 * (k > 2), 0.3 * k, 1.8)) + "\n")


def make_spec(root):
    for bench, maker in (("stab", lambda f: make_stab(f, "ff_hot_iload_50u_temp_105")), ("psrr", make_psrr),
                         ("trim", make_trim), ("main", make_main), ("stored", make_stored)):
        folder = os.path.join(root, bench)
        os.makedirs(folder)
        maker(folder)


def run_script(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plot_datasheet.py"), *args],
                          capture_output=True, text=True, cwd=ROOT)


# run folders

@pytest.mark.parametrize("name, corner, parameters", [
    ("tt", "tt", {}),
    ("ss_cold_iload_200u_temp_-20", "ss_cold", {"iload": "200u", "temp": "-20"}),
    ("ff_hot_temp_105", "ff_hot", {"temp": "105"}),
])
def test_run_names(name, corner, parameters):
    print(f"run folder {name}")
    assert plot_datasheet.parse_run_name(name, CORNERS) == (corner, parameters)


@pytest.mark.parametrize("name", ["slow_iload_50u", "tt_iload", "ss_cold_iload_50u_temp"])
def test_bad_run_names_fail(name):
    print(f"run folder {name} must be refused")
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.parse_run_name(name, CORNERS)


@pytest.mark.parametrize("text, value", [("200u", 200e-6), ("50u", 50e-6), ("-20", -20.0), ("10meg", 1e7),
                                         ("1.5k", 1500.0), ("3p", 3e-12)])
def test_spice_numbers(text, value):
    print(f"SPICE value {text}")
    assert plot_datasheet.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "abc", "nan", "1..2m"])
def test_bad_spice_numbers_fail(text):
    print(f"SPICE value {text!r} must be refused")
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.number(text)


def test_corners_from_the_limits():
    print("corner temperatures from the locked limits")
    corners = plot_datasheet.corner_temperatures()
    assert corners["tt"] == 27 and corners["ss_cold"] == -20 and corners["ff_hot"] == 105


def test_view_of_runs(tmp_path):
    print("extracted, schematic and mixed runs")
    extracted = make_run(tmp_path, "a")
    schematic = make_run(tmp_path, "b", cells=SCHEMATIC)
    assert plot_datasheet.view([extracted]) == "extracted core"
    assert plot_datasheet.view([schematic]) == "schematic"
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.view([extracted, schematic])
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.view([str(tmp_path / "c")])
    empty = make_run(tmp_path, "d", cells="* nothing\n")
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.view([empty])


def test_run_conditions(tmp_path):
    print("corner line and the last load of a deck")
    path = make_run(tmp_path, "tt", deck="* run at tt, 1.8 V, 27 C\n.param iload=200u\n.param iload=50u\n")
    assert plot_datasheet.run_conditions(path) == ("tt, 1.8 V, 27 C", pytest.approx(50e-6))
    bad = make_run(tmp_path, "ss_cold", deck=".param iload=50u\n")
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.run_conditions(bad)


# waveforms

def test_waveforms_known_answer(tmp_path):
    print("two vectors, each a pair of columns")
    path = tmp_path / "enable.txt"
    path.write_text("0 0 0 1\n1e-6 1.8 1e-6 0.5\n2e-6 1.8 2e-6 -0.25\n")
    times, values = plot_datasheet.read_waveforms(str(path), ("en", "vout"))
    assert times == [0.0, 1e-6, 2e-6]
    assert values["en"] == [0.0, 1.8, 1.8]
    assert values["vout"] == [1.0, 0.5, -0.25]


@pytest.mark.parametrize("text", [
    "",
    "0 0 0 1\n",
    "0 0 0 1\n1e-6 1.8 1e-6\n",
    "0 0 0 1\n1e-6 1.8 2e-6 0.5\n",
    "0 0 0 1\n2e-6 1.8 2e-6 0.5\n1e-6 1.8 1e-6 0.5\n",
    "0 0 0 1\n1e-6 nan 1e-6 0.5\n",
    "0 0 0 1\n1e-6 on 1e-6 0.5\n",
])
def test_garbled_waveforms_fail(tmp_path, text):
    print("garbled waveform file must be refused")
    path = tmp_path / "enable.txt"
    path.write_text(text)
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_waveforms(str(path), ("en", "vout"))


def test_missing_waveforms_fail(tmp_path):
    print("a missing waveform file must be refused")
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_waveforms(str(tmp_path / "enable.txt"), ("en", "vout"))


# curves

@pytest.mark.parametrize("poor_run, corners", [
    ("ff_hot_iload_50u_temp_105", ["tt", "tt", "ff_hot", "ff_hot"]),
    ("ss_cold_iload_200u_temp_-20", ["tt", "tt", "ss_cold", "ss_cold"]),
    ("tt_iload_200u_temp_105", ["tt", "tt"]),
])
def test_loop_gain_picks_the_worst_corner(tmp_path, poor_run, corners):
    print(f"worst margin at {poor_run}")
    make_stab(str(tmp_path), poor_run)
    data = plot_datasheet.loop_gain_curves(str(tmp_path), CORNERS)
    assert [label.split(",")[0] for label, _, _ in data["curves"]] == corners
    assert data["temp"] == float(poor_run.rsplit("_", 1)[1])
    assert data["view"] == "extracted core"
    margins = [float(label.split("PM ")[1].split()[0]) for label, _, _ in data["curves"]]
    assert min(margins) < 60 < max(margins)


def test_loop_gain_without_the_tt_run_fails(tmp_path):
    print("no tt run at the worst temperature")
    make_stab(str(tmp_path), "ff_hot_iload_50u_temp_105")
    shutil.rmtree(tmp_path / "tt_iload_200u_temp_105")
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.loop_gain_curves(str(tmp_path), CORNERS)


def test_loop_gain_without_a_crossing_fails(tmp_path):
    print("a stab run whose loop gain never reaches 0 dB names its folder")
    make_stab(str(tmp_path), "ff_hot_iload_50u_temp_105")
    path = tmp_path / "ss_cold_iload_50u_temp_-20"
    write_complex(str(path / "main.txt"), *sweep(two_pole(0.5, 2 * math.pi * 100, 2 * math.pi * 1e6)))
    with pytest.raises(plot_datasheet.DataError, match="ss_cold_iload_50u_temp_-20"):
        plot_datasheet.loop_gain_curves(str(tmp_path), CORNERS)


def test_psrr_known_answer(tmp_path):
    print("10 mV at VOUT for 1 V of ripple is 40 dB")
    make_psrr(str(tmp_path), magnitude=0.01)
    data = plot_datasheet.psrr_curves(str(tmp_path), CORNERS)
    assert len(data["curves"]) == 6
    assert data["curves"][0][0] == "tt, -20 C"
    for _, _, rejection in data["curves"]:
        assert rejection == pytest.approx([40.0] * 3)


def test_psrr_at_another_load_fails(tmp_path):
    print("a PSRR run at 50 uA is not the datasheet's curve")
    path = make_run(str(tmp_path), "tt_iload_50u_temp_105")
    write_complex(os.path.join(path, "psrr.txt"), [10.0, 100.0], [0.01, 0.01])
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.psrr_curves(str(tmp_path), CORNERS)


def test_trim_curves(tmp_path):
    print("trim transfer of each corner with its LSB")
    make_trim(str(tmp_path))
    data = plot_datasheet.trim_curves(str(tmp_path), CORNERS)
    assert [label for label, _, _ in data["curves"]] == [
        "tt, 27 C, 1.100 mV/LSB", "ss_cold, -20 C, 1.100 mV/LSB", "ff_hot, 105 C, 1.100 mV/LSB"]
    assert data["curves"][0][2][31] == pytest.approx(17.0 - 1.1 * 31)


def test_empty_bench_folder_fails(tmp_path):
    print("a bench folder without runs")
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.trim_curves(str(tmp_path), CORNERS)
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.trim_curves(str(tmp_path / "none"), CORNERS)


# the script

def test_script_draws_every_curve(tmp_path):
    print("a whole fake spec folder gives five PNGs")
    make_spec(str(tmp_path))
    shutil.rmtree(PLOT_OUT, ignore_errors=True)
    result = run_script(str(tmp_path), "--out", PLOT_OUT)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(PLOT_OUT)) == ["enable.png", "loop_gain.png", "psrr.png", "stored.png",
                                            "trim_transfer.png"]
    assert "not drawn: the model's line and load regulation" in result.stdout


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_script_fails_and_writes_nothing(tmp_path, damage):
    print(f"a {damage} PSRR file stops the script before it draws")
    make_spec(str(tmp_path))
    psrr = tmp_path / "psrr" / "ss_cold_iload_200u_temp_105" / "psrr.txt"
    if damage == "missing":
        psrr.unlink()
    else:
        psrr.write_text("10 0.01\n100 0.01\n")
    shutil.rmtree(PLOT_OUT, ignore_errors=True)
    result = run_script(str(tmp_path), "--out", PLOT_OUT)
    assert result.returncode != 0
    assert "psrr.txt" in result.stderr
    assert not os.path.exists(PLOT_OUT)


def test_script_refuses_an_outside_folder(tmp_path):
    print("PNGs only in doc/ or build/")
    make_spec(str(tmp_path))
    result = run_script(str(tmp_path), "--out", str(tmp_path / "plots"))
    assert result.returncode != 0
    assert not (tmp_path / "plots").exists()
