"""Deck handling and log reading of the model bench"""

import pathlib

import pytest

from model import netlist, spice

ROOT = pathlib.Path(__file__).resolve().parents[2]


def test_figures_reads_named_numbers():
    log = "noise\npm_main_deg = 84.8\nccsw_r              =  2.060954e+03\n"
    assert spice.figures(log, ["pm_main_deg", "ccsw_r"]) == {"pm_main_deg": 84.8, "ccsw_r": 2060.954}


def test_figures_missing_or_garbled_fails():
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.figures("pm_main_deg = 84.8\n", ["pm_main_deg", "pm_inner_deg"])
    with pytest.raises(spice.SpiceError, match="unparsed"):
        spice.figures("pm_main_deg = 8x4\n", ["pm_main_deg"])
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.figures("pm_main_deg = nan\n", ["pm_main_deg"])


def test_spice_numbers_with_their_scale():
    assert spice.spice_number("50u") == pytest.approx(50e-6)
    assert spice.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice.spice_number("200uA") == pytest.approx(200e-6)
    assert spice.spice_number("-20") == -20
    with pytest.raises(spice.SpiceError):
        spice.spice_number("fifty")


def test_read_columns_checks_width_and_values(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 1.62 1.2\n\n 1.98 1.2001\n")
    assert spice.read_columns(path, 2) == [[1.62, 1.2], [1.98, 1.2001]]
    path.write_text(" 1.62 1.2 7\n")
    with pytest.raises(spice.SpiceError, match="columns"):
        spice.read_columns(path, 2)
    path.write_text(" 1.62 nan\n")
    with pytest.raises(spice.SpiceError, match="finite"):
        spice.read_columns(path, 2)
    path.write_text("")
    with pytest.raises(spice.SpiceError, match="no data"):
        spice.read_columns(path, 2)


def test_stability_deck_loses_its_title_end_and_control():
    body = spice.deck_body(ROOT / "benches" / "stab_leaves.sp", ROOT)
    circuit = spice.circuit_only(body)
    assert not body[0].startswith("* Loop stability")
    assert body[-1].strip().lower() == ".endc"
    assert any(line.startswith("xpf ") for line in circuit)
    assert not any("alterparam" in line for line in circuit)
    assert all("$ROOT" not in line for line in body)


def test_model_netlist_wraps_every_module(tmp_path):
    values = {cell: {"x": 1.0} for cell in netlist.MODULES}
    values["latch"] = {"cin": 2.3e-15}
    path = tmp_path / "cells.spice"
    netlist.write(path, values)
    text = path.read_text()
    for cell, ports in netlist.MODULES.items():
        assert f".subckt {cell} {ports}" in text
        assert f".model {cell}_fit inulo_{cell} x=1" in text
    assert "cinp inp vss 2.3e-15" in text
    del values["pass_fb"]
    with pytest.raises(KeyError):
        netlist.write(path, values)


def test_bench_without_its_netlists_fails(monkeypatch, tmp_path):
    from model import bench

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SpiceError, match="SIGNOFF_HEADER"):
        bench.main()


def test_bench_settings_need_the_corner(monkeypatch):
    from model import bench

    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    monkeypatch.setenv("SIGNOFF_ILOAD", "200u")
    assert bench.settings_from_environment() == {"vdd": 1.62, "temp": -20.0, "iload": pytest.approx(200e-6)}
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(spice.SpiceError, match="SIGNOFF_VDD"):
        bench.settings_from_environment()
