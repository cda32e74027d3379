#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from pestle.ngspice import NgspiceError
from pestle.transient import TransientError, simulate

LOCK_TARGET = 500.0
LOCK_TOLERANCE = 0.5
LOCK_TRANSIENTS = 6

# Role of a stage device, told from its terminals: drain, gate, source as Magic writes them
RING_NODE = re.compile(r"^n[ab]\d+$", re.I)
P_INNER = re.compile(r"^x\d+_x[ab]_sp$", re.I)
N_INNER = re.compile(r"^x\d+_x[ab]_sn$", re.I)
TERMINAL = re.compile(r"xt\d+$")


def base(node):
    return node.split("__")[0]


def role(fields):
    drain, gate, source = (base(node) for node in fields[1:4])
    model = fields[5]
    ends = (drain, source)
    if RING_NODE.match(gate) and "pfet" in model and any(P_INNER.match(end) for end in ends):
        return "MPW"
    if RING_NODE.match(gate) and "nfet" in model and any(N_INNER.match(end) for end in ends):
        return "MNW"
    if gate.lower() == "vbp" and any(P_INNER.match(end) for end in ends):
        return "MPS"
    if gate.lower() == "vctrl" and any(N_INNER.match(end) for end in ends):
        return "MNS"
    return None


def variant(lines, collapse=None, mesh=None, scale=None, node_cap=0.0):
    """Rewrite an extracted ring13 netlist; returns the new lines and the devices scaled by role.

    collapse shorts every resistor of the nets whose base name matches; mesh merges only
    the inner nodes of those nets and keeps the resistors that end on a device terminal.
    """
    collapse = re.compile(rf"^({collapse})$", re.I) if collapse else None
    mesh = re.compile(rf"^({mesh})$", re.I) if mesh else None
    scale = scale or {}

    def node(name):
        net = base(name)
        if collapse and collapse.match(net):
            return net
        if mesh and mesh.match(net) and not TERMINAL.search(name):
            return net
        return name

    out, scaled = [], {}
    for line in lines:
        fields = line.split()
        if not fields or line.startswith(("*", ".", "+")):
            if line.startswith(".ends") and node_cap:
                out += [f"Cnode_{ring}{i} n{ring}{i} VSS {node_cap:g}f\n" for ring in "ab" for i in range(13)]
            out.append(line)
            continue
        kind = fields[0][0].upper()
        if kind in "RC":
            fields[1], fields[2] = node(fields[1]), node(fields[2])
            if fields[1] == fields[2]:
                continue
        elif kind == "X":
            name = role(fields)
            fields[1:5] = [node(term) for term in fields[1:5]]
            if name in scale:
                scaled[name] = scaled.get(name, 0) + 1
                fields = [re.sub(r"^w=([\d.]+)$", lambda m: f"w={float(m.group(1)) * scale[name]:g}", field)
                          for field in fields]
        out.append(" ".join(fields) + "\n")
    return out, scaled


def line(result):
    return (f"{result['corner']} {result['temp']} C, VCTRL {result['vctrl']:.4f} V: {result['f_mhz']:.2f} MHz, "
            f"{result['idd_ma']:.4f} mA, spacing {result['spacing_ps']:+.2f} ps")


def lock(netlist, folder, corner, temp, first, second):
    """Secant steps from two voltages until 500 MHz is within 0.5 MHz."""
    points = []
    vctrl = first
    for count in range(LOCK_TRANSIENTS):
        result = simulate(netlist, Path(folder) / f"{corner}_{temp}_{count:02d}", corner, temp, f"{vctrl:.4f}")
        print(line(result), flush=True)
        points.append(result)
        if abs(result["f_mhz"] - LOCK_TARGET) < LOCK_TOLERANCE:
            break
        if len(points) == 1:
            vctrl = second
            continue
        low, high = points[-2], points[-1]
        slope = (high["f_mhz"] - low["f_mhz"]) / (high["vctrl"] - low["vctrl"])
        vctrl = high["vctrl"] + (LOCK_TARGET - high["f_mhz"]) / slope
    return points


def scale_pairs(values):
    pairs = {}
    for value in values:
        name, _, factor = value.partition("=")
        if name not in ("MPW", "MNW", "MPS", "MNS"):
            raise SystemExit(f"--scale {value}: the role must be MPW, MNW, MPS or MNS")
        pairs[name] = float(factor)
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Speed experiments on the RC-extracted ring13.")
    commands = parser.add_subparsers(dest="command", required=True)

    rewrite = commands.add_parser("variant", help="write a changed copy of an extracted netlist")
    rewrite.add_argument("source")
    rewrite.add_argument("target")
    rewrite.add_argument("--collapse", help="regular expression of net names whose resistors are shorted")
    rewrite.add_argument("--mesh", help="regular expression of net names whose inner mesh nodes are merged")
    rewrite.add_argument("--scale", action="append", default=[], metavar="ROLE=FACTOR",
                         help="multiply W of every MPW, MNW, MPS or MNS finger, leaving its junctions as extracted")
    rewrite.add_argument("--node-cap", type=float, default=0.0, metavar="FF", help="capacitance added on every ring node")

    run = commands.add_parser("run", help="one transient at a fixed VCTRL")
    search = commands.add_parser("lock", help="secant search for 500 MHz")
    for command in (run, search):
        command.add_argument("netlist")
        command.add_argument("--run", required=True, help="run folder")
        command.add_argument("--corner", default="tt")
        command.add_argument("--temp", default="27")
    run.add_argument("--vctrl", required=True)
    run.add_argument("--stop", default="8n")
    search.add_argument("--start", type=float, nargs=2, required=True, metavar="V")

    args = parser.parse_args(argv)
    if args.command == "variant":
        lines = Path(args.source).read_text().splitlines(keepends=True)
        out, scaled = variant(lines, args.collapse, args.mesh, scale_pairs(args.scale), args.node_cap)
        Path(args.target).write_text("".join(out))
        dropped = sum(1 for text in lines if text[:1] in "Rr") - sum(1 for text in out if text[:1] in "Rr")
        print(f"{args.target}: {dropped} resistors shorted, scaled {scaled or 'nothing'}")
        return 0

    try:
        if args.command == "run":
            print(line(simulate(args.netlist, args.run, args.corner, args.temp, args.vctrl, args.stop)))
        else:
            lock(args.netlist, args.run, args.corner, args.temp, *args.start)
    except (TransientError, NgspiceError) as error:
        raise SystemExit(f"error: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
