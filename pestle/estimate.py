"""Wiring that ring13 adds to the delay cell, estimated from the drawn cell and the kit's extraction numbers."""

import argparse
import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from pestle import tech

METAL_PLANES = {"met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4"}
RING_PINS = ("INA", "INB")
TAP_PINS = ("TAPA", "TAPB")
HOP_LAYER = "met2"
TAP_LAYER = "met4"
ROUTES_PER_PITCH = 4
TOP_CELLS = tuple(range(7))
BOTTOM_CELLS = tuple(range(7, 13))


class EstimateError(ValueError):
    pass


# KIT CAPACITANCE

@dataclass(frozen=True)
class MetalCap:
    """Capacitance of one metal in Magic's units: aF/um2 for area, aF/um for fringe.

    The sidewall coupling per um of two parallel edges is sidewall / (spacing + offset),
    which is how Magic applies a defaultsidewall line.
    """

    layer: str
    area: float
    fringe: float
    sidewall: float
    offset: float
    source: dict = field(default_factory=dict, compare=False)

    def ground_per_um(self, width):
        return self.area * width + 2 * self.fringe

    def coupling_per_um(self, spacing):
        if spacing <= 0:
            raise EstimateError(f"{self.layer}: spacing must be positive, not {spacing}")
        return self.sidewall / (spacing + self.offset)

    def ground(self, length, width):
        """Area and fringe to substrate of a straight wire with its two ends, in F."""
        return (self.area * length * width + self.fringe * 2 * (length + width)) * 1e-18

    def coupling(self, length, spacing):
        """Sidewall coupling of a straight wire to one parallel neighbour along its length, in F."""
        return self.coupling_per_um(spacing) * length * 1e-18


def tech_file(kit=tech.KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EstimateError("PDK_ROOT is not set, so the kit's Magic tech file can't be found")
    return Path(root) / kit / "libs.tech" / "magic" / f"{kit}.tech"


def shown_path(path):
    """A tech file's path as a report prints it, from $PDK_ROOT when the file lies in the kit."""
    root = os.environ.get("PDK_ROOT")
    if root:
        for turn in (Path.absolute, Path.resolve):
            inside, kit = turn(Path(path)), turn(Path(root))
            if inside.is_relative_to(kit):
                return f"$PDK_ROOT/{inside.relative_to(kit)}"
    return str(path)


def _extract_section(lines, path):
    start = None
    for number, line in enumerate(lines):
        word = line.split("#", 1)[0].strip()
        if start is None and word == "extract":
            start = number + 1
        elif start is not None and word == "end":
            return lines[start:number], start
    raise EstimateError(f"{path}: no extract section")


def _variants(word):
    return {name.strip() for name in word.split(",") if name.strip()}


def read_caps(path=None):
    """Area, fringe and sidewall numbers of met1 to met4 from the first extract style, default variant."""
    path = Path(path) if path else tech_file()
    if not path.exists():
        raise EstimateError(f"{path}: no such Magic tech file")
    lines = path.read_text(errors="replace").splitlines()
    section, first = _extract_section(lines, path)

    style = None
    variant = None
    active = True
    units = cscale = None
    found = {layer: {} for layer in METAL_PLANES}
    planes = {plane: layer for layer, plane in METAL_PLANES.items()}
    for number, line in enumerate(section, first + 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key = words[0]
        if key == "style":
            if style is not None:
                break
            style = words[1]
            # the first listed variant is the one Magic loads for the bare style name
            listed = words[3] if len(words) > 3 and words[2] == "variants" else "()"
            variant = listed.split(",")[0].strip()
            continue
        if key == "variants":
            active = words[1] == "*" or variant in _variants(words[1])
            continue
        if not active:
            continue
        if key == "units":
            units = words[1]
        elif key == "cscale":
            cscale = words[1]
        elif key in ("defaultareacap", "defaultperimeter") and len(words) == 4 and words[2] in planes:
            name = "area" if key == "defaultareacap" else "fringe"
            _keep(found[planes[words[2]]], name, _number(words[3], number, line, path), number, line, path)
        elif key == "defaultsidewall" and len(words) in (4, 5) and words[2] in planes:
            layer = found[planes[words[2]]]
            _keep(layer, "sidewall", _number(words[3], number, line, path), number, line, path)
            offset = _number(words[4], number, line, path) if len(words) == 5 else 0.0
            layer["offset"] = (offset, number, line.strip())

    if style is None:
        raise EstimateError(f"{path}: the extract section has no style")
    if units != "microns":
        raise EstimateError(f"{path}: extract style {style} does not state 'units microns'")
    if cscale not in (None, "1"):
        raise EstimateError(f"{path}: extract style {style} has cscale {cscale}; only 1 is handled")

    caps = {}
    for layer, values in found.items():
        missing = [name for name in ("area", "fringe", "sidewall") if name not in values]
        if missing:
            raise EstimateError(f"{path}: no {', '.join(missing)} capacitance for {METAL_PLANES[layer]} "
                                f"in extract style {style}{variant} (defaultareacap, defaultperimeter, "
                                "defaultsidewall)")
        caps[layer] = MetalCap(layer, values["area"][0], values["fringe"][0], values["sidewall"][0],
                               values["offset"][0],
                               source={name: (path, values[name][1], values[name][2])
                                       for name in ("area", "fringe", "sidewall")})
    return caps


def _number(word, number, line, path):
    try:
        return float(word)
    except ValueError:
        raise EstimateError(f"{path}:{number}: {word!r} is not a number ({line.strip()})") from None


def _keep(values, name, value, number, line, path):
    if name in values:
        raise EstimateError(f"{path}:{number}: a second {name} line for the same metal ({line.strip()})")
    values[name] = (value, number, line.strip())


# DRAWN CELL

@dataclass(frozen=True)
class CellGeometry:
    path: Path
    name: str
    width: float                # cell pitch, um
    height: float
    ring_pins: dict             # INA, INB: (x, y, height) in um from the lower left corner
    tap_pins: dict              # TAPA, TAPB: (x, y) in um
    track_spacing: float        # smallest met2 gap beside a ring track, um


def _texts(cell, layer_pair, name):
    index = cell.layout().find_layer(*layer_pair)
    if index is None:
        return []
    return [shape.text.trans.disp for shape in cell.shapes(index).each(kdb.Shapes.STexts)
            if shape.text.string == name]


def _pin_box(cell, layer, name, path):
    points = _texts(cell, tech.label_layer(layer), name) + _texts(cell, tech.pin_layer(layer), name)
    if not points:
        raise EstimateError(f"{path}: cell {cell.name} has no {name} pin (no {layer} label {name})")
    index = cell.layout().find_layer(*tech.pin_layer(layer))
    boxes = [] if index is None else [shape.bbox() for shape in cell.shapes(index).each()
                                      if not shape.is_text()]
    for point in points:
        for box in boxes:
            if box.contains(point):
                return box
    raise EstimateError(f"{path}: cell {cell.name} labels {name} on {layer}, but no {layer} pin box lies under "
                        "the label")


def _gaps(cell, track_box):
    """Vertical gaps from a ring track to the nearest other met2 above and below it."""
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(HOP_LAYER))
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    own = region.interacting(kdb.Region(track_box))
    span = own.bbox()
    gaps = []
    for polygon in (region - own).each():
        box = polygon.bbox()
        if box.right <= span.left or box.left >= span.right:
            continue
        if box.bottom >= track_box.top:
            gaps.append(box.bottom - track_box.top)
        elif box.top <= track_box.bottom:
            gaps.append(track_box.bottom - box.top)
    return gaps


def read_cell(path, name="delay_cell"):
    path = Path(path)
    if not path.exists():
        raise EstimateError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise EstimateError(f"{path}: not a readable GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise EstimateError(f"{path}: no cell {name} (cells: {names})")
    frame = cell.bbox()
    if frame.empty():
        raise EstimateError(f"{path}: cell {name} is empty")
    dbu = layout.dbu

    ring, spacing = {}, []
    for pin in RING_PINS:
        box = _pin_box(cell, HOP_LAYER, pin, path)
        ring[pin] = ((box.center().x - frame.left) * dbu, (box.center().y - frame.bottom) * dbu,
                     box.height() * dbu)
        spacing += _gaps(cell, box)
    if not spacing:
        raise EstimateError(f"{path}: no {HOP_LAYER} beside the ring tracks of {name}, so the hop spacing "
                            "can't be read from the drawing")
    taps = {}
    for pin in TAP_PINS:
        box = _pin_box(cell, "met3", pin, path)
        taps[pin] = ((box.center().x - frame.left) * dbu, (box.center().y - frame.bottom) * dbu)
    return CellGeometry(path, name, frame.width() * dbu, frame.height() * dbu, ring, taps, min(spacing) * dbu)


# RING13 WIRING

@dataclass(frozen=True)
class Wiring:
    cell: CellGeometry
    caps: dict
    gap: float
    hop_width: float
    hop_length: float
    hop_ground: float           # F, per ring node
    hop_coupling: float         # F, to one neighbour
    tap_width: float
    tap_pitch: float
    tap_length: float
    tap_ground: float           # F, per tap line
    tap_coupling: float         # F, to the shield on one side
    tap_order: tuple            # deck line names, left to right along the bottom edge

    @property
    def hop_spacing(self):
        return self.cell.track_spacing

    @property
    def hop_total(self):
        """Ground plus both neighbours, which are bias or supply lines and count as ground."""
        return self.hop_ground + 2 * self.hop_coupling

    @property
    def tap_total(self):
        """Ground plus the shields on both sides."""
        return self.tap_ground + 2 * self.tap_coupling

    @property
    def tap_spacing(self):
        return self.tap_pitch - self.tap_width


def tap_order(cell):
    """Tap lines along the bottom edge, left to right.

    The top row holds cells 0 to 6 in columns 1 to 7, and the bottom row holds
    cells 12 to 7 in columns 2 to 7, rotated by 180 degrees, with its spare
    dummy in column 1. Each column carries the routes of its bottom cell and
    of the cell above it, in the x order of their drawn TAP pins.
    """
    pitch = cell.width
    order = []
    for column in range(1, 8):
        routes = []
        top = TOP_CELLS[column - 1]
        for pin, (x, _) in cell.tap_pins.items():
            routes.append((x, _line(pin, top)))
        if column >= 2:
            bottom = BOTTOM_CELLS[7 - column]
            for pin, (x, _) in cell.tap_pins.items():
                routes.append((pitch - x, _line(pin, bottom)))
        order += [name for _, name in sorted(routes)]
    return tuple(order)


def _line(pin, index):
    return f"TAP{index}" if pin == "TAPA" else f"TAPB{index}"


def estimate(gds, cell_name="delay_cell", gap=1.0, caps=None):
    if gap < 0:
        raise EstimateError(f"row gap must not be negative, not {gap}")
    cell = read_cell(gds, cell_name)
    caps = caps or read_caps()

    # Every hop is drawn to the longest turning hop of either ring. The bottom row holds
    # one active cell fewer and is centred under the top row, so both turning hops also
    # run half a cell pitch sideways, and the feedback hop is no longer than the other.
    hop_length = max(2 * y + gap for _, y, _ in cell.ring_pins.values()) + cell.width / 2
    hop_width = max(height for _, _, height in cell.ring_pins.values())
    metal = caps[HOP_LAYER]
    hop_ground = metal.ground(hop_length, hop_width)
    hop_coupling = metal.coupling(hop_length, cell.track_spacing)

    # Routes from the top row are the longest, and all are padded to them. A VSS shield
    # runs between every two routes, because routes that couple to each other move their
    # edges by several ps each, by how far their neighbours' edges lie in time.
    tap_length = max(y for _, y in cell.tap_pins.values()) + gap + cell.height
    rule = tech.metal_rule(TAP_LAYER)
    tap_pitch = cell.width / (2 * ROUTES_PER_PITCH)
    if tap_pitch - rule.width_um < rule.spacing_um - 1e-9:
        raise EstimateError(f"{ROUTES_PER_PITCH} {TAP_LAYER} routes of {rule.width_um} um and their shields "
                            f"don't fit in a cell pitch of {cell.width} um")
    metal = caps[TAP_LAYER]
    return Wiring(cell, caps, gap, hop_width, hop_length, hop_ground, hop_coupling,
                  rule.width_um, tap_pitch, tap_length, metal.ground(tap_length, rule.width_um),
                  metal.coupling(tap_length, tap_pitch - rule.width_um), tap_order(cell))


# REPORTS

def values(wiring):
    cell = wiring.cell
    rows = [("cell_pitch_um", f"{cell.width:.3f}"), ("cell_height_um", f"{cell.height:.3f}")]
    for pin, (x, y, _) in cell.ring_pins.items():
        rows.append((f"{pin.lower()}_y_um", f"{y:.3f}"))
    for pin, (x, y) in cell.tap_pins.items():
        rows += [(f"{pin.lower()}_x_um", f"{x:.3f}"), (f"{pin.lower()}_y_um", f"{y:.3f}")]
    rows += [
        ("gap_um", f"{wiring.gap:.3f}"),
        ("hop_layer", HOP_LAYER),
        ("hop_width_um", f"{wiring.hop_width:.3f}"),
        ("hop_spacing_um", f"{wiring.hop_spacing:.3f}"),
        ("hop_length_um", f"{wiring.hop_length:.3f}"),
        ("hop_ground_ff", f"{wiring.hop_ground * 1e15:.4f}"),
        ("hop_coupling_ff", f"{wiring.hop_coupling * 1e15:.4f}"),
        ("hop_ff", f"{wiring.hop_total * 1e15:.4f}"),
        ("tap_route_layer", TAP_LAYER),
        ("tap_route_width_um", f"{wiring.tap_width:.3f}"),
        ("tap_route_pitch_um", f"{wiring.tap_pitch:.3f}"),
        ("tap_route_length_um", f"{wiring.tap_length:.3f}"),
        ("tap_route_ground_ff", f"{wiring.tap_ground * 1e15:.4f}"),
        ("tap_route_coupling_ff", f"{wiring.tap_coupling * 1e15:.4f}"),
        ("tap_route_ff", f"{wiring.tap_total * 1e15:.4f}"),
        ("tap_route_order", " ".join(wiring.tap_order)),
    ]
    return rows


def markdown(wiring, command):
    cell = wiring.cell
    hop, tap = wiring.caps[HOP_LAYER], wiring.caps[TAP_LAYER]
    lines = [
        "# Wiring estimate of ring13",
        "",
        f"Generated by pestle/estimate.py for the command `{command}`. Do not edit.",
        "",
        f"Cell {cell.name} read from {cell.path}. Capacitances from the extract section of "
        f"{shown_path(hop.source['area'][0])} (aF/um2 for area, aF/um for fringe, sidewall coefficient over spacing "
        "plus offset in um).",
        "",
        "| quantity | value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value} |" for name, value in values(wiring) if name != "tap_route_order"]
    lines += ["", "| metal | area (aF/um2) | fringe (aF/um) | sidewall | offset (um) | tech file lines (area, fringe, "
              "sidewall) |",
              "|---|---|---|---|---|---|"]
    for metal in (hop, tap):
        numbers = ", ".join(str(metal.source[name][1]) for name in ("area", "fringe", "sidewall"))
        lines.append(f"| {metal.layer} | {metal.area} | {metal.fringe} | {metal.sidewall} | {metal.offset} | "
                     f"{numbers} |")
    lines += [
        "",
        "## Assumptions",
        "",
        f"- The top row holds cells 0 to 6, the bottom row cells 7 to 12 rotated by 180 degrees, with the rows "
        f"{wiring.gap:g} um apart at their VSS edges. A turning hop is twice the ring pin height plus the gap, and "
        f"every hop of both rings is drawn to the longest, {wiring.hop_length:.3f} um.",
        f"- A hop is {HOP_LAYER}, as wide as the drawn ring pins ({wiring.hop_width:.3f} um), with a quiet "
        f"neighbour on each side at the smallest {HOP_LAYER} gap drawn beside a ring track in the cell "
        f"({wiring.hop_spacing:.3f} um). Both couplings are added to ground on every ring node.",
        f"- Each tap line runs on {TAP_LAYER} ({wiring.tap_width:.3f} um) from its TAP pin to the bottom edge, "
        f"padded to the top row's length. Routes sit at {ROUTES_PER_PITCH} per cell pitch, two from each bottom "
        f"cell and two from the cell above it, with a VSS shield between every two routes "
        f"({wiring.tap_pitch:.3f} um from route to shield). Each line's coupling to its two shields is added to "
        f"ground, so every line carries {wiring.tap_total * 1e15:.4f} fF.",
        "- The routes run in the order below, which matters only for a deck that couples neighbouring routes.",
        "- Fringe to substrate is counted in full on both edges, and the routes over the cells are taken over "
        "substrate, not over the cells' lower metals.",
        "",
        "Order along the bottom edge, left to right: VSS " + " ".join(wiring.tap_order) + " VSS",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pestle.estimate",
                                     description="wiring that ring13 adds to the delay cell")
    parser.add_argument("--gds", type=Path, default=Path("build/gds/delay_cell.gds"))
    parser.add_argument("--cell", default="delay_cell")
    parser.add_argument("--gap", type=float, default=1.0, help="gap between the rows in um")
    args = parser.parse_args(argv)
    try:
        wiring = estimate(args.gds, args.cell, args.gap)
    except EstimateError as error:
        raise SystemExit(f"estimate: {error}")
    for name, value in values(wiring):
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
