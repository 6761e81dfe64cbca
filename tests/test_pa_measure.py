import importlib.util
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from pa_measure import tx

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
_spec = importlib.util.spec_from_file_location("make_cases", os.path.join(CASES, "make_cases.py"))
mc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mc)

F0 = mc.F0
T = 1.0 / F0
GOOD = os.path.join(CASES, "tx_good.dat")
NAMES = ["pout_dbm", "pae_pct", "gain_db", "transducer_gain_db", "h2_dbc", "pdc_mw",
         "switch_vds_peak", "cascode_vds_peak", "cascode_vdg_peak", "sw_vgd_peak",
         "drv_vgd_peak", "mim_v_peak", "drain_turnon_v", "drain_peak_ratio", "sw_gate_peak",
         "gate_ripple_pp"]


def run_cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "pa_measure", "tx", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def assert_fails(r, *words):
    assert r.returncode != 0
    assert r.stdout == ""
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1, r.stderr
    for w in words:
        assert w in lines[0], lines[0]


def write(tmp_path, cols, name="tx.dat"):
    path = tmp_path / name
    mc.write_wrdata(path, cols)
    return str(path)


def measure(path, stop=30 * T, available_dbm=0.0):
    return tx.measure(path, F0, stop, available_dbm)


def edit_good(tmp_path, edit):
    """Copy of tx_good.dat with edit(lines) applied to its list of lines."""
    with open(GOOD) as f:
        lines = f.read().splitlines()
    edit(lines)
    path = tmp_path / "tx.dat"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# Known tone on non-uniform steps

def test_known_figures_nonuniform(tmp_path):
    cols = mc.synth(30 * T, ppp=256, pout_dbm=10.0, h2_dbc=-35.0, pin_dbm=0.0, pdc_mw=20.0)
    dt = np.diff(cols["time"])
    assert dt.std() > 0.2 * dt.mean()
    f = measure(write(tmp_path, cols), available_dbm=2.0)
    assert f["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert f["h2_dbc"] == pytest.approx(-35.0, abs=0.01)
    assert f["gain_db"] == pytest.approx(10.0, abs=0.01)
    assert f["transducer_gain_db"] == pytest.approx(8.0, abs=0.01)
    assert f["pdc_mw"] == pytest.approx(20.0, abs=1e-3)
    assert f["pae_pct"] == pytest.approx(100 * (10.0 - 1.0) / 20.0, abs=0.05)


def test_harmonic_power_uniform():
    n = 10 * 256
    ph = 2 * np.pi * 10 * np.arange(n) / n
    v = 2.0 * np.cos(ph) + 0.5 * np.sin(2 * ph)
    i = 0.1 * np.cos(ph - 0.4) + 0.01 * np.sin(2 * ph)
    assert tx.harmonic_power(v, i, 10) == pytest.approx(0.5 * 2.0 * 0.1 * math.cos(0.4), rel=1e-12)
    assert tx.harmonic_power(v, i, 20) == pytest.approx(0.5 * 0.5 * 0.01, rel=1e-12)


# DC power

def test_pdc_counts_reference_once(tmp_path):
    cols = mc.synth(30 * T)
    cols["i_vdd"] = np.full_like(cols["time"], 10e-3)
    cols["v_supply"] = np.full_like(cols["time"], 1.85)
    cols["i_iref"] = np.full_like(cols["time"], 2e-3)
    # 10 mA into the pin at 1.8 V, 2 mA into the reference at 1.85 V
    assert measure(write(tmp_path, cols))["pdc_mw"] == pytest.approx(18.0 + 3.7, abs=1e-3)


# Power signs

def test_swapped_supply_sign_fails():
    assert_fails(run_cli("--dir", CASES, "--file", "tx_swapped_supply.dat", "--stop", repr(30 * T)),
                 "tx_swapped_supply.dat", "P_DC", "wrong sign")


@pytest.mark.parametrize("column, word", [("i_rfin", "P_in"), ("i_load", "P1")])
def test_negative_power_fails(tmp_path, column, word):
    cols = mc.synth(30 * T)
    cols[column] = -cols[column]
    with pytest.raises(tx.MeasureError, match=word):
        measure(write(tmp_path, cols))


def test_negative_second_harmonic_power_fails(tmp_path):
    cols = mc.synth(30 * T)
    v1 = mc.synth(30 * T, h2_dbc=-math.inf)["v_rfout"]
    cols["i_load"] = (2 * v1 - cols["v_rfout"]) / 50
    with pytest.raises(tx.MeasureError, match="P2"):
        measure(write(tmp_path, cols))


# Truncation

def test_truncated_40ns_fails():
    assert_fails(run_cli("--dir", CASES, "--file", "tx_truncated_40ns.dat", "--stop", "60e-9"),
                 "tx_truncated_40ns.dat", "truncated")


def test_fewer_than_20_periods_fails():
    assert_fails(run_cli("--dir", CASES, "--file", "tx_short.dat", "--stop", repr(15 * T)),
                 "tx_short.dat", "15 whole periods")


@pytest.mark.parametrize("excess, ok", [(0.5e-3, True), (2e-3, False)])
def test_stop_tolerance(excess, ok):
    stop = (30 + excess) * T
    if ok:
        measure(GOOD, stop=stop)
    else:
        with pytest.raises(tx.MeasureError, match="truncated"):
            measure(GOOD, stop=stop)


# Missing column

@pytest.mark.parametrize("name", tx.REQUIRED)
def test_missing_column_fails(tmp_path, name):
    def drop(lines):
        k = lines[0].split().index(name)
        for j, line in enumerate(lines):
            fields = line.split()
            del fields[k]
            lines[j] = " ".join(fields)
    path = edit_good(tmp_path, drop)
    r = run_cli("--dir", os.path.dirname(path), "--file", "tx.dat", "--stop", repr(30 * T))
    assert_fails(r, "tx.dat", f"missing column {name}")


# Garbled input

@pytest.mark.parametrize("bad", ["abc", "nan", "inf", "1.0e+00x", "1e999", "1_0"])
def test_non_numeric_value_fails(tmp_path, bad):
    def garble(lines):
        fields = lines[99].split()
        fields[3] = bad
        lines[99] = " ".join(fields)
    path = edit_good(tmp_path, garble)
    with pytest.raises(tx.MeasureError, match="garbled line 100"):
        measure(path)


@pytest.mark.parametrize("change", ["drop", "add", "blank"])
def test_wrong_field_count_fails(tmp_path, change):
    def garble(lines):
        if change == "drop":
            lines[99] = " ".join(lines[99].split()[:-1])
        elif change == "add":
            lines[99] += " 1.0"
        else:
            lines[99] = ""
    path = edit_good(tmp_path, garble)
    r = run_cli("--dir", os.path.dirname(path), "--file", "tx.dat", "--stop", repr(30 * T))
    assert_fails(r, "tx.dat", "garbled line 100")


def test_time_not_increasing_fails(tmp_path):
    def swap(lines):
        lines[99], lines[100] = lines[100], lines[99]
    with pytest.raises(tx.MeasureError, match="not strictly increasing at line 101"):
        measure(edit_good(tmp_path, swap))


@pytest.mark.parametrize("text", ["", "\n\n", "time v_rfin\n"])
def test_empty_fails(tmp_path, text):
    (tmp_path / "tx.dat").write_text(text)
    assert_fails(run_cli("--dir", str(tmp_path), "--stop", repr(30 * T)), "tx.dat")


def test_missing_dir_and_file_fail(tmp_path):
    assert_fails(run_cli("--dir", str(tmp_path / "nowhere")), "missing directory")
    assert_fails(run_cli("--dir", str(tmp_path)), "tx.dat", "missing file")
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    assert_fails(run_cli(env=env), "SIGNOFF_DIR")


# Worst cases in both orders

RAMP_INDEX = 40      # about 0.6 period in: outside both windows
WINDOW_INDEX = 1800  # inside the last 10 periods of 30 at 64 points each


@pytest.mark.parametrize("index", [RAMP_INDEX, WINDOW_INDEX])
@pytest.mark.parametrize("sign", [1, -1])
def test_gate_drain_peak_either_sign(tmp_path, index, sign):
    cols = mc.synth(30 * T)
    assert cols["time"][RAMP_INDEX] < T and cols["time"][WINDOW_INDEX] > 20 * T
    cols["v_sw_gate"][index] = cols["v_sw_x"][index] + sign * 2.9
    cols["v_drv_gate"][index] = cols["v_drv_x"][index] - sign * 2.3
    f = measure(write(tmp_path, cols))
    assert f["sw_vgd_peak"] == pytest.approx(2.9, abs=1e-6)
    assert f["drv_vgd_peak"] == pytest.approx(2.3, abs=1e-6)


@pytest.mark.parametrize("index", [RAMP_INDEX, WINDOW_INDEX])
@pytest.mark.parametrize("c0, c1", [(2.5, 2.2), (2.2, -2.5)])
def test_mim_peak_either_column(tmp_path, index, c0, c1):
    cols = mc.synth(30 * T)
    cols["mim_c0"][index] = c0
    cols["mim_c1"][index + 5] = c1
    assert measure(write(tmp_path, cols))["mim_v_peak"] == pytest.approx(2.5, abs=1e-6)


def test_no_mim_column_prints_no_mim_peak(tmp_path):
    f = measure(write(tmp_path, mc.synth(30 * T, mims=0)))
    assert "mim_v_peak" not in f
    assert list(f) == [n for n in NAMES if n != "mim_v_peak"]


@pytest.mark.parametrize("index", [RAMP_INDEX, WINDOW_INDEX])
def test_switch_and_cascode_peaks(tmp_path, index):
    cols = mc.synth(30 * T)
    cols["v_sw_x"][index] = 1.95
    cols["v_sw_x"][index + 3] = -2.5  # counts for max(v_sw_x) only if abs() were taken
    cols["v_drain"][index + 7] = 9.0
    f = measure(write(tmp_path, cols))
    assert f["switch_vds_peak"] == pytest.approx(1.95, abs=1e-6)
    assert f["cascode_vds_peak"] == pytest.approx(9.0 - cols["v_sw_x"][index + 7], abs=1e-6)
    assert f["cascode_vdg_peak"] == pytest.approx(9.0 - 3.3, abs=1e-6)


def test_cascode_vdg_from_lowest_segment_gate(tmp_path):
    cols = mc.synth(30 * T)
    cols["v_drain"][WINDOW_INDEX] = 9.0
    cols["v_seg_gate2"][WINDOW_INDEX] = 0.4
    cols["v_drv_cascode_gate"][WINDOW_INDEX + 1] = 0.0
    assert measure(write(tmp_path, cols))["cascode_vdg_peak"] == pytest.approx(8.6, abs=1e-6)


def test_gate_ripple_in_window_only(tmp_path):
    cols = mc.synth(30 * T)
    cols["v_seg_gate1"][RAMP_INDEX] = 0.0
    cols["v_drv_cascode_gate"][WINDOW_INDEX] = 3.45
    assert measure(write(tmp_path, cols))["gate_ripple_pp"] == pytest.approx(0.15, abs=1e-6)


def test_peaks_without_spikes():
    f = measure(GOOD)
    for name, top in [("switch_vds_peak", 1.7), ("cascode_vds_peak", 2.8), ("cascode_vdg_peak", 1.2),
                      ("sw_vgd_peak", 1.7), ("drv_vgd_peak", 1.2), ("mim_v_peak", 1.2)]:
        assert top - 5e-3 < f[name] <= top + 1e-7, name


@pytest.mark.parametrize("prev_db, ok", [(0.1, False), (-0.1, False), (0.03, True), (-0.03, True)])
def test_settle_pout(tmp_path, prev_db, ok):
    path = write(tmp_path, mc.synth(30 * T, prev_pout_db=prev_db))
    if ok:
        assert measure(path)["pout_dbm"] == pytest.approx(10.0, abs=0.02)
    else:
        with pytest.raises(tx.MeasureError, match=r"unsettled: pout \S+ then \S+ dBm"):
            measure(path)


@pytest.mark.parametrize("scale, ok", [(1.01, False), (0.99, False), (1.003, True), (0.997, True)])
def test_settle_pdc(tmp_path, scale, ok):
    path = write(tmp_path, mc.synth(30 * T, prev_pdc_scale=scale))
    if ok:
        assert measure(path)["pdc_mw"] == pytest.approx(20.0, abs=1e-3)
    else:
        with pytest.raises(tx.MeasureError, match=r"P_DC \S+ then \S+ mW"):
            measure(path)


# Drain at turn-on and drain peak

def test_drain_turnon_at_falling_edge(tmp_path):
    cols = mc.synth(30 * T)
    cols["v_drain"] = 2.0 + 1.5 * np.cos(2 * np.pi * F0 * cols["time"] - np.pi / 4)
    # v_sw_x = 0.9 + 0.8 sin falls through 0.85 V at phase pi + asin(1/16). The rising edge
    # would read 2.99 V and the next half period 3.13 V.
    expected = 2.0 + 1.5 * math.cos(3 * math.pi / 4 + math.asin(1 / 16))
    assert measure(write(tmp_path, cols))["drain_turnon_v"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("held_from", [0, 29])
def test_sw_x_never_falls_fails(tmp_path, held_from):
    cols = mc.synth(30 * T)
    cols["v_sw_x"][cols["time"] >= held_from * T] = 0.9
    path = write(tmp_path, cols)
    r = run_cli("--dir", os.path.dirname(path), "--file", "tx.dat", "--stop", repr(30 * T))
    assert_fails(r, "tx.dat", "v_sw_x never falls")


@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_drain_peak_ratio_in_window(tmp_path, vdd):
    cols = mc.synth(30 * T, vdd=vdd)
    cols["v_drain"][RAMP_INDEX] = 9.0
    cols["v_drain"][WINDOW_INDEX] = 6.3
    assert measure(write(tmp_path, cols))["drain_peak_ratio"] == pytest.approx(6.3 / vdd, rel=1e-4)


def test_switch_gate_peak_in_window_only(tmp_path):
    cols = mc.synth(30 * T)
    cols["v_sw_gate"][RAMP_INDEX] = 2.5
    cols["v_sw_gate"][WINDOW_INDEX] = 1.9
    assert measure(write(tmp_path, cols))["sw_gate_peak"] == pytest.approx(1.9, abs=1e-9)


# CLI end to end

def parse_figures(stdout):
    out = {}
    for line in stdout.splitlines():
        m = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        assert m, line
        out[m.group(1)] = float(m.group(2))
    return out, [line.split(" = ")[0] for line in stdout.splitlines()]


def test_cli_end_to_end():
    r = run_cli("--dir", CASES, "--file", "tx_good.dat", "--f0", "2.45e9",
                "--stop", repr(30 * T), "--available-dbm", "0")
    assert r.returncode == 0, r.stderr
    assert r.stderr == ""
    f, names = parse_figures(r.stdout)
    assert names == NAMES
    # 64 points per period: linear interpolation lowers the load power by about 0.01 dB
    assert f["pout_dbm"] == pytest.approx(10.0, abs=0.02)
    assert f["transducer_gain_db"] == pytest.approx(f["pout_dbm"], abs=1e-4)
    assert f["h2_dbc"] == pytest.approx(-35.0, abs=0.05)
    assert f["gain_db"] == pytest.approx(10.0, abs=0.01)
    assert f["pdc_mw"] == pytest.approx(20.0, abs=1e-3)
    assert f["pae_pct"] == pytest.approx(45.0, abs=0.2)
    assert f["drain_turnon_v"] == pytest.approx(2.0 - 2.5 / 16, abs=0.01)
    assert f["drain_peak_ratio"] == pytest.approx(4.5 / 1.8, abs=0.02)


def test_cli_dir_from_environment():
    env = dict(os.environ, SIGNOFF_DIR=CASES)
    r = run_cli("--file", "tx_good.dat", "--stop", repr(30 * T), env=env)
    assert r.returncode == 0, r.stderr
    assert parse_figures(r.stdout)[1] == NAMES
