"""Parameters of the Verilog-A modules from port-level runs"""

import math

import numpy as np
import scipy.optimize


class FitError(ValueError):
    pass


def sweep(freqs, values):
    """Checked arrays of one AC sweep: rising finite frequencies, finite complex values."""
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != values.shape or len(freqs) < 2:
        raise FitError("a sweep needs two or more points, as many values as frequencies")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(values))):
        raise FitError("a sweep holds a value that is not finite")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise FitError("a sweep's frequencies must be positive and rise")
    return freqs, values


def at(freqs, values, frequency):
    """Value at one frequency, interpolated in log frequency."""
    freqs, values = sweep(freqs, values)
    if not freqs[0] <= frequency <= freqs[-1]:
        raise FitError(f"{frequency:g} Hz lies outside the sweep, {freqs[0]:g} to {freqs[-1]:g} Hz")
    position = np.log10(frequency)
    grid = np.log10(freqs)
    return complex(np.interp(position, grid, values.real) + 1j * np.interp(position, grid, values.imag))


def positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise FitError(f"{name} came out {value:g}, not a positive number")
    return float(value)


def remainder(name, total, part, tolerance=0.1):
    """What is left of a fitted total once a fitted part is taken out, at least zero.

    A node with little capacitance of its own can come out slightly negative from the difference of two fits;
    within the tolerance, as a share of the total, that is taken as zero, and beyond it the fit has failed.
    """
    left = total - part
    if not (math.isfinite(left) and total > 0 and left >= -tolerance * total):
        raise FitError(f"{name} came out {left:g} of {total:g}, beyond the fits' tolerance")
    return max(float(left), 0.0)


def capacitance(freqs, admittance, frequency):
    """Capacitance of an admittance's imaginary part at one frequency."""
    return at(freqs, admittance, frequency).imag / (2 * math.pi * frequency)


def series_rc(freqs, admittance, low, high):
    """Capacitance at a low frequency and series resistance at a high one, of R in series with C."""
    impedance_low = 1 / at(freqs, admittance, low)
    impedance_high = 1 / at(freqs, admittance, high)
    capacitor = positive("series capacitance", -1 / (2 * math.pi * low * impedance_low.imag))
    resistor = positive("series resistance", impedance_high.real)
    return resistor, capacitor


def single_pole(freqs, transfer, dc_value):
    """Time constant of transfer = dc_value / (1 + s tau), from the points lagging 2 to 60 degrees."""
    freqs, transfer = sweep(freqs, transfer)
    ratio = dc_value / transfer
    lag = np.degrees(np.angle(ratio))
    chosen = (lag > 2) & (lag < 60)
    if not np.any(chosen):
        raise FitError("no point of the sweep lags 2 to 60 degrees, so its pole is out of reach")
    return positive("pole time constant", float(np.median(ratio.imag[chosen] / (2 * math.pi * freqs[chosen]))))


def damped_node(freqs, admittance):
    """Conductance g, capacitance c and series branch rd-cd of y = g + s c + s cd / (1 + s rd cd)."""
    freqs, admittance = sweep(freqs, admittance)
    omega = 2 * math.pi * freqs
    low = freqs[0]
    g0 = max(admittance.real[0], 1e-12)
    # branch capacitance from the low end, total capacitance from the high end
    cd0 = max(admittance.imag[0] / omega[0], 1e-15)
    c0 = max(admittance.imag[-1] / omega[-1], 1e-16)
    rd0 = 1 / max(admittance.real[-1] - g0, 1e-12)

    def model(x):
        g, c, rd, cd = np.exp(x)
        s = 1j * omega
        return g + s * c + s * cd / (1 + s * rd * cd)

    def residual(x):
        error = model(x) / admittance - 1
        return np.concatenate([error.real, error.imag])

    start = np.log([g0, c0, rd0, cd0])
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        result = scipy.optimize.least_squares(residual, start, method="lm", max_nfev=4000)
        worst = float(np.max(np.abs(model(result.x) / admittance - 1)))
    if not result.success or not worst <= 0.1:
        raise FitError(f"the damped node fits no better than {worst:.1%} from {low:g} Hz up")
    g, c, rd, cd = (float(value) for value in np.exp(result.x))
    return {"g": g, "c": c, "rd": rd, "cd": cd, "worst": worst}


def ekv_current(x, vsg, vsd, ut):
    ispec, vth, n, lam, theta, sigma = x
    width = 2 * n * ut
    threshold = vth - sigma * vsd
    forward = np.logaddexp(0, (vsg - threshold) / width) ** 2
    reverse = np.logaddexp(0, (vsg - threshold - n * vsd) / width) ** 2
    overdrive = width * np.logaddexp(0, (vsg - threshold) / width)
    return ispec * (forward - reverse) * (1 + lam * 0.01 * np.logaddexp(0, vsd / 0.01)) / (1 + theta * overdrive)


def pass_device(vsg, vsd, current, ut, floor=1e-6, anchor=None):
    """EKV parameters of the pass device from a grid of VSG, VSD and drain current.

    Points under floor are left out, and each point counts by its relative error. An anchor
    (vsg, vsd, gm, gds) holds the slopes at the operating point with the weight of the whole grid.
    """
    vsg, vsd, current = (np.asarray(value, dtype=float) for value in (vsg, vsd, current))
    if vsg.shape != vsd.shape or vsg.shape != current.shape or vsg.ndim != 1:
        raise FitError("VSG, VSD and current must be equal lists")
    if not (np.all(np.isfinite(vsg)) and np.all(np.isfinite(vsd)) and np.all(np.isfinite(current))):
        raise FitError("the pass device's grid holds a value that is not finite")
    chosen = current > floor
    if np.count_nonzero(chosen) < 10:
        raise FitError("fewer than ten points of the pass device's grid carry current")
    vsg, vsd, current = vsg[chosen], vsd[chosen], current[chosen]

    def grid_error(x):
        return ekv_current(x, vsg, vsd, ut) / current - 1

    def residual(x):
        error = grid_error(x)
        if anchor is None:
            return error
        gm, gds = pass_slopes(x, anchor[0], anchor[1], ut)
        weight = math.sqrt(len(error))
        return np.concatenate([error, [weight * (gm / anchor[2] - 1), weight * (gds / anchor[3] - 1)]])

    strong = current > 0.3 * current.max()
    start = [current.max() / 100, float(np.min(vsg[current > 10 * floor])) - 0.1 if np.any(current > 10 * floor) else 0.5,
             1.3, 0.1, 0.1, 0.02]
    lower = [1e-9, -0.5, 0.8, 0.0, 0.0, 0.0]
    upper = [1.0, 1.5, 3.0, 2.0, 5.0, 0.5]
    start = np.clip(start, lower, upper)
    result = scipy.optimize.least_squares(residual, start, bounds=(lower, upper), max_nfev=4000)
    error = np.abs(grid_error(result.x))
    if not result.success:
        raise FitError(f"the pass device's fit did not converge: {result.message}")
    if anchor is not None:
        for name, value, target in zip(("gm", "gds"), pass_slopes(result.x, anchor[0], anchor[1], ut), anchor[2:]):
            if not (target > 0 and abs(value / target - 1) < 0.05):
                raise FitError(f"the pass device's {name} at the operating point fits only to {value:.4g}, "
                               f"against {target:.4g}")
    ispec, vth, n, lam, theta, sigma = (float(value) for value in result.x)
    return {"ispec": ispec, "vth": vth, "n": n, "lambda": lam, "theta": theta, "sigma": sigma,
            "worst": float(error.max()), "worst_strong": float(error[strong].max())}


def pass_slopes(x, vsg, vsd, ut, step=1e-4):
    """Transconductance and output conductance of the fitted pass device at one point."""
    gm = (ekv_current(x, vsg + step, vsd, ut) - ekv_current(x, vsg - step, vsd, ut)) / (2 * step)
    gds = (ekv_current(x, vsg, vsd + step, ut) - ekv_current(x, vsg, vsd - step, ut)) / (2 * step)
    return float(gm), float(gds)


def worst_difference(model, transistors):
    """Largest absolute difference over paired figures, and the name where it is."""
    if not model or set(model) != set(transistors):
        raise FitError("model and transistors must report the same figures")
    name = max(sorted(model), key=lambda key: abs(model[key] - transistors[key]))
    return abs(model[name] - transistors[name]), name


def regulation(levels, vout):
    """Largest output change over a sweep, per unit of the swept quantity, and its sign."""
    levels, vout = np.asarray(levels, dtype=float), np.asarray(vout, dtype=float)
    if levels.shape != vout.shape or levels.ndim != 1 or len(levels) < 2:
        raise FitError("a sweep needs two or more levels, each with its output")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(vout))):
        raise FitError("a sweep holds a value that is not finite")
    span = levels.max() - levels.min()
    if span <= 0:
        raise FitError("a sweep's levels do not spread")
    return float((vout[np.argmax(levels)] - vout[np.argmin(levels)]) / span)


def worst_code(table):
    """Code with the largest magnitude of regulation, from {code: value}."""
    if not table:
        raise FitError("no code in the sweep")
    code = max(sorted(table), key=lambda key: abs(table[key]))
    return code, table[code]
