"""Prints the datasheet's table of electrical characteristics from a sign-off run."""
import argparse
import csv
import json
import os
import re
import sys

from results_table import RunError, core_label

RUN = "build/signoff/pa"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
LOGS = {"tx": "post.log", "stability": "run.log", "model": "command.log", "ramp": "post.log", "off": "run.log",
        "startup": "run.log"}
STEPS = 4
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# parameter, bench.figure, unit, decimals. {drive} is the tx bench's available drive.
PARAMETERS = (
    ("Output power, {drive} dBm available", "tx.pout_dbm", "dBm", 2),
    ("Power-added efficiency", "tx.pae_pct", "%", 1),
    ("Power gain", "tx.gain_db", "dB", 2),
    ("Transducer gain", "tx.transducer_gain_db", "dB", 2),
    ("Second harmonic", "tx.h2_dbc", "dBc", 1),
    ("DC power", "tx.pdc_mw", "mW", 1),
    ("Switch drain-source voltage, peak", "tx.switch_vds_peak", "V", 2),
    ("Cascode drain-source voltage, peak", "tx.cascode_vds_peak", "V", 2),
    ("Cascode drain-gate voltage, peak", "tx.cascode_vdg_peak", "V", 2),
    ("Switch gate-drain voltage, peak", "tx.sw_vgd_peak", "V", 2),
    ("Driver gate-drain voltage, peak", "tx.drv_vgd_peak", "V", 2),
    ("MIM capacitor voltage, peak", "tx.mim_v_peak", "V", 2),
    ("Cascode gate ripple, peak to peak", "tx.gate_ripple_pp", "V", 3),
    ("Stability factor mu, least from 0.1 to 10 GHz", "stability.mu_min", "", 4),
    ("Switch idle current", "stability.switch_idle_ua", "µA", 0),
    ("Model output power, {drive} dBm available", "model.pout_dbm", "dBm", 2),
    ("Model output power error against the transistors, magnitude", "model.pout_error_db", "dB", 2),
)


class DatasheetError(Exception):
    """An input that leaves a datasheet figure or plot undone."""


def bench_figures(run, bench, corner):
    """The `name = value` lines of one bench run, the last of each name winning as in signoff."""
    path = os.path.join(run, "spec", bench, corner, LOGS[bench])
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing file")
    with open(path) as handle:
        return path, {name.lower(): value for name, value in FIGURE_LINE.findall(handle.read())}


def figure(run, bench, name, corner):
    path, found = bench_figures(run, bench, corner)
    if name not in found:
        raise DatasheetError(f"{path}: no figure {name}")
    if not NUMBER.fullmatch(found[name]):
        raise DatasheetError(f"{path}: {name} = {found[name]} is not a number")
    return float(found[name])


def tx_option(run, option):
    """An option of the tx bench's post command as signoff ran it at tt, such as f0."""
    path = os.path.join(run, "spec", "tx", "tt", "post.log.cmd")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing file")
    with open(path) as handle:
        found = re.search(rf"--{re.escape(option)}[ =]({NUMBER.pattern})(?![\w.])", handle.read())
    if not found:
        raise DatasheetError(f"{path}: no --{option} in the post command")
    return float(found[1])


def netlist_labels(run):
    """{where: netlist labels} from values.csv, with the core labelled from report.json as in results_table.py."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing file")
    try:
        core = core_label(run)[1]
    except RunError as error:
        raise DatasheetError(str(error)) from None
    labels = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in ("row", "where", "netlist") if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path}: missing column {', '.join(missing)}")
        for record in reader:
            labels.setdefault(record["where"], set()).add(core)
    for corner in CORNERS:
        if corner not in labels:
            raise DatasheetError(f"{path}: no row at corner {corner}")
    return labels


def spoken(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + f" and {names[-1]}"


def characteristic(by_corner):
    """(least, typical, greatest) of {corner: value}, typical at tt."""
    values = list(by_corner.values())
    return min(values), by_corner["tt"], max(values)


def crossed_corners(labels):
    return [where for where in labels if where not in CORNERS and " sample " not in f" {where} "]


def table(run):
    labels = netlist_labels(run)
    source = ", ".join(sorted(set().union(*(labels[corner] for corner in CORNERS))))
    drive = tx_option(run, "available-dbm")
    lines = ["| Parameter | Min | Typ (tt) | Max | Unit | Source |", "|---|---|---|---|---|---|"]
    for parameter, key, unit, places in PARAMETERS:
        bench, name = key.split(".")
        least, typical, greatest = characteristic({corner: figure(run, bench, name, corner) for corner in CORNERS})
        numbers = [f"{value:.{places}f}" for value in (least, typical, greatest)]
        cells = [parameter.format(drive=f"{drive:g}"), *numbers, unit, "model" if bench == "model" else source]
        lines.append("| " + " | ".join(cells) + " |")

    crossed = crossed_corners(labels)
    note = f"Min and Max span the corners {spoken(CORNERS)}"
    if crossed:
        note += f", and leave out the crossed corners {spoken(crossed)}"
    return lines + ["", note + "."]


def model_parameters(run):
    """The model bench's fitted parameters at each corner, one column a corner."""
    fits = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", "model", corner, "fit.json")
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: missing file")
        try:
            with open(path) as handle:
                fits[corner] = json.load(handle)["parameters"]
        except (ValueError, KeyError) as error:
            raise DatasheetError(f"{path}: no fitted parameters ({error})") from None
    names = list(fits["tt"])
    lines = ["| Parameter | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for name in names:
        missing = [corner for corner in CORNERS if name not in fits[corner]]
        if missing:
            raise DatasheetError(f"model parameter {name} missing at {spoken(missing)}")
        lines.append(f"| {name} | " + " | ".join(f"{fits[corner][name]:.4g}" for corner in CORNERS) + " |")
    return lines


def steps_table(run):
    """Output power, PAE and DC power of each power step from the ramp bench, then the off current
    and the start-up time, one column a corner, the crossed corners last."""
    labels = netlist_labels(run)
    corners = list(CORNERS) + crossed_corners(labels)
    head = "| Step | Segments on | " + " | ".join(corners) + " |"
    rule = "|---|---|" + "---|" * len(corners)
    lines = [head, rule]
    for step in reversed(range(STEPS)):
        cells = []
        for corner in corners:
            pout = figure(run, "ramp", f"pout_step{step}_dbm", corner)
            pae = figure(run, "ramp", f"pae_step{step}_pct", corner)
            pdc = figure(run, "ramp", f"pdc_step{step}_mw", corner)
            cells.append(f"{pout:.2f} / {pae:.1f} / {pdc:.1f}")
        lines.append(f"| {step} | {step + 1} | " + " | ".join(cells) + " |")
    lines += ["", "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, bench, name, places in (("Supply current, every input low (uA)", "off", "supply_off_ua", 3),
                                       ("Start-up time from the reference edge (us)", "startup", "startup_us", 2)):
        values = [f"{figure(run, bench, name, corner):.{places}f}" for corner in corners]
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the datasheet's table of electrical characteristics.")
    parser.add_argument("--run", default=RUN, help=f"sign-off run folder (default {RUN})")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--model", action="store_true", help="print the fitted model parameters instead")
    choice.add_argument("--steps", action="store_true",
                        help="print the power steps, the off current and the start-up time instead")
    args = parser.parse_args(argv)
    try:
        if args.model:
            lines = model_parameters(args.run)
        elif args.steps:
            lines = steps_table(args.run)
        else:
            lines = table(args.run)
    except DatasheetError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
