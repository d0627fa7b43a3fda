"""Offset bench's rewrite of the first stage"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import offset  # noqa: E402

from model import spice  # noqa: E402


def fb_gated(text):
    return [line.split()[0] for line in text.splitlines() if len(line.split()) > 2 and line.split()[2] == "fbg_offset"]


def test_schematic_fingers_move():
    text = offset.with_offset((ROOT / "cells" / "ea_stage1.spice").read_text())
    assert sorted(fb_gated(text)) == [f"XMIA{half}{finger}" for half in "12" for finger in "abcd"]
    assert "voffset fbg_offset fbg {vos}" in text


def test_switches_stay_on_fbg():
    text = offset.with_offset((ROOT / "cells" / "ea_stage1.spice").read_text())
    for name in ("XMFN", "XMFP", "XMRN"):
        line = next(line for line in text.splitlines() if line.startswith(name))
        assert "fbg_offset" not in line


def test_other_cells_untouched():
    other = ".subckt other a b\nX1 d fbg tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1\n.ends\n"
    text = offset.with_offset(other + (ROOT / "cells" / "ea_stage1.spice").read_text())
    assert "X1 d fbg tail vdd" in text


def test_missing_stage_fails():
    with pytest.raises(spice.SpiceError, match="no ea_stage1"):
        offset.with_offset(".subckt other a b\n.ends\n")


def test_wrong_finger_count_fails():
    text = (ROOT / "cells" / "ea_stage1.spice").read_text().replace("XMIA2d foldb fbg tail", "XMIA2d foldb ref tail")
    with pytest.raises(spice.SpiceError, match="found 7"):
        offset.with_offset(text)


def test_project_includes_are_inlined():
    lines = offset.inlined([f".include {ROOT}/cells/inulo.spice", ".include /opt/elsewhere.spice"])
    assert any(line.startswith(".subckt inulo ") for line in lines)
    assert ".include /opt/elsewhere.spice" in lines
    assert not any("$ROOT" in line for line in offset.inlined([f".include {ROOT}/cells/inulo_logic.spice"]))
