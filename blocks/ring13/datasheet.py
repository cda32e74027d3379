#!/usr/bin/env python3
import argparse
import csv
import hashlib
import json
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from pestle import ngspice, taps, vernier  # noqa: E402

SCRIPT = "blocks/ring13/datasheet.py"
OUT = HERE / "datasheet"
RUNS = ROOT / "build" / "datasheet"
TEMPLATE = HERE / "datasheet.sp.tpl"
NETLIST = ROOT / "build" / "extracted" / "ring13.spice"
LAYOUT = ROOT / "build" / "gds" / "ring13.gds"
LIMITS = ROOT / "signoff" / "ring13.limits.toml"
LOCK_RUNS = ROOT / "build" / "signoff" / "ring13" / "spec" / "lock"
LOCK_FOLDER = "{name}"          # where signoff runs the rows without temperatures (spacing, dnl)
LAYOUT_SOURCES = ["blocks/ring13/ring13.py", "blocks/ring13/cells.py", "pestle"]

TARGET_HZ = 500e6
TAP_LOAD = 24e-15
PLLCLK_LOAD = 11.794e-15        # one dfxtp_1 CLK pin and 10 fF of wiring
STEP = 5e-12
TSTOP = 8e-9
MAX_PARALLEL = 3
SWEEP_VCTRL = (0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 1.0, 1.2, 1.4)
ODD_LINE = "TAP3"
ODD_LOAD = 24.2e-15             # 0.2 fF above the rest, the difference the hand-over allows
LOCK_CORNER = "tt"

LINES = vernier.line_names()
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class DatasheetError(ValueError):
    pass


# SPECIFICATION

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.process} {self.temp:g} C"

    def folder(self, pattern):
        return pattern.format(name=self.name, temp=f"{self.temp:g}")


def specification(path=LIMITS):
    """Corners, and the rows that the figures are drawn against."""
    limits = tomllib.loads(Path(path).read_text())
    corners = [Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
               for row in limits["corner"]]
    rows = {row["name"]: row for row in limits["spec"]}
    return corners, rows


def chosen(corners, names):
    if not names:
        return corners
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise DatasheetError(f"unknown corner {', '.join(unknown)}; the specification has {', '.join(known)}")
    return [known[name] for name in names]


# TAP PHASES

def single_edge_order(stages=13):
    """Tap lines in the order of their rising edges, TAP0 first.

    Adjacent ring nodes have opposite polarity, so the edge T/26 after TAP0 is on
    ring B one stage on, and the one after that on ring A two stages on.
    """
    order = []
    for k in range(2 * stages):
        node = k % stages
        ring_a = (node % 2 == 0) == (k < stages)
        order.append(f"TAP{node}" if ring_a else f"TAPB{node}")
    return order


@dataclass(frozen=True)
class Phases:
    order: tuple                # tap lines, first edge first
    errors: np.ndarray          # s, against k T/26 after the first edge
    period: float               # s
    in_order: bool              # edges fall in the single-edge order

    @property
    def adjacent(self):
        """Spacing error of each adjacent pair, the wrap to the next period's first edge last."""
        return np.diff(np.append(self.errors, 0.0))

    @property
    def spacing(self):
        return float(np.max(np.abs(self.adjacent)))

    @property
    def worst_pair(self):
        index = int(np.argmax(np.abs(self.adjacent)))
        return self.order[index], self.order[(index + 1) % len(self.order)]


def phase_errors(edges, period):
    """Error of every tap edge against its place in the single-edge order, from the first edge."""
    order = single_edge_order()
    missing = [name for name in order if name not in edges]
    if missing:
        raise DatasheetError(f"no edge for {', '.join(missing)}")
    if not period > 0:
        raise DatasheetError("period must be positive")
    times = np.array([edges[name] for name in order], dtype=float)
    if not np.all(np.isfinite(times)):
        raise DatasheetError("edge times must be finite")
    if times.max() - times.min() >= period:
        raise DatasheetError("edges span more than one period")

    first = int(np.argmin(times))
    order = order[first:] + order[:first]
    times = np.roll(times, -first)
    errors = times - times[0] - np.arange(len(order)) * period / len(order)
    return Phases(tuple(order), errors, float(period), bool(np.all(np.diff(times) > 0)))


def read_lock_run(folder):
    """Tap edges and period that a lock-bench run wrote into its folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    try:
        return taps.read_edges(folder / "tap_edges.txt", LINES)
    except taps.EdgeError as error:
        raise DatasheetError(str(error)) from None


def locked_vctrl(folder):
    """vctrl_v that a lock-bench run printed into its log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise DatasheetError(f"{log}: no lock-bench log")
    found = re.findall(r"^\s*vctrl_v\s*=\s*(\S+)", log.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{log}: {len(found)} vctrl_v lines, expected one from a finished lock search")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{log}: vctrl_v {found[0]!r} is not a number") from None
    if not 0 < value < 1.8:
        raise DatasheetError(f"{log}: vctrl_v {value} V is outside the supply")
    return value


# TRANSIENTS

@dataclass(frozen=True)
class Transient:
    tag: str
    corner: Corner
    vctrl: float
    loads: tuple = ()           # (line, F) pairs that differ from TAP_LOAD
    pllclk: float = PLLCLK_LOAD

    def load(self, line):
        return dict(self.loads).get(line, TAP_LOAD)


@dataclass
class Wave:
    transient: Transient
    time: np.ndarray
    columns: dict
    cpu_s: float
    folder: Path


def vectors():
    return [f"v({line.lower()})" for line in LINES] + ["v(pllclk)", "i(vdd)"]


def pdk_lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set")
    lib = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise DatasheetError(f"{lib}: no such model library")
    return lib


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def check_netlist(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DatasheetError(f"{netlist}: no extracted netlist; run signoff extract signoff/ring13.toml ring13")
    stale = LAYOUT.is_file() and LAYOUT.stat().st_mtime > netlist.stat().st_mtime
    if netlist.resolve() == NETLIST.resolve() and stale:
        raise DatasheetError(f"{netlist} is older than {LAYOUT.relative_to(ROOT)}; "
                             "run signoff extract signoff/ring13.toml ring13 again")
    return netlist.resolve(), digest(netlist)


def deck(transient, netlist, netlist_digest):
    loads = [f"C{line} {line} 0 {transient.load(line) * 1e15:.6g}f" for line in LINES]
    if transient.pllclk > 0:
        loads.append(f"CPLLCLK PLLCLK 0 {transient.pllclk * 1e15:.6g}f")
    corner = transient.corner
    return Template(TEMPLATE.read_text()).substitute(
        title=f"{transient.tag}, {corner.label}, VCTRL {transient.vctrl:.4f} V",
        netlist=netlist, digest=netlist_digest, lib=pdk_lib(), process=corner.process,
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", vctrl=f"{transient.vctrl:.6g}",
        loads="\n".join(loads), vectors=" ".join(vectors()), step=f"{STEP:.4g}", tstop=f"{TSTOP:.4g}")


def simulate(transient, netlist, netlist_digest, runs, rerun=False):
    """One transient in its own folder; an unchanged deck with its wave already there is read back."""
    folder = Path(runs) / transient.tag
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(transient, netlist, netlist_digest)
    wave_path, cpu_path, deck_path = folder / "wave.txt", folder / "cpu_s.txt", folder / "deck.sp"

    # cpu_s.txt is written last, so a second invocation started while this run is
    # still going would simulate the same folder again. Run one part at a time.
    reuse = (not rerun and deck_path.is_file() and deck_path.read_text() == text
             and wave_path.is_file() and cpu_path.is_file())
    if not reuse:
        cpu_path.unlink(missing_ok=True)
        deck_path.write_text(text)
        (folder / ".spiceinit").write_text(SPICEINIT)
        try:
            cpu = ngspice.run(folder, wave_path.name)
        except ngspice.NgspiceError as error:
            raise DatasheetError(str(error)) from None
        cpu_path.write_text(f"{cpu:.1f}\n")

    table = np.loadtxt(wave_path, skiprows=1, ndmin=2)
    names = ["time"] + [vector[2:-1].upper() for vector in vectors()]
    if table.shape[1] != len(names) or table.shape[0] < 2:
        raise DatasheetError(f"{wave_path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                             f"expected {len(names)} columns")
    if table[-1, 0] < TSTOP * (1 - 1e-6):
        raise DatasheetError(f"{wave_path}: the transient ends at {table[-1, 0]:.4g} s, before {TSTOP:g} s")
    columns = {name: table[:, k] for k, name in enumerate(names)}
    return Wave(transient, columns.pop("time"), columns, float(cpu_path.read_text()), folder)


def simulate_all(transients, netlist, netlist_digest, runs, rerun=False):
    """Transients, at most MAX_PARALLEL at once; a failed one gives its error in place of a wave.

    netlist and netlist_digest may also be lists, one entry for each transient.
    """
    count = len(transients)
    netlists = netlist if isinstance(netlist, list) else [netlist] * count
    digests = netlist_digest if isinstance(netlist_digest, list) else [netlist_digest] * count

    def one(entry):
        try:
            return simulate(*entry, runs, rerun)
        except DatasheetError as error:
            return error

    with ThreadPoolExecutor(MAX_PARALLEL) as pool:
        return list(pool.map(one, zip(transients, netlists, digests)))


def reference_edges(wave):
    level = wave.transient.corner.vdd / 2
    return taps.crossings(wave.time, wave.columns["TAP0"], level)


def frequency_point(wave):
    """Frequency of the last and the previous period of TAP0, and the supply current of the last."""
    rises = reference_edges(wave)
    point = {"rising_edges": len(rises), "f_mhz": "", "f_previous_mhz": "", "idd_ma": ""}
    if len(rises) >= 2:
        point["f_mhz"] = 1e-6 / (rises[-1] - rises[-2])
        supply = -wave.columns["VDD"]
        point["idd_ma"] = 1e3 * taps.mean_over_periods(wave.time, supply, rises[-2], rises[-1])
    if len(rises) >= 3:
        point["f_previous_mhz"] = 1e-6 / (rises[-2] - rises[-3])
    return point


def transient_edges(wave):
    """Tap edges of the last whole period, found as the lock bench finds them."""
    rises = reference_edges(wave)
    if len(rises) < 3:
        raise DatasheetError(f"{wave.folder}: {len(rises)} rising edges of TAP0, the edge window needs 3")
    period = rises[-1] - rises[-2]
    level = wave.transient.corner.vdd / 2
    lists = [taps.crossings(wave.time, wave.columns[line], level) for line in LINES]
    try:
        found = taps.edges_in_window(lists, rises[-2] - period / 52, period)
    except taps.EdgeError as error:
        raise DatasheetError(f"{wave.folder}: {error}") from None
    return dict(zip(LINES, found)), period


# PROVENANCE

def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def git(folder, *words):
    result = subprocess.run(["git", "-C", str(folder), *words], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else None


def checkout(folder):
    """Commit of the checkout that holds a folder, with a mark for uncommitted layout sources."""
    commit = git(folder, "rev-parse", "--short", "HEAD")
    if commit is None:
        return "no git checkout"
    top = git(folder, "rev-parse", "--show-toplevel")
    dirty = git(top, "status", "--porcelain", "--", *LAYOUT_SOURCES)
    return f"checkout at commit {commit}" + (" with uncommitted layout sources" if dirty else "")


def command_line(argv):
    return " ".join(shlex.quote(word) for word in ["python3", SCRIPT] + list(argv))


def missing_note(missing):
    return "".join(f"Not drawn: {corner.label}, {reason}.\n" for corner, reason in missing)


def footnote(figure, text):
    lines = text.splitlines()
    lines[-1] = f"Generated by {SCRIPT} {lines[-1]}"
    figure.text(0.005, 0.005, "\n".join(lines), fontsize=6.5, ha="left", va="bottom", wrap=True)


def record(out, part, entry):
    """Keep the part's entry in runs.json and write figures.md again from all entries."""
    path = Path(out) / "runs.json"
    entries = json.loads(path.read_text()) if path.is_file() else {}
    entries[part] = entry
    path.write_text(json.dumps(entries, indent=2) + "\n")
    (Path(out) / "figures.md").write_text(figures_markdown(entries))


PARTS = ("sweep", "phases", "readout", "tap_load", "pllclk_load")


def figures_markdown(entries):
    text = ["## Figures", "",
            f"Every figure below is written by {SCRIPT} into blocks/ring13/datasheet/. The frequency sweep, the "
            "tap-load case and the PLLCLK-load case run their own ngspice transients on the RC-extracted ring13 with "
            f"the kit's models, every tap line loaded with {TAP_LOAD * 1e15:g} fF and PLLCLK with "
            f"{PLLCLK_LOAD * 1e15:g} fF, and the PLLCLK-load case also with PLLCLK unloaded and with CKA of stage 0 "
            "opened. The tap phase errors and the readout model read the edge files that the lock bench writes into "
            "its run folders.", ""]
    for part in PARTS:
        if part not in entries:
            continue
        entry = entries[part]
        text += [f"### {entry['title']}", ""]
        text += [f"![{entry['title']}](datasheet/{name})" for name in entry["files"] if name.endswith(".png")]
        text += ["", "Files: " + ", ".join(f"[{name}](datasheet/{name})" for name in entry["files"]) + ".", "",
                 f"Command: `{entry['command']}`", ""]
        text += [f"- {line}" for line in entry["configuration"]]
        text += [""] + entry["results"] + [""]
    return "\n".join(text)


def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def number(value, digits):
    """Fixed-point text, with no minus sign on a value that rounds to zero."""
    return "" if value == "" else f"{round(value, digits) + 0.0:.{digits}f}"


# FREQUENCY AGAINST VCTRL

def part_sweep(args, corners, rows):
    netlist, netlist_digest = check_netlist(args.netlist)
    runs = Path(args.runs) / "sweep"
    plan = [Transient(f"{corner.name}_vctrl_{round(vctrl * 1000)}mv", corner, vctrl)
            for corner in corners for vctrl in args.vctrl]
    results = simulate_all(plan, netlist, netlist_digest, runs, args.rerun)

    header = ["corner", "process", "temp_c", "vctrl_v", "f_mhz", "f_previous_mhz", "rising_edges", "idd_ma",
              "cpu_s"]
    table, failures = [], []
    for transient, result in zip(plan, results):
        corner = transient.corner
        if isinstance(result, Exception):
            failures.append(str(result))
            table.append([corner.name, corner.process, f"{corner.temp:g}", f"{transient.vctrl:.3f}",
                          "", "", "", "", ""])
            continue
        point = frequency_point(result)
        table.append([corner.name, corner.process, f"{corner.temp:g}", f"{transient.vctrl:.3f}",
                      number(point["f_mhz"], 3), number(point["f_previous_mhz"], 3), point["rising_edges"],
                      number(point["idd_ma"], 4), f"{result.cpu_s:.0f}"])
    out = Path(args.out)
    write_csv(out / "frequency.csv", header, table)

    window = rows["lock_vctrl"]
    source = f"{shown(netlist)} (sha256 {netlist_digest[:12]}, {checkout(netlist.parent)})"
    plot_sweep(out / "frequency.png", corners, table, window,
               f"sweep: transients in {shown(runs)} on {source}")

    by_vctrl = {}
    for row in table:
        by_vctrl.setdefault(row[3], {})[row[0]] = row[4] or "no period"
    results_md = table_lines(["VCTRL (V)"] + [f"f at {corner.label} (MHz)" for corner in corners],
                             [[vctrl] + [values.get(corner.name, "") for corner in corners]
                              for vctrl, values in by_vctrl.items()])
    results_md += ["", "The frequency is that of the last period of TAP0 in each transient, and \"no period\" "
                   f"marks a transient with fewer than two rising edges of TAP0 in {TSTOP * 1e9:g} ns. Where "
                   "only two rising edges fall in the transient, the one period measured includes the start-up "
                   "(open markers in the plot, no f_previous_mhz in the table)."]
    drift = [abs(float(row[4]) - float(row[5])) for row in table if row[4] != "" and row[5] != ""]
    if drift:
        results_md += ["", "frequency.csv also holds the frequency of the period before the last (f_previous_mhz) "
                       f"and the supply current over the last period. The two frequencies differ by up to "
                       f"{max(drift):.2f} MHz, because VBP is still settling at the end of the transient."]
    if failures:
        results_md += ["", "Failed transients: " + "; ".join(failures)]
    record(out, "sweep", {
        "title": "Frequency against VCTRL",
        "files": ["frequency.png", "frequency.csv"],
        "command": command_line(args.argv),
        "configuration": [
            f"netlist {source}",
            "corners " + ", ".join(corner.label for corner in corners) + f", VDD {corners[0].vdd:g} V",
            "VCTRL " + ", ".join(f"{vctrl:g}" for vctrl in args.vctrl) + " V",
            f"one {TSTOP * 1e9:g} ns transient per point, step {STEP * 1e12:g} ps, from the operating point "
            "with NA0 at 0 V and NB0 at VDD (.ic), KLU",
            f"specification window of VCTRL {window['min']} V to {window['max']} V (row lock_vctrl)",
        ],
        "results": results_md,
    })
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


def plot_sweep(path, corners, table, window, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.0, 4.6))
    axes.axvspan(window["min"], window["max"], color="0.92", label=f"VCTRL window (lock_vctrl)")
    axes.axhline(TARGET_HZ * 1e-6, color="0.3", linestyle="--", linewidth=1, label="500 MHz")
    stalled = []
    for index, corner in enumerate(corners):
        colour = f"C{index}"
        points = [(float(row[3]), float(row[4])) for row in table if row[0] == corner.name and row[4] != ""]
        if points:
            axes.plot(*zip(*points), marker="o", color=colour, label=corner.label)
        first = [(float(row[3]), float(row[4])) for row in table
                 if row[0] == corner.name and row[4] != "" and row[5] == ""]
        if first:
            axes.plot(*zip(*first), linestyle="none", marker="o", markersize=9, markerfacecolor="white",
                      markeredgecolor=colour)
        missing = [row[3] for row in table if row[0] == corner.name and row[4] == ""]
        if missing:
            stalled.append(f"{corner.label} at {', '.join(missing)} V")
    notes = ["Open markers: one period of TAP0 in the transient, start-up included."]
    if stalled:
        notes.append(f"No whole period of TAP0 in {TSTOP * 1e9:g} ns: " + "; ".join(stalled) + ".")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_xlim(window["min"] - 0.05, window["max"] + 0.05)
    axes.set_title("ring13 frequency against VCTRL, RC-extracted, 24 fF on every tap line")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    footnote(figure, "\n".join(notes + [note]))
    figure.savefig(path, dpi=120)
    plt.close(figure)


# TAP PHASE ERRORS AND READOUT

def lock_runs(args, corners):
    """Edges of the lock-bench run of every corner, and the corners whose run left none.

    A lock search that fails writes no edge file, so a run folder without one is
    reported with the last error of its log and the other corners are still drawn.
    A missing folder or an unreadable edge file stops the part.
    """
    found, missing = [], []
    for corner in corners:
        folder = Path(args.lock_runs) / corner.folder(args.lock_folder)
        if folder.is_dir() and not (folder / "tap_edges.txt").exists():
            missing.append((corner, f"no tap_edges.txt in {shown(folder)} ({last_error(folder)})"))
            continue
        edges, period = read_lock_run(folder)
        found.append((corner, folder, edges, period))
    if not found:
        raise DatasheetError("; ".join(reason for _, reason in missing))
    for _, reason in missing:
        print(f"error: {reason}", file=sys.stderr)
    return found, missing


def last_error(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        return "no run.log"
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if "Error" in line]
    return errors[-1] if errors else "no error in run.log, so the run was stopped or is still going"


def lock_source(args, found):
    folder = Path(args.lock_runs)
    return (f"lock-bench runs in {shown(folder)} ({checkout(folder)}), folders "
            + ", ".join(path.name for _, path, *_ in found))


def part_phases(args, corners, rows):
    runs, missing = lock_runs(args, corners)
    measured = [(corner, folder, phase_errors(edges, period)) for corner, folder, edges, period in runs]
    out = Path(args.out)

    order = single_edge_order()
    header = ["position", "ideal_ps"] + [f"{corner.name}_tap" for corner, _, _ in measured] + \
             [f"{corner.name}_error_ps" for corner, _, _ in measured]
    table = []
    for k in range(len(order)):
        row = [k, f"{k * measured[0][2].period / len(order) * 1e12:.2f}"]
        row += [phases.order[k] for _, _, phases in measured]
        row += [number(phases.errors[k] * 1e12, 4) for _, _, phases in measured]
        table.append(row)
    write_csv(out / "phase_errors.csv", header, table)

    plot_phases(out / "phase_errors.png", measured, missing, rows["spacing"]["max"],
                f"phases: {lock_source(args, measured)}")

    summary = []
    for corner, folder, phases in measured:
        first, second = phases.worst_pair
        summary.append([corner.label, f"{phases.period * 1e12:.2f}", f"{np.max(np.abs(phases.errors)) * 1e12:.3f}",
                        f"{phases.spacing * 1e12:.3f} ({first} to {second})", "yes" if phases.in_order else "no"])
    record(out, "phases", {
        "title": "Tap phase errors",
        "files": ["phase_errors.png", "phase_errors.csv"],
        "command": command_line(args.argv),
        "configuration": [
            lock_source(args, measured),
            "each tap's rising edge against k T/26 after the first edge, k its place in the single-edge order, "
            "T the period that the lock bench wrote with the edges",
        ],
        "results": table_lines(["corner", "period (ps)", "worst phase error (ps)",
                                "worst adjacent spacing error (ps)", "single-edge order"], summary)
        + missing_lines(missing),
    })
    return 1 if missing else 0


def missing_lines(missing):
    return ["", "Not drawn: " + "; ".join(f"{corner.label}, {reason}" for corner, reason in missing) + "."] \
        if missing else []


def plot_phases(path, measured, missing, spacing_limit, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(measured), 1, figsize=(8.0, 1.0 + 2.0 * len(measured)), sharex=True,
                                squeeze=False)
    for axis, (corner, folder, phases) in zip(axes[:, 0], measured):
        positions = np.arange(len(phases.order))
        ring_b = np.array([name.startswith("TAPB") for name in phases.order])
        axis.bar(positions[~ring_b], phases.errors[~ring_b] * 1e12, width=0.7, color="tab:blue",
                 label="ring A (TAP)")
        axis.bar(positions[ring_b], phases.errors[ring_b] * 1e12, width=0.7, color="tab:orange",
                 label="ring B (TAPB)")
        axis.axhline(0, color="0.3", linewidth=0.6)
        first, second = phases.worst_pair
        order_note = "" if phases.in_order else ", edges out of single-edge order"
        axis.set_title(f"{corner.label}: worst adjacent spacing {phases.spacing * 1e12:.3f} ps "
                       f"({first} to {second}), limit {spacing_limit:g} ps{order_note}", fontsize=8)
        axis.set_ylabel("error (ps)")
        axis.set_xticks(positions)
        axis.set_xticklabels(phases.order, rotation=90, fontsize=7)
        axis.tick_params(labelbottom=True)
        axis.grid(True, axis="y", linewidth=0.4)
    figure.legend(*axes[0, 0].get_legend_handles_labels(), loc="upper right", ncol=2, fontsize=7, frameon=False)
    figure.suptitle("ring13 tap phase errors against k T/26, single-edge order, first edge as reference",
                    fontsize=9, x=0.01, ha="left")
    figure.tight_layout(rect=(0, 0.04 + 0.02 * len(missing), 1, 1))
    footnote(figure, missing_note(missing) + note)
    figure.savefig(path, dpi=120)
    plt.close(figure)


def signed_dnl(readout):
    """width / Delta - 1 of every code, the bin of largest deviation where a code has several; -1 where none."""
    values = np.full(readout.codes, -1.0)
    for code in range(readout.codes):
        deviations = [width / readout.delta - 1 for width in readout.widths(code)]
        if deviations:
            values[code] = max(deviations, key=abs)
    return values


def part_readout(args, corners, rows):
    runs, missing = lock_runs(args, corners)
    out = Path(args.out)
    measured = []
    for corner, folder, edges, period in runs:
        try:
            measured.append((corner, folder, vernier.sweep(edges, period)))
        except vernier.VernierError as error:
            raise DatasheetError(f"{folder}: {error}") from None

    write_csv(out / "readout.csv", ["corner", "period_ps", "delta_ps", "bins", "dnl_lsb", "dead_zone_ps"],
              [[corner.name, f"{readout.period * 1e12:.3f}", f"{readout.delta * 1e12:.4f}", len(readout.bins),
                f"{readout.dnl_lsb:.4f}", f"{readout.dead_zone_ps:.4f}"] for corner, _, readout in measured])
    plot_readout(out / "readout.png", measured, missing, rows["dnl"]["max"],
                 f"readout: {lock_source(args, measured)}")

    record(out, "readout", {
        "title": "Transfer curve and DNL of the Y-line model",
        "files": ["readout.png", "readout.csv"],
        "command": command_line(args.argv),
        "configuration": [
            lock_source(args, measured),
            "pestle.vernier with an ideal Y line calibrated to each run's period, trigger swept in "
            f"{vernier.STEP * 1e12:g} ps steps over one period from the TAP0 edge",
        ],
        "results": table_lines(["corner", "bins", "worst DNL (LSB)", "widest dead zone (ps)"],
                               [[corner.label, len(readout.bins), f"{readout.dnl_lsb:.4f}",
                                 f"{readout.dead_zone_ps:.4f}"] for corner, _, readout in measured])
        + missing_lines(missing),
    })
    return 1 if missing else 0


def plot_readout(path, measured, missing, dnl_limit, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(measured), figsize=(3.6 * len(measured) + 0.8, 6.0), squeeze=False)
    for column, (corner, folder, readout) in enumerate(measured):
        curve, dnl = axes[0, column], axes[1, column]
        trigger = readout.trigger * 1e12
        code = np.where(readout.code >= 0, readout.code, np.nan)
        curve.plot(trigger, code, drawstyle="steps-post", linewidth=0.8)
        for start, width in readout.dead_zones:
            curve.axvspan(start * 1e12, (start + width) * 1e12, color="red", alpha=0.3)
        curve.set_title(f"{corner.label}: {len(readout.bins)} bins, dead zone {readout.dead_zone_ps:.2f} ps",
                        fontsize=8)
        curve.set_xlabel("trigger after the TAP0 edge (ps)")
        curve.set_ylabel("code")
        curve.grid(True, linewidth=0.4)

        values = signed_dnl(readout)
        dnl.bar(np.arange(readout.codes), values, width=0.8)
        for limit in (-dnl_limit, dnl_limit):
            dnl.axhline(limit, color="red", linestyle="--", linewidth=0.8)
        dnl.set_title(f"worst DNL {readout.dnl_lsb:.4f} LSB, limit {dnl_limit:g} LSB, "
                      f"Delta {readout.delta * 1e12:.2f} ps", fontsize=8)
        dnl.set_xlabel("code")
        dnl.set_ylabel("DNL (LSB)")
        dnl.set_ylim(-1.1 * dnl_limit, 1.1 * dnl_limit)
        dnl.grid(True, linewidth=0.4)
    figure.suptitle("Y-line sampling model fed with the tap edges of the lock bench", fontsize=9)
    figure.tight_layout(rect=(0, 0.05 + 0.02 * len(missing), 1, 1))
    footnote(figure, missing_note(missing) + note)
    figure.savefig(path, dpi=120)
    plt.close(figure)


# ONE TAP LINE HEAVIER

def part_tap_load(args, corners, rows):
    netlist, netlist_digest = check_netlist(args.netlist)
    corner = chosen(corners, [LOCK_CORNER])[0]
    if args.vctrl_lock is not None:
        vctrl, origin = args.vctrl_lock, "given on the command line"
    else:
        folder = Path(args.lock_runs) / corner.folder(args.lock_folder)
        vctrl, origin = locked_vctrl(folder), f"vctrl_v of the lock-bench run in {shown(folder)}"
    runs = Path(args.runs) / "tap_load"
    plan = [Transient("equal", corner, vctrl),
            Transient(f"{ODD_LINE.lower()}_heavy", corner, vctrl, ((ODD_LINE, ODD_LOAD),))]
    results = simulate_all(plan, netlist, netlist_digest, runs, args.rerun)
    failures = [str(result) for result in results if isinstance(result, Exception)]
    if failures:
        raise DatasheetError("; ".join(failures))

    header = ["case", "tap3_load_ff", "vctrl_v", "f_mhz", "spacing_error_ps", "worst_pair", "tap3_phase_error_ps",
              "spacing_into_tap3_ps", "spacing_out_of_tap3_ps", "cpu_s"]
    table, measured = [], []
    for transient, wave in zip(plan, results):
        edges, period = transient_edges(wave)
        phases = phase_errors(edges, period)
        errors = taps.spacing_errors(list(edges.values()), period)
        spacing = abs(taps.worst_spacing(errors))
        measured.append((transient, phases, spacing))
        place = phases.order.index(ODD_LINE)
        table.append([transient.tag, f"{transient.load(ODD_LINE) * 1e15:g}", f"{vctrl:.4f}",
                      f"{1e-6 / period:.3f}", f"{spacing * 1e12:.4f}", "-".join(phases.worst_pair),
                      f"{phases.errors[place] * 1e12:.4f}", f"{phases.adjacent[place - 1] * 1e12:.4f}",
                      f"{phases.adjacent[place] * 1e12:.4f}", f"{wave.cpu_s:.0f}"])
    out = Path(args.out)
    write_csv(out / "tap_load.csv", header, table)

    source = f"{shown(netlist)} (sha256 {netlist_digest[:12]}, {checkout(netlist.parent)})"
    shift = (measured[1][1].errors[measured[1][1].order.index(ODD_LINE)]
             - measured[0][1].errors[measured[0][1].order.index(ODD_LINE)])
    record(out, "tap_load", {
        "title": f"One tap line at {ODD_LOAD * 1e15:g} fF",
        "files": ["tap_load.csv"],
        "command": command_line(args.argv),
        "configuration": [
            f"netlist {source}",
            f"{corner.label}, VDD {corner.vdd:g} V, VCTRL {vctrl:.4f} V ({origin})",
            f"two {TSTOP * 1e9:g} ns transients from the operating point with NA0 at 0 V and NB0 at VDD (.ic), "
            f"step {STEP * 1e12:g} ps, KLU: every tap line at {TAP_LOAD * 1e15:g} fF, and {ODD_LINE} alone at "
            f"{ODD_LOAD * 1e15:g} fF",
            "edges of the last whole period of TAP0, found as the lock bench finds them, spacing error as "
            "pestle.taps computes it",
        ],
        "results": table_lines(["case", f"{ODD_LINE} load (fF)", "f (MHz)", "spacing error (ps)", "worst pair",
                                f"{ODD_LINE} phase error (ps)", f"spacing into {ODD_LINE} (ps)",
                                f"spacing out of {ODD_LINE} (ps)"],
                               [[row[0], row[1], row[3], row[4], row[5], row[6], row[7], row[8]] for row in table])
        + ["", f"The heavier line moves the {ODD_LINE} edge by {shift * 1e12:+.3f} ps against the same transient "
               f"with equal loads. The spacing error is the worst of all 26 pairs, so it moves only where a pair "
               f"next to {ODD_LINE} is the worst one."],
    })
    return 0


# TAP0 AGAINST THE PLLCLK LOAD

CLOCK_NET = "cka0"              # the clock-inverter output of stage 0, which feeds the PLLCLK driver
MOS = re.compile(r"^sky130_fd_pr__[np]fet_")


def _base(node):
    return node.split("__")[0].lower()


def wiring_ff(text, net):
    """Extracted capacitance on every piece of a net, in fF."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1].upper() == "C" and len(words) >= 4 and net in (_base(words[1]), _base(words[2])):
            try:
                total += float(words[3])
            except ValueError:
                raise DatasheetError(f"capacitor {words[0]} has the value {words[3]!r}, not a number") from None
    return total * 1e15


def open_clock_inverter(text):
    """The extracted ring13 with the clock-inverter output of stage 0 as light as any other one.

    Every capacitor on that net is scaled to the mean wiring of the other twelve
    CKA nets, and the gates on it, the driver's input stage, are tied to VSS, so
    the driver stops switching.
    """
    own = wiring_ff(text, CLOCK_NET)
    others = [wiring_ff(text, f"cka{stage}") for stage in range(1, 13)]
    if not own > 0 or not all(value > 0 for value in others):
        raise DatasheetError(f"the netlist has no wiring on {CLOCK_NET} or on one of cka1 to cka12")
    scale = float(np.mean(others)) / own
    lines, gates, capacitors = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1].upper() == "C" and len(words) >= 4 and \
                CLOCK_NET in (_base(words[1]), _base(words[2])):
            words[3] = f"{float(words[3]) * scale:.6g}"
            line = " ".join(words)
            capacitors += 1
        elif words and words[0][:1].upper() == "X" and len(words) >= 6 and MOS.match(words[5]) and \
                _base(words[2]) == CLOCK_NET:
            words[2] = "VSS"
            line = " ".join(words)
            gates += 1
        lines.append(line)
    if gates != 2:
        raise DatasheetError(f"{gates} gates on {CLOCK_NET}, not the two of the driver's input stage")
    return "\n".join(lines) + "\n", scale, capacitors


def tap0_offset(phases):
    """TAP0's edge against the mean of the other 25, each against its place in the single-edge order."""
    if phases.order[0] != "TAP0":
        raise DatasheetError(f"the first edge is {phases.order[0]}, not TAP0")
    return -float(np.mean(phases.errors[1:]))


def part_pllclk_load(args, corners, rows):
    netlist, netlist_digest = check_netlist(args.netlist)
    runs = Path(args.runs) / "pllclk_load"
    runs.mkdir(parents=True, exist_ok=True)
    opened, scale, scaled = open_clock_inverter(netlist.read_text())
    variant = runs / "ring13_open_cka0.spice"
    variant.write_text(opened)
    variant, variant_digest = variant.resolve(), digest(variant)

    plan, origins = [], []
    for corner in corners:
        folder = Path(args.lock_runs) / corner.folder(args.lock_folder)
        vctrl = locked_vctrl(folder)
        origins.append(f"{corner.label} at {vctrl:.4f} V from {shown(folder)}")
        plan += [Transient(f"{corner.name}_open", corner, vctrl),
                 Transient(f"{corner.name}_no_load", corner, vctrl, pllclk=0.0),
                 Transient(f"{corner.name}_stated_load", corner, vctrl)]
    netlists = [variant if transient.tag.endswith("_open") else netlist for transient in plan]
    digests = [variant_digest if transient.tag.endswith("_open") else netlist_digest for transient in plan]
    results = simulate_all(plan, netlists, digests, runs, args.rerun)
    failures = [str(result) for result in results if isinstance(result, Exception)]
    if failures:
        raise DatasheetError("; ".join(failures))

    header = ["corner", "case", "pllclk_load_ff", "vctrl_v", "f_mhz", "tap0_offset_ps", "spacing_error_ps",
              "worst_pair", "pllclk_max_v", "cpu_s"]
    table, offsets = [], {}
    for transient, wave in zip(plan, results):
        edges, period = transient_edges(wave)
        phases = phase_errors(edges, period)
        spacing = abs(taps.worst_spacing(taps.spacing_errors(list(edges.values()), period)))
        last = wave.time >= wave.time[-1] - period
        case = transient.tag[len(transient.corner.name) + 1:]
        offsets[transient.corner.label, case] = tap0_offset(phases)
        table.append([transient.corner.label, case.replace("_", " "), f"{transient.pllclk * 1e15:g}",
                      f"{transient.vctrl:.4f}", f"{1e-6 / period:.3f}",
                      f"{offsets[transient.corner.label, case] * 1e12:.4f}", f"{spacing * 1e12:.4f}",
                      "-".join(phases.worst_pair), f"{np.max(wave.columns['PLLCLK'][last]):.4f}",
                      f"{wave.cpu_s:.0f}"])
    load_shifts = [(corner.label, offsets[corner.label, "stated_load"] - offsets[corner.label, "no_load"])
                   for corner in corners]
    driver_shifts = [(corner.label, offsets[corner.label, "stated_load"] - offsets[corner.label, "open"])
                     for corner in corners]
    out = Path(args.out)
    write_csv(out / "pllclk_load.csv", header, table)

    source = f"{shown(netlist)} (sha256 {netlist_digest[:12]}, {checkout(netlist.parent)})"
    record(out, "pllclk_load", {
        "title": "TAP0 against the PLLCLK load",
        "files": ["pllclk_load.csv"],
        "command": command_line(args.argv),
        "configuration": [
            f"netlist {source}",
            "VCTRL of each corner's lock-bench run: " + "; ".join(origins),
            f"three {TSTOP * 1e9:g} ns transients per corner from the operating point with NA0 at 0 V and NB0 "
            f"at VDD (.ic), step {STEP * 1e12:g} ps, KLU, every tap line at {TAP_LOAD * 1e15:g} fF: PLLCLK with "
            f"{PLLCLK_LOAD * 1e15:g} fF (one dfxtp_1 clock pin of 1.794 fF and 10 fF of wiring), the same with "
            "PLLCLK unloaded, and the same with CKA of stage 0 opened (its " + str(scaled) + " capacitors scaled "
            f"by {scale:.4f} to the mean wiring of CKA1 to CKA12, and the driver's input gates tied to VSS, "
            f"{shown(variant)}, sha256 {variant_digest[:12]})",
            "TAP0 offset: TAP0's rising edge against the mean of the other 25, each against its place in the "
            "single-edge order, in the last whole period of TAP0",
        ],
        "results": table_lines(["corner", "case", "PLLCLK load (fF)", "f (MHz)", "TAP0 offset (ps)",
                                "spacing error (ps)", "worst pair", "PLLCLK peak (V)"],
                               [[row[0], row[1], row[2], row[4], row[5], row[6], row[7], row[8]] for row in table])
        + ["", "The stated load moves TAP0 by " + ", ".join(f"{shift * 1e12:+.3f} ps at {label}"
                                                          for label, shift in load_shifts)
           + " against PLLCLK unloaded. The driver with its feed and the stated load moves it by "
           + ", ".join(f"{shift * 1e12:+.3f} ps at {label}" for label, shift in driver_shifts)
           + " against CKA of stage 0 opened."],
    })
    return 0


# COMMAND LINE

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=f"python3 {SCRIPT}", description="Figures of the ring13 datasheet.")
    parser.add_argument("part", choices=PARTS)
    parser.add_argument("--corners", nargs="+", metavar="NAME",
                        help="corners of the specification to cover (default all)")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="RC-extracted ring13 for sweep, tap_load and pllclk_load")
    parser.add_argument("--vctrl", type=float, nargs="+", default=list(SWEEP_VCTRL), metavar="V",
                        help="VCTRL points of the sweep")
    parser.add_argument("--lock-runs", type=Path, default=LOCK_RUNS,
                        help="folder that holds the run folders of the lock bench")
    parser.add_argument("--lock-folder", default=LOCK_FOLDER, metavar="PATTERN",
                        help="name of each corner's run folder, from {name} and {temp} of the corner "
                             "(default {name}; {name}_temp_{temp} picks the runs of the lock_vctrl row)")
    parser.add_argument("--vctrl-lock", type=float, metavar="V",
                        help="VCTRL of tap_load in place of the tt lock-bench run's vctrl_v")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of this script's own ngspice runs")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the figures")
    parser.add_argument("--rerun", action="store_true",
                        help="simulate again even where an unchanged deck has its wave already")
    args = parser.parse_args(argv)
    args.argv = argv

    try:
        corners, rows = specification()
        corners = chosen(corners, args.corners)
        args.out.mkdir(parents=True, exist_ok=True)
        part = {"sweep": part_sweep, "phases": part_phases, "readout": part_readout,
                "tap_load": part_tap_load, "pllclk_load": part_pllclk_load}[args.part]
        status = part(args, corners, rows)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {shown(args.out)}/figures.md")
    return status


if __name__ == "__main__":
    sys.exit(main())
