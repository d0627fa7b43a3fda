"""Fits of the Verilog-A model's parameters"""

import math

import numpy as np
import pytest

from model import fit

FREQS = np.logspace(2, 8, 61)
S = 2j * math.pi * FREQS


def test_series_rc_known_answer():
    """2 kOhm in series with 8 pF comes back within 1%."""
    admittance = 1 / (2e3 + 1 / (S * 8e-12))
    resistor, capacitor = fit.series_rc(FREQS, admittance, 1e3, 1e7)
    print(f"series RC: {resistor:.1f} Ohm, {capacitor * 1e12:.3f} pF")
    assert resistor == pytest.approx(2e3, rel=0.01)
    assert capacitor == pytest.approx(8e-12, rel=0.01)


def test_single_pole_known_answer():
    """A 4.4 ns pole under 44 uS comes back within 2%, and its sign stays positive."""
    transfer = 44e-6 / (1 + S * 4.4e-9)
    tau = fit.single_pole(FREQS, transfer, 44e-6)
    print(f"pole: {tau * 1e9:.3f} ns")
    assert tau == pytest.approx(4.4e-9, rel=0.02)


def test_single_pole_without_lag_fails():
    with pytest.raises(fit.FitError, match="out of reach"):
        fit.single_pole(FREQS, np.full(len(FREQS), 44e-6, dtype=complex), 44e-6)


def test_damped_node_known_answer():
    """VG's node: 0.8 uS, 30 fF and 53 kOhm with 6.4 pF come back within 3%."""
    admittance = 0.8e-6 + S * 30e-15 + S * 6.4e-12 / (1 + S * 53e3 * 6.4e-12)
    band = FREQS <= 3e7
    node = fit.damped_node(FREQS[band], admittance[band])
    print(f"damped node: {node}")
    assert node["g"] == pytest.approx(0.8e-6, rel=0.03)
    assert node["c"] == pytest.approx(30e-15, rel=0.03)
    assert node["rd"] == pytest.approx(53e3, rel=0.03)
    assert node["cd"] == pytest.approx(6.4e-12, rel=0.03)


def test_damped_node_that_does_not_fit_fails():
    """An inductive node is no R-C network."""
    with pytest.raises(fit.FitError, match="fits no better"):
        fit.damped_node(FREQS, 1e-6 + 1 / (S * 1e-3))


def grid(x, ut=0.0259):
    vsg, vsd = np.meshgrid(np.arange(0.5, 1.5, 0.02), np.arange(0.04, 0.9, 0.04))
    vsg, vsd = vsg.ravel(), vsd.ravel()
    return vsg, vsd, fit.ekv_current(x, vsg, vsd, ut)


def test_pass_device_known_answer():
    """A device made by the same equation comes back within 3%, its gm within 1%."""
    truth = [8e-6, 0.94, 1.3, 0.25, 0.05, 0.02]
    vsg, vsd, current = grid(truth)
    device = fit.pass_device(vsg, vsd, current, 0.0259, floor=10e-6)
    print(f"pass device: {device}")
    assert device["vth"] == pytest.approx(0.94, abs=0.03)
    assert device["n"] == pytest.approx(1.3, rel=0.03)
    assert device["worst"] < 0.01
    found = [device[key] for key in ("ispec", "vth", "n", "lambda", "theta", "sigma")]
    gm, gds = fit.pass_slopes(found, 1.09, 0.6, 0.0259)
    gm_true, gds_true = fit.pass_slopes(truth, 1.09, 0.6, 0.0259)
    assert gm == pytest.approx(gm_true, rel=0.01)
    assert gm > 0 and gds > 0


def test_pass_device_garbled_grid_fails():
    vsg, vsd, current = grid([8e-6, 0.94, 1.3, 0.25, 0.05, 0.02])
    current[3] = math.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.pass_device(vsg, vsd, current, 0.0259)
    with pytest.raises(fit.FitError, match="equal lists"):
        fit.pass_device(vsg[:-1], vsd, current, 0.0259)
    with pytest.raises(fit.FitError, match="fewer than ten"):
        fit.pass_device(vsg, vsd, np.zeros_like(vsg), 0.0259)


def test_sweep_garbled_input_fails():
    with pytest.raises(fit.FitError, match="rise"):
        fit.sweep([1e3, 1e2, 1e4], [1, 1, 1])
    with pytest.raises(fit.FitError, match="not finite"):
        fit.sweep([1e2, 1e3], [1, complex(math.nan, 0)])
    with pytest.raises(fit.FitError, match="two or more"):
        fit.sweep([1e2], [1])
    with pytest.raises(fit.FitError, match="outside the sweep"):
        fit.at([1e2, 1e3], [1, 2], 1e4)


def test_positive_refuses_zero_and_negative():
    assert fit.positive("c", 1e-15) == 1e-15
    for value in (0.0, -1e-15, math.nan):
        with pytest.raises(fit.FitError):
            fit.positive("c", value)


def test_worst_difference_either_loop():
    """The larger difference wins, whichever loop has it."""
    assert fit.worst_difference({"main": 80, "inner": 90}, {"main": 83, "inner": 91}) == (3, "main")
    assert fit.worst_difference({"main": 80, "inner": 90}, {"main": 81, "inner": 94}) == (4, "inner")
    assert fit.worst_difference({"main": 86, "inner": 90}, {"main": 83, "inner": 91}) == (3, "main")


def test_worst_difference_needs_the_same_figures():
    with pytest.raises(fit.FitError):
        fit.worst_difference({"main": 80}, {"inner": 80})
    with pytest.raises(fit.FitError):
        fit.worst_difference({}, {})


def test_regulation_known_slope_in_either_order():
    """VOUT falling 0.1 mV over 150 uA gives -0.1 mV / 0.15 mA, whichever way the levels run."""
    loads = [50e-6, 100e-6, 150e-6, 200e-6]
    vout = [1.2, 1.19997, 1.19993, 1.1999]
    slope = fit.regulation(loads, vout)
    assert slope == pytest.approx(-1e-4 / 150e-6, rel=1e-6)
    assert fit.regulation(loads[::-1], vout[::-1]) == pytest.approx(slope, rel=1e-12)


def test_regulation_garbled_sweep_fails():
    with pytest.raises(fit.FitError):
        fit.regulation([1.8], [1.2])
    with pytest.raises(fit.FitError):
        fit.regulation([1.8, 1.8], [1.2, 1.2])
    with pytest.raises(fit.FitError):
        fit.regulation([1.62, 1.98], [1.2, math.inf])


def test_worst_code_either_sign_and_order():
    assert fit.worst_code({0: 0.1, 1: -0.3, 2: 0.2}) == (1, -0.3)
    assert fit.worst_code({2: 0.2, 1: -0.3, 0: 0.1}) == (1, -0.3)
    assert fit.worst_code({0: -0.1, 1: 0.3}) == (1, 0.3)
    assert fit.worst_code({0: 0.3, 1: -0.1}) == (0, 0.3)
    with pytest.raises(fit.FitError):
        fit.worst_code({})


def test_remainder_known_answer():
    assert fit.remainder("cg", 100e-15, 40e-15) == pytest.approx(60e-15)


def test_remainder_small_negative_is_zero():
    assert fit.remainder("cg", 100e-15, 105e-15) == 0.0


def test_remainder_beyond_tolerance_fails():
    with pytest.raises(fit.FitError):
        fit.remainder("cg", 100e-15, 150e-15)
    with pytest.raises(fit.FitError):
        fit.remainder("cg", float("nan"), 10e-15)


def write_sweep(path, freqs, values):
    path.write_text("".join(f"{f:.10e} {v.real:.10e} {v.imag:.10e}\n" for f, v in zip(freqs, values)))


def test_sweeps_share_one_grid(tmp_path):
    from model import blocks
    write_sweep(tmp_path / "a.txt", FREQS, 1 / S)
    write_sweep(tmp_path / "b.txt", FREQS, 2 * S)
    freqs, (first, second) = blocks.complex_sweeps(str(tmp_path), "a.txt", "b.txt")
    assert np.allclose(freqs, FREQS)
    assert np.allclose(second / S, 2)
    assert np.allclose(first * S, 1)


def test_sweeps_on_different_grids_fail(tmp_path):
    from model import blocks
    write_sweep(tmp_path / "a.txt", FREQS, 1 / S)
    write_sweep(tmp_path / "b.txt", FREQS * 1.01, 1 / S)
    with pytest.raises(fit.FitError):
        blocks.complex_sweeps(str(tmp_path), "a.txt", "b.txt")
    with pytest.raises(fit.FitError):
        blocks.complex_sweeps(str(tmp_path), "b.txt", "a.txt")
