"""Output power lost to each net group's extracted resistance. The baseline is an unchanged copy of signoff's own tx deck, run beside the shorted copies, and signoff sim is stopped once its ngspice has started."""
import argparse
import datetime
import math
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "doc"))

from extraction_delta import MissingFigure, row_value  # noqa: E402
from pa_model.bench import BenchError, run_ngspice  # noqa: E402
from results_table import RunError, configuration  # noqa: E402

CONFIG = "signoff/pa_rc.toml"
CAPACITANCE_CONFIG = "signoff/pa.toml"
BENCH = "tx"
CELL = "pa_stage"
CORNER = "ss_rclow_lv_hot"
OUT = "build/rc_breakdown"
DOC = "doc/rc_breakdown"
SHORT = "0.001"
BASELINE = "none"
GROUPS = {
    "sw_gate": ("sw_gate",),
    "vss": ("vss",),
    "driver": ("drv_gate", "drv_x", "drv_drain"),
    "drain": ("drain",),
    "sw_x": ("sw_x",),
    "cascode_gates": ("seg_gate0", "seg_gate1", "seg_gate2", "seg_gate3", "drv_cascode_gate"),
    "bias": ("bias",),
    "gate_drivers": ("vdd", "drv_on", "seg_on0", "seg_on1", "seg_on2", "seg_on3", "xgates_*"),
}
FIGURES = ("pout_dbm", "pae_pct")
FIGURE_LINE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RESISTOR = re.compile(r"^(\s*\S+\s+(\S+)\s+(\S+)\s+)([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(\s*)$")


class BreakdownError(Exception):
    pass


# netlist

class Netlist:
    """The resistors of one extracted cell in a deck's cells file, sorted into groups of nets.

    Node names are the net's own or NET__piece, as Magic writes them with resistance."""

    def __init__(self, text, groups=GROUPS, cell=CELL):
        self.lines = text.splitlines(keepends=True)
        self.groups = groups
        self.owner = {net: group for group, nets in groups.items() for net in nets}
        self.known = sorted(self.owner, key=len, reverse=True)
        self.resistors = {group: [] for group in groups}
        self.unknown = {}
        self._read(cell)

    def net(self, node):
        """The net of a node. A name ending in * stands for every net of one instance."""
        for net in self.known:
            if net.endswith("*"):
                if node.startswith(net[:-1]):
                    return net
            elif node == net or node.startswith(net + "__"):
                return net
        return node.split("__")[0]

    def _read(self, cell):
        start, end = self._bounds(cell)
        ports = [word for word in self.lines[start].split()[2:] if "=" not in word]
        for port in ports:
            self._note(self.net(port))

        previous = None
        for index in range(start + 1, end):
            line = self.lines[index].rstrip("\r\n")
            number = index + 1
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            kind = words[0][0].lower()
            if kind == "+":
                if previous == "r":
                    raise BreakdownError(f"line {number}: a resistor continued on the next line: {line!r}")
                continue
            previous = kind
            if kind == "r":
                self._resistor(index, line, number)
            elif kind == "c":
                if len(words) < 4:
                    raise BreakdownError(f"line {number}: cannot read capacitor {line!r}")
                for node in words[1:3]:
                    self._note(self.net(node))
            elif kind == "x":
                bare = [word for word in words[1:] if "=" not in word]
                if len(bare) < 2:
                    raise BreakdownError(f"line {number}: cannot read instance {line!r}")
                for node in bare[:-1]:
                    self._note(self.net(node))
            elif kind != ".":
                raise BreakdownError(f"line {number}: no rule for {line!r}")

    def _bounds(self, cell):
        starts = [index for index, line in enumerate(self.lines)
                  if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
        if len(starts) != 1:
            raise BreakdownError(f"{len(starts)} subcircuits named {cell}, and one is needed")
        for index in range(starts[0] + 1, len(self.lines)):
            if self.lines[index].lower().split()[:1] == [".ends"]:
                return starts[0], index
        raise BreakdownError(f"subcircuit {cell} has no .ends")

    def _note(self, net):
        if net not in self.owner:
            self.unknown.setdefault(net, 0)

    def _resistor(self, index, line, number):
        match = RESISTOR.match(line)
        if not match or not 0 < float(match[4]) < math.inf:
            raise BreakdownError(f"line {number}: cannot read resistor {line!r}")

        nets = {self.net(match[2]), self.net(match[3])}
        groups = {self.owner.get(net) for net in nets}
        if len(groups) != 1:
            raise BreakdownError(f"line {number}: resistor joins nets {' and '.join(sorted(nets))} "
                                 f"of different groups: {line!r}")
        group = groups.pop()
        if group is None:
            for net in nets:
                self.unknown[net] = self.unknown.get(net, 0) + 1
        else:
            self.resistors[group].append(index)

    def shorted(self, group):
        """The whole text with the group's resistors at 1 milliohm and every other byte as read."""
        lines = list(self.lines)
        for index in self.resistors[group]:
            body = lines[index].rstrip("\r\n")
            match = RESISTOR.match(body)
            lines[index] = match[1] + SHORT + match[5] + lines[index][len(body):]
        return "".join(lines)


# runs

def free_cores():
    return max(1, len(os.sched_getaffinity(0)) - round(os.getloadavg()[0]))


def bench_settings(config=CONFIG, bench=BENCH):
    """The bench's post command and its time limit in minutes, from the configuration and the
    files it includes."""
    name = os.path.splitext(os.path.basename(config))[0]
    try:
        benches = [entry for entry in configuration(name)["bench"] if entry.get("name") == bench]
    except RunError as error:
        raise BreakdownError(str(error)) from None
    if len(benches) != 1 or "post" not in benches[0]:
        raise BreakdownError(f"{config}: no bench {bench} with a post command")
    return shlex.split(benches[0]["post"]), benches[0].get("minutes", 60)


def tail(path):
    try:
        with open(path, errors="replace") as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError:
        return "no output"
    return lines[-1] if lines else "no output"


def deck_files(run_folder, init_folder):
    """The deck, its cells file and signoff's start-up file; any one missing fails."""
    paths = [os.path.join(run_folder, "run.sp"), os.path.join(run_folder, "cells.spice"),
             os.path.join(init_folder, ".spiceinit")]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise BreakdownError(f"missing deck file {', '.join(missing)}")
    return paths


def signoff_deck(corner, folder, config=CONFIG):
    """Start signoff sim on the PA and stop it once its ngspice is running.

    signoff writes run.log.cmd and opens run.log just before it starts ngspice, and registers the
    process right after, so the first line in run.log is the moment at which stopping signoff also
    stops its ngspice. Earlier, an ngspice started in the gap would be left running."""
    run_folder = os.path.join(folder, "spec", BENCH, corner)
    log = folder + ".log"
    command = ["signoff", "sim", config, BENCH, "--corner", corner, "--samples", "0", "--out", folder]
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
    try:
        run_log = os.path.join(run_folder, "run.log")
        while not (os.path.isfile(run_log) and os.path.getsize(run_log) > 0):
            if process.poll() is not None:
                raise BreakdownError(f"signoff sim {config} ended (exit {process.returncode}) before its "
                                     f"ngspice started: {tail(log)} (see {log})")
            time.sleep(1)
    finally:
        if process.poll() is None:
            process.send_signal(signal.SIGTERM)
            process.wait()
    return deck_files(run_folder, os.path.join(folder, "spice"))


def capacitance_pout(corner, folder):
    """Output power of the capacitance-only PA at the corner, as signoff judges it."""
    log = folder + ".log"
    command = ["signoff", "sim", CAPACITANCE_CONFIG, BENCH, "--corner", corner, "--samples", "0", "--out", folder]
    with open(log, "w") as stream:
        subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    # signoff sim exits non-zero on a missed row, so the figure itself decides
    try:
        return row_value(os.path.join(folder, "spec", "values.csv"), "pout", corner, "dBm")
    except MissingFigure as error:
        raise BreakdownError(f"capacitance-only run: {error}; signoff said: {tail(log)} (see {log})") from None


def read_figures(text, label):
    found = dict(FIGURE_LINE.findall(text))
    figures = {}
    for name in FIGURES:
        if name not in found:
            raise BreakdownError(f"{label}: no figure {name} in pa_measure's output")
        try:
            figures[name] = float(found[name])
        except ValueError:
            figures[name] = math.nan
        if not math.isfinite(figures[name]):
            raise BreakdownError(f"{label}: {name} = {found[name]} is not a number")
    return figures


def simulate(name, folder, init_folder, post, minutes):
    """One copy of the deck in its own folder, then the bench's own post command on it."""
    environment = os.environ | {"SPICE_USERINIT_DIR": init_folder, "OMP_NUM_THREADS": "1"}
    try:
        run_ngspice(os.path.join(folder, "run.sp"), cwd=folder, env=environment, minutes=minutes)
    except BenchError as error:
        raise BreakdownError(f"{name}: {error}") from None

    measured = subprocess.run(post + ["--dir", folder], cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(measured.stdout + measured.stderr)
    if measured.returncode != 0:
        message = (measured.stderr.strip().splitlines() or ["no message"])[-1]
        raise BreakdownError(f"{name}: pa_measure failed (exit {measured.returncode}): {message}")
    return read_figures(measured.stdout, name)


def run_all(runs, init_folder, post, minutes, jobs):
    """Figures of every run, side by side; every failure is collected before any is raised."""
    def one(item):
        name, folder = item
        try:
            return name, simulate(name, folder, init_folder, post, minutes), None
        except BreakdownError as error:
            return name, None, str(error)

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, runs.items()))
    failures = [error for _, _, error in results if error]
    if failures:
        raise BreakdownError("; ".join(failures))
    return {name: figures for name, figures, _ in results}


# report

def commit_label():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode or status.returncode:
        raise BreakdownError(f"git cannot name the commit: {(head.stderr + status.stderr).strip()}")
    return f"{head.stdout.strip()} ({'dirty' if status.stdout.strip() else 'clean'} tree)"


def report(corner, command, commit, date, netlist, figures, capacitance_dbm, wall_minutes, jobs):
    baseline = figures[BASELINE]
    lines = [
        f"Generated by scripts/rc_breakdown.py (`{command}`) at commit {commit}, corner {corner}, on {date}. "
        f"Do not edit by hand.",
        "",
        f"# Resistance loss by net group at {corner}",
        "",
        f"Each row reruns the resistance-extracted tx deck of {CONFIG} at {corner} with the extracted resistors "
        f"of one group of nets set to 1 milliohm and everything else unchanged. The first row is the unchanged "
        f"deck, which gives the figure of the sign-off. Recovered is the row's output power less that of the "
        f"unchanged deck.",
        "",
        "| Nets shorted | Resistors shorted | Pout (dBm) | Recovered (dB) | PAE (%) |",
        "|---|---|---|---|---|",
        f"| none | 0 | {baseline['pout_dbm']:.3f} |  | {baseline['pae_pct']:.1f} |",
    ]
    recovered = 0.0
    for group, nets in netlist.groups.items():
        count = len(netlist.resistors[group])
        if group in figures:
            gain = figures[group]["pout_dbm"] - baseline["pout_dbm"]
            recovered += gain
            lines.append(f"| {', '.join(nets)} | {count} | {figures[group]['pout_dbm']:.3f} | {gain:.3f} | "
                         f"{figures[group]['pae_pct']:.1f} |")
        else:
            lines.append(f"| {', '.join(nets)} | {count} | not run |  |  |")
    lines.append("")

    loss = capacitance_dbm - baseline["pout_dbm"]
    lines.append(f"The recoveries add up to {recovered:.3f} dB. The capacitance-only extraction gives "
                 f"{capacitance_dbm:.3f} dBm at {corner}, so the whole loss to resistance is {loss:.3f} dB. "
                 f"The groups are shorted one at a time, and their recoveries need not add up to the whole loss.")
    lines.append("")
    if netlist.unknown:
        named = ", ".join(f"{net} ({count} resistor{'' if count == 1 else 's'})"
                          for net, count in sorted(netlist.unknown.items()))
        lines.append(f"Nets of the extracted core in no group, whose resistors stay as extracted in every run: {named}.")
    else:
        lines.append("Every net of the extracted core is in a group.")
    lines.append("")
    runs = len(figures)
    lines.append(f"The {runs} runs took {wall_minutes:.0f} minutes of wall time, {min(jobs, runs)} at once.")
    return "\n".join(lines) + "\n"


def write_record(folder, corner, text, tool):
    """The record as doc folder/corner.md, echoed to standard output."""
    os.makedirs(os.path.join(ROOT, folder), exist_ok=True)
    path = os.path.join(ROOT, folder, f"{corner}.md")
    with open(path, "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    print(f"{tool}: wrote {os.path.relpath(path, ROOT)}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--groups", default=",".join(GROUPS),
                        help=f"groups to short, with commas between them (default: all of {', '.join(GROUPS)})")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: the free cores)")
    parser.add_argument("--capacitance-dbm", type=float,
                        help="capacitance-only output power at the corner (default: run signoff sim on it)")
    args = parser.parse_args(argv)
    chosen = [group for group in args.groups.split(",") if group]
    strange = [group for group in chosen if group not in GROUPS]
    if strange or not chosen:
        parser.error(f"unknown group {', '.join(strange)}; the groups are {', '.join(GROUPS)}")
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        commit = commit_label()
        out = os.path.join(ROOT, OUT, args.corner)
        shutil.rmtree(out, ignore_errors=True)
        os.makedirs(out)
        post, minutes = bench_settings()

        capacitance_dbm = args.capacitance_dbm
        if capacitance_dbm is None:
            capacitance_dbm = capacitance_pout(args.corner, os.path.join(out, "capacitance"))
            print(f"rc_breakdown: capacitance-only pout {capacitance_dbm:.3f} dBm")

        signoff_folder = os.path.join(out, "signoff")
        deck, cells, _ = signoff_deck(args.corner, signoff_folder)
        init_folder = os.path.join(signoff_folder, "spice")
        with open(cells, newline="") as handle:
            netlist = Netlist(handle.read())
        for net, count in sorted(netlist.unknown.items()):
            print(f"rc_breakdown: net {net} is in no group ({count} resistors)", file=sys.stderr)
        empty = [group for group in chosen if not netlist.resistors[group]]
        if empty:
            raise BreakdownError(f"{cells}: no resistors in group {', '.join(empty)}")

        # copies
        runs = {}
        for name in [BASELINE] + chosen:
            folder = os.path.join(out, name)
            os.makedirs(folder)
            shutil.copy(deck, folder)
            with open(os.path.join(folder, "cells.spice"), "w", newline="") as handle:
                handle.write("".join(netlist.lines) if name == BASELINE else netlist.shorted(name))
            runs[name] = folder

        jobs = min(args.jobs or free_cores(), len(runs))
        print(f"rc_breakdown: {len(runs)} runs at {args.corner}, {jobs} at once, in {out}")
        started = time.monotonic()
        figures = run_all(runs, init_folder, post, minutes, jobs)
        wall_minutes = (time.monotonic() - started) / 60
    except BreakdownError as error:
        print(f"rc_breakdown: {error}", file=sys.stderr)
        return 1

    command = shlex.join(["python3", "scripts/rc_breakdown.py"] + argv)
    text = report(args.corner, command, commit, datetime.date.today().isoformat(), netlist, figures,
                  capacitance_dbm, wall_minutes, jobs)
    write_record(DOC, args.corner, text, "rc_breakdown")
    return 0


if __name__ == "__main__":
    sys.exit(main())
