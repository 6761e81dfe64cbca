"""Long sweeps of the PA over drive, supply and temperature, from transistors and from the fitted model."""
import csv
import json
import math
import os
import sys

from pa_measure.tx import MeasureError, check_settled, dbm, window_figures

from .bench import (DRIVE_TOL_DB, F0, RAMP_NS, BenchError, available_dbm, deck, emf, header_at,
                    model_point, read_columns, run_ngspice, signoff_environment, staircase_plan)

DRIVES_DBM = tuple(float(level) for level in range(-10, 6))
# At -10 dBm the stage sits below its switching threshold and its gate bias creeps with a time
# constant of about 57 ns, so the first step is longer than the model bench's.
DRIVE_FIRST_NS = 160.0
AM_AM_DBM = tuple(float(level) for level in range(-25, 11))
SUPPLIES_V = (1.62, 1.71, 1.80, 1.89, 1.98)
TEMPERATURES_C = (-40.0, -15.0, 10.0, 27.0, 55.0, 85.0)
NOMINAL_DBM = 0.0
NOMINAL_V = 1.8
NOMINAL_C = 27.0
CONSTANT_NS = 36.0
WINDOW = 10 / F0
HEADER = ("source", "pavail_dbm", "vdd_v", "temp_c", "pout_dbm", "transducer_gain_db", "gain_db", "pae_pct",
          "pdc_mw", "h2_dbc", "status")
POINTS = "points.csv"
SWEEPS = ("drive", "supply", "temperature")


class SweepError(Exception):
    """A missing or unreadable input of the sweeps."""


def row(source, pavail=None, vdd=None, temp=None, status="", **figures):
    values = dict.fromkeys(HEADER)
    values.update(source=source, pavail_dbm=pavail, vdd_v=vdd, temp_c=temp, status=status, **figures)
    return values


def log_ratio(numerator, denominator):
    if numerator > 0 and denominator > 0:
        return 10 * math.log10(numerator / denominator)
    return None


# transistor points

def transistor_row(cols, t_end, planned_dbm, vdd, temp, label):
    """Figures of the last 10 periods before t_end.

    A point that does not settle, or whose drive is off the plan, keeps its figures and gets the
    reason as its status."""
    if cols["time"][-1] < t_end - 1e-3 / F0:
        return row("transistors", vdd=vdd, temp=temp,
                   status=f"{label}: data ends at {cols['time'][-1] * 1e9:.4g} ns, "
                          f"before the point ends at {t_end * 1e9:.4g} ns")
    last = window_figures(cols, F0, t_end)
    previous = window_figures(cols, F0, t_end - WINDOW)
    measured = available_dbm(cols, t_end)
    problems = []
    try:
        check_settled(last, previous)
    except MeasureError as error:
        problems.append(str(error))
    if abs(measured - planned_dbm) > DRIVE_TOL_DB:
        problems.append(f"available drive {measured:.3f} dBm, planned {planned_dbm:.3f} dBm")
    p1, p2, pin, pdc = last["p1"], last["p2"], last["pin"], last["pdc"]
    pout = dbm(p1) if p1 > 0 else None
    if pout is None:
        problems.append(f"load power P1 {p1:.6g} W <= 0")
    return row("transistors", measured, vdd, temp,
               status=f"{label}: {'; '.join(problems)}" if problems else "settled",
               pout_dbm=pout,
               transducer_gain_db=None if pout is None else pout - measured,
               gain_db=log_ratio(p1, pin),
               pae_pct=100 * (p1 - pin) / pdc if pdc > 0 else None,
               pdc_mw=pdc * 1e3,
               h2_dbc=log_ratio(p2, p1))


def staircase_rows(cols, drives, vdd, temp, first_ns=DRIVE_FIRST_NS):
    _, ends = staircase_plan(drives, first_ns)
    return [transistor_row(cols, end * 1e-9, level, vdd, temp, f"staircase step {level:+g} dBm")
            for level, end in zip(drives, ends)]


def simulate(workdir, name, header, netlist, root, envelope, supply, stop_ns):
    path = os.path.join(workdir, f"{name}.sp")
    data = os.path.join(workdir, f"{name}.dat")
    if os.path.exists(data):
        os.remove(data)
    with open(path, "w") as handle:
        handle.write(deck(f"sweep: {name}", header, netlist, root, envelope, supply, stop_ns, data))
    run_ngspice(path)
    return read_columns(data)


def constant_rows(workdir, header, netlist, root, conditions):
    """One transient per condition at constant drive; conditions are (name, vdd, temp)."""
    envelope = [(0.0, 0.0), (RAMP_NS, emf(NOMINAL_DBM))]
    rows = []
    for name, vdd, temp in conditions:
        label = f"{vdd:g} V, {temp:g} C"
        try:
            run_header = header_at(header, temp, os.path.join(workdir, f"header_{name}.spice"))
            cols = simulate(workdir, name, run_header, netlist, root, envelope, [(0.0, vdd)], CONSTANT_NS)
        except BenchError as error:
            rows.append(row("transistors", vdd=vdd, temp=temp, status=f"{label}: {error}"))
            continue
        rows.append(transistor_row(cols, CONSTANT_NS * 1e-9, NOMINAL_DBM, vdd, temp, label))
    return rows


def sweep_rows(sweep, workdir, header, netlist, root):
    if sweep == "drive":
        envelope, ends = staircase_plan(DRIVES_DBM, DRIVE_FIRST_NS)
        try:
            run_header = header_at(header, NOMINAL_C, os.path.join(workdir, "header_drive.spice"))
            cols = simulate(workdir, "drive", run_header, netlist, root, envelope, [(0.0, NOMINAL_V)], ends[-1])
        except BenchError as error:
            return [row("transistors", vdd=NOMINAL_V, temp=NOMINAL_C, status=f"staircase: {error}")]
        return staircase_rows(cols, DRIVES_DBM, NOMINAL_V, NOMINAL_C)
    if sweep == "supply":
        conditions = [(f"supply_{vdd:.2f}".replace(".", "v"), vdd, NOMINAL_C) for vdd in SUPPLIES_V]
    else:
        conditions = [(f"temp_{'m' if temp < 0 else ''}{abs(temp):g}", NOMINAL_V, temp) for temp in TEMPERATURES_C]
    return constant_rows(workdir, header, netlist, root, conditions)


# model points

def load_fit(path):
    if not os.path.isfile(path):
        raise SweepError(f"{path}: missing, so the model bench at tt left no fit to sweep")
    try:
        with open(path) as handle:
            parameters = json.load(handle)["parameters"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SweepError(f"{path}: no fitted parameters ({type(error).__name__}: {error})") from None
    return parameters


def model_rows(parameters, grid, workdir, osdi, prefix):
    """The model at each (drive dBm, vdd, temp) of grid."""
    rows = []
    for index, (drive, vdd, temp) in enumerate(grid):
        try:
            # the model gives no output below its threshold, which run_model would refuse
            a_out, pdc = model_point(parameters, drive, vdd, temp, workdir, osdi, f"{prefix}_{index:02d}")
        except BenchError as error:
            rows.append(row("model", drive, vdd, temp, status=str(error)))
            continue
        p_load = a_out ** 2 / (2 * 50.0)
        pout = dbm(p_load) if p_load > 0 else None
        rows.append(row("model", drive, vdd, temp, status="model",
                        pout_dbm=pout,
                        transducer_gain_db=None if pout is None else pout - drive,
                        pae_pct=100 * (p_load - 1e-3 * 10 ** (drive / 10)) / pdc if pdc > 0 else None,
                        pdc_mw=pdc * 1e3))
    return rows


def model_grids():
    return {
        "drive": [(drive, NOMINAL_V, NOMINAL_C) for drive in DRIVES_DBM],
        "supply": [(NOMINAL_DBM, vdd, NOMINAL_C) for vdd in SUPPLIES_V],
        "temperature": [(NOMINAL_DBM, NOMINAL_V, temp) for temp in TEMPERATURES_C],
        "am_am": [(drive, NOMINAL_V, NOMINAL_C) for drive in AM_AM_DBM],
    }


def model_sweeps(fit_path, workdir, osdi):
    """Model rows of every grid; a missing fit raises SweepError."""
    parameters = load_fit(fit_path)
    os.makedirs(workdir, exist_ok=True)
    return {name: model_rows(parameters, grid, workdir, osdi, name) for name, grid in model_grids().items()}


# files

def cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def write_rows(handle, rows, comment=None):
    if comment:
        handle.write(f"# {comment}\n")
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(HEADER)
    for values in rows:
        writer.writerow([cell(values[name]) for name in HEADER])


def read_rows(handle):
    lines = [line for line in handle if not line.startswith("#")]
    rows = []
    for record in csv.DictReader(lines):
        values = row(record["source"], status=record["status"])
        for name in HEADER[1:-1]:
            values[name] = float(record[name]) if record[name] else None
        rows.append(values)
    return rows


def failed(rows):
    return [values for values in rows if values["status"] not in ("settled", "model")]


# bench command

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in SWEEPS:
        print(f"usage: python3 -m pa_model.sweeps {{{'|'.join(SWEEPS)}}}", file=sys.stderr)
        return 2
    try:
        workdir, header, netlist = signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"),
                                                       ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except BenchError as error:
        print(f"pa_model.sweeps: {error}", file=sys.stderr)
        return 1

    rows = sweep_rows(argv[0], workdir, header, netlist, os.getcwd())
    with open(os.path.join(workdir, POINTS), "w", newline="") as handle:
        write_rows(handle, rows)
    bad = failed(rows)
    print(f"points = {len(rows)}")
    print(f"failed_points = {len(bad)}")
    for values in bad:
        print(f"pa_model.sweeps: {values['status']}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
