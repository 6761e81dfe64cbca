"""Prints the README's table of results from the last `make signoff` run."""
import argparse
import csv
import glob
import json
import math
import os
import sys
import tomllib
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = "build/signoff/pa"
RESISTANCE_RUN = "build/signoff/pa_rc"
# the drawn output stage, pa_core with its gate drivers
CORE = "pa_stage"
EXTRACTIONS = {"c": "extracted core (capacitance only)", "rc": "extracted core (with resistance)"}


class RunError(Exception):
    """A run folder whose record or figures can't fill the table."""


def configuration_path(name):
    """signoff/NAME.toml, or the one NAME.toml in a folder below signoff/ (the records)."""
    path = os.path.join(ROOT, "signoff", f"{name}.toml")
    if os.path.isfile(path):
        return path
    found = sorted(glob.glob(os.path.join(ROOT, "signoff", "*", f"{name}.toml")))
    if len(found) != 1:
        raise RunError(f"{len(found)} configurations named {name} under signoff/, and one is needed")
    return found[0]


def configuration(name):
    """Rows, cells, benches and library of the configuration NAME, those of the files it includes first."""
    merged = {"spec": [], "cell": [], "bench": [], "library": {}}
    chain, path = [], configuration_path(name)
    while path:
        try:
            with open(path, "rb") as handle:
                settings = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"{path}: can't be read ({error})") from None
        chain.insert(0, settings)
        path = os.path.join(ROOT, settings["include"]) if "include" in settings else None
    for settings in chain:
        merged["spec"] += settings.get("spec", [])
        merged["cell"] += settings.get("cell", [])
        merged["bench"] += settings.get("bench", [])
        merged["library"].update(settings.get("library", {}))
    return merged


def run_record(run):
    """report.json of a `signoff run`: the configuration's name and the files the run read."""
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except FileNotFoundError:
        raise RunError(f"{path}: missing file, so the netlists of the run are unknown") from None
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: can't be read ({error})") from None
    inputs, name = report.get("inputs"), report.get("name")
    if not isinstance(inputs, dict) or not inputs or not isinstance(name, str):
        raise RunError(f"{path}: no record of the configuration and the inputs of the run")
    return name, inputs


def core_label(run):
    """How the run simulated the output stage, from the layout that report.json lists as read.

    report.json names the layout but not the extraction, so "c" or "rc" comes from the
    [[cell]] entry of the configuration that the run names.
    """
    name, inputs = run_record(run)
    settings = configuration(name)
    cell = dict(settings["library"])
    cell.update(next((entry for entry in settings["cell"] if entry.get("name") == CORE), {}))
    layout = cell.get("layout", "").replace("{cell}", CORE)
    if not layout or layout not in inputs:
        return name, "schematic"
    parasitics = cell.get("parasitics", "c")
    if parasitics not in EXTRACTIONS:
        raise RunError(f"signoff/{name}.toml: parasitics = {parasitics!r} for {CORE}")
    return name, EXTRACTIONS[parasitics]


def run_values(run):
    """{row: [(where, value)]} from values.csv of the run."""
    path = os.path.join(run, "spec", "values.csv")
    values = defaultdict(list)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value"} - set(reader.fieldnames or [])
            if missing:
                raise RunError(f"{path}: missing column {', '.join(sorted(missing))}")
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    value = math.nan
                if not math.isfinite(value):
                    raise RunError(f"{path}: {record['row']} at {record['where']} reads {record['value']!r}")
                values[record["row"]].append((record["where"], value))
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    return values


def bound(spec):
    return ("min", spec["min"]) if "min" in spec else ("max", spec["max"])


def worst(found, spec):
    sense = bound(spec)[0]
    return min(found, key=lambda item: item[1] if sense == "min" else -item[1])


def resistance_column(run):
    """{row: "worst at where"} of the resistance-extracted run, for every row of its configuration."""
    name, label = core_label(run)
    if label != EXTRACTIONS["rc"]:
        raise RunError(f"{run}: the run of signoff/{name}.toml simulated the {label}, not the core with resistance")
    values = run_values(run)
    column = {}
    for spec in configuration(name)["spec"]:
        if not values.get(spec["name"]):
            raise RunError(f"{run}: no value of row {spec['name']}")
        where, value = worst(values[spec["name"]], spec)
        column[spec["name"]] = f"{value:.4g} at {where}"
    return column


def table(run=RUN, resistance_run=None):
    name, label = core_label(run)
    values = run_values(run)
    extra = resistance_column(resistance_run) if resistance_run else None

    header = "| Row | Limit | tt | Worst | Where | Margin | Status |"
    if extra is not None:
        header += " With resistance |"
    lines = [header, "|---" * header.count(" |") + "|"]
    for spec in configuration(name)["spec"]:
        row, unit = spec["name"], spec.get("unit", "")
        sense, limit_value = bound(spec)
        limit = f"{'at least' if sense == 'min' else 'at most'} {limit_value:g} {unit}".strip()
        found = values.get(row, [])
        if not found:
            cells = [row, limit, "", "", "", "", "not measured"]
        else:
            where, value = worst(found, spec)
            typical = next((number for place, number in found if place == "tt"), None)
            margin = value - limit_value if sense == "min" else limit_value - value
            status = ("met" if margin >= 0 else "missed") + (", stretch" if spec.get("stretch") else "")
            source = f"model fitted on the {label}" if spec["figure"].startswith("model.") else label
            typical_text = "" if typical is None else f"{typical:.4g}"
            cells = [row, limit, typical_text, f"{value:.4g}", where, f"{margin:.3g}", f"{status}, {source}"]
        if extra is not None:
            cells.append(extra.get(row, ""))
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def corner_table(run=RUN, resistance_runs=(RESISTANCE_RUN,)):
    """Both extractions side by side at every corner of the capacitance-only run.

    A corner that no resistance-extracted run holds gets an empty cell, never a guess.
    """
    name, label = core_label(run)
    if label != EXTRACTIONS["c"]:
        raise RunError(f"{run}: the run of signoff/{name}.toml simulated the {label}, not the core with capacitance only")
    capacitance = run_values(run)
    resistance = defaultdict(dict)
    sources = {}
    for resistance_run in resistance_runs:
        rc_name, rc_label = core_label(resistance_run)
        if rc_label != EXTRACTIONS["rc"]:
            raise RunError(f"{resistance_run}: the run of {rc_name} simulated the {rc_label}, not the core with resistance")
        for row, found in run_values(resistance_run).items():
            for where, value in found:
                if where in resistance[row]:
                    raise RunError(f"{row} at {where} is in more than one resistance-extracted run")
                resistance[row][where] = value
                sources[where] = rc_name

    def value(values, row, corner, digits):
        found = values.get(row, {})
        return "" if corner not in found else f"{found[corner]:.{digits}f}"

    corners = [where for where, _ in capacitance.get("pout", []) if "sample" not in where]
    if not corners:
        raise RunError(f"{run}: no pout at any corner")
    capacitance = {row: dict(found) for row, found in capacitance.items()}
    lines = ["| Corner | Pout (dBm), c / rc | PAE (%), c / rc | sw_vgd (V), c / rc | cascode_vdg (V), c / rc | rc run |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        cells = [corner]
        for row, digits in (("pout", 2), ("pae", 1), ("sw_vgd", 3), ("cascode_vdg", 3)):
            cells.append(f"{value(capacitance, row, corner, digits)} / {value(resistance, row, corner, digits)}")
        cells.append(sources.get(corner, "not run"))
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the README's table of results.")
    parser.add_argument("--run", default=RUN, help=f"sign-off run folder (default {RUN})")
    parser.add_argument("--with-resistance", nargs="?", const=RESISTANCE_RUN, metavar="RUN",
                        help=f"add the worst of the resistance-extracted run (default {RESISTANCE_RUN})")
    parser.add_argument("--corners", nargs="+", metavar="RUN",
                        help="print both extractions at every corner instead, from these resistance-extracted runs")
    args = parser.parse_args(argv)
    try:
        if args.corners:
            lines = corner_table(args.run, args.corners)
        else:
            lines = table(args.run, args.with_resistance)
    except RunError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
