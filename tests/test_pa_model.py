import importlib.util
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from pa_model import bench
from pa_model.fit import FitError, Point, amplitude, fit_am, fit_dc, fit_model, rapp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("staircase", os.path.join(ROOT, "tests", "cases", "staircase.py"))
staircase = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(staircase)

DRIVES = np.array([amplitude(p) for p in (-9.0, -6.0, -3.0, 3.0)])
TRUE = dict(gain=8.0, a_sat=1.5, p=2.0, a_th=0.09)


# AM-AM fit on a known curve

def test_am_fit_recovers_known_curve():
    # recovered to 1e-4 relative, with no residual left
    gain, a_sat, a_th, residual = fit_am(DRIVES, rapp(DRIVES, **TRUE))
    assert gain == pytest.approx(TRUE["gain"], rel=1e-4)
    assert a_sat == pytest.approx(TRUE["a_sat"], rel=1e-4)
    assert a_th == pytest.approx(TRUE["a_th"], rel=1e-4)
    assert residual < 1e-6


def test_am_fit_follows_doubled_output():
    # a load amplitude off by 2 must show up as a doubled gain and saturation, not be absorbed
    gain, a_sat, a_th, _ = fit_am(DRIVES, 2 * rapp(DRIVES, **TRUE))
    assert gain == pytest.approx(2 * TRUE["gain"], rel=1e-4)
    assert a_sat == pytest.approx(2 * TRUE["a_sat"], rel=1e-4)
    assert a_th == pytest.approx(TRUE["a_th"], rel=1e-4)


def test_am_fit_reports_the_residual_of_another_shape():
    # a curve of smoothness 5 is met only to within a residual (percent), which is returned, not hidden
    _, _, _, residual = fit_am(DRIVES, rapp(DRIVES, 8.0, 1.5, 5.0, 0.09))
    assert 0.1 < residual < 10.0


def test_am_fit_needs_four_rising_points():
    with pytest.raises(FitError, match="at least 4"):
        fit_am(DRIVES[:3], rapp(DRIVES[:3], **TRUE))
    with pytest.raises(FitError, match="rise"):
        fit_am(DRIVES[::-1], rapp(DRIVES[::-1], **TRUE))


def test_am_fit_that_cannot_converge_fails(monkeypatch):
    monkeypatch.setattr("pa_model.fit.MAX_ITERATIONS", 2)
    with pytest.raises(FitError, match="did not converge"):
        fit_am(DRIVES, rapp(DRIVES, **TRUE))


def test_dc_fit_recovers_quiescent_power_and_efficiency():
    p_out = np.array([1e-3, 10e-3, 20e-3, 25e-3])
    pdc_q, eta = fit_dc(p_out, 6e-3 + p_out / 0.55)
    assert pdc_q == pytest.approx(6e-3, rel=1e-9)
    assert eta == pytest.approx(0.55, rel=1e-9)


def test_model_slopes_from_supply_and_temperature_points():
    steps = [Point(a, float(rapp(a, **TRUE)), 6e-3 + float(rapp(a, **TRUE)) ** 2 / 100 / 0.5, 1.8, 27.0)
             for a in DRIVES]
    a0 = float(rapp(amplitude(0.0), **TRUE))
    low, high = a0 * math.exp(-0.5 * 0.05), a0 * math.exp(0.5 * 0.05)
    cold, hot = a0 * math.exp(0.002 * 20), a0 * math.exp(-0.002 * 20)
    dc = lambda a, eta: 6e-3 + a ** 2 / 100 / eta
    supply = [Point(amplitude(0.0), low, dc(low, 0.5), 1.75, 27.0),
              Point(amplitude(0.0), high, dc(high, 0.5), 1.85, 27.0)]
    temperature = [Point(amplitude(0.0), cold, dc(cold, 0.52), 1.8, 7.0),
                   Point(amplitude(0.0), hot, dc(hot, 0.48), 1.8, 47.0)]
    parameters, _ = fit_model(steps, supply, temperature)
    assert parameters["asat_v"] == pytest.approx(0.5, rel=1e-6)
    assert parameters["gain_t"] == pytest.approx(-0.002, rel=1e-6)
    assert parameters["eta_v"] == pytest.approx(0.0, abs=1e-6)
    assert parameters["eta_t"] == pytest.approx(math.log(0.48 / 0.52) / 40, rel=1e-6)
    assert parameters["vnom"] == 1.8 and parameters["tnom"] == 27.0


# staircase measurement

def rapp_output(t, a_in):
    return rapp(a_in, **TRUE)


def plan_columns(drives, output=rapp_output):
    envelope, ends = bench.staircase_plan(drives)
    return staircase.columns(envelope, output, ends[-1]), ends


def test_staircase_points_read_each_step():
    cols, _ = plan_columns(bench.DRIVES_DBM)
    points = bench.staircase_points(cols, 1.8, 27.0)
    for point, level in zip(points, bench.DRIVES_DBM):
        assert 20 * math.log10(point.a_in / amplitude(level)) == pytest.approx(0.0, abs=0.01)
        assert point.a_out == pytest.approx(float(rapp(amplitude(level), **TRUE)), rel=1e-3)


def test_staircase_with_a_missing_step_fails():
    # the 0 dBm step left out of the drive: the run then holds -3 dBm through it
    drives = (-9.0, -6.0, -3.0, -3.0, 3.0)
    cols, _ = plan_columns(drives)
    with pytest.raises(bench.BenchError, match=r"step \+0 dBm: available drive -3"):
        bench.staircase_points(cols, 1.8, 27.0)


def test_staircase_cut_short_fails():
    cols, ends = plan_columns(bench.DRIVES_DBM)
    keep = cols["time"] <= (ends[-2] + 1) * 1e-9
    with pytest.raises(bench.BenchError, match=r"step \+3 dBm: data ends"):
        bench.staircase_points({k: v[keep] for k, v in cols.items()}, 1.8, 27.0)


def test_non_settling_step_fails():
    # output creeping up by 1 % a nanosecond through the -3 dBm step
    _, ends = bench.staircase_plan()
    start, end = ends[1] * 1e-9, ends[2] * 1e-9

    def creeping(t, a_in):
        creep = np.where((t > start) & (t <= end), 1 + 0.01 * (t - start) * 1e9, 1.0)
        return rapp(a_in, **TRUE) * creep

    cols, _ = plan_columns(bench.DRIVES_DBM, creeping)
    with pytest.raises(bench.BenchError, match=r"step -3 dBm: unsettled"):
        bench.staircase_points(cols, 1.8, 27.0)


# the compiled model against its own equations

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    path = tmp_path_factory.mktemp("model") / "pa_env.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "pa_env.va"), "-o", str(path)], check=True,
                   capture_output=True)
    return str(path)


PARAMETERS = {"gain0": 8.0, "asat0": 1.5, "p": 2.5, "a_th": 0.09, "gain_v": 0.4, "gain_t": -0.001,
              "asat_v": 0.6, "asat_t": -0.002, "pdc_q": 6e-3, "eta0": 0.5, "eta_v": 0.1, "eta_t": -0.001,
              "vnom": 1.8, "tnom": 27.0}


@pytest.mark.parametrize("drive, vdd, temp", [(0.0, 1.8, 27.0), (-6.0, 1.62, 85.0), (3.0, 1.98, -40.0)])
def test_compiled_model_follows_its_equations(osdi, tmp_path, drive, vdd, temp):
    pout, pdc = bench.run_model(PARAMETERS, drive, vdd, temp, str(tmp_path), osdi)
    dv, dt = vdd - 1.8, temp - 27.0
    gain = 8.0 * math.exp(0.4 * dv - 0.001 * dt)
    a_sat = 1.5 * math.exp(0.6 * dv - 0.002 * dt)
    a_out = float(rapp(amplitude(drive), gain, a_sat, 2.5, 0.09))
    p_out = a_out ** 2 / 100
    assert pout == pytest.approx(10 * math.log10(p_out / 1e-3), abs=1e-4)
    assert pdc == pytest.approx(6e-3 + p_out / (0.5 * math.exp(0.1 * dv - 0.001 * dt)), rel=1e-5)


def test_model_below_threshold_gives_no_output(osdi, tmp_path):
    with pytest.raises(bench.BenchError, match="output amplitude 0"):
        bench.run_model(PARAMETERS, -30.0, 1.8, 27.0, str(tmp_path), osdi)


def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
