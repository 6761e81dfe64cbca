"""Runs the tx and stability benches at the crossed corners, outside the sign-off."""
import argparse
import csv
import itertools
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

OUT = "build/crossed"
FIGURE = re.compile(r"^(tx|stability) (\S+): (.*)$")


def corners(existing):
    """Transistor corners against the other passive corner, at both supply and temperature ends.

    Crossings that the configuration already runs are left out.
    """
    taken = {(c["process"], c["vdd"], c["temp"], c.get("res"), c.get("cap")) for c in existing}
    found = []
    ends = list(itertools.product((1.62, 1.98), (-40, 85)))
    for process, passives in (("ss", "low"), ("ff", "high"), ("ss", "high"), ("ff", "low")):
        for vdd, temp in ends:
            found.append(dict(process=process, vdd=vdd, temp=temp, res=passives, cap=passives))
    for process in ("sf", "fs"):
        for vdd, temp in ends:
            found.append(dict(process=process, vdd=vdd, temp=temp))
    found = [c for c in found
             if (c["process"], c["vdd"], c["temp"], c.get("res"), c.get("cap")) not in taken]
    for corner in found:
        rc = f"_rc{corner['res']}" if "res" in corner else ""
        volts = "lv" if corner["vdd"] < 1.8 else "hv"
        heat = "cold" if corner["temp"] < 0 else "hot"
        corner["name"] = f"{corner['process']}{rc}_{volts}_{heat}"
    return found


def config(corner, base):
    path = os.path.join(OUT, f"{corner['name']}.toml")
    lines = [f'include = "{base}"', "", "[[corner]]"]
    for key in ("name", "process", "vdd", "temp", "res", "cap"):
        if key in corner:
            value = corner[key]
            lines.append(f"{key} = " + (f'"{value}"' if isinstance(value, str) else f"{value}"))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def simulate(corner, base):
    """Both benches at one corner, in that corner's own run folder."""
    path = config(corner, base)
    figures = {}
    for bench in ("tx", "stability"):
        run = subprocess.run(["signoff", "sim", path, bench, "--corner", corner["name"], "--samples", "0"],
                             capture_output=True, text=True)
        # signoff sim exits non-zero on a missed row, so only a missing figure line is an error
        printed = [FIGURE.match(line) for line in run.stdout.splitlines()]
        printed = [match for match in printed if match]
        if not printed:
            figures[f"{bench}_error"] = (run.stdout + run.stderr).strip().splitlines()[-1:]
            continue
        for pair in printed[0].group(3).split(", "):
            name, value = pair.split("=")
            figures[name] = float(value)
    return corner, figures


def configuration(base):
    """Rows and corners of the configuration and of the file it includes."""
    with open(base, "rb") as handle:
        top = tomllib.load(handle)
    with open(top["include"], "rb") as handle:
        included = tomllib.load(handle)
    specs = top.get("spec", []) + included.get("spec", [])
    existing = top.get("corner", []) + included.get("corner", [])
    rows = []
    for spec in specs:
        if spec.get("stretch") or spec.get("samples") or "corners" in spec:
            continue
        bench, figure = spec["figure"].split(".")
        if bench in ("tx", "stability"):
            rows.append((spec["name"], figure, spec.get("min"), spec.get("max")))
    return rows, existing


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/pa.toml")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    os.makedirs(OUT, exist_ok=True)
    rows, existing = configuration(args.config)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda corner: simulate(corner, args.config), corners(existing)))

    names = ["pout_dbm", "pae_pct", "gain_db", "h2_dbc", "switch_vds_peak", "cascode_vdg_peak",
             "sw_vgd_peak", "drv_vgd_peak", "mim_v_peak", "drain_peak_ratio", "drain_turnon_v", "mu_min"]
    failures = 0
    with open(os.path.join(OUT, "results.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner"] + names + ["missed"])
        for corner, figures in results:
            missed = [key for key in figures if key.endswith("_error")]
            for name, figure, low, high in rows:
                value = figures.get(figure)
                if value is None:
                    missed.append(f"{name} (no figure)")
                elif (low is not None and value < low) or (high is not None and value > high):
                    missed.append(f"{name} {value:.4g}")
            failures += bool(missed)
            writer.writerow([corner["name"]] + [f"{figures.get(n, float('nan')):.4g}" for n in names]
                            + ["; ".join(missed) or "none"])
    with open(os.path.join(OUT, "results.csv")) as handle:
        sys.stdout.write(handle.read())
    print(f"{len(results)} crossed corners, {failures} with a missed row")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
