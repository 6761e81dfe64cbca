"""The model bench: transistor runs at one corner, the model's fit, and the compiled model's run."""
import json
import math
import os
import re
import subprocess
import sys

from pa_measure.tx import MeasureError, check_settled, dbm, harmonic, read_wrdata, resample, window_figures

from .fit import FitError, Point, amplitude, fit_model

F0 = 2.45e9
RSOURCE = 50.0
DRIVES_DBM = (-9.0, -6.0, -3.0, 0.0, 3.0)
HELD_OUT_DBM = 0.0
SUPPLY_STEP_V = 0.1
TEMP_OFFSET_C = 20.0
RAMP_NS = 2.0
EDGE_NS = 0.5
FIRST_STEP_NS = 120.0
STEP_NS = 28.0
SUPPLY_LOW_NS = 36.0
TEMPERATURE_NS = 32.0
SUPPLY_RAMP_NS = 8.7
SUPPLY_HOLD_NS = 60.0
DRIVE_TOL_DB = 0.05
MAX_STEP_PS = 4.0
OSDI = "build/model/pa_env.osdi"
COLUMNS = ("v_rfin", "i_rfin", "v_rfout", "i_load", "v_vdd", "i_vdd", "v_supply", "i_iref")
PROBES = ("v(rfin)", "i(vinmeter)", "v(rfout)", "i(vloadmeter)", "v(vdd)", "i(vpinmeter)", "v(vsrc)", "i(vrefmeter)")


class BenchError(Exception):
    """A run, file or step that leaves no figure."""


def deck(title, header, netlist, root, envelope, supply, stop_ns, data):
    """A transient of the whole PA in its tx fixture, with PWL drive envelope and supply."""
    pwl = lambda points: " ".join(f"{t:.6g}n {v:.9g}" for t, v in points)
    lets = "\n".join(f"let {name} = {probe}" for name, probe in zip(COLUMNS, PROBES))
    return f"""* {title}
.include {header}
.include {netlist}
.include {root}/cells/pa_top.sp

vsup vsrc 0 pwl({pwl(supply)})
venv envelope 0 pwl({pwl(envelope)})
bsig sig 0 v={{v(envelope)*sin(2*3.141592653589793*{F0:.6g}*time)}}

* full power
vdrv_on drv_on 0 {{vdd}}
vseg_on0 seg_on0 0 {{vdd}}
vseg_on1 seg_on1 0 {{vdd}}
vseg_on2 seg_on2 0 {{vdd}}
vseg_on3 seg_on3 0 {{vdd}}

.include {root}/benches/pa_fixture.sp

.control
set wr_singlescale
set wr_vecnames
save {" ".join(PROBES)}
tran {MAX_STEP_PS:g}p {stop_ns:.6g}n 0 {MAX_STEP_PS:g}p
{lets}
wrdata {data} {" ".join(COLUMNS)}
.endc
.end
"""


def emf(p_dbm):
    """Peak source EMF behind 50 ohm for an available power in dBm."""
    return 2 * amplitude(p_dbm)


def staircase_plan(drives=DRIVES_DBM, first_ns=FIRST_STEP_NS):
    """Envelope points and the end time of each step (ns)."""
    envelope = [(0.0, 0.0), (RAMP_NS, emf(drives[0]))]
    ends = [first_ns]
    envelope.append((ends[0], emf(drives[0])))
    for level in drives[1:]:
        envelope.append((ends[-1] + EDGE_NS, emf(level)))
        ends.append(ends[-1] + STEP_NS)
        envelope.append((ends[-1], emf(level)))
    return envelope, ends


def run_ngspice(path, cwd=None, env=None, minutes=None):
    log = path[:-3] + ".log"
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log, path], stdout=subprocess.DEVNULL,
                                stderr=subprocess.STDOUT, cwd=cwd, env=env,
                                timeout=None if minutes is None else minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice had not finished {os.path.basename(path)} after {minutes:g} minutes "
                         f"(see {log})") from None
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {os.path.basename(path)} (exit {result.returncode}, see {log})")
    with open(log, errors="replace") as handle:
        text = handle.read()
    for line in text.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line:
            raise BenchError(f"ngspice error in {os.path.basename(path)}: {line.strip()}")
    return text


def available_dbm(cols, t_end):
    """Available power over the last 10 periods before t_end, from the EMF at the source."""
    t_start = t_end - 10 / F0
    emf_wave = resample(cols["time"], cols["v_rfin"] + RSOURCE * cols["i_rfin"], t_start, F0)
    peak = abs(harmonic(emf_wave, 10))
    return dbm((peak / 2) ** 2 / (2 * RSOURCE))


def settled_point(cols, t_end, drive_dbm, vdd, temp, label):
    """One settled operating point ending at t_end; the drive is checked against the plan."""
    if cols["time"][-1] < t_end - 1e-3 / F0:
        raise BenchError(f"{label}: data ends at {cols['time'][-1] * 1e9:.4g} ns, "
                         f"before the step ends at {t_end * 1e9:.4g} ns")
    last = window_figures(cols, F0, t_end)
    prev = window_figures(cols, F0, t_end - 10 / F0)
    try:
        check_settled(last, prev)
    except MeasureError as error:
        raise BenchError(f"{label}: {error}") from None
    if last["p1"] <= 0:
        raise BenchError(f"{label}: load power {last['p1']:.6g} W <= 0")
    measured = available_dbm(cols, t_end)
    if abs(measured - drive_dbm) > DRIVE_TOL_DB:
        raise BenchError(f"{label}: available drive {measured:.3f} dBm, planned {drive_dbm:.3f} dBm")
    return Point(a_in=amplitude(measured), a_out=math.sqrt(2 * 50.0 * last["p1"]), p_dc=last["pdc"],
                 vdd=vdd, temp=temp)


def staircase_points(cols, vdd, temp, drives=DRIVES_DBM, first_ns=FIRST_STEP_NS):
    _, ends = staircase_plan(drives, first_ns)
    return [settled_point(cols, end * 1e-9, level, vdd, temp, f"staircase step {level:+g} dBm")
            for level, end in zip(drives, ends)]


def read_columns(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing file")
    try:
        _, cols = read_wrdata(path)
    except MeasureError as error:
        raise BenchError(f"{path}: {error}") from None
    missing = [name for name in ("time",) + COLUMNS if name not in cols]
    if missing:
        raise BenchError(f"{path}: missing column {', '.join(missing)}")
    return cols


def header_at(header, temp, path):
    """A copy of the corner's header at another temperature."""
    with open(header) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".temp") for line in lines):
        raise BenchError(f"{header}: no .temp line")
    lines = [f".temp {temp:.6g}" if line.lower().startswith(".temp") else line for line in lines]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def model_deck(parameters, a_in, vdd, temp, osdi):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f"""* pa_env at one drive, supply and temperature
vin in 0 {a_in:.9g}
vsup vdd 0 {vdd:.9g}
npa in out vdd 0 pa_fitted
.model pa_fitted pa_env {values}
rload out 0 50
.temp {temp:.6g}
.control
pre_osdi {osdi}
op
print v(out) i(vsup)
.endc
.end
"""


def model_point(parameters, p_avail_dbm, vdd, temp, workdir, osdi, name="model"):
    """Load amplitude (V) and DC power (W) of the compiled model."""
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(model_deck(parameters, amplitude(p_avail_dbm), vdd, temp, osdi))
    text = run_ngspice(path)
    values = {}
    for key in ("v(out)", "i(vsup)"):
        match = re.search(re.escape(key) + r"\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"{name}.sp: no {key} in the ngspice output")
        values[key] = float(match.group(1))
    return values["v(out)"], -values["i(vsup)"] * vdd


def run_model(parameters, p_avail_dbm, vdd, temp, workdir, osdi, name="model"):
    """Output power (dBm) and DC power (W) of the compiled model."""
    a_out, p_dc = model_point(parameters, p_avail_dbm, vdd, temp, workdir, osdi, name)
    if not a_out > 0:
        raise BenchError(f"{name}.sp: model output amplitude {a_out:.6g} V")
    return dbm(a_out ** 2 / (2 * 50.0)), p_dc


def signoff_environment(names, files=()):
    """Values of the signoff variables that a command bench needs, with its input files checked."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} unset; run it as a command bench of signoff")
    for path in [os.environ[name] for name in files]:
        if not os.path.isfile(path):
            raise BenchError(f"{path}: missing file")
    return [os.environ[name] for name in names]


def main():
    root = os.getcwd()
    osdi = os.path.join(root, OSDI)
    try:
        workdir, header, netlist, vdd, temp = signoff_environment(
            ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"),
            ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vdd, temp = float(vdd), float(temp)
        if not os.path.isfile(osdi):
            raise BenchError(f"{osdi}: missing file, run make model")
        figures, record = corner_figures(workdir, header, netlist, root, osdi, vdd, temp)
    except (BenchError, FitError) as error:
        print(f"pa_model: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(workdir, "fit.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def corner_figures(workdir, header, netlist, root, osdi, vdd, temp):
    # supply step about the corner, so no fitted point sits at the held-out condition
    # The ramp lasts four periods of the bond wire and decap resonance (about 460 MHz), which
    # it then hardly excites; a 0.5 ns edge left it ringing past the 0.5 % DC power check.
    supply_low, supply_high = vdd - SUPPLY_STEP_V / 2, vdd + SUPPLY_STEP_V / 2
    supply_end = SUPPLY_LOW_NS + SUPPLY_RAMP_NS + SUPPLY_HOLD_NS
    supply_plan = [(0.0, supply_low), (SUPPLY_LOW_NS, supply_low), (SUPPLY_LOW_NS + SUPPLY_RAMP_NS, supply_high)]
    envelope, ends = staircase_plan()
    constant = [(0.0, 0.0), (RAMP_NS, emf(HELD_OUT_DBM))]
    runs = {
        "staircase": (header, envelope, [(0.0, vdd)], ends[-1]),
        "supply": (header, constant, supply_plan, supply_end),
        "cold": (header_at(header, temp - TEMP_OFFSET_C, os.path.join(workdir, "header_cold.spice")),
                 constant, [(0.0, vdd)], TEMPERATURE_NS),
        "hot": (header_at(header, temp + TEMP_OFFSET_C, os.path.join(workdir, "header_hot.spice")),
                constant, [(0.0, vdd)], TEMPERATURE_NS),
    }
    cols = {}
    for name, (run_header, run_envelope, run_supply, stop) in runs.items():
        path = os.path.join(workdir, f"{name}.sp")
        data = os.path.join(workdir, f"{name}.dat")
        if os.path.exists(data):
            os.remove(data)
        with open(path, "w") as handle:
            handle.write(deck(f"model bench: {name}", run_header, netlist, root, run_envelope, run_supply,
                              stop, data))
        run_ngspice(path)
        cols[name] = read_columns(data)

    steps = staircase_points(cols["staircase"], vdd, temp)
    held_out = [s for s, level in zip(steps, DRIVES_DBM) if level == HELD_OUT_DBM][0]
    fitted = [s for s, level in zip(steps, DRIVES_DBM) if level != HELD_OUT_DBM]
    supply = [settled_point(cols["supply"], SUPPLY_LOW_NS * 1e-9, HELD_OUT_DBM, supply_low, temp, "supply step, low"),
              settled_point(cols["supply"], supply_end * 1e-9, HELD_OUT_DBM, supply_high, temp,
                            "supply step, high")]
    temperature = [settled_point(cols[name], TEMPERATURE_NS * 1e-9, HELD_OUT_DBM, vdd, temp + sign * TEMP_OFFSET_C,
                                 f"{name} run") for name, sign in (("cold", -1), ("hot", 1))]
    parameters, residual = fit_model(fitted, supply, temperature)

    pout_model, pdc_model = run_model(parameters, HELD_OUT_DBM, vdd, temp, workdir, osdi)
    pout_transistors = dbm(held_out.p_out)
    delta = pout_model - pout_transistors
    figures = {
        "pout_dbm": pout_model,
        "pout_error_db": abs(delta),
        "pout_delta_db": delta,
        "pout_transistors_dbm": pout_transistors,
        "fit_residual_pct": residual,
        "pdc_model_mw": pdc_model * 1e3,
        "pdc_transistors_mw": held_out.p_dc * 1e3,
    }
    record = {"parameters": parameters, "figures": figures,
              "points": {name: [vars(s) for s in group] for name, group in
                         (("staircase", steps), ("supply", supply), ("temperature", temperature))},
              "drives_dbm": list(DRIVES_DBM), "held_out_dbm": HELD_OUT_DBM}
    return figures, record
