"""Output power at tt on the resistance-extracted core against the capacitance-only run."""
import argparse
import csv
import math
import sys

CAPACITANCE_ONLY = "build/signoff/pa/spec/values.csv"
WITH_RESISTANCE = "build/signoff/pa_rc/spec/values.csv"
ROW = "pout"
CORNER = "tt"
UNIT = "dBm"
BOUND_DB = 0.3


class MissingFigure(Exception):
    pass


def row_value(path, row, where, unit):
    """One row's value at one corner in a run's values.csv; anything missing or unreadable raises MissingFigure."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            absent = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
            if absent:
                raise MissingFigure(f"{path}: no column {', '.join(sorted(absent))}")
            found = [record for record in reader if record["row"] == row and record["where"] == where]
    except OSError as error:
        raise MissingFigure(f"{path}: {error.strerror}") from None
    except csv.Error as error:
        raise MissingFigure(f"{path}: {error}") from None

    if len(found) != 1:
        raise MissingFigure(f"{path}: {len(found)} rows of {row} at {where}, and one is needed")
    record = found[0]
    if record["unit"] != unit:
        raise MissingFigure(f"{path}: {row} at {where} is in {record['unit']!r}, not {unit}")
    try:
        value = float(record["value"])
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise MissingFigure(f"{path}: {row} at {where} reads {record['value']!r}")
    return value


def typical_power(path):
    """The pout row at tt in one run's values.csv."""
    return row_value(path, ROW, CORNER, UNIT)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--capacitance", default=CAPACITANCE_ONLY, help="values.csv of the capacitance-only run")
    parser.add_argument("--resistance", default=WITH_RESISTANCE, help="values.csv of the resistance-extracted run")
    args = parser.parse_args(argv)

    try:
        capacitance = typical_power(args.capacitance)
        resistance = typical_power(args.resistance)
    except MissingFigure as error:
        print(f"extraction_delta: {error}", file=sys.stderr)
        return 2

    # values.csv holds six digits, so the difference is rounded to them before the bound is applied.
    delta = round(resistance - capacitance, 6)
    print(f"pout at {CORNER}, capacitance only:  {capacitance:.3f} {UNIT}")
    print(f"pout at {CORNER}, with resistance:   {resistance:.3f} {UNIT}")
    print(f"difference: {delta:+.3f} dB, bound {BOUND_DB} dB")
    if abs(delta) > BOUND_DB:
        print(f"extraction_delta: the extractions differ by more than {BOUND_DB} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
