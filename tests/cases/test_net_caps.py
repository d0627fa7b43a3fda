"""Net capacitance reader"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

from net_caps import net_caps  # noqa: E402

NETLIST = """* made-up extraction
.subckt cell a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 a vss 2e-15
C1 a b 0.5e-15
Cw2 b vss 1.5e-15
.ends
"""


def test_sums_both_ends(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    totals = net_caps(path)
    assert totals["a"] == pytest.approx(2.5)
    assert totals["b"] == pytest.approx(2.0)
    assert totals["vss"] == pytest.approx(3.5)


def test_unknown_net_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "net_caps.py"), str(path), "a", "nowhere"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "nowhere" in run.stderr


def test_capacitor_without_value_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("C0 a b\n")
    with pytest.raises(SystemExit):
        net_caps(path)
