#!/usr/bin/env python3
import argparse
import csv
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from pestle import estimate, ngspice, taps  # noqa: E402
from blocks.ring13.study import cost, vbp  # noqa: E402

VDD = 1.8
TARGET_HZ = 500e6
TOLERANCE_HZ = 0.5e6
MAX_PARALLEL = 4
MAX_TRANSIENTS = 12
WIDEN_STEP = 0.1
SETTLE = 10e-9
TSTOP = 18e-9
MEASURE_PERIODS = 2
CELLS = ("csinv", "delay_cell", "bias_branch")

CASES = [(f"{corner}_{temp}".replace("-", "m"), corner, temp)
         for corner in ("tt", "ss", "ff") for temp in (-40, 27, 85)]
SHORT_CASES = [("tt_27", "tt", 27), ("ss_85", "ss", 85), ("ff_m40", "ff", -40)]

TAP_LINES = [f"TAP{i}" for i in range(13)] + [f"TAPB{i}" for i in range(13)]
RING_NODES = [f"NA{i}" for i in range(13)] + [f"NB{i}" for i in range(13)]
MISMATCH_SEEDS = list(range(1001, 1041))

# The kit's models need hsa compatibility. Without it a multi-finger device
# is binned on its total width and draws about 1/nf of its current.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return Path(root)


# NETLISTS

def netlist(schematics, out):
    """Netlist the three cells with xschem, each top written as a .subckt."""
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    home_conf = Path.home() / ".xschem"
    home_conf.mkdir(exist_ok=True)
    rcfile = pdk_root() / "sky130A/libs.tech/xschem/xschemrc"
    for cell in CELLS:
        target = out / f"{cell}.spice"
        if target.exists():
            target.unlink()
        # symbols are referenced as blocks/ring13/NAME.sym, so xschem runs from
        # the directory that holds blocks/
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                   "--tcl", "set undo_type memory", "--tcl", "set top_is_subckt 1",
                   "-o", str(out), "-N", f"{cell}.spice",
                   str(schematics / f"{cell}.sch")]
        done = subprocess.run(command, cwd=schematics.resolve().parents[1], capture_output=True, text=True)
        if done.returncode != 0 or not target.exists():
            raise SystemExit(f"xschem failed on {cell}: {done.stderr.strip()}")
        if not re.search(rf"^\.subckt {cell} ", target.read_text(), re.M):
            raise SystemExit(f"{target} holds no .subckt {cell}")
    return out


@dataclass
class Netlists:
    folder: Path
    level: str = "schematic level"
    wire: str = "3f"                # on every ring node
    routes: str = ""                # deck lines added after the tap loads


EXTRACTED_PORTS = {
    "delay_cell": "INA INB OUTA OUTB TAPA TAPB CKA CKB VCTRL VBP VDD VSS",
    "bias_branch": "VCTRL VBP VDD VSS",
}


def subckt_ports(path, cell):
    """Ports of .subckt cell in a SPICE file, or None when the file has no such subcircuit."""
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if found is None:
        return None
    return [word for word in found.group(1).split() if "=" not in word]


def extracted_netlists(source, out):
    """Check the netlists that signoff extract wrote and copy them into the run folder."""
    source = source.resolve()
    for cell, ports in EXTRACTED_PORTS.items():
        path = source / f"{cell}.spice"
        if not path.is_file():
            raise SystemExit(f"{path}: no extracted netlist of {cell}")
        found = subckt_ports(path, cell)
        if found is None:
            raise SystemExit(f"{path} holds no .subckt {cell}")
        if found != ports.split():
            raise SystemExit(f"{path}: .subckt {cell} has the ports {' '.join(found)}, the deck needs {ports}")
    # The copy keeps a run on one netlist while the extraction is refreshed.
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    for cell in EXTRACTED_PORTS:
        shutil.copyfile(source / f"{cell}.spice", out / f"{cell}.spice")
    return out


def route_lines(wiring):
    """Each tap route's capacitance to ground and to its two VSS shields."""
    if sorted(wiring.tap_order) != sorted(TAP_LINES):
        raise SystemExit(f"the tap route order {' '.join(wiring.tap_order)} is not the 26 tap lines")
    total = f"{wiring.tap_total * 1e15:.4f}f"
    lines = ["", "* TAP ROUTES, LEFT TO RIGHT, EACH BETWEEN TWO VSS SHIELDS: " + " ".join(wiring.tap_order)]
    lines += [f"CR{line} {line} 0 {total}" for line in TAP_LINES]
    return "\n".join(lines) + "\n"


def extracted_mode(args):
    """Netlists and wiring of the extracted ring; every input is checked before any simulation."""
    folder = extracted_netlists(args.extracted, args.build / "extracted")
    try:
        wiring = estimate.estimate(args.gds, gap=args.gap)
    except estimate.EstimateError as error:
        raise SystemExit(f"wiring estimate: {error}")
    routes = route_lines(wiring)
    command = " ".join(shlex.quote(word) for word in ["python3"] + sys.argv)
    args.results.mkdir(parents=True, exist_ok=True)
    (args.results / "estimate.md").write_text(estimate.markdown(wiring, command))
    return Netlists(folder, "extracted level", f"{wiring.hop_total * 1e15:.4f}f", routes)


def device_sizes(cells, instance):
    """L, W and nf of one device line in the delay_cell netlist."""
    for line in (cells / "delay_cell.spice").read_text().splitlines():
        if line.startswith(instance + " "):
            fields = dict(word.split("=", 1) for word in line.split() if "=" in word)
            return f"L={fields['L']} W={fields['W']} nf={fields['nf']} " \
                   "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' " \
                   "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'"
    raise SystemExit(f"no {instance} in delay_cell netlist")


def apply_sizes(schematics, sizes, out):
    """Copy the cell schematics and symbols, with W, L and nf taken from a size table."""
    target = out.resolve() / "blocks" / "ring13"
    target.mkdir(parents=True, exist_ok=True)
    with open(sizes) as handle:
        rows = [row for row in csv.DictReader(handle)]
    pending = {(row["cell"], row["instance"]): row for row in rows}
    for cell in CELLS:
        (target / f"{cell}.sym").write_text((schematics / f"{cell}.sym").read_text())
        text = (schematics / f"{cell}.sch").read_text()
        for (row_cell, instance), row in list(pending.items()):
            if row_cell != cell:
                continue
            pattern = re.compile(r"(\{name=" + instance + r"\n)(.*?)(\n\})", re.S)
            found = pattern.search(text)
            if not found:
                raise SystemExit(f"{sizes}: no instance {instance} in {cell}.sch")
            body = found.group(2)
            for key in ("W", "L", "nf"):
                body, count = re.subn(rf"^{key}=\S+$", f"{key}={row[key]}", body, flags=re.M)
                if count != 1:
                    raise SystemExit(f"{cell}.sch: {instance} has no single {key}")
            text = text[:found.start(2)] + body + text[found.end(2):]
            del pending[(row_cell, instance)]
        (target / f"{cell}.sch").write_text(text)
    if pending:
        raise SystemExit(f"{sizes}: unknown cells or instances {sorted(pending)}")
    return target


# SIMULATION

@dataclass
class Sim:
    tag: str
    corner: str
    temp: float
    vctrl: str
    tstop: float
    tstart: float = 0.0
    step: float = 2e-12
    initial: str = ".ic v(NA0)=0"
    seed: int | None = None
    topology: str = "ring"
    nodes: bool = False


@dataclass
class Wave:
    sim: Sim
    time: np.ndarray
    columns: dict
    cpu_s: float
    folder: Path = field(default=None)


def saved_vectors(sim):
    lines = TAP_LINES[:13] if sim.topology == "single_ended" else TAP_LINES
    vectors = [f"v({name})" for name in lines]
    if sim.nodes:
        nodes = RING_NODES[:13] if sim.topology == "single_ended" else RING_NODES
        vectors += [f"v({name})" for name in nodes]
    return vectors + ["v(VBP)", "i(VDD)"]


def deck(sim, cells, vectors):
    options = "method=gear"
    if sim.seed is not None:
        options += f" seed={sim.seed}"
    fill = dict(title=sim.tag, lib=pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice",
                corner=sim.corner, cells=cells.folder, temp=sim.temp, options=options, vctrl=sim.vctrl,
                initial=sim.initial, step=f"{sim.step:.4g}", tstop=f"{sim.tstop:.4g}",
                tstart=f"{sim.tstart:.4g}", waves="waves.txt", vectors=" ".join(vectors),
                level=cells.level, wire=cells.wire, routes=cells.routes)
    if sim.topology == "single_ended":
        fill.update(tap_p=device_sizes(cells.folder, "XMPTA"), tap_n=device_sizes(cells.folder, "XMNTA"),
                    clock_p=device_sizes(cells.folder, "XMPCA"), clock_n=device_sizes(cells.folder, "XMNCA"))
        template = HERE / "single_ended.sp.tpl"
    else:
        template = HERE / "ring.sp.tpl"
    return Template(template.read_text()).substitute(fill)


def run(sim, cells, runs):
    vectors = saved_vectors(sim)
    return simulate(runs / sim.tag, deck(sim, cells, vectors), vectors, sim)


def simulate(folder, text, vectors, sim, spiceinit=SPICEINIT):
    """One ngspice run of a deck in its own folder, read back as a Wave."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit)
    waves = folder / "waves.txt"
    cpu = ngspice.run(folder, waves.name)
    table = np.loadtxt(waves, skiprows=1, ndmin=2)
    names = ["time"] + [vector[2:-1] for vector in vectors]
    if table.shape[1] != len(names):
        raise RuntimeError(f"{waves}: {table.shape[1]} columns, expected {len(names)}")
    columns = {name: table[:, k] for k, name in enumerate(names)}
    return Wave(sim, columns.pop("time"), columns, cpu, folder)


def parallel(function, items):
    with ThreadPoolExecutor(MAX_PARALLEL) as pool:
        return list(pool.map(function, items))


# MEASUREMENT

def tap_edge_lists(wave):
    """Rising VDD/2 crossings of every tap line; the single-ended ring adds its falling ones."""
    level = VDD / 2
    if wave.sim.topology == "single_ended":
        lines = TAP_LINES[:13]
        rising = [taps.crossings(wave.time, wave.columns[name], level) for name in lines]
        falling = [taps.crossings(wave.time, wave.columns[name], level, rising=False) for name in lines]
        return rising + falling
    return [taps.crossings(wave.time, wave.columns[name], level) for name in TAP_LINES]


def measure(wave, settle=SETTLE, periods=MEASURE_PERIODS):
    """Frequency, spacing errors and supply current over the last whole periods."""
    result = {"f_hz": 0.0}
    reference = taps.crossings(wave.time, wave.columns["TAP0"], VDD / 2)
    reference = reference[reference >= settle]
    if len(reference) < periods + 1:
        return result

    # The period that holds the edge window sets T, so a slow drift of VBP
    # after the start cannot leak into the wrap-around spacing.
    period = taps.period(reference, 1)
    result["f_hz"] = 1.0 / period
    start = reference[-2] - period / 52
    edges = taps.edges_in_window(tap_edge_lists(wave), start, period)
    errors = taps.spacing_errors(edges, period)
    result["errors"] = errors
    result["order"] = taps.edge_order(edges)
    result["spacing_s"] = taps.worst_spacing(errors)
    supply = -wave.columns["VDD"]
    result["idd_a"] = taps.mean_over_periods(wave.time, supply, reference[-1 - periods], reference[-1])
    return result


def expected_order():
    """Line indices (TAP0..12 then TAPB0..12) in the order of the single-edge mode."""
    order = []
    for k in range(26):
        node = k % 13
        ring_a = (node % 2 == 0) == (k < 13)
        order.append(node if ring_a else 13 + node)
    return order


def in_tap_order(order):
    reference = expected_order()
    first = order.index(reference[0])
    return order[first:] + order[:first] == reference


# LOCK SEARCH

def lock(name, corner, temp, cells, runs, guess, step=2e-12, tstop=TSTOP, prefix="lock",
         topology="ring"):
    """VCTRL for 500 MHz: bracket, secant, bisection when the secant leaves the bracket."""
    points = []

    def evaluate(vctrl):
        vctrl = min(max(vctrl, 0.0), VDD)
        sim = Sim(f"{prefix}_{name}_{len(points):02d}", corner, temp, f"{vctrl:.6f}", tstop,
                  step=step, topology=topology)
        wave = run(sim, cells, runs)
        result = measure(wave)
        result["cpu_s"] = wave.cpu_s
        points.append((vctrl, result))
        return result["f_hz"]

    low, high = guess - 0.03, guess + 0.03
    f_low, f_high = evaluate(low), evaluate(high)
    while len(points) < MAX_TRANSIENTS and not f_low <= TARGET_HZ <= f_high:
        if f_low > TARGET_HZ:
            high, f_high = low, f_low
            low -= WIDEN_STEP
            f_low = evaluate(low)
        else:
            low, f_low = high, f_high
            high += WIDEN_STEP
            f_high = evaluate(high)

    found = None
    for vctrl, result in points:
        if abs(result["f_hz"] - TARGET_HZ) < TOLERANCE_HZ:
            found = (vctrl, result)
    previous = [(low, f_low), (high, f_high)]
    while found is None and len(points) < MAX_TRANSIENTS and f_low <= TARGET_HZ <= f_high:
        (v1, f1), (v2, f2) = previous[-2], previous[-1]
        if f1 > 0 and f2 > 0 and f2 != f1:
            guess_v = v2 + (TARGET_HZ - f2) * (v2 - v1) / (f2 - f1)
        else:
            guess_v = None
        if guess_v is None or not low < guess_v < high:
            guess_v = 0.5 * (low + high)
        f_new = evaluate(guess_v)
        previous.append((guess_v, f_new))
        if abs(f_new - TARGET_HZ) < TOLERANCE_HZ:
            found = points[-1]
        elif f_new < TARGET_HZ:
            low, f_low = guess_v, f_new
        else:
            high, f_high = guess_v, f_new

    outcome = {"case": name, "transients": len(points), "cpu_s": sum(p[1]["cpu_s"] for p in points)}
    if found is None:
        outcome["locked"] = False
        return outcome
    vctrl, result = found
    below = [(v, r["f_hz"]) for v, r in points if r["f_hz"] < TARGET_HZ and r["f_hz"] > 0]
    above = [(v, r["f_hz"]) for v, r in points if r["f_hz"] > TARGET_HZ]
    near = [p for p in (max(below, default=None), min(above, default=None)) if p is not None]
    if len(near) == 2 and near[1][0] != near[0][0]:
        gain = (near[1][1] - near[0][1]) / (near[1][0] - near[0][0])
    else:
        gain = float("nan")
    outcome.update(locked=True, vctrl=vctrl, gain_hz_per_v=gain, **result)
    return outcome


# RESULT FILES

def write_table(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    with open(path.with_suffix(".md"), "w") as handle:
        handle.write("| " + " | ".join(header) + " |\n")
        handle.write("|" + "---|" * len(header) + "\n")
        for row in rows:
            handle.write("| " + " | ".join(str(value) for value in row) + " |\n")


def lock_rows(outcomes):
    rows = []
    for item in outcomes:
        if not item.get("locked"):
            rows.append([item["case"], "no lock", "", "", "", "", "", item["transients"]])
            continue
        errors = item["errors"]
        rows.append([item["case"], f"{item['vctrl']:.4f}", f"{item['gain_hz_per_v'] / 1e9:.2f}",
                     f"{item['f_hz'] / 1e6:.2f}", f"{item['idd_a'] * 1e3:.3f}",
                     f"{item['spacing_s'] * 1e12:+.3f}", f"{np.max(np.abs(errors)) * 1e12:.3f}",
                     item["transients"]])
    return rows


LOCK_HEADER = ["case", "vctrl_v", "gain_ghz_per_v", "f_mhz", "idd_ma", "spacing_signed_ps",
               "spacing_worst_ps", "transients"]


def load_guesses(path):
    guesses = {}
    if path.exists():
        with open(path) as handle:
            for row in csv.DictReader(handle):
                try:
                    guesses[row["case"]] = float(row["vctrl_v"])
                except ValueError:
                    pass
    return guesses


# STUDIES

def study_corners(args, cells, runs, out):
    guesses = load_guesses(out / "corners.csv")
    cases = SHORT_CASES if args.cases == "short" else CASES
    outcomes = parallel(lambda case: lock(case[0], case[1], case[2], cells, runs,
                                          guesses.get(case[0], 1.0)),
                        cases)
    write_table(out / "corners", LOCK_HEADER, lock_rows(outcomes))
    return outcomes


def study_headroom(args, cells, runs, out):
    sim = Sim("headroom_ss_85_1v4", "ss", 85, "1.4", TSTOP)
    result = measure(run(sim, cells, runs))
    write_table(out / "headroom", ["case", "vctrl_v", "f_mhz"],
                [["ss_85", "1.4", f"{result['f_hz'] / 1e6:.1f}"]])
    return result


def study_mismatch(args, cells, runs, out):
    reference = lock("tt_27", "tt", 27, cells, runs, load_guesses(out / "corners.csv").get("tt_27", 1.0),
                     prefix="mismatch_lock")
    if not reference.get("locked"):
        raise SystemExit("no tt lock for the mismatch run")
    vctrl = reference["vctrl"]

    def sample(seed):
        sim = Sim(f"mismatch_{seed}", "tt_mm", 27, f"{vctrl:.6f}", TSTOP, seed=seed)
        result = measure(run(sim, cells, runs))
        if result["f_hz"] == 0.0:
            raise RuntimeError(f"mismatch sample {seed} did not oscillate")
        return seed, result

    samples = parallel(sample, MISMATCH_SEEDS)
    worst = np.array([abs(result["spacing_s"]) for _, result in samples])
    rows = [[seed, f"{result['f_hz'] / 1e6:.2f}", f"{result['idd_a'] * 1e3:.3f}",
             f"{result['spacing_s'] * 1e12:+.3f}"] for seed, result in samples]
    write_table(out / "mismatch_samples", ["seed", "f_mhz", "idd_ma", "spacing_signed_ps"], rows)
    summary = [[f"{vctrl:.4f}", f"{reference['f_hz'] / 1e6:.2f}", len(samples),
                f"{worst.mean() * 1e12:.3f}", f"{worst.std(ddof=1) * 1e12:.3f}",
                f"{(worst.mean() + 3 * worst.std(ddof=1)) * 1e12:.3f}",
                f"{np.mean([r['idd_a'] for _, r in samples]) * 1e3:.3f}",
                f"{MISMATCH_SEEDS[0]}..{MISMATCH_SEEDS[-1]}"]]
    write_table(out / "mismatch", ["vctrl_v", "f_lock_mhz", "samples", "mean_ps", "sigma_ps",
                                   "mean_plus_3sigma_ps", "idd_mean_ma", "seeds"], summary)
    return summary


def study_baseline(args, cells, runs, out):
    outcomes = parallel(lambda case: lock(case[0], case[1], case[2], cells, runs, 1.0,
                                          prefix="single_ended", topology="single_ended"),
                        SHORT_CASES)
    write_table(out / "baseline", LOCK_HEADER, lock_rows(outcomes))
    return outcomes


def study_timestep(args, cells, runs, out):
    vctrl = load_guesses(out / "corners.csv").get("tt_27")
    if vctrl is None:
        raise SystemExit("run the corners study first")
    steps = [1e-12, 2e-12, 5e-12]
    # a mismatch sample is added because the nominal ring has almost no spacing error to move
    jobs = [(corner, seed, step) for corner, seed in (("tt", None), ("tt_mm", MISMATCH_SEEDS[0]))
            for step in steps]

    def transient(job):
        corner, seed, step = job
        tag = f"timestep_{corner}_{step * 1e12:.0f}ps"
        return run(Sim(tag, corner, 27, f"{vctrl:.6f}", TSTOP, step=step, seed=seed), cells, runs)

    rows = []
    for (corner, seed, step), wave in zip(jobs, parallel(transient, jobs)):
        result = measure(wave)
        rows.append([corner if seed is None else f"{corner} seed {seed}", f"{step * 1e12:.0f}",
                     f"{result['f_hz'] / 1e6:.3f}", f"{result['spacing_s'] * 1e12:+.3f}",
                     f"{wave.cpu_s:.1f}", f"{wave.cpu_s / (wave.sim.tstop * 1e9):.2f}"])
    write_table(out / "timestep", ["case", "max_step_ps", "f_mhz", "spacing_signed_ps", "cpu_s",
                                   "cpu_s_per_ns"], rows)
    return rows


def antiphase(wave):
    """Delay from each TAP0 rising edge to the next TAPB0 rising edge, in periods."""
    tap_a = taps.crossings(wave.time, wave.columns["TAP0"], VDD / 2)
    tap_b = taps.crossings(wave.time, wave.columns["TAPB0"], VDD / 2)
    phases = []
    for first, second in zip(tap_a[:-1], tap_a[1:]):
        later = tap_b[(tap_b >= first) & (tap_b < second)]
        if len(later):
            phases.append((first, (later[0] - first) / (second - first)))
    return phases


def single_edge_windows(wave):
    """For each TAP0 period, whether the 26 tap edges inside it follow the single-edge order."""
    reference = taps.crossings(wave.time, wave.columns["TAP0"], VDD / 2)
    lists = tap_edge_lists(wave)
    windows = []
    for first, second in zip(reference[:-1], reference[1:]):
        period = second - first
        try:
            edges = taps.edges_in_window(lists, first - period / 52, period)
            windows.append((first, in_tap_order(taps.edge_order(edges))))
        except taps.EdgeError:
            windows.append((first, False))
    return windows


def settled_from(samples, good):
    """Time of the first sample after which every sample is good, or None."""
    for k, (when, value) in enumerate(samples):
        if all(good(later) for _, later in samples[k:]):
            return when
    return None


def study_startup(args, cells, runs, out):
    vctrl = load_guesses(out / "corners.csv")
    if any(case[0] not in vctrl for case in SHORT_CASES):
        raise SystemExit("run the corners study first")
    patterns = {"symmetric": None, "three_edge": [4, 9], "five_edge": [3, 5, 8, 10]}
    jobs = [(case, pattern) for case in SHORT_CASES for pattern in patterns]

    def start(job):
        (name, corner, temp), pattern = job
        lock_v = vctrl[name]
        if pattern == "symmetric":
            initial = ".ic v(NA0)=0 v(NB0)=0"
            source = f"{lock_v:.6f}"
            tstop = 40e-9
        else:
            level, values = 0, []
            for node in range(13):
                if node and node not in patterns[pattern]:
                    level = 1 - level
                values.append(level)
            initial = ".ic " + " ".join(f"v(NA{i})={VDD * v:g} v(NB{i})={VDD * (1 - v):g}"
                                        for i, v in enumerate(values))
            source = f"PWL(0 0 5n {lock_v:.6f})"
            # VBP starts at VDD with VCTRL at 0 V and slews down for several tens of ns
            tstop = 120e-9
        sim = Sim(f"startup_{name}_{pattern}", corner, temp, source, tstop, initial=initial,
                  nodes=True)
        return job, run(sim, cells, runs)

    rows = []
    for ((name, corner, temp), pattern), wave in parallel(start, jobs):
        result = measure(wave, settle=wave.sim.tstop - 8e-9)
        phases = antiphase(wave)
        antiphase_at = settled_from(phases, lambda p: abs(p - 0.5) < 0.02)
        windows = single_edge_windows(wave)
        single_edge_at = settled_from(windows, bool)
        vbp_end = wave.columns["VBP"][-1]
        rows.append([name, pattern, f"{wave.sim.tstop * 1e9:.0f}", f"{result['f_hz'] / 1e6:.1f}",
                     f"{phases[-1][1]:.3f}" if phases else "none",
                     f"{antiphase_at * 1e9:.1f}" if antiphase_at is not None else "never",
                     f"{single_edge_at * 1e9:.1f}" if single_edge_at is not None else "never",
                     f"{vbp_end:.3f}",
                     f"{result['spacing_s'] * 1e12:+.3f}" if "spacing_s" in result else ""])
    write_table(out / "startup", ["case", "start", "tstop_ns", "f_mhz_end", "phase_b_over_a_end",
                                  "antiphase_from_ns", "single_edge_order_from_ns", "vbp_end_v",
                                  "spacing_end_ps"], rows)
    return rows


STUDIES = {
    "corners": study_corners,
    "headroom": study_headroom,
    "mismatch": study_mismatch,
    "baseline": study_baseline,
    "timestep": study_timestep,
    "startup": study_startup,
    "vbp": lambda args, cells, runs, out: vbp.study(args, cells, runs, out, sys.modules[__name__]),
    "rc": lambda args, cells, runs, out: cost.study_rc(args, cells, runs, out, sys.modules[__name__]),
    "cost": lambda args, cells, runs, out: cost.study_cost(args, cells, runs, out, sys.modules[__name__]),
    "budget": lambda args, cells, runs, out: cost.study_budget(args, cells, runs, out, sys.modules[__name__]),
}


def main():
    parser = argparse.ArgumentParser(description="ring13 delay-cell study")
    parser.add_argument("studies", nargs="+", choices=list(STUDIES) + ["all"])
    parser.add_argument("--schematics", type=Path, default=ROOT / "blocks/ring13",
                        help="folder holding csinv.sch, delay_cell.sch and bias_branch.sch")
    parser.add_argument("--sizes", type=Path,
                        help="size table (cell, instance, W, L, nf) applied to a copy of the schematics")
    parser.add_argument("--cases", choices=["all", "short"], default="all",
                        help="all nine cases, or tt, ss 85 C and ff -40 C only")
    parser.add_argument("--build", type=Path, default=ROOT / "build/study")
    parser.add_argument("--results", type=Path, default=HERE / "results")
    parser.add_argument("--extracted", type=Path,
                        help="folder holding delay_cell.spice and bias_branch.spice written by signoff extract; "
                             "the ring is then built from them with the estimated ring13 wiring")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds/delay_cell.gds",
                        help="drawn delay cell that the wiring estimate of --extracted reads")
    parser.add_argument("--gap", type=float, default=1.0, help="gap between the two rows in um, for --extracted")
    parser.add_argument("--rc", type=Path,
                        help="folder holding the R and C delay_cell.spice that the rc study compares with --extracted")
    parser.add_argument("--variants", nargs="+", default=[], metavar="NAME=TABLE",
                        help="bias-branch size tables that the vbp study compares with the netlists under study")
    args = parser.parse_args()

    names = list(STUDIES) if "all" in args.studies else args.studies
    if args.extracted:
        if args.sizes:
            raise SystemExit("--sizes edits the schematics and can't apply to --extracted")
        if "baseline" in args.studies:
            raise SystemExit("the single-ended baseline runs at schematic level only")
        names = [name for name in names if name != "baseline"]
        cells = extracted_mode(args)
    else:
        schematics = args.schematics.resolve()
        if args.sizes:
            schematics = apply_sizes(schematics, args.sizes, args.build / "sized")
        cells = Netlists(netlist(schematics, args.build / "xschem"))
    runs = args.build.resolve() / "runs"
    for name in names:
        began = time.time()
        STUDIES[name](args, cells, runs, args.results)
        print(f"{name}: done in {time.time() - began:.0f} s", flush=True)


if __name__ == "__main__":
    main()
