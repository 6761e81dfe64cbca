"""Synthetic drive staircases for the model bench tests, made in memory."""
import math

import numpy as np

F0 = 2.45e9
RLOAD = 50.0


def columns(envelope_ns, output, stop_ns, ppp=64, vdd=1.8, idc=25e-3):
    """Columns of a run whose source EMF follows the PWL envelope (ns, peak V).

    The synthetic input is a plain 50 ohm, so all of the available power enters it. output(t, a_in)
    gives the load amplitude for available input amplitude a_in at time t (s)."""
    # a uniform grid that ends exactly at the stop time, as ngspice's output does
    t = np.append(np.arange(int(stop_ns * 1e-9 * F0 * ppp)) / (F0 * ppp), stop_ns * 1e-9)
    times, values = zip(*envelope_ns)
    emf = np.interp(t, np.array(times) * 1e-9, values)
    a_in = emf / 2
    phase = 2 * math.pi * F0 * t
    a_out = output(t, a_in)
    v_out = a_out * np.sin(phase) + 0.01 * a_out * np.sin(2 * phase)
    return {
        "time": t,
        "v_rfin": a_in * np.sin(phase),
        "i_rfin": a_in / RLOAD * np.sin(phase),
        "v_rfout": v_out,
        "i_load": v_out / RLOAD,
        "v_vdd": np.full_like(t, vdd),
        "i_vdd": idc + a_out ** 2 / (2 * RLOAD) / 0.6 / vdd,
        "v_supply": np.full_like(t, vdd),
        "i_iref": np.full_like(t, 10e-6),
    }
