"""Edge analysis of multiphase tap waveforms."""

import argparse
import os
import sys

import numpy as np

from pestle import vernier


class EdgeError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise EdgeError("time and value must be 1-D arrays of one length")
    if rising:
        index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        index = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(edges, count=None):
    """Mean period of the last count intervals of an edge list (all of them by default)."""
    edges = np.asarray(edges, dtype=float)
    if count is None:
        count = len(edges) - 1
    if count < 1 or len(edges) < count + 1:
        raise EdgeError(f"need {count + 1} edges for {count} periods, got {len(edges)}")
    return (edges[-1] - edges[-1 - count]) / count


def edges_in_window(edge_lists, start, span):
    """First edge of every line in [start, start + span); a line without one is an error."""
    found = []
    for line, edges in enumerate(edge_lists):
        edges = np.asarray(edges, dtype=float)
        inside = edges[(edges >= start) & (edges < start + span)]
        if len(inside) == 0:
            raise EdgeError(f"line {line} has no edge in the window")
        found.append(inside[0])
    return np.array(found)


def spacing_errors(edges, period_s):
    """Signed spacing errors t(j+1) - t(j) - T/N of the sorted edges, the wrap to the first edge included."""
    edges = np.sort(np.asarray(edges, dtype=float))
    count = len(edges)
    if count < 2:
        raise EdgeError(f"need at least 2 edges, got {count}")
    if not period_s > 0:
        raise EdgeError("period must be positive")
    if edges[-1] - edges[0] >= period_s:
        raise EdgeError("edges span more than one period")
    gaps = np.diff(np.append(edges, edges[0] + period_s))
    return gaps - period_s / count


def worst_spacing(errors):
    """The spacing error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise EdgeError("empty list of spacing errors")
    if not np.all(np.isfinite(errors)):
        raise EdgeError("spacing errors contain non-finite values")
    return float(errors[np.argmax(np.abs(errors))])


def edge_order(edges):
    """Line indices in order of their edge times."""
    return [int(i) for i in np.argsort(np.asarray(edges, dtype=float), kind="stable")]


def mean_over_periods(time, value, start, stop):
    """Mean of a sampled signal between two times, by trapezoidal integration."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise EdgeError("averaging window outside the samples")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


# LOCK BENCH FILES

def _read_pairs(path, what):
    """Values of NAME VALUE or NAME = VALUE lines, as ngspice's print writes them, by name in capitals."""
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise EdgeError(f"cannot read the {what} file {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise EdgeError(f"the {what} file {path} is not text") from None
    pairs = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.replace("=", " ").split()
        if not fields:
            continue
        if len(fields) != 2:
            raise EdgeError(f"{path}:{number}: expected a name and a number, got {line.strip()!r}")
        name = fields[0].upper()
        try:
            value = float(fields[1])
        except ValueError:
            raise EdgeError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not np.isfinite(value):
            raise EdgeError(f"{path}:{number}: {name} is not finite")
        if name in pairs:
            raise EdgeError(f"{path}:{number}: {name} given twice")
        pairs[name] = value
    if not pairs:
        raise EdgeError(f"the {what} file {path} is empty")
    return pairs


def read_edges(path, names):
    """Rising-edge times of the named lines and the period, in s."""
    pairs = _read_pairs(path, "edge")
    unknown = sorted(set(pairs) - set(names) - {"PERIOD"})
    if unknown:
        raise EdgeError(f"{path}: unknown names {', '.join(unknown)}")
    missing = [name for name in names if name not in pairs]
    if missing:
        raise EdgeError(f"{path}: {len(names) - len(missing)} of {len(names)} edges, "
                        f"missing {', '.join(missing)}")
    if "PERIOD" not in pairs:
        raise EdgeError(f"{path}: no period")
    if not pairs["PERIOD"] > 0:
        raise EdgeError(f"{path}: period must be positive")
    return {name: pairs[name] for name in names}, pairs["PERIOD"]


def read_supply(path):
    """Mean current delivered by the supply, in A."""
    pairs = _read_pairs(path, "supply")
    if set(pairs) != {"IDD"}:
        raise EdgeError(f"{path}: expected one line idd = VALUE, got {', '.join(sorted(pairs))}")
    # ngspice counts the current of a delivering source as negative, so a negative
    # value means the deck left out the sign change.
    if not pairs["IDD"] > 0:
        raise EdgeError(f"{path}: idd = {pairs['IDD']!r} A, but the current delivered by VDD must be positive")
    return pairs["IDD"]


# PLL DIVIDER

DIVIDER_COLUMNS = ("time", "v(vdd)", "v(tap0)", "v(pllclk)", "v(divq)")
DIVIDER_WINDOWS = 2


def read_divider(path):
    """Columns of the divider file that the lock deck writes with wrdata, by name."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise EdgeError(f"cannot read the divider file {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise EdgeError(f"the divider file {path} is not text") from None
    if not lines:
        raise EdgeError(f"the divider file {path} is empty")
    header = tuple(name.lower() for name in lines[0].split())
    if header != DIVIDER_COLUMNS:
        raise EdgeError(f"{path}: columns {' '.join(header) or 'none'}, expected {' '.join(DIVIDER_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(DIVIDER_COLUMNS):
            raise EdgeError(f"{path}:{number}: expected {len(DIVIDER_COLUMNS)} numbers, got {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise EdgeError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
    table = np.array(rows, dtype=float).reshape(-1, len(DIVIDER_COLUMNS))
    if len(table) < 2:
        raise EdgeError(f"{path}: fewer than two samples")
    if not np.all(np.isfinite(table)):
        raise EdgeError(f"{path}: non-finite values")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise EdgeError(f"{path}: time does not increase from row to row")
    return {name: table[:, k] for k, name in enumerate(DIVIDER_COLUMNS)}


def high_level(time, pllclk, level, start, stop):
    """PLLCLK's high level in one period: its least value over the middle half of its time above level.

    The middle half leaves out the kicks that the driver's own switching puts on
    both ends of the high phase. A clock that does not rise through level and
    fall back within the period has no high phase, and its peak is its level.
    """
    time = np.asarray(time, dtype=float)
    pllclk = np.asarray(pllclk, dtype=float)
    rises = [t for t in crossings(time, pllclk, level, rising=True) if start <= t < stop]
    falls = [t for t in crossings(time, pllclk, level, rising=False) if rises and rises[0] < t < stop]
    inside = (time >= start) & (time < stop)
    if not rises or not falls:
        return float(np.max(pllclk[inside]))
    quarter = (falls[0] - rises[0]) / 4
    low, high = rises[0] + quarter, falls[0] - quarter
    middle = (time > low) & (time < high)
    ends = np.interp([low, high], time, pllclk)
    return float(min(np.min(pllclk[middle], initial=np.inf), *ends))


def divider_figures(time, vdd, tap0, pllclk, q, windows=DIVIDER_WINDOWS):
    """Least high level of PLLCLK and the count of missed divider edges over the last periods.

    Each window runs from one falling edge of TAP0 to the next. PLLCLK rises once
    in it, and the divide-by-two output must change state exactly once, so a
    window with no change, or with more than one, is a missed edge. The windows
    are taken from TAP0, not from PLLCLK, so a clock too weak to cross VDD/2
    still counts its periods.
    """
    time = np.asarray(time, dtype=float)
    level = float(np.mean(vdd)) / 2
    if not level > 0:
        raise EdgeError("the divider file gives no positive VDD")
    falls = crossings(time, tap0, level, rising=False)
    if len(falls) < windows + 1:
        raise EdgeError(f"TAP0 falls {len(falls)} times, too few for {windows} divider periods")
    changes = np.sort(np.concatenate([crossings(time, q, level, rising=True),
                                      crossings(time, q, level, rising=False)]))
    bounds = falls[-windows - 1:]
    highs, missed = [], 0
    for start, stop in zip(bounds, bounds[1:]):
        highs.append(high_level(time, pllclk, level, start, stop))
        if np.count_nonzero((changes >= start) & (changes < stop)) != 1:
            missed += 1
    return min(highs), missed


# COMMAND LINE

def post(edges_path, supply_path, divider_path, curve_path=None):
    """Figures of one lock-bench run, as name = value lines."""
    edges, period_s = read_edges(edges_path, vernier.line_names())
    idd = read_supply(supply_path)
    columns = read_divider(divider_path)
    high, missed = divider_figures(columns["time"], columns["v(vdd)"], columns["v(tap0)"], columns["v(pllclk)"],
                                   columns["v(divq)"])
    spacing = abs(worst_spacing(spacing_errors(list(edges.values()), period_s)))
    readout = vernier.sweep(edges, period_s)
    if curve_path is not None:
        np.savetxt(curve_path, np.column_stack([readout.trigger * 1e12, readout.code]),
                   fmt=["%.1f", "%d"], header="trigger_ps code")
    return "\n".join([
        f"spacing_error_ps = {spacing * 1e12:.4f}",
        f"idd_ma = {idd * 1e3:.5f}",
        f"dnl_lsb = {readout.dnl_lsb:.4f}",
        f"dead_zone_ps = {readout.dead_zone_ps:.6f}",
        f"pllclk_high_v = {high:.4f}",
        f"pllclk_missed_edges = {missed}",
    ])


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    parser = argparse.ArgumentParser(prog="python3 -m pestle.taps",
                                     description="Edge analysis of multiphase tap waveforms.")
    commands = parser.add_subparsers(dest="command", required=True)
    lock = commands.add_parser(
        "post",
        help="figures of a lock-bench run",
        description="Reads the tap edges and supply current that the lock deck writes to its run folder and "
                    "prints spacing_error_ps, idd_ma, dnl_lsb and dead_zone_ps. The edge file holds one line "
                    "'NAME = TIME' (s) for each of TAP0 to TAP12 and TAPB0 to TAPB12, the rising edges of one "
                    "period, and 'period = T' (s). The supply file holds 'idd = CURRENT', the mean current "
                    "delivered by VDD in A, positive. Names are case-insensitive and the '=' may be left out, so "
                    "ngspice's print writes this format (set numdgt=12). Edge times may count from any common "
                    "origin. A meas result keeps seven digits, so edges measured from the start of their period "
                    "(trig at=...) resolve 1 fs where absolute times of 20 ns resolve only 10 fs. The divider file "
                    "is wrdata's table of time, v(vdd), v(tap0), v(pllclk) and v(divq) over the locked transient "
                    "(wr_singlescale, wr_vecnames), from which pllclk_high_v (the least value of PLLCLK over the "
                    "middle half of its time above VDD/2) and pllclk_missed_edges are taken over the last two periods "
                    "between falling edges of TAP0. Without --edges, --supply and --divider the "
                    "files are tap_edges.txt, supply.txt and divider.txt in $SIGNOFF_DIR.",
    )
    lock.add_argument("--edges", default=folder and os.path.join(folder, "tap_edges.txt"),
                      help="tap edge file (default $SIGNOFF_DIR/tap_edges.txt)")
    lock.add_argument("--supply", default=folder and os.path.join(folder, "supply.txt"),
                      help="supply current file (default $SIGNOFF_DIR/supply.txt)")
    lock.add_argument("--divider", default=folder and os.path.join(folder, "divider.txt"),
                      help="PLLCLK and divider waveform file (default $SIGNOFF_DIR/divider.txt)")
    lock.add_argument("--curve", help="also write the readout transfer curve to this file: trigger time from "
                                      "the TAP0 edge in ps and code, -1 where the bus holds no valid timestamp")
    args = parser.parse_args(argv)

    if not args.edges or not args.supply or not args.divider:
        parser.error("--edges, --supply and --divider are needed when SIGNOFF_DIR is not set")
    try:
        print(post(args.edges, args.supply, args.divider, args.curve))
    except (EdgeError, vernier.VernierError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
