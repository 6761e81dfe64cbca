"""Prints the README's table of results from the last `make signoff` run."""
import csv
import os
import sys
import tomllib
from collections import defaultdict

VALUES = "build/signoff/pa/spec/values.csv"
EXTRACTED_CORE = "build/signoff/pa/netlists/pa_core.spice"


def rows():
    specs = []
    for path in ("signoff/pa.limits.toml", "signoff/pa.toml"):
        with open(path, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    return specs


def netlist_label(label, extracted_core=EXTRACTED_CORE):
    """signoff labels a run schematic while any block is; the core may still be extracted."""
    if label == "schematic" and os.path.isfile(extracted_core):
        return "extracted core"
    return label


def main():
    values = defaultdict(list)
    with open(VALUES) as handle:
        for record in csv.DictReader(handle):
            values[record["row"]].append((record["where"], float(record["value"]), netlist_label(record["netlist"])))

    print("| Row | Limit | tt | Worst | Where | Margin | Status |")
    print("|---|---|---|---|---|---|---|")
    for spec in rows():
        name, unit = spec["name"], spec.get("unit", "")
        bound = ("min", spec["min"]) if "min" in spec else ("max", spec["max"])
        limit = f"{'at least' if bound[0] == 'min' else 'at most'} {bound[1]:g} {unit}".strip()
        found = values.get(name, [])
        if not found:
            print(f"| {name} | {limit} | | | | | not measured |")
            continue
        worst = min(found, key=lambda item: item[1] if bound[0] == "min" else -item[1])
        typical = next((value for where, value, _ in found if where == "tt"), None)
        margin = worst[1] - bound[1] if bound[0] == "min" else bound[1] - worst[1]
        status = ("met" if margin >= 0 else "missed") + (", stretch" if spec.get("stretch") else "")
        source = f"model fitted on the {worst[2]}" if spec["figure"].startswith("model.") else worst[2]
        typical_text = "" if typical is None else f"{typical:.4g}"
        print(f"| {name} | {limit} | {typical_text} | {worst[1]:.4g} | {worst[0]} | {margin:.3g} | {status}, {source} |")


if __name__ == "__main__":
    sys.exit(main())
