"""Supply resistance seen by the devices of an RC-extracted netlist, and what it costs the ring's period."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from pestle import lock, ngspice, transient

ROOT = Path(__file__).resolve().parents[1]
LOCK_TABLE = ROOT / "blocks/ring13/lock_table.csv"
SUPPLIES = ("VDD", "VSS")
SOLVE_COLUMNS = 64

# NET ROLES
RING = re.compile(r"^(n[ab]\d+|(in|out)[ab])$", re.I)
TAP = re.compile(r"^tap(b?\d+|[ab])$", re.I)
INNER = re.compile(r"^(x\d+_)?x[ab]_s[pn]$", re.I)
BIAS = ("vbp", "vctrl")

TYPES = ("stage source", "switch", "cross-coupler", "tap buffer", "clock inverter", "bias branch", "other")
DUMMY = "shorted dummy"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class SupplyError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def net(node):
    return node.split("__")[0].lower()


# NETLIST

@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    ohms: float


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    line: int = 0

    @property
    def polarity(self):
        return "p" if "pfet" in self.model.lower() else "n"


@dataclass
class Netlist:
    path: Path
    resistors: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    others: int = 0     # subcircuit instances that are not MOS devices


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, each with the number of its first line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SupplyError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SupplyError(f"{path}: can't read the netlist ({error})") from None

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line.strip()])
    return [(number, line) for number, line in lines]


def body(lines, path, subckt=None):
    """The lines of the named subcircuit, or of the only one, or of the whole file when it holds none."""
    heads = [(index, line.split()[1]) for index, (_, line) in enumerate(lines)
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if subckt is None:
        if len(heads) > 1:
            names = ", ".join(name for _, name in heads)
            raise SupplyError(f"{path}: holds {len(heads)} subcircuits ({names}), so one must be named")
        if not heads:
            return lines
        start = heads[0][0]
    else:
        found = [index for index, name in heads if name.lower() == subckt.lower()]
        if not found:
            names = ", ".join(name for _, name in heads) or "none"
            raise SupplyError(f"{path}: no subcircuit {subckt} (subcircuits: {names})")
        start = found[0]
    for index in range(start + 1, len(lines)):
        if lines[index][1].lower().startswith(".ends"):
            return lines[start + 1:index]
    raise SupplyError(f"{path}:{lines[start][0]}: subcircuit {lines[start][1].split()[1]} has no .ends")


def resistor(fields, where, line):
    if len(fields) != 4:
        raise SupplyError(f"{where}: a resistor needs a name, two nodes and a value, got {len(fields)} fields "
                          f"({line})")
    ohms = spice_number(fields[3])
    if ohms is None:
        raise SupplyError(f"{where}: resistor value {fields[3]!r} is not a number ({line})")
    if not (ohms > 0 and math.isfinite(ohms)):
        raise SupplyError(f"{where}: resistor value {fields[3]} must be positive ({line})")
    return Resistor(fields[0], fields[1], fields[2], ohms)


def device(fields, where, line, number=0):
    if len(fields) < 6:
        raise SupplyError(f"{where}: a MOS device needs drain, gate, source, bulk and model ({line})")
    parameters = dict(word.lower().split("=", 1) for word in fields[6:] if "=" in word)
    sizes = {}
    for name in ("w", "l"):
        value = spice_number(parameters.get(name, ""))
        if value is None or not value > 0:
            raise SupplyError(f"{where}: device {fields[0]} has no usable {name}= ({line})")
        sizes[name] = value
    return Device(*fields[:6], sizes["w"], sizes["l"], number)


def read(path, subckt=None):
    path = Path(path)
    netlist = Netlist(path)
    for number, line in body(logical_lines(path), path, subckt):
        fields = line.split()
        if not fields or line.startswith(("*", ".")):
            continue
        where = f"{path}:{number}"
        letter = fields[0][0].upper()
        if letter == "R":
            netlist.resistors.append(resistor(fields, where, line))
        elif letter in "XM":
            if len(fields) >= 6 and "fet" in fields[5].lower():
                netlist.devices.append(device(fields, where, line, number))
            else:
                netlist.others += 1
    return netlist


def parse_device(line):
    """One device line on its own, as the classifier sees it."""
    return device(line.split(), "device line", line)


# DRIVING-POINT RESISTANCE

def _network(netlist, name, nodes, reference=None):
    """The net's conductance matrix with the reference nodes tied to 0 V, factored.

    Returns the factor, the position of every free node in it, and the set of
    reference nodes (lower case). Every node given must have a path to the reference.
    """
    key = name.lower()
    pairs = [(item.first.lower(), item.second.lower(), item.ohms) for item in netlist.resistors
             if net(item.first) == key and net(item.second) == key]
    members = {node for first, second, _ in pairs for node in (first, second)}
    for item in netlist.devices:
        members.update(node.lower() for node in (item.drain, item.gate, item.source, item.bulk) if net(node) == key)
    if not members:
        raise SupplyError(f"{netlist.path}: no net {name}")

    references = [name] if reference is None else list(reference)
    if not references:
        raise SupplyError(f"{netlist.path}: net {name}: no reference node given")
    grounded = set()
    for node in references:
        if node.lower() not in members:
            role = "port node" if reference is None else "reference node"
            raise SupplyError(f"{netlist.path}: net {name} has no {role} {node}")
        grounded.add(node.lower())
    for node in nodes:
        if net(node) != key:
            raise SupplyError(f"{netlist.path}: node {node} is not on net {name}")
        if node.lower() not in members:
            raise SupplyError(f"{netlist.path}: net {name} has no node {node}")

    # Conductance matrix of the net
    index = {node: position for position, node in enumerate(sorted(members))}
    rows = [index[first] for first, _, _ in pairs]
    columns = [index[second] for _, second, _ in pairs]
    conductance = np.array([1.0 / ohms for _, _, ohms in pairs])
    size = len(index)
    adjacency = coo_matrix((np.ones(len(pairs)), (rows, columns)), shape=(size, size))
    _, label = connected_components(adjacency, directed=False)
    laplacian = coo_matrix((np.concatenate([conductance, conductance, -conductance, -conductance]),
                            (np.concatenate([rows, columns, rows, columns]),
                             np.concatenate([rows, columns, columns, rows]))), shape=(size, size)).tocsc()

    # Nodes with a path to the reference
    tied = {label[index[node]] for node in grounded}
    for node in nodes:
        if node.lower() not in grounded and label[index[node.lower()]] not in tied:
            raise SupplyError(f"{netlist.path}: net {name}: no resistive path from {node} to "
                              f"{' '.join(references)}")
    free = [position for node, position in index.items() if node not in grounded and label[position] in tied]
    where = {node: order for order, node in enumerate(node for node, position in index.items()
                                                          if node not in grounded and label[position] in tied)}
    if not free:
        return None, where, grounded
    try:
        factor = splu(laplacian[free][:, free].tocsc())
    except RuntimeError as error:
        raise SupplyError(f"{netlist.path}: net {name}: the conductance matrix is singular ({error})") from None
    return factor, where, grounded


def resistance(netlist, name, nodes, reference=None):
    """Resistance from each node to the reference nodes, through the resistors of the net alone.

    The reference nodes are tied together at 0 V and 1 A is driven into one node at a time.
    The default reference is the net's port node, the node named exactly as the net.
    """
    factor, where, grounded = _network(netlist, name, nodes, reference)
    found = {node: 0.0 for node in nodes if node.lower() in grounded}
    wanted = [node for node in dict.fromkeys(nodes) if node.lower() not in grounded]
    for start in range(0, len(wanted), SOLVE_COLUMNS):
        chunk = wanted[start:start + SOLVE_COLUMNS]
        positions = [where[node.lower()] for node in chunk]
        current = np.zeros((len(where), len(chunk)))
        current[positions, range(len(chunk))] = 1.0
        voltage = factor.solve(current)
        for column, (node, position) in enumerate(zip(chunk, positions)):
            ohms = voltage[position, column]
            if not (math.isfinite(ohms) and ohms > 0):
                raise SupplyError(f"{netlist.path}: net {name}: no finite resistance from {node} ({ohms})")
            found[node] = float(ohms)
    return found


def drops(netlist, name, currents):
    """Voltage of each node with every current (A into the net, by node) drawn at once, port at 0 V."""
    factor, where, grounded = _network(netlist, name, list(currents))
    drawn = np.zeros(len(where))
    for node, amps in currents.items():
        if node.lower() not in grounded:
            drawn[where[node.lower()]] += amps
    voltage = factor.solve(drawn) if factor is not None else drawn
    return {node: 0.0 if node.lower() in grounded else float(voltage[where[node.lower()]]) for node in currents}


def shared_drop(netlist, supplies=SUPPLIES, total=1.8e-3):
    """Drop at the stage sources' supply terminals with total amps shared equally among them, per supply.

    Returns, per supply, the drop of each terminal with all of them drawing at once and
    with each drawing alone, in volts.
    """
    found = {}
    for supply in supplies:
        key = supply.lower()
        terminals = [node for item in netlist.devices if kind(item) == "stage source"
                     for _, node in ends_on(item, key)]
        if not terminals:
            raise SupplyError(f"{netlist.path}: no stage source has its source on {supply}")
        each = total / len(terminals)
        together = drops(netlist, supply, {node: each for node in terminals})
        alone = resistance(netlist, supply, terminals)
        found[supply] = {node: (together[node], alone[node] * each) for node in terminals}
    return found


# DEVICE TYPES

def kind(item):
    drain, gate, source = net(item.drain), net(item.gate), net(item.source)
    ends = (drain, source)
    if drain == gate == source:
        return DUMMY
    if gate in BIAS and any(INNER.match(end) for end in ends):
        return "stage source"
    if RING.match(gate) and any(INNER.match(end) for end in ends):
        return "switch"
    if RING.match(gate) and any(RING.match(end) for end in ends):
        return "cross-coupler"
    if any(TAP.match(end) for end in ends):
        return "tap buffer"
    if TAP.match(gate):
        return "clock inverter"
    if gate in BIAS or drain == source:
        return "bias branch"
    return "other"


def ends_on(item, key):
    """The device's channel ends on a net, named by function: the one end on a supply is its source."""
    ends = [(label, node) for label, node in (("drain", item.drain), ("source", item.source)) if net(node) == key]
    if len(ends) == 1:
        return [("source", ends[0][1])]
    return ends


@dataclass(frozen=True)
class Measure:
    kind: str
    polarity: str
    width: float
    length: float
    terminal: str
    net: str
    reference: str
    device: str
    ohms: float


def measures(netlist, supplies=SUPPLIES):
    """Every source and drain on a supply, and every switch end on an inner net, with its resistance."""
    kinds = {item.name: kind(item) for item in netlist.devices}
    active = [item for item in netlist.devices if kinds[item.name] != DUMMY]
    found = []

    def add(items, key, label, reference_label, reference=None):
        wanted = [(item, terminal, node) for item in items for terminal, node in ends_on(item, key)]
        if not wanted:
            raise SupplyError(f"{netlist.path}: no device has its source or drain on {label}")
        ohms = resistance(netlist, label, [node for _, _, node in wanted], reference)
        for item, terminal, node in wanted:
            found.append(Measure(kinds[item.name], item.polarity, item.width, item.length, terminal, label,
                                 reference_label, item.name, ohms[node]))

    for supply in supplies:
        add(active, supply.lower(), supply, f"{supply} port")

    inner = {}
    for item in active:
        for node in (item.drain, item.source):
            if INNER.match(net(node)):
                inner.setdefault(net(node), []).append(item)
    for key, items in sorted(inner.items()):
        switches = [item for item in dict.fromkeys(items) if kinds[item.name] == "switch"]
        if not switches:
            continue
        sources = [node for item in dict.fromkeys(items) if kinds[item.name] == "stage source"
                   for node in (item.drain, item.source) if net(node) == key]
        if not sources:
            raise SupplyError(f"{netlist.path}: inner net {key} has switches but no stage source to measure "
                              "them against")
        add(switches, key, key, "stage-source drains", reference=list(dict.fromkeys(sources)))
    return found, sum(1 for name in kinds.values() if name == DUMMY)


def summarize(found):
    """Count, median and worst resistance of each device type, size, terminal and net."""
    groups = {}
    for item in found:
        net_label = item.net if item.reference.endswith(" port") else "inner"
        key = (item.kind, item.polarity, item.width, item.length, item.terminal, net_label, item.reference)
        groups.setdefault(key, []).append(item.ohms)
    order = {name: position for position, name in enumerate(TYPES)}
    rows = []
    for key, values in groups.items():
        rows.append(dict(zip(("kind", "polarity", "width", "length", "terminal", "net", "reference"), key),
                         count=len(values), median=float(np.median(values)), worst=max(values)))
    rows.sort(key=lambda row: (order.get(row["kind"], len(order)), row["polarity"] != "p", -row["width"], row["length"],
                               row["net"], row["terminal"] != "source"))
    return rows


def markdown(rows, dummies, others=0):
    lines = ["| type | device | W (um) | L (um) | terminal | net | reference | count | median (Ohm) | worst (Ohm) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['kind']} | {row['polarity']}fet | {row['width']:g} | {row['length']:g} | "
                     f"{row['terminal']} | {row['net']} | {row['reference']} | {row['count']} | "
                     f"{row['median']:.1f} | {row['worst']:.1f} |")
    lines += ["", "W is the width of one finger. A switch is measured from its end on the inner net to the drains of "
              "the stage sources on that net, tied together, because the stage source is the switch's supply.",
              f"Shorted dummies left out: {dummies}."]
    if others:
        lines.append(f"Subcircuit instances that are not MOS devices, left out: {others}.")
    return "\n".join(lines) + "\n"


# SHORTED SUPPLIES

def short(source, target, nets=SUPPLIES):
    """Copy a netlist with each named net's resistor network merged into its port node."""
    source, target = Path(source), Path(target)
    lines = logical_lines(source)
    for number, line in lines:
        if line[:1].upper() == "R":
            resistor(line.split(), f"{source}:{number}", line)
    names = {name.lower(): name for name in nets}

    out, renamed, seen, dropped = [], set(), set(), {"R": 0, "C": 0}
    for _, line in lines:
        fields = line.split()
        if not fields or line.startswith(("*", ".")):
            out.append(line)
            continue
        for position in range(1, len(fields)):
            key = net(fields[position])
            if key in names and "=" not in fields[position]:
                seen.add(key)
                if fields[position] != names[key]:
                    renamed.add(fields[position].lower())
                fields[position] = names[key]
        letter = fields[0][0].upper()
        if letter in "RC" and len(fields) >= 3 and fields[1] == fields[2] and net(fields[1]) in names:
            dropped[letter] += 1
            continue
        out.append(" ".join(fields))

    for key, name in names.items():
        if key not in seen:
            raise SupplyError(f"{source}: no net {name}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(out) + "\n")
    return {"resistors": dropped["R"], "capacitors": dropped["C"], "nodes": len(renamed)}


# SUPPLY COST

def locked_vctrl(corner, temp, table=LOCK_TABLE):
    try:
        rows = lock.read_table(table)
    except lock.LockTableError as error:
        raise SupplyError(str(error)) from None
    for row in rows:
        if row["case"] == corner and row["temperature"] == float(temp):
            return row["vctrl_v"]
    raise SupplyError(f"{table}: no row for {corner} at {temp} C")


def cost(netlist, folder, corner="tt", temp="27", vctrl=None, stop="8n"):
    """Period of ring13 with the extracted supplies and with VDD and VSS shorted, at one VCTRL."""
    folder = Path(folder)
    vctrl = locked_vctrl(corner, temp) if vctrl is None else float(vctrl)
    shorted = folder / "ring13_shorted.spice"
    short(netlist, shorted)
    runs = {"extracted": Path(netlist), "shorted": shorted}
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(transient.simulate, path, folder / name, corner, temp, f"{vctrl}", stop)
                   for name, path in runs.items()}
    periods = {}
    for name, future in futures.items():
        try:
            result = future.result()
        except (ngspice.NgspiceError, transient.TransientError) as error:
            raise SupplyError(f"{name} run: {error}") from None
        if result["periods"] < 3:
            raise SupplyError(f"{name} run in {folder / name}: {result['periods']} whole TAP0 periods in {stop}, "
                              "at least three are needed")
        periods[name] = 1e6 / result["f_mhz"]
    percent = 100.0 * (periods["extracted"] - periods["shorted"]) / periods["extracted"]
    return {"vctrl": vctrl, "period_ps": periods, "supply_cost_pct": percent}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pestle.supply", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="supply resistance of every device type as a Markdown table")
    table.add_argument("netlist", help="RC-extracted SPICE netlist")
    table.add_argument("--subckt", help="subcircuit to read, when the file holds more than one")
    shared = commands.add_parser("drop", help="drop at the stage sources with their mean current drawn at once")
    shared.add_argument("netlist", help="RC-extracted SPICE netlist")
    shared.add_argument("--subckt", help="subcircuit to read, when the file holds more than one")
    shared.add_argument("--total-ma", type=float, default=1.8, help="current shared among the terminals of each supply")
    copy = commands.add_parser("short", help="write a copy with the VDD and VSS networks shorted")
    copy.add_argument("netlist")
    copy.add_argument("target")
    run = commands.add_parser("cost", help="period of ring13 with extracted and with shorted supplies")
    run.add_argument("netlist", help="RC-extracted ring13 netlist")
    run.add_argument("--run", required=True, help="run folder")
    run.add_argument("--corner", default="tt")
    run.add_argument("--temp", default="27")
    run.add_argument("--vctrl", type=float, help="control voltage; the lock table's value by default")
    run.add_argument("--stop", default="8n")
    args = parser.parse_args(argv)

    try:
        if args.command == "table":
            netlist = read(args.netlist, args.subckt)
            found, dummies = measures(netlist)
            print(markdown(summarize(found), dummies, netlist.others), end="")
        elif args.command == "drop":
            netlist = read(args.netlist, args.subckt)
            for supply, found in shared_drop(netlist, total=args.total_ma * 1e-3).items():
                together = sorted(value[0] * 1e3 for value in found.values())
                alone = sorted(value[1] * 1e3 for value in found.values())
                print(f"{supply}: {len(found)} stage-source terminals, drop with all drawing "
                      f"{together[0]:.2f} to {together[-1]:.2f} mV (median {np.median(together):.2f}), "
                      f"each alone {alone[0]:.3f} to {alone[-1]:.3f} mV")
        elif args.command == "short":
            counts = short(args.netlist, args.target)
            print(f"{args.target}: {counts['resistors']} resistors and {counts['capacitors']} capacitors dropped, "
                  f"{counts['nodes']} nodes renamed")
        else:
            result = cost(args.netlist, args.run, args.corner, args.temp, args.vctrl, args.stop)
            print(f"vctrl_v = {result['vctrl']}")
            for name, period in result["period_ps"].items():
                print(f"{name}: period_ps = {period:.2f}")
            print(f"supply_cost_pct = {result['supply_cost_pct']:.3f}")
    except SupplyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
