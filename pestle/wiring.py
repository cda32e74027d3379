"""Wires, via stacks, pins and port labels on klayout.db, on the 5 nm grid."""

import math
import numbers

import klayout.db as kdb

from pestle import tech


class WiringError(ValueError):
    pass


class GridError(WiringError):
    pass


# UNITS

def to_nm(value, what="coordinate"):
    """Convert um to integer nm, refusing anything off the 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise WiringError(f"{what} must be a number in um, not {value!r}")
    if not math.isfinite(value):
        raise WiringError(f"{what} must be finite, not {value!r}")
    exact = float(value) * 1000.0
    nm = round(exact)
    if abs(exact - nm) > 1e-6 or nm % tech.GRID_NM:
        raise GridError(f"{what} {value!r} um is off the {tech.GRID_NM} nm grid")
    return nm


def _half_nm(value, what):
    """Half of a width, which must itself land on the grid."""
    nm = to_nm(value, what)
    if nm % (2 * tech.GRID_NM):
        raise GridError(
            f"{what} {value!r} um puts centred edges off the {tech.GRID_NM} nm grid; "
            f"use a multiple of {2 * tech.GRID_NM} nm"
        )
    return nm // 2


def _check_layout(layout):
    # All shapes are written in nm, so the layout must use a 1 nm database unit.
    if abs(layout.dbu - tech.DBU_UM) > 1e-12:
        raise WiringError(f"layout database unit is {layout.dbu} um; pestle needs {tech.DBU_UM} um")


def _index(cell, layer_spec):
    layout = cell.layout()
    _check_layout(layout)
    if isinstance(layer_spec, str):
        number, datatype = tech.layer(layer_spec)
    else:
        number, datatype = layer_spec
    return layout.layer(number, datatype)


def _as_box(box_spec, what="box"):
    """Accept a klayout Box (database units), a DBox (um) or an (x1, y1, x2, y2) tuple in um."""
    if isinstance(box_spec, kdb.Box):
        coords = [box_spec.left, box_spec.bottom, box_spec.right, box_spec.top]
        if any(value % tech.GRID_NM for value in coords):
            raise GridError(f"{what} {box_spec} has a corner off the {tech.GRID_NM} nm grid")
        if box_spec.empty() or box_spec.width() == 0 or box_spec.height() == 0:
            raise WiringError(f"{what} {box_spec} has no area")
        return kdb.Box(box_spec)
    if isinstance(box_spec, kdb.DBox):
        coords = (box_spec.left, box_spec.bottom, box_spec.right, box_spec.top)
    else:
        try:
            coords = tuple(box_spec)
        except TypeError:
            raise WiringError(f"{what} must be a Box, a DBox or four numbers in um") from None
        if len(coords) != 4:
            raise WiringError(f"{what} must have four coordinates, not {len(coords)}")
    x1, y1, x2, y2 = (to_nm(v, f"{what} coordinate") for v in coords)
    result = kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if result.width() == 0 or result.height() == 0:
        raise WiringError(f"{what} {coords} has no area")
    return result


def _centre_on_grid(box):
    grid = tech.GRID_NM
    x = (box.left + box.right) // 2 // grid * grid
    y = (box.bottom + box.top) // 2 // grid * grid
    return x, y


def min_width_nm(layer_name):
    if layer_name in tech.METAL_RULES:
        return tech.METAL_RULES[layer_name].width
    return tech.BASE_WIDTH.get(layer_name, 0)


# BOXES

def box(cell, layer, x1, y1, x2, y2):
    shape = _as_box((x1, y1, x2, y2))
    cell.shapes(_index(cell, layer)).insert(shape)
    return shape


# WIRES

def wire(cell, layer, points, width, extension=0.0):
    """Draw a Manhattan path of the given width and return its centreline length in um.

    Corners are filled by extending each segment by half the width at the
    joints. The free ends stop at the end points unless extension is given.
    """
    pts = []
    for point in points:
        x, y = (point.x, point.y) if isinstance(point, kdb.DPoint) else point
        pts.append((to_nm(x, "wire x"), to_nm(y, "wire y")))
    if len(pts) < 2:
        raise WiringError("a wire needs at least two points")
    half = _half_nm(width, "wire width")
    minimum = min_width_nm(layer)
    if 2 * half < minimum:
        raise WiringError(f"wire width {width} um is under the {layer} minimum of {minimum / 1000} um")
    end = to_nm(extension, "wire extension")
    if end < 0:
        raise WiringError("wire extension can't be negative")

    length = 0
    region = kdb.Region()
    last = len(pts) - 2
    for number, ((xa, ya), (xb, yb)) in enumerate(zip(pts, pts[1:])):
        if xa != xb and ya != yb:
            raise WiringError(f"wire segment ({xa / 1000}, {ya / 1000}) to ({xb / 1000}, {yb / 1000}) is diagonal")
        if xa == xb and ya == yb:
            raise WiringError(f"wire repeats the point ({xa / 1000}, {ya / 1000})")
        length += abs(xb - xa) + abs(yb - ya)
        start_ext = end if number == 0 else half
        stop_ext = end if number == last else half
        if xa == xb:
            low, high = (ya, yb) if ya < yb else (yb, ya)
            low_ext, high_ext = (start_ext, stop_ext) if ya < yb else (stop_ext, start_ext)
            region.insert(kdb.Box(xa - half, low - low_ext, xa + half, high + high_ext))
        else:
            low, high = (xa, xb) if xa < xb else (xb, xa)
            low_ext, high_ext = (start_ext, stop_ext) if xa < xb else (stop_ext, start_ext)
            region.insert(kdb.Box(low - low_ext, ya - half, high + high_ext, ya + half))

    shapes = cell.shapes(_index(cell, layer))
    for polygon in region.merged().each():
        shapes.insert(polygon)
    return length / 1000.0


# VIA STACKS

def _fit(enclosure, margin_x, margin_y, long_axis):
    """Smallest margins (x, y) that meet an enclosure; None for a free margin."""
    options = [(enclosure.ends, enclosure.sides), (enclosure.sides, enclosure.ends)]
    if long_axis == "y":
        options.reverse()
    best = None
    for need_x, need_y in options:
        if margin_x is not None and margin_x < need_x:
            continue
        if margin_y is not None and margin_y < need_y:
            continue
        got = (need_x if margin_x is None else margin_x, need_y if margin_y is None else margin_y)
        if best is None or got[0] + got[1] < best[0] + best[1]:
            best = got
    return best


def _extent(count, cut):
    return count * cut.size + (count - 1) * cut.spacing


def _max_count(span, cut):
    if span is None:
        return 1
    return max(0, (span + cut.spacing) // (cut.size + cut.spacing))


def _plan_level(cut, lower, upper, width, height, long_axis):
    """Choose the cut array of one level and the pad each of its layers needs."""
    best = None
    for nx in range(_max_count(width, cut), 0, -1):
        for ny in range(_max_count(height, cut), 0, -1):
            if best is not None and nx * ny <= best[0] * best[1]:
                break
            ax, ay = _extent(nx, cut), _extent(ny, cut)
            mx = None if width is None else (width - ax) // 2
            my = None if height is None else (height - ay) // 2
            if (mx is not None and mx < 0) or (my is not None and my < 0):
                continue
            fits = [_fit(cut.enclosure(name), mx, my, long_axis) for name in (lower, upper)]
            if None in fits:
                continue
            pads = {name: (ax + 2 * fx, ay + 2 * fy) for name, (fx, fy) in zip((lower, upper), fits)}
            best = (nx, ny, pads)
    if best is None:
        raise WiringError(
            f"no {cut.name} cut fits between {lower} and {upper} in a "
            f"{_fmt(width)} by {_fmt(height)} um landing"
        )
    return best


def _fmt(nm):
    return "free" if nm is None else f"{nm / 1000:g}"


def _even_up(nm):
    step = 2 * tech.GRID_NM
    return -(-nm // step) * step


def _grow_to_area(size, area, long_axis, fixed):
    """Lengthen a centred pad until it has the area; the long axis grows first."""
    w, h = size
    if w * h >= area:
        return w, h
    grow_x = long_axis == "x"
    if fixed[0] and not fixed[1]:
        grow_x = False
    elif fixed[1] and not fixed[0]:
        grow_x = True
    if grow_x:
        w = _even_up(-(-area // h))
    else:
        h = _even_up(-(-area // w))
    return w, h


def via_stack(cell, x, y, bottom, top, width=None, height=None, long_axis="x", implant=None):
    """Draw the cuts and landing pads from bottom to top, centred at (x, y).

    width and height give the landing size in um shared by every level;
    left out, a level gets the smallest pad that holds one cut. Each level
    holds as many cuts as fit with the kit's enclosures, the larger one on
    two opposite sides (along long_axis when there is a choice). Pads are
    grown to the minimum width and area of their layer. bottom may be poly,
    diff or tap for a licon1 level; poly also gets its npc, and diff or tap
    gets implant (nsdm or psdm) when it is given.
    Returns the drawn box per layer; a cut layer's box is its array's extent.
    """
    cx, cy = to_nm(x, "via x"), to_nm(y, "via y")
    if long_axis not in ("x", "y"):
        raise WiringError(f"long_axis must be 'x' or 'y', not {long_axis!r}")
    low, high = tech.stack_index(bottom), tech.stack_index(top)
    if top in tech.CONTACTED:
        raise WiringError(f"top layer {top!r} must be a metal")
    if high <= low:
        raise WiringError(f"top layer {top} must lie above bottom layer {bottom}")
    if implant is not None and (bottom not in ("diff", "tap") or implant not in ("nsdm", "psdm")):
        raise WiringError("implant is nsdm or psdm, and only for a diff or tap bottom")
    span_x = None if width is None else 2 * _half_nm(width, "via width")
    span_y = None if height is None else 2 * _half_nm(height, "via height")

    names = [bottom] + list(tech.STACK[low + 1:high + 1])
    pads = {name: [0, 0] for name in names}
    arrays = []
    for lower, upper in zip(names, names[1:]):
        cut = tech.CUT_RULES[tech.CUT_ABOVE["base" if lower in tech.CONTACTED else lower]]
        nx, ny, need = _plan_level(cut, lower, upper, span_x, span_y, long_axis)
        arrays.append((cut, nx, ny))
        for name, (w, h) in need.items():
            pads[name][0] = max(pads[name][0], w)
            pads[name][1] = max(pads[name][1], h)

    drawn = {}
    for name in names:
        w, h = pads[name]
        if span_x is not None:
            w = max(w, span_x)
        if span_y is not None:
            h = max(h, span_y)
        minimum = _even_up(min_width_nm(name))
        w, h = max(w, minimum), max(h, minimum)
        area = tech.METAL_RULES[name].area if name in tech.METAL_RULES else tech.BASE_AREA.get(name, 0)
        w, h = _grow_to_area((w, h), area, long_axis, (span_x is not None, span_y is not None))
        pad = kdb.Box(cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2)
        cell.shapes(_index(cell, name)).insert(pad)
        drawn[name] = pad

    for cut, nx, ny in arrays:
        pitch = cut.size + cut.spacing
        left = cx - _extent(nx, cut) // 2
        bottom_edge = cy - _extent(ny, cut) // 2
        shapes = cell.shapes(_index(cell, cut.name))
        for i in range(nx):
            for j in range(ny):
                x0, y0 = left + i * pitch, bottom_edge + j * pitch
                shapes.insert(kdb.Box(x0, y0, x0 + cut.size, y0 + cut.size))
        drawn[cut.name] = kdb.Box(left, bottom_edge, left + _extent(nx, cut), bottom_edge + _extent(ny, cut))

    if bottom == "poly":
        grow = tech.NPC_ENCLOSURE
        licon = drawn["licon1"]
        w = max(_even_up(licon.width() + 2 * grow), _even_up(tech.NPC_WIDTH))
        h = max(_even_up(licon.height() + 2 * grow), _even_up(tech.NPC_WIDTH))
        npc = kdb.Box(cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2)
        cell.shapes(_index(cell, "npc")).insert(npc)
        drawn["npc"] = npc
    elif implant is not None:
        base = drawn[bottom]
        w = base.width() + 2 * tech.IMPLANT_ENCLOSURE
        h = base.height() + 2 * tech.IMPLANT_ENCLOSURE
        w, h = _grow_to_area((w, h), tech.IMPLANT_AREA, long_axis, (False, False))
        region = kdb.Box(cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2)
        cell.shapes(_index(cell, implant)).insert(region)
        drawn[implant] = region

    return drawn


# PINS AND LABELS

def pin(cell, layer, box_spec, name):
    """Draw the metal, its pin-purpose twin and the port text, so Magic and KLayout both see the port."""
    if not name:
        raise WiringError("a pin needs a name")
    shape = _as_box(box_spec, "pin box")
    cell.shapes(_index(cell, layer)).insert(shape)
    cell.shapes(_index(cell, tech.pin_layer(layer))).insert(shape)
    x, y = _centre_on_grid(shape)
    # Magic reads a port from text on the pin purpose and KLayout from the label purpose, so both get it.
    for purpose in (tech.label_layer(layer), tech.pin_layer(layer)):
        cell.shapes(_index(cell, purpose)).insert(kdb.Text(name, kdb.Trans(x, y)))
    return shape


def label(cell, layer, x, y, text):
    if not text:
        raise WiringError("a label needs text")
    position = kdb.Trans(to_nm(x, "label x"), to_nm(y, "label y"))
    return cell.shapes(_index(cell, tech.label_layer(layer))).insert(kdb.Text(text, position))
