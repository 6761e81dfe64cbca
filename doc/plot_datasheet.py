"""Draws the datasheet's plots from the sweeps in doc/sweeps and a sign-off run."""
import argparse
import csv
import math
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.transforms import blended_transform_factory

from datasheet_table import RUN, DatasheetError, netlist_labels, tx_option

SWEEPS = "doc/sweeps"
OUT = "doc"
COLUMNS = ("source", "pavail_dbm", "vdd_v", "temp_c", "pout_dbm", "transducer_gain_db", "gain_db", "pae_pct",
           "pdc_mw", "h2_dbc", "status")
GOOD = {"transistors": "settled", "model": "model"}
FAILED_COLOR = {"transistors": "C3", "model": "C4"}
WAVES = (("v_drain", "drain"), ("v_sw_x", "switch drain"), ("v_sw_gate", "switch gate"), ("v_drv_gate", "driver gate"))
PERIODS = 3
DPI = 130
CAPTION_WIDTH = 120
LEGEND_COLUMNS = 4


class Sweep:
    """One sweep file: its comment line and its points as dicts of floats, status and source kept as text."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: missing file")
        self.path = path
        with open(path, newline="") as handle:
            first = handle.readline()
            if not first.startswith("#"):
                raise DatasheetError(f"{path}: line 1 is not a # comment")
            self.comment = first.lstrip("#").strip()
            reader = csv.DictReader(handle)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise DatasheetError(f"{path}: missing column {', '.join(missing)}")
            self.points = [self.parse(record, line) for line, record in enumerate(reader, start=3)]

    def parse(self, record, line):
        if None in record.values() or None in record:
            raise DatasheetError(f"{self.path}, line {line}: not as many fields as the header")
        point = {"source": record["source"].strip(), "status": record["status"].strip()}
        for name in COLUMNS[1:-1]:
            text = (record[name] or "").strip()
            try:
                point[name] = float(text) if text else math.nan
            except ValueError:
                raise DatasheetError(f"{self.path}, line {line}: {name} = {text} is not a number") from None
        return point

    def rows(self, source):
        found = [point for point in self.points if point["source"] == source]
        if not found:
            raise DatasheetError(f"{self.path}: no {source} rows")
        return found

    def caption(self):
        first = self.comment.split(". ")[0].rstrip(".")
        return f"{self.path}: {first}."


def merged(*groups):
    """Model points of several files, one per drive, sorted by drive."""
    by_drive, placeless = {}, []
    for points in groups:
        for point in points:
            if math.isnan(point["pavail_dbm"]):
                placeless.append(point)
            else:
                by_drive.setdefault(point["pavail_dbm"], point)
    return [by_drive[drive] for drive in sorted(by_drive)] + placeless


def draw(axes, points, x, y, where):
    """Good points as markers (transistors) or a line (model), failed ones as crosses.

    A failed point with no figure is marked at the foot of the axes. Failed points with no x at all,
    and good ones with no figure (the model below its threshold), come back as notes for the caption."""
    source = points[0]["source"]
    good = sorted((p[x], p[y]) for p in points if p["status"] == GOOD[source] and not math.isnan(p[x]))
    failed = [p for p in points if p["status"] != GOOD[source]]
    crosses = [(p[x], p[y]) for p in failed if not math.isnan(p[x]) and not math.isnan(p[y])]
    bare = [p[x] for p in failed if not math.isnan(p[x]) and math.isnan(p[y])]
    placeless = [p["status"] for p in points if math.isnan(p[x])]
    if all(math.isnan(value) for _, value in good + crosses):
        reason = f" ({failed[0]['status']})" if failed else ""
        raise DatasheetError(f"{where}: no {source} point with {x} and {y}{reason}")

    if good and source == "transistors":
        axes.plot(*zip(*good), "o", color="C0", markersize=5, zorder=3, label="transistors")
    elif good:
        axes.plot(*zip(*good), "-", color="C1", linewidth=1.6, label="model")
    if crosses:
        axes.plot(*zip(*crosses), "X", color=FAILED_COLOR[source], markersize=8, zorder=4, label=f"{source}, failed")
    if bare:
        foot = blended_transform_factory(axes.transData, axes.transAxes)
        axes.plot(bare, [0.04] * len(bare), "v", color=FAILED_COLOR[source], markersize=7, transform=foot, zorder=4,
                  label=f"{source}, failed, no figure")
    notes = []
    blank = [value for value, figure in good if math.isnan(figure)]
    if blank:
        span = f"{min(blank):g}" if len(blank) == 1 else f"{min(blank):g} to {max(blank):g}"
        notes.append(f"{where}: no {source} figure at {x} {span}")
    if placeless:
        rows = "row" if len(placeless) == 1 else "rows"
        notes.append(f"{where}: {len(placeless)} failed {source.removesuffix('s')} {rows} with no {x} ({placeless[0]})")
    return notes


def figure_legend(figure, axes_list):
    handles = {}
    for axes in axes_list:
        for handle, label in zip(*axes.get_legend_handles_labels()):
            handles.setdefault(label, handle)
    figure.legend(handles.values(), handles.keys(), loc="upper center", ncol=min(len(handles), LEGEND_COLUMNS),
                  fontsize=8.5, frameon=False, bbox_to_anchor=(0.5, 1 - 0.3 / figure.get_figheight()))


def finish(figure, title, captions):
    """Title, wrapped source lines at the foot and layout."""
    lines = [part for caption in captions for part in textwrap.wrap(caption, CAPTION_WIDTH)]
    figure.suptitle(title, fontsize=11.5, y=0.995)
    figure.text(0.01, 0.008, "\n".join(lines), fontsize=7.5, ha="left", va="bottom", color="0.25")
    foot = (0.15 + 0.125 * len(lines)) / figure.get_figheight()
    legend_rows = math.ceil(len(figure.legends[0].get_texts()) / LEGEND_COLUMNS) if figure.legends else 0
    top = 0.22 * legend_rows / figure.get_figheight()
    figure.tight_layout(rect=(0, foot, 1, 1 - top))
    return figure


def style(axes, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="0.88", linewidth=0.7)


def plot_am_am(drive, am_am):
    transistors = drive.rows("transistors")
    model = merged(drive.rows("model"), am_am.rows("model"))
    both = f"{drive.path} and {am_am.path}"
    figure, (power, gain) = plt.subplots(2, 1, figsize=(7.0, 5.6), sharex=True)
    notes = []
    for axes, y, label in ((power, "pout_dbm", "output power (dBm)"),
                           (gain, "transducer_gain_db", "transducer gain (dB)")):
        notes += draw(axes, transistors, "pavail_dbm", y, drive.path)
        notes += draw(axes, model, "pavail_dbm", y, both)
        style(axes, "", label)
    gain.set_xlabel("available drive from 50 ohm (dBm)")
    figure_legend(figure, (power, gain))
    captions = [drive.caption(), am_am.caption(), *dict.fromkeys(notes)]
    return finish(figure, "Output power and transducer gain against drive", captions)


def plot_pae_drive(drive):
    figure, axes = plt.subplots(figsize=(7.0, 5.0))
    notes = draw(axes, drive.rows("transistors"), "pavail_dbm", "pae_pct", drive.path)
    notes += draw(axes, drive.rows("model"), "pavail_dbm", "pae_pct", drive.path)
    style(axes, "available drive from 50 ohm (dBm)", "PAE (%)")
    figure_legend(figure, [axes])
    return finish(figure, "Power-added efficiency against drive", [drive.caption(), *notes])


def plot_supply_temperature(supply, temperature):
    figure, grid = plt.subplots(2, 2, figsize=(8.4, 5.8), sharex="col")
    notes = []
    for column, (sweep, x, xlabel) in enumerate(((supply, "vdd_v", "supply (V)"),
                                                 (temperature, "temp_c", "temperature (°C)"))):
        for row, (y, ylabel) in enumerate((("pout_dbm", "output power (dBm)"), ("pae_pct", "PAE (%)"))):
            axes = grid[row][column]
            notes += draw(axes, sweep.rows("transistors"), x, y, sweep.path)
            notes += draw(axes, sweep.rows("model"), x, y, sweep.path)
            style(axes, xlabel if row else "", ylabel)
    figure_legend(figure, grid.flat)
    captions = [supply.caption(), temperature.caption(), *dict.fromkeys(notes)]
    return finish(figure, "Output power and PAE against supply and temperature", captions)


class Waves:
    """The tt run of the tx bench: its wrdata columns, carrier frequency and netlist."""

    def __init__(self, run):
        self.path = os.path.join(run, "spec", "tx", "tt", "tx.dat")
        if not os.path.isfile(self.path):
            raise DatasheetError(f"{self.path}: missing file")
        with open(self.path) as handle:
            names = handle.readline().split()
        missing = [name for name in ("time", *(wave for wave, _ in WAVES)) if name not in names]
        if missing:
            raise DatasheetError(f"{self.path}: missing column {', '.join(missing)}")
        try:
            data = np.loadtxt(self.path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise DatasheetError(f"{self.path}: {error}") from None
        self.columns = {name: data[:, index] for index, name in enumerate(names)}
        self.f0 = tx_option(run, "f0")
        self.labels = netlist_labels(run)["tt"]


def plot_waveforms(waves):
    time = waves.columns["time"]
    start = time[-1] - PERIODS / waves.f0
    if start < time[0]:
        raise DatasheetError(f"{waves.path}: shorter than {PERIODS} carrier periods")
    window = time >= start
    picoseconds = (time[window] - start) * 1e12

    figure, (drains, gates) = plt.subplots(2, 1, figsize=(7.6, 5.6), sharex=True)
    for index, (wave, name) in enumerate(WAVES):
        axes = drains if index < 2 else gates
        axes.plot(picoseconds, waves.columns[wave][window], color=f"C{index}", linewidth=1.4,
                  label=f"{name} ({wave})")
    style(drains, "", "voltage (V)")
    style(gates, f"time after {start * 1e9:.3f} ns (ps)", "voltage (V)")
    figure_legend(figure, (drains, gates))
    caption = f"tt, {', '.join(sorted(waves.labels))}, sign-off tx bench at {waves.f0 / 1e9:g} GHz: {waves.path}"
    return finish(figure, f"Drain and gate waveforms, last {PERIODS} carrier periods", [caption])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots.")
    parser.add_argument("--run", default=RUN, help=f"sign-off run folder (default {RUN})")
    parser.add_argument("--sweeps", default=SWEEPS, help=f"folder of the sweep CSV files (default {SWEEPS})")
    parser.add_argument("--out", default=OUT, help=f"folder for the PNG files (default {OUT})")
    args = parser.parse_args(argv)
    try:
        if not os.path.isdir(args.out):
            raise DatasheetError(f"{args.out}: no such folder")

        # every figure built before the first PNG is written
        sweeps = {name: Sweep(os.path.join(args.sweeps, f"{name}.csv"))
                  for name in ("drive", "supply", "temperature", "am_am_model")}
        waves = Waves(args.run)
        figures = {
            "am_am": plot_am_am(sweeps["drive"], sweeps["am_am_model"]),
            "pae_drive": plot_pae_drive(sweeps["drive"]),
            "supply_temperature": plot_supply_temperature(sweeps["supply"], sweeps["temperature"]),
            "waveforms": plot_waveforms(waves),
        }
    except DatasheetError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    for name, figure in figures.items():
        figure.savefig(os.path.join(args.out, f"datasheet_{name}.png"), dpi=DPI)
        plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
