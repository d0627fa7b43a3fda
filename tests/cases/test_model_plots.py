"""Table and plots of the model's sweeps"""

import csv

import pytest

from model import plots


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(plots.FIELDS)
        writer.writerows(rows)


def test_regulation_by_code_known_answer(tmp_path):
    """VOUT 0.1 mV lower over 150 uA is -0.667 mV/mA; 0.036 mV over 0.36 V is 0.1 mV/V."""
    path = tmp_path / "sweeps.csv"
    write(path, [
        ["tt", 27, 1.8, 5e-05, "load", 15, 5e-05, 1.2],
        ["tt", 27, 1.8, 5e-05, "load", 15, 0.0002, 1.1999],
        ["tt", 27, 1.8, 5e-05, "line", 15, 1.98, 1.200036],
        ["tt", 27, 1.8, 5e-05, "line", 15, 1.62, 1.2],
    ])
    rows = plots.read_tables([path])
    load = plots.regulation_by_code(rows, "load")[("tt", 5e-05)][15]
    line = plots.regulation_by_code(rows, "line")[("tt", 5e-05)][15]
    print(f"load {load:.4f} mV/mA, line {line:.4f} mV/V")
    assert load == pytest.approx(-0.1 / 0.15, rel=1e-6)
    assert line == pytest.approx(0.1, rel=1e-6)


def test_plots_are_written(tmp_path):
    path = tmp_path / "sweeps.csv"
    write(path, [["tt", 27, 1.8, 5e-05, sweep, code, level, 1.2 + 1e-5 * code * level]
                 for sweep, levels in (("line", (1.62, 1.98)), ("load", (5e-05, 2e-04)))
                 for code in range(32) for level in levels])
    rows = plots.read_tables([path])
    for sweep in ("line", "load"):
        target = tmp_path / f"model_{sweep}.png"
        plots.plot(rows, sweep, target)
        assert target.stat().st_size > 1000


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sweeps.csv"
    path.write_text("corner,vout\ntt,1.2\n")
    with pytest.raises(plots.TableError, match="columns"):
        plots.read_tables([path])
    write(path, [["tt", 27, 1.8, "fifty", "load", 15, 5e-05, 1.2]])
    with pytest.raises(plots.TableError):
        plots.read_tables([path])
    write(path, [])
    with pytest.raises(plots.TableError, match="no sweep rows"):
        plots.read_tables([path])
