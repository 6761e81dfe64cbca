"""Fit of the baseband model's parameters to measured drive, supply and temperature points."""
import math
from dataclasses import dataclass

import numpy as np

RLOAD = 50.0
MAX_ITERATIONS = 200
# Four drive points cannot fix four parameters and leave a residual, so the Rapp smoothness is
# held at 2, a usual value for a saturated stage; the threshold takes the expansive low end.
RAPP_P = 2.0
THRESHOLD_STARTS = (0.0, 0.5, 0.9)


class FitError(Exception):
    """The points leave the model undetermined, or the fit does not converge."""


@dataclass
class Point:
    """One settled operating point: available input amplitude and load amplitude (peak volts),
    DC power (W), supply (V) and temperature (C)."""
    a_in: float
    a_out: float
    p_dc: float
    vdd: float
    temp: float

    @property
    def p_out(self):
        return self.a_out ** 2 / (2 * RLOAD)


def amplitude(p_dbm):
    """Peak amplitude into 50 ohm of a power in dBm."""
    return math.sqrt(2 * RLOAD * 1e-3 * 10 ** (p_dbm / 10))


def rapp(a_in, gain, a_sat, p, a_th=0.0):
    """Rapp AM-AM of the drive above the switching threshold a_th."""
    x = gain * np.maximum(np.asarray(a_in, dtype=float) - a_th, 0.0)
    return x / (1 + (x / a_sat) ** (2 * p)) ** (1 / (2 * p))


def _levenberg_marquardt(residual_of, theta, lower, upper):
    """Bounded Levenberg-Marquardt; returns theta and its cost, or None past MAX_ITERATIONS."""
    damping = 1e-3
    residual = residual_of(theta)
    cost = residual @ residual
    for _ in range(MAX_ITERATIONS):
        jacobian = np.empty((residual.size, theta.size))
        for k in range(theta.size):
            step = np.zeros_like(theta)
            step[k] = 1e-7
            jacobian[:, k] = (residual_of(theta + step) - residual) / 1e-7
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while damping <= 1e12:
            delta = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial = np.clip(theta + delta, lower, upper)
            trial_residual = residual_of(trial)
            trial_cost = trial_residual @ trial_residual
            if np.isfinite(trial_cost) and trial_cost <= cost:
                break
            damping *= 10

        # no damped step lowers the cost: a minimum, possibly on a bound
        if damping > 1e12:
            return theta, cost
        small = cost - trial_cost <= 1e-14 * (1 + cost) and np.max(np.abs(trial - theta)) < 1e-9
        theta, residual, cost = trial, trial_residual, trial_cost
        damping = max(damping / 10, 1e-12)
        if small:
            return theta, cost
    return None


def fit_am(a_in, a_out, p=RAPP_P):
    """Least squares of gain, a_sat and a_th at a fixed Rapp smoothness p.

    The error is taken on the load amplitude as a share of the largest one, so the points near
    saturation, which set the output power, weigh most; a dB error would let the weakest step pull
    the knee away. The threshold is held below the second drive point, and a few starting
    thresholds are tried, the best minimum being kept. Returns gain, a_sat, a_th and the RMS error
    in percent of the largest load amplitude."""
    a_in = np.asarray(a_in, dtype=float)
    a_out = np.asarray(a_out, dtype=float)
    if a_in.size < 4:
        raise FitError(f"{a_in.size} drive points, at least 4 needed for gain, a_sat, a_th and a residual")
    if np.any(a_in <= 0) or np.any(a_out <= 0) or not np.all(np.isfinite(a_out)):
        raise FitError("drive and load amplitudes must be positive and finite")
    if np.any(np.diff(a_in) <= 0):
        raise FitError("drive points must rise")
    scale = a_out.max()

    # theta: ln gain, ln a_sat, a_th as a share of the second drive
    def unpack(theta):
        return np.exp(theta[0]), np.exp(theta[1]), a_in[1] * theta[2]

    def residual_of(theta):
        gain, a_sat, a_th = unpack(theta)
        return (rapp(a_in, gain, a_sat, p, a_th) - a_out) / scale

    lower = np.array([np.log(1e-3), np.log(0.5 * scale), 0.0])
    upper = np.array([np.log(1e4), np.log(100 * scale), 0.999])
    best = None
    for share in THRESHOLD_STARTS:
        start = np.array([np.log(scale / (a_in[-1] - share * a_in[1])), np.log(1.05 * scale), share])
        found = _levenberg_marquardt(residual_of, start, lower, upper)
        if found is not None and (best is None or found[1] < best[1]):
            best = found
    if best is None:
        raise FitError(f"AM-AM fit did not converge in {MAX_ITERATIONS} iterations from any start")
    gain, a_sat, a_th = unpack(best[0])
    return float(gain), float(a_sat), float(a_th), 100 * math.sqrt(best[1] / a_in.size)


def fit_dc(p_out, p_dc):
    """p_dc = pdc_q + p_out / eta by least squares; returns pdc_q and eta."""
    p_out = np.asarray(p_out, dtype=float)
    p_dc = np.asarray(p_dc, dtype=float)
    if p_out.size < 2 or np.ptp(p_out) <= 0:
        raise FitError("DC fit needs two or more distinct output powers")
    matrix = np.column_stack([np.ones_like(p_out), p_out])
    (pdc_q, slope), *_ = np.linalg.lstsq(matrix, p_dc, rcond=None)
    if slope <= 0:
        raise FitError(f"DC power falls as output power rises (slope {slope:.3g})")
    return float(max(pdc_q, 0.0)), float(1 / slope)


def log_slope(low, high, x_low, x_high, name):
    if low <= 0 or high <= 0:
        raise FitError(f"{name}: values must be positive, got {low:.6g} and {high:.6g}")
    return math.log(high / low) / (x_high - x_low)


def fit_model(staircase, supply, temperature):
    """All model parameters.

    staircase: Points at the corner's supply and temperature, rising drive, held-out step left out.
    supply, temperature: two Points each, at one drive, either side of the corner.
    Gain and saturated amplitude get the same supply and temperature slopes, because those runs
    are made at one drive, which cannot tell the two apart."""
    if len(supply) != 2 or len(temperature) != 2:
        raise FitError("supply and temperature runs need two points each")
    vnom, tnom = staircase[0].vdd, staircase[0].temp
    gain, a_sat, a_th, residual = fit_am([s.a_in for s in staircase], [s.a_out for s in staircase])
    pdc_q, eta0 = fit_dc([s.p_out for s in staircase], [s.p_dc for s in staircase])

    def eta(point):
        if point.p_dc <= pdc_q:
            raise FitError(f"DC power {point.p_dc:.6g} W at or below the quiescent term {pdc_q:.6g} W")
        return point.p_out / (point.p_dc - pdc_q)

    low, high = sorted(supply, key=lambda s: s.vdd)
    cold, hot = sorted(temperature, key=lambda s: s.temp)
    amp_v = log_slope(low.a_out, high.a_out, low.vdd, high.vdd, "supply slope")
    amp_t = log_slope(cold.a_out, hot.a_out, cold.temp, hot.temp, "temperature slope")
    eta_v = log_slope(eta(low), eta(high), low.vdd, high.vdd, "efficiency supply slope")
    eta_t = log_slope(eta(cold), eta(hot), cold.temp, hot.temp, "efficiency temperature slope")
    parameters = {
        "gain0": gain, "asat0": a_sat, "p": RAPP_P, "a_th": a_th,
        "gain_v": amp_v, "gain_t": amp_t, "asat_v": amp_v, "asat_t": amp_t,
        "pdc_q": pdc_q, "eta0": eta0, "eta_v": eta_v, "eta_t": eta_t,
        "vnom": vnom, "tnom": tnom,
    }
    return parameters, residual
