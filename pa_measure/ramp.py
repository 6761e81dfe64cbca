"""Figures of the power-step ramp: output power at each step and the stress over the whole run."""
import numpy as np

from .tx import (CASCODE_GATES, SEGMENT_GATES, WINDOW_PERIODS, MeasureError, check_columns,
                 check_time, dbm, peaks, read_wrdata, window_figures)

STEPS = 4
# the step powers must hold still over the last two windows of each dwell
SETTLE_DB = 0.05
# Ends of the deck's steps, in dwells: drv_on rises at 2, step 0 takes two dwells from 3 and steps
# 1 to 3 one each, then steps 2 to 0 on the way down, every segment off until 12, drv_on low until 13.
UP_END = {0: 5, 1: 6, 2: 7, 3: 8}
DOWN_END = {2: 9, 1: 10, 0: 11}
OFF_END = 12
END = 13


def settled_window(cols, f0, t_end, where):
    last = window_figures(cols, f0, t_end)
    prev = window_figures(cols, f0, t_end - WINDOW_PERIODS / f0)
    if last["p1"] <= 0 or prev["p1"] <= 0 or last["pdc"] <= 0:
        raise MeasureError(f"{where}: no output or supply power "
                           f"(P1 {last['p1']:.6g} W, P_DC {last['pdc']:.6g} W)")
    change = abs(dbm(last["p1"]) - dbm(prev["p1"]))
    if change > SETTLE_DB:
        raise MeasureError(f"{where}: unsettled, pout {dbm(prev['p1']):.4f} then "
                           f"{dbm(last['p1']):.4f} dBm over the last two windows of the dwell")
    return last, change


def driver_peak(cols):
    """Largest voltage between any two of the drivers' nodes, vdd and vss, over the run."""
    names = list(CASCODE_GATES) + [n for n in cols if n.startswith("driver_")]
    nodes = np.vstack([cols[n] for n in names] + [cols["v_vdd"], np.zeros_like(cols["v_vdd"])])
    return float(np.max(np.ptp(nodes, axis=0)))


def measure(path, f0, dwell):
    """All ramp figures of one file, in print order; raises MeasureError on any fault."""
    _, cols = read_wrdata(path)
    check_columns(cols)
    if not any(n.startswith("driver_") for n in cols):
        raise MeasureError("missing column driver_*")
    t = cols["time"]
    check_time(t, f0, END * dwell)

    figures = {}
    up = []
    largest_change = 0.0
    for k in range(STEPS):
        w, change = settled_window(cols, f0, UP_END[k] * dwell, f"step {k} up")
        largest_change = max(largest_change, change)
        up.append(dbm(w["p1"]))
        figures[f"pout_step{k}_dbm"] = dbm(w["p1"])
        figures[f"pae_step{k}_pct"] = 100.0 * (w["p1"] - w["pin"]) / w["pdc"]
        figures[f"pdc_step{k}_mw"] = w["pdc"] * 1e3
    for k, end in DOWN_END.items():
        w, change = settled_window(cols, f0, end * dwell, f"step {k} down")
        largest_change = max(largest_change, change)
        figures[f"pout_step{k}_down_dbm"] = dbm(w["p1"])

    drops = [up[k + 1] - up[k] for k in range(STEPS - 1)]
    figures["step_drop_min_db"] = min(drops)
    figures["step_drop_max_db"] = max(drops)
    figures["step_settle_db"] = largest_change

    off = window_figures(cols, f0, OFF_END * dwell)
    figures["pout_all_off_dbm"] = dbm(off["p1"]) if off["p1"] > 0 else -200.0

    stress = peaks(cols)
    figures["switch_vds_peak"] = stress["switch_vds_peak"]
    figures["cascode_vds_peak"] = stress["cascode_vds_peak"]
    figures["segment_vdg_peak"] = stress["cascode_vdg_peak"]
    figures["sw_vgd_peak"] = stress["sw_vgd_peak"]
    figures["drv_vgd_peak"] = stress["drv_vgd_peak"]
    if "mim_v_peak" not in stress:
        raise MeasureError("missing column mim_*")
    figures["mim_v_peak"] = stress["mim_v_peak"]
    figures["driver_v_peak"] = driver_peak(cols)
    return figures
