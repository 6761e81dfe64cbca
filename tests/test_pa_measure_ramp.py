import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from pa_measure import ramp
from pa_measure.tx import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
_spec = importlib.util.spec_from_file_location("make_cases", os.path.join(CASES, "make_cases.py"))
mc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mc)

F0 = mc.F0
DWELL = 10e-9
# drv_on low for two dwells, drv_on alone, step 0 for two dwells, steps 1 to 3, steps 2 to 0 down,
# every segment off, drv_on low again
POWERS = [-40, -40, -30, 4.0, 4.0, 7.0, 10.0, 13.0, 10.1, 7.1, 4.1, -35, -40]
PDC = [0.01, 0.01, 1.0, 20, 20, 25, 30, 40, 30, 25, 20, 1.0, 0.01]


def write(tmp_path, cols):
    path = tmp_path / "ramp.dat"
    mc.write_wrdata(path, cols)
    return str(path)


def test_step_powers_and_drops(tmp_path):
    f = ramp.measure(write(tmp_path, mc.synth_ramp(DWELL, POWERS, PDC)), F0, DWELL)
    for k, p in enumerate([4.0, 7.0, 10.0, 13.0]):
        assert f[f"pout_step{k}_dbm"] == pytest.approx(p, abs=0.01)
    assert f["pout_step2_down_dbm"] == pytest.approx(10.1, abs=0.01)
    assert f["pout_step0_down_dbm"] == pytest.approx(4.1, abs=0.01)
    assert f["step_drop_min_db"] == pytest.approx(3.0, abs=0.01)
    assert f["step_drop_max_db"] == pytest.approx(3.0, abs=0.01)
    assert f["pdc_step3_mw"] == pytest.approx(40.0, rel=1e-3)
    assert f["pout_all_off_dbm"] == pytest.approx(-35.0, abs=0.01)


def test_uneven_drops(tmp_path):
    powers = list(POWERS)
    powers[5:8] = [5.0, 9.5, 14.0]
    f = ramp.measure(write(tmp_path, mc.synth_ramp(DWELL, powers, PDC)), F0, DWELL)
    assert f["step_drop_min_db"] == pytest.approx(1.0, abs=0.01)
    assert f["step_drop_max_db"] == pytest.approx(4.5, abs=0.01)


def test_step_out_of_order_gives_negative_drop(tmp_path):
    powers = list(POWERS)
    powers[3:5] = [8.0, 8.0]
    f = ramp.measure(write(tmp_path, mc.synth_ramp(DWELL, powers, PDC)), F0, DWELL)
    assert f["step_drop_min_db"] == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("dwell_index, label", [(5, "step 1 up"), (8, "step 2 down"), (4, "step 0 up")])
def test_unsettled_step_fails(tmp_path, dwell_index, label):
    cols = mc.synth_ramp(DWELL, POWERS, PDC, settle_db=(dwell_index, 0.2))
    with pytest.raises(MeasureError, match=f"{label}: unsettled"):
        ramp.measure(write(tmp_path, cols), F0, DWELL)


def test_small_settling_is_reported(tmp_path):
    cols = mc.synth_ramp(DWELL, POWERS, PDC, settle_db=(7, 0.03))
    f = ramp.measure(write(tmp_path, cols), F0, DWELL)
    assert f["step_settle_db"] == pytest.approx(0.03, abs=0.005)


def test_no_output_at_a_step_fails(tmp_path):
    cols = mc.synth_ramp(DWELL, POWERS, PDC)
    cols["v_rfout"] = np.where(np.abs(cols["time"] - 5.5 * DWELL) < 0.5 * DWELL, 0.0, cols["v_rfout"])
    cols["i_load"] = cols["v_rfout"] / 50
    with pytest.raises(MeasureError, match="step 1 up: no output"):
        ramp.measure(write(tmp_path, cols), F0, DWELL)


def test_truncated_fails(tmp_path):
    cols = mc.synth_ramp(DWELL, POWERS[:-1], PDC[:-1])
    with pytest.raises(MeasureError, match="truncated"):
        ramp.measure(write(tmp_path, cols), F0, DWELL)


def test_missing_driver_columns_fail(tmp_path):
    cols = mc.synth_ramp(DWELL, POWERS, PDC)
    del cols["driver_seg0_drive"]
    with pytest.raises(MeasureError, match="missing column driver_"):
        ramp.measure(write(tmp_path, cols), F0, DWELL)


def test_missing_gate_column_fails(tmp_path):
    cols = mc.synth_ramp(DWELL, POWERS, PDC)
    del cols["v_seg_gate3"]
    with pytest.raises(MeasureError, match="missing column v_seg_gate3"):
        ramp.measure(write(tmp_path, cols), F0, DWELL)


def test_stress_over_the_whole_run(tmp_path):
    cols = mc.synth_ramp(DWELL, POWERS, PDC)
    t = cols["time"]
    early = np.argmin(np.abs(t - 1.5 * DWELL))
    cols["v_drain"][early] = 6.0
    cols["v_seg_gate1"][early] = 0.3
    cols["driver_seg0_drive"][early + 5] = -0.4
    cols["mim_c0"][early + 9] = -4.2
    f = ramp.measure(write(tmp_path, cols), F0, DWELL)
    assert f["segment_vdg_peak"] == pytest.approx(5.7, abs=1e-6)
    assert f["driver_v_peak"] == pytest.approx(1.8 + 0.4, abs=1e-6)
    assert f["mim_v_peak"] == pytest.approx(4.2, abs=1e-6)


def test_cli_prints_every_figure(tmp_path):
    write(tmp_path, mc.synth_ramp(DWELL, POWERS, PDC))
    r = subprocess.run([sys.executable, "-m", "pa_measure", "ramp", "--dir", str(tmp_path),
                        "--dwell", repr(DWELL)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    names = [line.split(" = ")[0] for line in r.stdout.splitlines()]
    assert names[:3] == ["pout_step0_dbm", "pae_step0_pct", "pdc_step0_mw"]
    assert names[-1] == "driver_v_peak"
    assert "step_drop_max_db" in names


def test_cli_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, "-m", "pa_measure", "ramp", "--dir", str(tmp_path)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0
    assert "missing file" in r.stderr
