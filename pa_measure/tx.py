"""Figures of the driven transient, read from an ngspice wrdata file."""
import math
import re

import numpy as np

REQUIRED = (
    "time", "v_rfin", "i_rfin", "v_rfout", "i_load", "v_vdd", "i_vdd",
    "v_supply", "i_iref", "v_drain", "v_sw_x", "v_sw_gate", "v_drv_gate",
    "v_drv_x",
) + tuple(f"v_seg_gate{k}" for k in range(4)) + ("v_drv_cascode_gate",)
SEGMENT_GATES = tuple(f"v_seg_gate{k}" for k in range(4))
CASCODE_GATES = SEGMENT_GATES + ("v_drv_cascode_gate",)
WINDOW_PERIODS = 10
MIN_PERIODS = 20
POINTS_PER_PERIOD = 256
PERIOD_TOL = 1e-3
SETTLE_DB = 0.05
SETTLE_PDC_REL = 0.005

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class MeasureError(Exception):
    """A fault in the input that leaves no figure to report."""


def read_wrdata(path):
    """Return (names, data) with data[i] the column names[i] as a float array."""
    with open(path) as f:
        lines = f.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError("empty file")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasureError("duplicate column name in header (line 1)")
    if len(lines) < 2:
        raise MeasureError("no data rows after the header")
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"garbled line {lineno}: {len(fields)} fields, header has {len(names)}")
        for field in fields:
            if not _NUMBER.fullmatch(field):
                raise MeasureError(f"garbled line {lineno}: non-numeric value {field!r}")
        row = [float(x) for x in fields]
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"garbled line {lineno}: value out of float range")
        rows.append(row)
    data = np.array(rows).T
    return names, {n: data[i] for i, n in enumerate(names)}


def check_columns(cols):
    missing = [n for n in REQUIRED if n not in cols]
    if missing:
        raise MeasureError("missing column " + ", ".join(missing))


def check_time(t, f0, stop):
    """Time must rise strictly, reach `stop` and hold MIN_PERIODS whole periods."""
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        raise MeasureError(f"time not strictly increasing at line {bad[0] + 3}")
    period = 1.0 / f0
    if stop - t[-1] > PERIOD_TOL * period:
        raise MeasureError(f"truncated: last time {t[-1]:.6g} s, stop {stop:.6g} s")
    periods = math.floor((t[-1] - t[0]) / period + PERIOD_TOL)
    if periods < MIN_PERIODS:
        raise MeasureError(
            f"truncated: {periods} whole periods, at least {MIN_PERIODS} needed")


def resample(t, y, t_start, f0, periods=WINDOW_PERIODS, ppp=POINTS_PER_PERIOD):
    """Linear interpolation of y(t) on a uniform grid over whole periods from t_start."""
    n = periods * ppp
    grid = t_start + np.arange(n) / (ppp * f0)
    return np.interp(grid, t, y)


def harmonic(x, k):
    """Complex peak amplitude of DFT bin k of a real uniform record."""
    n = len(x)
    return 2.0 / n * np.dot(x, np.exp(-2j * np.pi * k * np.arange(n) / n))


def harmonic_power(v, i, k):
    return 0.5 * float(np.real(harmonic(v, k) * np.conj(harmonic(i, k))))


def window_figures(cols, f0, t_end, periods=WINDOW_PERIODS):
    """P1 and P2 at the load, P_in and P_DC (W), and mean VDD (V), over `periods` whole
    periods ending at t_end."""
    t = cols["time"]
    t_start = t_end - periods / f0
    r = {n: resample(t, cols[n], t_start, f0, periods)
         for n in ("v_rfin", "i_rfin", "v_rfout", "i_load", "v_vdd", "i_vdd", "v_supply",
                   "i_iref")}
    # the reference hangs off the supply source, not the pin, so it is taken at v_supply
    pdc = np.mean(r["v_vdd"] * r["i_vdd"]) + np.mean(r["v_supply"] * r["i_iref"])
    return {
        "p1": harmonic_power(r["v_rfout"], r["i_load"], periods),
        "p2": harmonic_power(r["v_rfout"], r["i_load"], 2 * periods),
        "pin": float(np.mean(r["v_rfin"] * r["i_rfin"])),
        "pdc": float(pdc),
        "vdd": float(np.mean(r["v_vdd"])),
    }


def dbm(p):
    return 10.0 * math.log10(p / 1e-3)


def check_settled(last, prev):
    if prev["p1"] <= 0 or prev["pdc"] <= 0:
        raise MeasureError(
            f"unsettled: previous window P1 {prev['p1']:.6g} W, P_DC {prev['pdc']:.6g} W")
    d_db = abs(dbm(last["p1"]) - dbm(prev["p1"]))
    d_pdc = abs(last["pdc"] - prev["pdc"]) / last["pdc"]
    if d_db > SETTLE_DB or d_pdc > SETTLE_PDC_REL:
        raise MeasureError(
            f"unsettled: pout {dbm(prev['p1']):.4f} then {dbm(last['p1']):.4f} dBm, "
            f"P_DC {prev['pdc'] * 1e3:.4f} then {last['pdc'] * 1e3:.4f} mW "
            f"(previous then last {WINDOW_PERIODS} periods)")


def peaks(cols):
    """Voltage stress peaks over the whole file."""
    out = {
        "switch_vds_peak": np.max(cols["v_sw_x"]),
        "cascode_vds_peak": np.max(cols["v_drain"] - cols["v_sw_x"]),
        "cascode_vdg_peak": max(np.max(cols["v_drain"] - cols[g]) for g in SEGMENT_GATES),
        "sw_vgd_peak": np.max(np.abs(cols["v_sw_gate"] - cols["v_sw_x"])),
        "drv_vgd_peak": np.max(np.abs(cols["v_drv_gate"] - cols["v_drv_x"])),
    }
    mims = [cols[n] for n in cols if n.startswith("mim_")]
    if mims:
        out["mim_v_peak"] = max(np.max(np.abs(m)) for m in mims)
    return {k: float(v) for k, v in out.items()}


def turn_on_drain(cols, f0, ppp=POINTS_PER_PERIOD):
    """Drain voltage where v_sw_x last falls through half its off level in the last period."""
    t = cols["time"]
    # both ends of the period, so that an edge on the boundary is not lost
    grid = t[-1] - 1.0 / f0 + np.arange(ppp + 1) / (ppp * f0)
    sw_x = np.interp(grid, t, cols["v_sw_x"])
    level = 0.5 * np.max(sw_x)
    falls = np.flatnonzero((sw_x[:-1] >= level) & (sw_x[1:] < level))
    if not falls.size:
        raise MeasureError(
            f"v_sw_x never falls through half its off level ({level:.6g} V) in the last period")
    k = falls[-1]
    t_on = grid[k] + (sw_x[k] - level) / (sw_x[k] - sw_x[k + 1]) / (ppp * f0)
    return float(np.interp(t_on, t, cols["v_drain"]))


def measure(path, f0, stop, available_dbm):
    """All tx figures of one file, in print order; raises MeasureError on any fault."""
    _, cols = read_wrdata(path)
    check_columns(cols)
    t = cols["time"]
    check_time(t, f0, stop)
    last = window_figures(cols, f0, t[-1])
    if last["pdc"] <= 0:
        raise MeasureError(f"P_DC {last['pdc']:.6g} W <= 0: supply power of the wrong sign")
    if last["pin"] <= 0:
        raise MeasureError(f"P_in {last['pin']:.6g} W <= 0")
    if last["p1"] <= 0:
        raise MeasureError(f"fundamental load power P1 {last['p1']:.6g} W <= 0")
    if last["p2"] <= 0:
        raise MeasureError(f"second-harmonic load power P2 {last['p2']:.6g} W <= 0: h2_dbc undefined")
    prev = window_figures(cols, f0, t[-1] - WINDOW_PERIODS / f0)
    check_settled(last, prev)
    p1, p2, pin, pdc = last["p1"], last["p2"], last["pin"], last["pdc"]
    figures = {
        "pout_dbm": dbm(p1),
        "pae_pct": 100.0 * (p1 - pin) / pdc,
        "gain_db": 10.0 * math.log10(p1 / pin),
        "transducer_gain_db": dbm(p1) - available_dbm,
        "h2_dbc": 10.0 * math.log10(p2 / p1),
        "pdc_mw": pdc * 1e3,
    }
    figures.update(peaks(cols))

    # drain at turn-on, drain peak and switch gate peak over the window
    figures["drain_turnon_v"] = turn_on_drain(cols, f0)
    window = t >= t[-1] - WINDOW_PERIODS / f0
    figures["drain_peak_ratio"] = float(np.max(cols["v_drain"][window])) / last["vdd"]
    figures["sw_gate_peak"] = float(np.max(cols["v_sw_gate"][window]))
    figures["gate_ripple_pp"] = max(float(np.ptp(cols[g][window])) for g in CASCODE_GATES)
    return figures
