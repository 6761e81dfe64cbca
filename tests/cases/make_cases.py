"""Generator of the tx waveform files in tests/cases (run from the project root)."""
import math
import os

import numpy as np

F0 = 2.45e9
HERE = os.path.dirname(os.path.abspath(__file__))


def stage_nodes(t, s, gate):
    """Drain, switch and driver nodes swinging with s, and every cascode gate held at `gate`."""
    nodes = {
        "v_drain": 2.0 + 2.5 * s,
        "v_sw_x": 0.9 + 0.8 * s,
        "v_sw_gate": 0.9 - 0.9 * s,
        "v_drv_gate": 0.9 + 0.5 * s,
        "v_drv_x": 0.9 - 0.7 * s,
    }
    for name in ["v_seg_gate0", "v_seg_gate1", "v_seg_gate2", "v_seg_gate3", "v_drv_cascode_gate"]:
        nodes[name] = np.full_like(t, gate)
    return nodes


def synth(duration, ppp=64, seed=1, f0=F0, pout_dbm=10.0, h2_dbc=-35.0,
          pin_dbm=0.0, pdc_mw=20.0, vdd=1.8, iref=10e-6, mims=2,
          prev_pout_db=0.0, prev_pdc_scale=1.0, ramp_periods=5):
    """Columns of a driven run ending at `duration`.

    Load power is pout_dbm and h2_dbc exactly, input power pin_dbm, DC power
    pdc_mw, in the last 10 periods. Before them the load amplitude is offset
    by prev_pout_db and the supply current scaled by prev_pdc_scale. Drive and
    output rise linearly over the first ramp_periods.
    """
    period = 1.0 / f0
    n = int(round(duration / period * ppp))
    steps = np.random.default_rng(seed).uniform(0.4, 1.6, n)
    t = np.concatenate(([0.0], np.cumsum(steps) * (duration / steps.sum())))
    t[-1] = duration
    w = 2 * math.pi * f0
    env = np.minimum(t / (ramp_periods * period), 1.0)
    before = t < duration - 10 * period

    a1 = math.sqrt(1e-3 * 10 ** (pout_dbm / 10) * 100)  # 0.5 A^2 / 50 ohm
    a2 = a1 * 10 ** (h2_dbc / 20)
    a_scale = np.where(before, 10 ** (prev_pout_db / 20), 1.0)
    v_out = env * a_scale * (a1 * np.sin(w * t) + a2 * np.sin(2 * w * t + 0.7))

    b = math.sqrt(1e-3 * 10 ** (pin_dbm / 10) * 100)  # 0.5 B^2/25 cos(60 deg)
    v_in = env * b * np.sin(w * t)
    i_in = env * b / 25 * np.sin(w * t - math.pi / 3)

    idc = (pdc_mw * 1e-3 - vdd * iref) / vdd
    idc = np.where(before, idc * prev_pdc_scale, idc)
    v_vdd = vdd + 0.01 * np.sin(2 * w * t)
    i_vdd = idc * (1 + 0.3 * np.sin(w * t + 0.3))

    s = np.sin(w * t)
    cols = {
        "time": t,
        "v_rfin": v_in, "i_rfin": i_in,
        "v_rfout": v_out, "i_load": v_out / 50,
        "v_vdd": v_vdd, "i_vdd": i_vdd,
        "v_supply": np.full_like(t, vdd), "i_iref": np.full_like(t, iref),
    }
    cols.update(stage_nodes(t, s, 3.3))
    for k in range(mims):
        cols[f"mim_c{k}"] = (1.2 - 0.4 * k) * np.sin(w * t + k)
    return cols


def synth_ramp(dwell, powers_dbm, pdc_mw, ppp=64, f0=F0, vdd=1.8, settle_db=None):
    """Columns of a ramp run of len(powers_dbm) dwells, each holding its own load power and DC power.

    With settle_db = (dwell index, offset), that dwell's load amplitude is offset by the given
    dB over all but its last 10 periods.
    """
    period = 1.0 / f0
    duration = len(powers_dbm) * dwell
    t = np.arange(int(round(duration / period * ppp)) + 1) * (period / ppp)
    t[-1] = duration
    w = 2 * math.pi * f0
    # a sample on a boundary belongs to the dwell that it ends
    index = np.clip(np.ceil(t / dwell).astype(int) - 1, 0, len(powers_dbm) - 1)
    a1 = np.sqrt(1e-3 * 10 ** (np.asarray(powers_dbm) / 10) * 100)[index]
    if settle_db is not None:
        k, offset = settle_db
        early = (index == k) & (t < (k + 1) * dwell - 10 * period)
        a1 = np.where(early, a1 * 10 ** (offset / 20), a1)
    v_out = a1 * np.sin(w * t)
    b = math.sqrt(1e-3 * 100)
    idc = np.asarray(pdc_mw)[index] * 1e-3 / vdd
    s = np.sin(w * t)
    cols = {
        "time": t,
        "v_rfin": b * s, "i_rfin": b / 25 * np.sin(w * t - math.pi / 3),
        "v_rfout": v_out, "i_load": v_out / 50,
        "v_vdd": np.full_like(t, vdd), "i_vdd": idc,
        "v_supply": np.full_like(t, vdd), "i_iref": np.zeros_like(t),
    }
    cols.update(stage_nodes(t, s, vdd))
    cols["driver_seg0_drive"] = np.zeros_like(t)
    cols["mim_c0"] = 1.2 * s
    return cols


def write_wrdata(path, cols):
    """Header of names, then one row per time point, as wrdata writes them."""
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(f"{n:<15}" for n in names).rstrip() + "\n")
        np.savetxt(f, data, fmt="% .8e", delimiter=" ")


def main():
    period = 1.0 / F0
    good = synth(30 * period)
    write_wrdata(os.path.join(HERE, "tx_good.dat"), good)
    swapped = dict(good, i_vdd=-good["i_vdd"])
    write_wrdata(os.path.join(HERE, "tx_swapped_supply.dat"), swapped)
    write_wrdata(os.path.join(HERE, "tx_truncated_40ns.dat"), synth(40e-9, ppp=8))
    write_wrdata(os.path.join(HERE, "tx_short.dat"), synth(15 * period))


if __name__ == "__main__":
    main()
