"""Offset bench's rewrite of the core"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import corenet  # noqa: E402

from model import spice  # noqa: E402

LEAVES = ["bias_ref", "trim_dac", "supply_ok", "ea_stage1", "ea_stage2", "miller_cap", "pass_fb", "sa_latch"]


def schematic(core=True):
    cells = LEAVES + ["inulo_core"] * core
    return "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in cells)


def core_lines(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt inulo_core "))
    end = next(index for index, line in enumerate(lines) if index > start and line.startswith(".ends"))
    return lines[start + 1:end]


def gated(text):
    return sorted(line.split()[0] for line in core_lines(text) if line.split()[2] == "fbg_offset")


def test_schematic_fingers_move():
    text = corenet.with_offset(schematic())
    print(f"gated from fbg_offset: {gated(text)}")
    assert gated(text) == [f"Xxs1_XMIA{half}{finger}" for half in "12" for finger in "abcd"]
    assert "voffset fbg_offset xs1_fbg {vos}" in core_lines(text)


def test_switches_stay_on_fbg():
    lines = core_lines(corenet.with_offset(schematic()))
    for name in ("Xxs1_XMFN", "Xxs1_XMFP", "Xxs1_XMRN"):
        line = next(line for line in lines if line.startswith(name + " "))
        assert "fbg_offset" not in line and " xs1_fbg " in line


def test_one_core_left():
    text = corenet.with_offset(schematic())
    assert sum(line.startswith(".subckt inulo_core ") for line in text.splitlines()) == 1
    assert not any(line.split()[-1] == "ea_stage1" for line in core_lines(text))


def test_leaf_cells_untouched():
    text = corenet.with_offset(schematic())
    assert "XMIA1a foldb fbg tail vdd sky130_fd_pr__pfet_01v8_lvt" in text
    assert "fbg_offset" not in text.split(".subckt inulo_core ")[0]


def test_missing_core_fails():
    with pytest.raises(spice.SpiceError, match="no .subckt inulo_core"):
        corenet.with_offset(schematic(core=False))


def test_wrong_finger_count_fails():
    text = schematic().replace("XMIA2d foldb fbg tail", "XMIA2d foldb ref tail")
    with pytest.raises(spice.SpiceError, match="found 7 FB-side input fingers"):
        corenet.with_offset(text)


def test_project_includes_are_inlined():
    lines = corenet.inlined([f".include {ROOT}/cells/inulo.spice", ".include /opt/elsewhere.spice"])
    assert any(line.startswith(".subckt inulo ") for line in lines)
    assert ".include /opt/elsewhere.spice" in lines
    assert not any("$ROOT" in line for line in corenet.inlined([f".include {ROOT}/cells/inulo_logic.spice"]))
