import argparse
import math
import pathlib
import re
import statistics
import sys

import klayout.db as kdb

from pestle import tech


class CheckError(Exception):
    pass


RING_LAYERS = ("tap", "li1", "met1")
DEVICE_LAYERS = ("diff", "poly")
ROUTING = ("li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
LABEL_DATATYPES = (tech.LABEL_DATATYPE, tech.PIN_DATATYPE, 20)
RINGS = ("A", "B")
STAGES = 13
FEEDBACK = STAGES - 1
RING_COVER = 0.5        # least share of the outer band that a ring must cover

# Minimum width per ring layer (difftap.1, li.1, m1.1), used as the depth of the band searched for cuts
BAND_DEPTH = {
    "tap": tech.BASE_WIDTH["tap"],
    "li1": tech.metal_rule("li1").width,
    "met1": tech.metal_rule("met1").width,
}


def node_names(ring):
    return [f"N{ring}{stage}" for stage in range(STAGES)]


# READING

def load(gds, cell_name):
    path = pathlib.Path(gds)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"can't read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(layout.cell(index).name for index in layout.each_top_cell())) or "none"
        raise CheckError(f"{path} has no cell {cell_name} (top cells: {names})")
    return layout, cell


def flat(layout, cell, name, own=False):
    """Merged shapes of a layer in nm, from the whole hierarchy or, with own, from the cell alone."""
    index = layout.find_layer(kdb.LayerInfo(*tech.layer(name)))
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.shapes(index) if own else cell.begin_shapes_rec(index))
    # Database units of the file may differ from pestle's 1 nm, so scale to nm.
    if abs(layout.dbu - tech.DBU_UM) > 1e-12:
        region.transform(kdb.ICplxTrans(layout.dbu / tech.DBU_UM))
    return region.merged()


def _to_nm(layout, point):
    scale = layout.dbu / tech.DBU_UM
    return kdb.Point(round(point.x * scale), round(point.y * scale))


# GUARD RING

def ring_gaps(layout, cell):
    """Cuts through the outermost loop on each ring layer, and the device shapes it leaves outside."""
    devices = kdb.Region()
    for name in DEVICE_LAYERS:
        devices += flat(layout, cell, name)
    if devices.is_empty():
        raise CheckError(f"cell {cell.name} holds no device shapes (diff, poly)")

    results = {}
    for name in RING_LAYERS:
        shapes = flat(layout, cell, name)
        if shapes.is_empty():
            raise CheckError(f"no guard ring found: nothing drawn on {name}")
        outline = shapes.bbox()
        depth = BAND_DEPTH[name]
        inner = outline.enlarged(-depth, -depth)
        if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
            raise CheckError(f"no guard ring found on {name}: its shapes span only {outline}")
        band = kdb.Region(outline) - kdb.Region(inner)
        covered = (band & shapes).area() / band.area()
        if covered < RING_COVER:
            raise CheckError(
                f"no guard ring found on {name}: the outermost shapes cover {100 * covered:.0f} % "
                f"of the edge of their bounding box"
            )

        # An opening counts as a cut when it runs across the whole band, from the outer edge to the inner one.
        outer_edge = kdb.Region(outline) - kdb.Region(outline.enlarged(-1, -1))
        inner_edge = kdb.Region(inner.enlarged(1, 1)) - kdb.Region(inner)
        openings = (band - shapes).merged()
        cuts = openings.interacting(outer_edge).interacting(inner_edge)
        outside = devices - kdb.Region(inner)
        results[name] = (cuts.count(), outside)
    return results


# WIRING LENGTH

def centre_line_nm(region):
    """Centre-line length of Manhattan wiring, as the long sides of its slabs.

    Each polygon is cut into horizontal slabs and, apart, into vertical ones, and
    the smaller sum of long sides is taken. That is exact for straight and bent
    wires of one width; a branch counts from the edge of its trunk, and a pad wider
    than its wire counts as wire of its own extent.
    """
    total = 0
    for polygon in region.merged().each():
        sums = []
        for mode in (kdb.Polygon.TD_simple, kdb.Polygon.TD_htrapezoids):
            pieces = polygon.decompose_trapezoids(mode)
            sums.append(sum(max(piece.bbox().width(), piece.bbox().height()) for piece in pieces))
        total += min(sums)
    return total


def node_labels(layout, cell, names):
    """Positions and layers of the node labels in the top cell itself."""
    wanted = {name.upper(): name for name in names}
    found = {name: [] for name in names}
    for metal in tech.METALS:
        number = tech.layer(metal)[0]
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(kdb.LayerInfo(number, datatype))
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                name = wanted.get(shape.text.string.upper())
                if name is not None:
                    found[name].append((metal, _to_nm(layout, shape.text.trans.disp)))
    missing = [name for name in names if not found[name]]
    if missing:
        raise CheckError(f"no label {', '.join(missing)} in the top cell {cell.name}")
    return found


def trace(regions, seeds):
    """Everything on li1 to met4 connected to the seed shapes through mcon and vias."""
    net = {name: kdb.Region() for name in ROUTING}
    for metal, region in seeds:
        net[metal] += region
    # Every pass that goes on adds at least one whole polygon, so the polygon count bounds the passes.
    passes = sum(region.count() for region in regions.values()) + 1
    areas = None
    for _ in range(passes):
        for position in range(1, len(ROUTING), 2):
            lower, cut, upper = ROUTING[position - 1], ROUTING[position], ROUTING[position + 1]
            net[cut] = (regions[cut].interacting(net[lower]) + regions[cut].interacting(net[upper])).merged()
            net[upper] = (net[upper] + regions[upper].interacting(net[cut])).merged()
            net[lower] = (net[lower] + regions[lower].interacting(net[cut])).merged()
        now = tuple(net[name].area() for name in ROUTING)
        if now == areas:
            return net
        areas = now
    raise CheckError("net tracing did not settle")


def hop_lengths(layout, cell):
    """Wiring length of every ring node in um, in all and in the top cell's own shapes, keyed by node name."""
    names = node_names("A") + node_names("B")
    labels = node_labels(layout, cell, names)
    regions = {name: flat(layout, cell, name) for name in ROUTING}
    own = {name: flat(layout, cell, name, own=True) for name in tech.METALS}

    lengths, top_lengths, nets = {}, {}, {}
    for name in names:
        seeds = []
        for metal, point in labels[name]:
            probe = kdb.Region(kdb.Box(point, point).enlarged(1, 1))
            under = regions[metal].interacting(probe)
            if under.is_empty():
                raise CheckError(f"label {name} at ({point.x / 1000:g}, {point.y / 1000:g}) um lies on no {metal}")
            seeds.append((metal, under))
        net = trace(regions, seeds)
        nets[name] = net
        lengths[name] = sum(centre_line_nm(net[metal]) for metal in tech.METALS) / 1000.0
        top_lengths[name] = sum(centre_line_nm(net[metal] & own[metal]) for metal in tech.METALS) / 1000.0

    # Two labels on one net make every length meaningless.
    for name, net in nets.items():
        for other in names:
            if other == name:
                continue
            for metal, point in labels[other]:
                if not net[metal].interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty():
                    raise CheckError(f"nodes {name} and {other} are one net in the layout")
    return lengths, top_lengths


# RATIOS

def ring_ratio(values, ring):
    names = node_names(ring)
    others = [values[name] for name in names[:FEEDBACK]]
    median = statistics.median(others)
    if not median > 0:
        raise CheckError(f"the median hop of ring {ring} is {median}, so no ratio can be taken")
    return values[names[FEEDBACK]] / median, median


def worse(ratios):
    """The ring whose ratio lies farthest from 1; ring A on a tie."""
    best_ring = None
    for ring in RINGS:
        if best_ring is None or abs(ratios[ring] - 1) > abs(ratios[best_ring] - 1):
            best_ring = ring
    return best_ring, ratios[best_ring]


# NETLIST CAPACITANCE

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise CheckError(f"can't read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def spice_lines(path):
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def node_of(net, names):
    """The ring node a netlist net belongs to, counting pieces named NODE__*."""
    upper = net.upper()
    base = upper.split("__", 1)[0]
    return names.get(base)


def node_capacitance(netlist):
    """Total capacitance in farads on every ring node; a capacitor between two nodes counts on both."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise CheckError(f"no netlist at {path}")
    names = {name.upper(): name for name in node_names("A") + node_names("B")}
    totals = {name: 0.0 for name in names.values()}
    seen = {name: 0 for name in names.values()}
    for line in spice_lines(path):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise CheckError(f"{path}: capacitor line without two nodes and a value: {line}")
        first, second = node_of(fields[1], names), node_of(fields[2], names)
        if first is None and second is None:
            continue
        value_field = fields[3]
        if "=" in value_field:
            value_field = value_field.split("=", 1)[1]
        value = spice_value(value_field)
        if not math.isfinite(value) or value < 0:
            raise CheckError(f"{path}: capacitor value {fields[3]} is not a capacitance")
        # A capacitor between two pieces of one node does not load it.
        if first == second:
            continue
        for node in {first, second} - {None}:
            totals[node] += value
            seen[node] += 1
    missing = [name for name in totals if seen[name] == 0]
    if missing:
        raise CheckError(f"{path} has no capacitance on {', '.join(missing)}")
    return totals


# COMMAND

def run(gds, cell_name, netlist=None, out=None):
    out = out or sys.stdout
    layout, cell = load(gds, cell_name)

    gaps = ring_gaps(layout, cell)
    for name, (count, outside) in gaps.items():
        print(f"guard ring on {name}: {count} gaps, {outside.count()} device shapes outside", file=out)
    lengths, top_lengths = hop_lengths(layout, cell)

    # The hops are the top cell's own wiring. Whole-net lengths also carry the tracks
    # inside the cells, about twice a hop, which would hide a feedback hop 25 % long.
    ratios = {}
    for ring in RINGS:
        feedback = f"N{ring}{FEEDBACK}"
        whole, median = ring_ratio(lengths, ring)
        print(f"ring {ring}: feedback {feedback} {lengths[feedback]:.3f} um of wiring with the cells' tracks, "
              f"median of the other nodes {median:.3f} um, ratio {whole:.4f}", file=out)
        ratios[ring], top_median = ring_ratio(top_lengths, ring)
        print(f"ring {ring}: hop wiring in the top cell, feedback {feedback} {top_lengths[feedback]:.3f} um, "
              f"median of the other nodes {top_median:.3f} um, ratio {ratios[ring]:.4f}", file=out)

    cap_ratios = None
    if netlist is not None:
        capacitance = node_capacitance(netlist)
        cap_ratios = {}
        for ring in RINGS:
            cap_ratios[ring], median = ring_ratio(capacitance, ring)
            print(f"ring {ring}: feedback N{ring}{FEEDBACK} {capacitance[f'N{ring}{FEEDBACK}'] * 1e15:.3f} fF, "
                  f"median of the other nodes {median * 1e15:.3f} fF, ratio {cap_ratios[ring]:.4f}", file=out)

    print(f"guard_ring_gaps = {max(count for count, _ in gaps.values())}", file=out)
    print(f"feedback_ratio = {worse(ratios)[1]:.4f}", file=out)
    if cap_ratios is not None:
        print(f"feedback_ratio_cap = {worse(cap_ratios)[1]:.4f}", file=out)

    outside = {name: region for name, (_, region) in gaps.items() if not region.is_empty()}
    if outside:
        name, region = next(iter(outside.items()))
        corner = region.bbox()
        raise CheckError(
            f"the guard ring on {', '.join(outside)} does not enclose every device: "
            f"{region.count()} shapes lie outside it on {name}, within ({corner.left / 1000:g}, "
            f"{corner.bottom / 1000:g}) to ({corner.right / 1000:g}, {corner.top / 1000:g}) um"
        )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pestle.layout_check",
                                     description="Guard ring gaps and feedback hop ratio of a ring layout.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", default="ring13")
    parser.add_argument("--netlist", help="extracted SPICE netlist for the ratio in capacitance")
    args = parser.parse_args(argv)
    try:
        run(args.gds, args.cell, args.netlist)
    except CheckError as error:
        print(f"layout_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
