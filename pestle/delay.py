import numbers
import pathlib
from dataclasses import dataclass, field

import klayout.db as kdb

from pestle import magic, tech, wiring

NFET = "nfet_01v8"
PFET = "pfet_01v8"

CSINV_DEVICES = ("MPS", "MPW", "MNW", "MNS")
DELAY_DEVICES = CSINV_DEVICES + ("MPX", "MNX", "MPT", "MNT", "MPC", "MNC")

BIAS_DEVICES = ("MPB", "MNB", "MPD", "MND")
CLOCK_DEVICES = ("MPK1", "MNK1", "MPK2", "MNK2")

CSINV_PORTS = ("IN", "OUT", "VCTRL", "VBP", "VDD", "VSS")
BIAS_PORTS = ("VCTRL", "VBP", "VDD", "VSS")
DELAY_PORTS = ("INA", "INB", "OUTA", "OUTB", "TAPA", "TAPB", "CKA", "CKB", "VCTRL", "VBP", "VDD", "VSS")
CLOCK_PORTS = ("IN", "OUT", "VCTRL", "VBP", "VDD", "VSS")

# DIMENSIONS IN NM
EDGE = 200              # device diffusion to the left and right cell edges
GAP = 300               # diffusion to diffusion between columns
RAIL = 480
TAP_HEIGHT = 270
TAP_INSET = 180         # tap to the top and bottom edges, inside the n-well enclosure
TAP_END = 200           # tap to the left and right edges
TAP_GAP = 300           # tap to device diffusion
TRACK = 320
TRACK_PITCH = 500
RING_TRACK = 140        # ring node tracks of the delay cell
RING_PITCH = 600        # ring track centre to the neighbouring bias track centre
CHANNEL_MARGIN = 350    # gate contact to the nearest track centre
GATE_WIRE = 170
DRAIN_WIRE = 290
LANDING = 250           # gate centre to the via landing of its input
STUB = 230              # drain centre to the contact of a clock-inverter input stub
COMB = 200              # met1 bar joining the drain stripes of a device with several
PIN_LENGTH = 500
PIN_PAD = 500

# The kit's generators alternate the gate contacts of a multi-finger device
# between both ends when L is under this length (min_allc in sky130A.tcl).
ROW_CONTACT_LENGTH = 260

# Small-device columns of the delay cell, left to right. The stage sources stand
# in a band of their own above them, so the ring tracks run only as far as these
# columns reach.
SMALL_COLUMNS = (
    ("W", "A"), ("W", "B"),
    ("X", "B"), ("X", "A"),
    ("T", "A"), ("C", "A"), ("T", "B"), ("C", "B"),
)
RING_SPACING = 1000     # ring track A to ring track B, centre to centre
BIAS_MARGIN = 400       # source gate row to the nearest bias track centre
STRAP_INSET = 400       # VSS strap landings to the top and bottom edges
RISER_CLEAR = 400       # VDD riser to the p sources
RISER_EDGE = 300        # VDD riser to the right edge
RISER_WIDTH = 580
RISER_HEIGHT = 3000     # landing at the top of the VDD riser
RISER_LIFT = 5000       # p-source band's bottom to the landing, above the row hops' jogs


class SizeError(ValueError):
    pass


class LayoutError(RuntimeError):
    pass


# SIZES

@dataclass(frozen=True)
class Mos:
    w: float            # total width in um, as in the schematic
    l: float
    nf: int = 1

    @property
    def finger(self):
        return round(self.w / self.nf, 6)


def device_kind(name):
    if name.startswith("MP"):
        return PFET
    if name.startswith("MN"):
        return NFET
    raise SizeError(f"device {name!r} is neither an MP... nor an MN... name")


def _as_mos(name, value):
    if isinstance(value, Mos):
        return value
    if isinstance(value, dict):
        try:
            return Mos(value["w"], value["l"], value.get("nf", 1))
        except KeyError as error:
            raise SizeError(f"{name}: size needs {error.args[0]}") from None
    try:
        return Mos(*value)
    except TypeError:
        raise SizeError(f"{name}: size must be (W, L, nf) in um, not {value!r}") from None


def _nm(name, what, value):
    try:
        return wiring.to_nm(value, what)
    except wiring.GridError:
        raise SizeError(f"{name}: {what} = {value} um is off the {tech.GRID_NM} nm grid") from None
    except wiring.WiringError:
        raise SizeError(f"{name}: {what} must be a number in um, not {value!r}") from None


def check_sizes(sizes, names):
    """Return {name: Mos} for the given device names, or raise SizeError.

    Every check runs before anything is drawn, so a bad table leaves no file behind.
    """
    missing = [name for name in names if name not in sizes]
    if missing:
        raise SizeError(f"size table lacks {', '.join(missing)}")
    known = set(DELAY_DEVICES + BIAS_DEVICES + CLOCK_DEVICES)
    extra = sorted(set(sizes) - known)
    if extra:
        raise SizeError(f"size table has unknown devices {', '.join(extra)}; known: {', '.join(sorted(known))}")

    checked = {}
    for name in names:
        size = _as_mos(name, sizes[name])
        device = magic.DEVICES[device_kind(name)]
        if isinstance(size.nf, bool) or not isinstance(size.nf, numbers.Integral) or size.nf < 1:
            raise SizeError(f"{name}: nf must be a positive integer, not {size.nf!r}")
        total = _nm(name, "W", size.w)
        length = _nm(name, "L", size.l)
        if total % size.nf or (total // size.nf) % tech.GRID_NM:
            raise SizeError(
                f"{name}: W/nf = {size.w}/{size.nf} um is off the {tech.GRID_NM} nm grid, "
                f"so the drawn finger would not match the schematic"
            )
        finger = total // size.nf
        if finger < round(device.wmin * 1000):
            raise SizeError(
                f"{name}: W/nf = {finger / 1000:g} um is under the kit minimum of {device.wmin} um "
                f"for {device.kind}"
            )
        if length < round(device.lmin * 1000):
            raise SizeError(f"{name}: L = {size.l} um is under the kit minimum of {device.lmin} um for {device.kind}")
        checked[name] = Mos(total / 1000, length / 1000, int(size.nf))
    return checked


def drawn_size(size):
    """The size that the kit's generator draws for a checked size.

    The generator centres every finger on Magic's 5 nm grid, so a finger width
    or a length that is an odd multiple of 5 nm comes out 5 nm larger.
    """
    def centred(um):
        nm = round(um * 1000)
        return (nm + nm % (2 * tech.GRID_NM)) / 1000

    finger = centred(size.finger)
    return Mos(round(finger * size.nf, 6), centred(size.l), size.nf)


# DEVICE FOOTPRINTS

def _um(nm):
    return nm / 1000.0


def _snap(nm):
    return nm // tech.GRID_NM * tech.GRID_NM


def _region(cell, layer_name):
    layout = cell.layout()
    index = layout.find_layer(kdb.LayerInfo(*tech.layer(layer_name)))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _boxes(cell, layer_name):
    return sorted((polygon.bbox() for polygon in _region(cell, layer_name).each()),
                  key=lambda box: (box.left, box.bottom))


@dataclass
class Footprint:
    """Where a generated device has its diffusion, gates, contacts and wells, in the parent's nm."""

    name: str
    kind: str
    size: Mos
    cell: object
    diff: kdb.Box
    stripes: list       # met1 over each source/drain stripe, left to right
    pads: list          # li1 gate contact row on the channel side
    gates: list         # x of each finger's centre, left to right
    wells: dict = field(default_factory=dict)

    @property
    def sources(self):
        return self.stripes[0::2]

    @property
    def drains(self):
        return self.stripes[1::2]

    @property
    def contacts_on_top(self):
        return self.pads[0].bottom >= self.diff.top

    @property
    def half_finger(self):
        return round(self.size.finger * 1000) // 2 // tech.GRID_NM * tech.GRID_NM

    def moved(self, dx, dy):
        shift = kdb.Trans(dx, dy)
        return Footprint(
            self.name, self.kind, self.size, self.cell,
            self.diff.transformed(shift),
            [box.transformed(shift) for box in self.stripes],
            [box.transformed(shift) for box in self.pads],
            [x + dx for x in self.gates],
            {key: box.transformed(shift) for key, box in self.wells.items()},
        )


def _join_gates(layout, device, pads, poly):
    """Wrap a multi-finger device with an li1 bar (and a poly bar) over its gate contact row."""
    name = f"{device.name}_joined"
    if layout.has_cell(name):
        return layout.cell(name)
    cell = layout.create_cell(name)
    cell.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans()))
    bar = kdb.Box(pads[0].left, pads[0].bottom, pads[-1].right, pads[-1].top)
    cell.shapes(layout.layer(*tech.layer("li1"))).insert(bar)
    if poly:
        grow = tech.CUT_RULES["licon1"].enclosure("poly").ends
        cell.shapes(layout.layer(*tech.layer("poly"))).insert(bar.enlarged(0, grow))
    return cell


def load(layout, name, size, build_dir, contacts=None):
    """Draw one device with every gate contact toward its routing channel.

    By default n devices sit below the channel and get their contacts on top,
    p devices the opposite; contacts="top" or "bottom" overrides that. The
    contacts of a multi-finger device are joined into one row.
    """
    kind = device_kind(name)
    if contacts not in (None, "top", "bottom"):
        raise LayoutError(f"{name}: contacts must be 'top' or 'bottom', not {contacts!r}")
    top = 1 if (contacts or ("top" if kind == NFET else "bottom")) == "top" else 0
    params = dict(w=size.finger, l=size.l, nf=size.nf, guard=0, topc=top, botc=1 - top, viagate=0)
    row_contact = size.nf > 1 and round(size.l * 1000) < ROW_CONTACT_LENGTH
    if row_contact:
        params["min_allc"] = 0
    device = magic.load_device(layout, kind, build_dir=build_dir, **params)

    diffs = _boxes(device, "diff")
    if len(diffs) != 1:
        raise LayoutError(f"{name}: expected one diffusion in {device.name}, found {len(diffs)}")
    diff = diffs[0]
    stripes = [box for box in _boxes(device, "met1") if box.bottom < diff.top and box.top > diff.bottom]
    if len(stripes) != size.nf + 1:
        raise LayoutError(f"{name}: expected {size.nf + 1} source/drain stripes in {device.name}, found {len(stripes)}")
    gates = [_snap(box.center().x) for box in
             sorted((p.bbox() for p in (_region(device, "poly") & kdb.Region(diff)).each()), key=lambda b: b.left)]
    if len(gates) != size.nf:
        raise LayoutError(f"{name}: expected {size.nf} gates in {device.name}, found {len(gates)}")
    li = _boxes(device, "li1")
    above = [box for box in li if box.bottom >= diff.top]
    below = [box for box in li if box.top <= diff.bottom]
    pads, other = (above, below) if top else (below, above)
    if other or len(pads) != size.nf:
        raise LayoutError(f"{name}: the generator did not put one gate contact per finger on one end of {device.name}")

    cell = device
    if size.nf > 1:
        cell = _join_gates(layout, device, pads, row_contact)
        pads = [box for box in _boxes(cell, "li1") if (box.bottom >= diff.top if top else box.top <= diff.bottom)]
        if len(pads) != 1:
            raise LayoutError(f"{name}: the gate contacts of {cell.name} did not join into one row")

    wells = {}
    for layer_name in ("nwell", "nsdm", "psdm"):
        extent = kdb.Box()
        for box in _boxes(cell, layer_name):
            extent += box
        if not extent.empty():
            wells[layer_name] = extent
    return Footprint(name, kind, size, cell, diff, stripes, pads, gates, wells)


def _drain_shift(upper, lower):
    """Shift of the lower device that lines up its first drain stripe under the upper one's."""
    return _snap(upper.drains[0].center().x - lower.drains[0].center().x + tech.GRID_NM // 2)


# CELL BUILDER

class _Builder:
    """Places device columns above and below a channel of horizontal met2 tracks.

    n devices stand on the VSS rail with their diffusions bottom-aligned, p devices
    hang from the VDD rail top-aligned, and every gate contact faces the channel.
    With hug_channel every gate row lies on the channel edge instead.
    """

    def __init__(self, layout, name, tracks, pitches=None, widths=None, hug_channel=False):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.track_names = tracks
        self.pitches = pitches or (TRACK_PITCH,) * (len(tracks) - 1)
        self.widths = {track: TRACK for track in tracks}
        self.widths.update(widths or {})
        self.hug_channel = hug_channel
        self.columns = []
        self.pins = {}

    # PLANNING

    def column(self, upper, lower, align="centre"):
        """align="drain" lines up the first drain stripes of both devices, for a shared drain line."""
        if align not in ("centre", "drain"):
            raise LayoutError(f"unknown column alignment {align!r}")
        self.columns.append((upper, lower, align))

    def plan(self):
        devices = [fp for upper, lower, _ in self.columns for fp in (upper, lower)]
        nfets = [fp for fp in devices if fp.kind == NFET]
        pfets = [fp for fp in devices if fp.kind == PFET]

        self.n_bottom = TAP_INSET + TAP_HEIGHT + TAP_GAP
        self.n_pads = self.n_bottom + max(fp.pads[0].top - fp.diff.bottom for fp in nfets)
        y = self.n_pads + CHANNEL_MARGIN
        self.tracks = {}
        for name, pitch in zip(self.track_names, (0,) + tuple(self.pitches)):
            y += pitch
            self.tracks[name] = y
        self.p_pads = y + CHANNEL_MARGIN
        self.p_top = self.p_pads + max(fp.diff.top - fp.pads[0].bottom for fp in pfets)
        self.height = self.p_top + TAP_GAP + TAP_HEIGHT + TAP_INSET

        placed = []
        cursor = EDGE
        for upper, lower, align in self.columns:
            shift = 0
            if align == "drain":
                shift = _drain_shift(upper, lower)
            left = max(-upper.diff.left, -(lower.diff.left + shift))
            right = max(upper.diff.right, lower.diff.right + shift)
            x = cursor + left
            placed.append((self._place(upper, x), self._place(lower, x + shift)))
            cursor = x + right + GAP
        self.width = cursor - GAP + EDGE
        self.width += self.width % (2 * tech.GRID_NM)
        self.columns = placed
        return placed

    def _place(self, fp, x):
        # Hugging the channel keeps the gate and drain lines of short devices short.
        if self.hug_channel:
            y = self.n_pads - fp.pads[0].top if fp.kind == NFET else self.p_pads - fp.pads[0].bottom
        else:
            y = self.n_bottom - fp.diff.bottom if fp.kind == NFET else self.p_top - fp.diff.top
        self.cell.insert(kdb.CellInstArray(fp.cell.cell_index(), kdb.Trans(x, y)))
        return fp.moved(x, y)

    # DRAWING PRIMITIVES

    def box(self, layer, box):
        self.cell.shapes(self.layout.layer(*tech.layer(layer))).insert(box)

    def stack(self, x, y, bottom, top, long_axis="y"):
        return wiring.via_stack(self.cell, _um(x), _um(y), bottom, top, long_axis=long_axis)

    def hline(self, layer, x1, x2, y, width):
        self.box(layer, kdb.Box(min(x1, x2), y - width // 2, max(x1, x2), y + width // 2))

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, kdb.Box(x - width // 2, min(y1, y2), x + width // 2, max(y1, y2)))

    def pin(self, name, layer, box):
        wiring.pin(self.cell, layer, (_um(box.left), _um(box.bottom), _um(box.right), _um(box.top)), name)
        self.pins[name] = (layer, kdb.Box(box))

    # RAILS, TAPS AND WELLS

    def frame(self):
        width, height = self.width, self.height
        vss = kdb.Box(0, 0, width, RAIL)
        vdd = kdb.Box(0, height - RAIL, width, height)
        self.box("met1", vss)
        self.box("met1", vdd)
        span = _um(width - 2 * TAP_END)
        wiring.via_stack(self.cell, _um(width // 2), _um(TAP_INSET + TAP_HEIGHT // 2), "tap", "met1",
                         width=span, height=_um(TAP_HEIGHT))
        wiring.via_stack(self.cell, _um(width // 2), _um(height - TAP_INSET - TAP_HEIGHT // 2), "tap", "met1",
                         width=span, height=_um(TAP_HEIGHT))

        nfets = [fp for column in self.columns for fp in column if fp.kind == NFET]
        pfets = [fp for column in self.columns for fp in column if fp.kind == PFET]
        n_split = TAP_INSET + TAP_HEIGHT + TAP_GAP // 2
        p_split = height - n_split
        n_top = max(fp.wells["nsdm"].top for fp in nfets)
        p_bottom = min(fp.wells["psdm"].bottom for fp in pfets)
        well_bottom = min(fp.wells["nwell"].bottom for fp in pfets)
        self.box("psdm", kdb.Box(0, 0, width, n_split))
        self.box("nsdm", kdb.Box(0, n_split, width, n_top))
        self.box("psdm", kdb.Box(0, p_bottom, width, p_split))
        self.box("nsdm", kdb.Box(0, p_split, width, height))
        self.box("nwell", kdb.Box(0, well_bottom, width, height))

        self.pin("VSS", "met1", vss)
        self.pin("VDD", "met1", vdd)

    def to_rail(self, fp, stripe):
        """Extend a source stripe into its rail."""
        if fp.kind == NFET:
            self.box("met1", kdb.Box(stripe.left, RAIL // 2, stripe.right, stripe.bottom))
        else:
            self.box("met1", kdb.Box(stripe.left, stripe.top, stripe.right, self.height - RAIL // 2))

    # CONNECTIONS

    def gate_x(self, upper, lower):
        """x of the li1 line between the gate rows of a column: whichever first gate stands nearer the drain line."""
        x = max(upper.gates[0], lower.gates[0])
        for fp in (upper, lower):
            pad = fp.pads[0]
            if not pad.left <= x <= pad.right:
                raise LayoutError(f"{upper.name} and {lower.name}: no common x for their gate line")
        return x

    def gate_line(self, upper, lower, x):
        """li1 from the n gate row to the p gate row."""
        self.vline("li1", x, lower.pads[0].bottom, upper.pads[0].top, GATE_WIRE)

    def join_drains(self, fp):
        """Comb the drain stripes together in met1 between the diffusion and the gate row.

        The comb keeps the metal spacing from the source stripes, which end at the diffusion.
        """
        if len(fp.drains) < 2:
            return None
        space = tech.METAL_RULES["met1"].spacing
        if fp.contacts_on_top:
            bottom = max(stripe.top for stripe in fp.sources) + space
            bar = kdb.Box(fp.drains[0].left, bottom, fp.drains[-1].right, bottom + COMB)
            for stripe in fp.drains:
                self.box("met1", kdb.Box(stripe.left, stripe.top, stripe.right, bar.top))
        else:
            top = min(stripe.bottom for stripe in fp.sources) - space
            bar = kdb.Box(fp.drains[0].left, top - COMB, fp.drains[-1].right, top)
            for stripe in fp.drains:
                self.box("met1", kdb.Box(stripe.left, bar.bottom, stripe.right, stripe.bottom))
        self.box("met1", bar)
        return bar

    def drain_line(self, upper, lower):
        """met1 from the n drain to the p drain; returns the x for vias onto it."""
        top, bottom = upper.drains[0], lower.drains[0]
        x, other = bottom.center().x, top.center().x
        if abs(other - x) > DRAIN_WIRE - tech.METAL_RULES["met1"].width:
            raise LayoutError(f"{upper.name} and {lower.name} drains are {abs(other - x)} nm apart")
        half = DRAIN_WIRE // 2
        self.box("met1", kdb.Box(min(x, other) - half, bottom.bottom, max(x, other) + half, top.top))
        return x

    def gate_bar(self, fp, track):
        """Take the gate row of a device to a track from the middle of its diffusion."""
        bar = fp.pads[0]
        x = _snap(fp.diff.center().x)
        y = self.tracks[track]
        self.vline("li1", x, bar.center().y, y, GATE_WIRE)
        self.stack(x, y, "li1", "met2")

    def landing(self, x_gate, track):
        """Bring a track down to a gate line; returns the landing's met2 pad."""
        x, y = x_gate - LANDING, self.tracks[track]
        self.hline("li1", x, x_gate, y, GATE_WIRE)
        return self.stack(x, y, "li1", "met2", long_axis="x")["met2"]

    def drain_via(self, x, track):
        return self.stack(x, self.tracks[track], "met1", "met2")["met2"]

    def overlap(self, first, second):
        """Middle of the height that two devices' diffusions share, for a strap across both."""
        bottom = max(first.diff.bottom, second.diff.bottom)
        top = min(first.diff.top, second.diff.top)
        via = tech.CUT_RULES["via"]
        if top - bottom < via.size + 2 * via.enclosure("met1").sides:
            raise LayoutError(f"{first.name} and {second.name} share too little height for a strap")
        return _snap((bottom + top) // 2)

    def strap(self, stripes, y):
        """met2 strap over the given stripes, one via1 on each."""
        for stripe in stripes:
            self.stack(stripe.center().x, y, "met1", "met2")
        xs = [stripe.center().x for stripe in stripes]
        self.hline("met2", min(xs), max(xs), y, TRACK)

    def track(self, name, x1, x2):
        y, half = self.tracks[name], self.widths[name] // 2
        box = kdb.Box(x1, y - half, x2, y + half)
        self.box("met2", box)
        return box

    def tap_pin(self, name, fp):
        """met3 pad on an n drain stripe, for a vertical route from outside the cell."""
        stripe = fp.drains[0]
        x = stripe.center().x
        y = _snap(fp.diff.center().y)
        self.stack(x, y, "met1", "met2")
        # A mirrored neighbour brings its own pad to the shared edge, so keep half the met3 spacing.
        half = PIN_PAD // 2
        keep = tech.METAL_RULES["met3"].spacing // 2
        x = max(min(x, self.width - keep - half), keep + half)
        pad = kdb.Box(x - half, y - half, x + half, y + half)
        wiring.via_stack(self.cell, _um(x), _um(y), "met2", "met3", width=_um(PIN_PAD), height=_um(PIN_PAD))
        self.pin(name, "met3", pad)

    def clock_stub(self, x_drain, x_gate, track):
        """Drive a clock inverter's gate line from the tap buffer's drain line."""
        x_contact = x_drain + STUB
        y = self.tracks[track]
        drawn = self.stack(x_contact, y, "li1", "met1")
        self.hline("met1", x_drain, drawn["met1"].right, y, drawn["met1"].width())
        self.hline("li1", x_contact, x_gate, y, GATE_WIRE)

    # COLUMNS

    def inverter(self, upper, lower, rails=True):
        """Join the gates and the drains of a column; returns the x of its gate line and drain line."""
        for fp in (upper, lower):
            if rails:
                for stripe in fp.sources:
                    self.to_rail(fp, stripe)
            self.join_drains(fp)
        x_gate = self.gate_x(upper, lower)
        self.gate_line(upper, lower, x_gate)
        return x_gate, self.drain_line(upper, lower)

    def stage(self, source_p, switch_p, switch_n, source_n, track):
        """One current-starved inverter: returns the met2 landing of its input and via of its output."""
        for fp in (source_p, source_n):
            for stripe in fp.sources:
                self.to_rail(fp, stripe)
        self.gate_bar(source_n, "VCTRL")
        self.gate_bar(source_p, "VBP")
        y_p = self.overlap(source_p, switch_p)
        y_n = self.overlap(source_n, switch_n)
        self.strap(source_p.drains + switch_p.sources, y_p)
        self.strap(source_n.drains + switch_n.sources, y_n)
        x_gate, x_drain = self.inverter(switch_p, switch_n, rails=False)
        return self.landing(x_gate, track), self.drain_via(x_drain, track)

    def gate_to_track(self, fp, x, track):
        """li1 from a gate row into the channel, landing on a track."""
        pad, y = fp.pads[0], self.tracks[track]
        if fp.kind == NFET:
            self.vline("li1", x, pad.bottom, y + GATE_WIRE // 2, GATE_WIRE)
        else:
            self.vline("li1", x, y - GATE_WIRE // 2, pad.top, GATE_WIRE)
        return self.landing(x, track)

    def dummy(self, fp):
        """Tie gate, source and drain of a device to its rail."""
        for stripe in fp.stripes:
            self.to_rail(fp, stripe)
        pad, source = fp.pads[0], fp.sources[0]
        left = source.center().x - GATE_WIRE // 2
        right = max(left + GATE_WIRE, pad.left + GATE_WIRE // 2)
        if fp.kind == NFET:
            self.box("li1", kdb.Box(left, fp.diff.top - 10, right, pad.top))
        else:
            self.box("li1", kdb.Box(left, pad.bottom, right, fp.diff.bottom + 10))


def riser_span(width, band_bottom):
    """The VDD riser's box above the rail; its top RISER_HEIGHT is where the block above lands."""
    right = width - RISER_EDGE
    return kdb.Box(right - RISER_WIDTH, band_bottom, right, band_bottom + RISER_LIFT + RISER_HEIGHT)


def _prepare(layout, sizes, names, build_dir):
    sizes = check_sizes(sizes, names)
    return {name: load(layout, name, sizes[name], build_dir) for name in names}


def csinv(layout, sizes, name="csinv", build_dir="build/devices"):
    """Current-starved inverter: MPS/MNS sources and MPW/MNW switches, IN and OUT on one track."""
    fp = _prepare(layout, sizes, CSINV_DEVICES, build_dir)
    builder = _Builder(layout, name, ("VCTRL", "SIG", "VBP"))
    builder.column(fp["MPS"], fp["MNS"])
    builder.column(fp["MPW"], fp["MNW"], align="drain")
    (mps, mns), (mpw, mnw) = builder.plan()
    builder.frame()

    landing, via = builder.stage(mps, mpw, mnw, mns, "SIG")
    width = builder.width
    for net in ("VCTRL", "VBP"):
        builder.pin(net, "met2", builder.track(net, 0, width))
    builder.track("SIG", 0, landing.right)
    builder.track("SIG", via.left, width)
    y = builder.tracks["SIG"]
    builder.pin("IN", "met2", kdb.Box(0, y - TRACK // 2, PIN_LENGTH, y + TRACK // 2))
    builder.pin("OUT", "met2", kdb.Box(width - PIN_LENGTH, y - TRACK // 2, width, y + TRACK // 2))
    return builder.cell, builder.pins


class _TallBuilder(_Builder):
    """Bands from the bottom edge up: VSS rail, small n devices, ring channel,
    small p devices, VDD rail, p sources, bias channel, n sources, VSS rail.

    The ring channel sits close to the bottom edge, so two rows that face each
    other there need only a short turning hop.
    """

    def __init__(self, layout, name, drawn_columns=None):
        super().__init__(layout, name, ("A", "MID", "B", "VBP", "VCTRL"),
                         widths={"A": RING_TRACK, "B": RING_TRACK}, hug_channel=True)
        self.source_pairs = []
        self.sources_drawn = True
        self.drawn_columns = drawn_columns

    def sources(self, upper, lower, drawn=True):
        self.source_pairs.append((upper, lower))
        self.sources_drawn = drawn

    def plan(self):
        small = [fp for upper, lower, _ in self.columns for fp in (upper, lower)]
        n_small = [fp for fp in small if fp.kind == NFET]
        p_small = [fp for fp in small if fp.kind == PFET]
        p_sources = [upper for upper, _ in self.source_pairs]
        n_sources = [lower for _, lower in self.source_pairs]

        # RING CHANNEL
        self.n_bottom = TAP_INSET + TAP_HEIGHT + TAP_GAP
        self.n_pads = self.n_bottom + max(fp.pads[0].top - fp.diff.bottom for fp in n_small)
        track_a = self.n_pads + CHANNEL_MARGIN
        self.tracks = {"A": track_a, "MID": track_a + RING_SPACING // 2, "B": track_a + RING_SPACING}
        self.p_pads = self.tracks["B"] + CHANNEL_MARGIN
        self.p_top = self.p_pads + max(fp.diff.top - fp.pads[0].bottom for fp in p_small)

        # VDD RAIL AND BIAS CHANNEL
        self.mid_tap = kdb.Box(0, self.p_top + TAP_GAP, 0, self.p_top + TAP_GAP + TAP_HEIGHT)
        self.mid_rail = self.mid_tap.center().y
        self.s_bottom = self.mid_tap.top + TAP_GAP
        self.s_pads = self.s_bottom + max(fp.pads[0].top - fp.diff.bottom for fp in p_sources)
        self.tracks["VBP"] = self.s_pads + BIAS_MARGIN
        self.tracks["VCTRL"] = self.tracks["VBP"] + TRACK_PITCH
        self.ns_pads = self.tracks["VCTRL"] + BIAS_MARGIN
        self.ns_top = self.ns_pads + max(fp.diff.top - fp.pads[0].bottom for fp in n_sources)
        self.height = self.ns_top + TAP_GAP + TAP_HEIGHT + TAP_INSET

        # COLUMNS
        placed = []
        cursor = EDGE
        for index, (upper, lower, align) in enumerate(self.columns):
            shift = 0
            if align == "drain":
                shift = _drain_shift(upper, lower)
            left = max(-upper.diff.left, -(lower.diff.left + shift))
            right = max(upper.diff.right, lower.diff.right + shift)
            x = cursor + left
            drawn = self.drawn_columns is None or index in self.drawn_columns
            placed.append((self._put(upper, x, drawn), self._put(lower, x + shift, drawn)))
            cursor = x + right + GAP
        small_right = cursor - GAP

        pairs = []
        cursor = EDGE
        for upper, lower in self.source_pairs:
            x = cursor + max(-upper.diff.left, -lower.diff.left)
            p_y = self.s_bottom - upper.diff.bottom
            n_y = self.ns_pads - lower.pads[0].bottom
            for fp, y in ((upper, p_y), (lower, n_y)):
                if self.sources_drawn:
                    self.cell.insert(kdb.CellInstArray(fp.cell.cell_index(), kdb.Trans(x, y)))
            pairs.append((upper.moved(x, p_y), lower.moved(x, n_y)))
            cursor = x + max(upper.diff.right, lower.diff.right) + GAP
        sources_right = cursor - GAP

        self.width = max(small_right, sources_right) + EDGE
        self.width += self.width % (2 * tech.GRID_NM)
        self.columns = placed
        self.source_pairs = pairs
        return placed, pairs

    def _put(self, fp, x, drawn):
        y = self.n_pads - fp.pads[0].top if fp.kind == NFET else self.p_pads - fp.pads[0].bottom
        if drawn:
            self.cell.insert(kdb.CellInstArray(fp.cell.cell_index(), kdb.Trans(x, y)))
        return fp.moved(x, y)

    def frame(self):
        width, height = self.width, self.height
        span = _um(width - 2 * TAP_END)
        rails = {
            "VSS": [kdb.Box(0, 0, width, RAIL), kdb.Box(0, height - RAIL, width, height)],
            "VDD": [kdb.Box(0, self.mid_rail - RAIL // 2, width, self.mid_rail + RAIL // 2)],
        }
        for boxes in rails.values():
            for box in boxes:
                self.box("met1", box)
        for y in (TAP_INSET + TAP_HEIGHT // 2, self.mid_rail, height - TAP_INSET - TAP_HEIGHT // 2):
            wiring.via_stack(self.cell, _um(width // 2), _um(y), "tap", "met1", width=span, height=_um(TAP_HEIGHT))

        small = [fp for column in self.columns for fp in column]
        n_small = [fp for fp in small if fp.kind == NFET]
        p_small = [fp for fp in small if fp.kind == PFET]
        p_sources = [upper for upper, _ in self.source_pairs]
        n_sources = [lower for _, lower in self.source_pairs]
        bottom_split = TAP_INSET + TAP_HEIGHT + TAP_GAP // 2
        top_split = height - bottom_split
        low_split = self.mid_tap.bottom - TAP_GAP // 2
        high_split = self.mid_tap.top + TAP_GAP // 2
        self.box("psdm", kdb.Box(0, 0, width, bottom_split))
        self.box("nsdm", kdb.Box(0, bottom_split, width, max(fp.wells["nsdm"].top for fp in n_small)))
        self.box("psdm", kdb.Box(0, min(fp.wells["psdm"].bottom for fp in p_small), width, low_split))
        self.box("nsdm", kdb.Box(0, low_split, width, high_split))
        self.box("psdm", kdb.Box(0, high_split, width, max(fp.wells["psdm"].top for fp in p_sources)))
        self.box("nsdm", kdb.Box(0, min(fp.wells["nsdm"].bottom for fp in n_sources), width, top_split))
        self.box("psdm", kdb.Box(0, top_split, width, height))
        self.box("nwell", kdb.Box(0, min(fp.wells["nwell"].bottom for fp in p_small),
                                  width, max(fp.wells["nwell"].top for fp in p_sources)))

        self.pin("VSS", "met1", rails["VSS"][0])
        self.pin("VDD", "met1", rails["VDD"][0])

    def join_rails(self, x):
        """met3 strap from the bottom VSS rail to the top one, so the cell has one VSS."""
        # The met3 landing grows to its minimum area along the strap, so it sits inside the cell.
        inset = STRAP_INSET
        low, high = inset, self.height - inset
        for y in (low, high):
            self.stack(x, y, "met1", "met3", long_axis="y")
        self.vline("met3", x, low, high, TRACK)

    def riser(self, right_of):
        """A VDD landing at the right edge of the p-source band, fed down the source stripes of the nearer source.

        The block above drops its VDD bus onto the landing's met3 from the gap beside
        the cell. The landing sits high in the band, clear of the row hops that jog up
        that gap, and it is narrow and at the edge, because in the bottom row the tap
        routes pass over the rest of the band. A met2 bar takes it left over the source
        stripes, with a via1 column on each. Sources that reach the edge leave no room,
        and the cell is drawn without a landing; the ring tiler refuses such a cell.
        """
        p_band = min((fp.diff for fp in right_of), key=lambda box: box.bottom)
        span = riser_span(self.width, p_band.bottom)
        if span.left < max(fp.diff.right for fp in right_of) + RISER_CLEAR:
            return None
        landing = kdb.Box(span.left, span.top - RISER_HEIGHT, span.right, span.top)
        taken = _region(self.cell, "met2").sized(tech.METAL_RULES["met2"].spacing)
        wiring.via_stack(self.cell, _um(landing.center().x), _um(landing.center().y), "met1", "met3",
                         width=_um(landing.width()), height=_um(landing.height()), long_axis="y")

        # BAR OVER THE SOURCE STRIPES
        nearer = max(right_of, key=lambda fp: fp.diff.right)
        via = tech.CUT_RULES["via"]
        bar = kdb.Region(kdb.Box(nearer.diff.left, landing.bottom, landing.right, landing.top)) - taken
        bar = max(bar.each(), key=lambda polygon: polygon.bbox().right).bbox()
        if bar.right != landing.right:
            raise LayoutError("the VDD landing's met2 bar is cut off from the landing")
        self.box("met2", bar)
        pad = via.size + 2 * via.enclosure("met1").sides
        for stripe in nearer.sources:
            x = stripe.center().x
            if bar.left + pad // 2 <= x <= bar.right - pad // 2:
                self.box("met1", kdb.Box(x - pad // 2, bar.bottom, x + pad // 2, bar.top))
                self.cut_column(via, x, bar.bottom + via.enclosure("met1").ends, bar.top - via.enclosure("met1").ends)
        return span

    def cut_column(self, cut, x, low, high):
        pitch = cut.size + cut.spacing
        count = (high - low + cut.spacing) // pitch
        y = _snap(low + (high - low - (count * pitch - cut.spacing)) // 2)
        for index in range(count):
            bottom = y + index * pitch
            self.box(cut.name, kdb.Box(x - cut.size // 2, bottom, x + cut.size // 2, bottom + cut.size))

    def to_level(self, stripe, y):
        """Extend a stripe in met1 to the rail at y."""
        self.box("met1", kdb.Box(stripe.left, min(y, stripe.bottom), stripe.right, max(y, stripe.top)))

    def to_rail(self, fp, stripe):
        self.to_level(stripe, RAIL // 2 if fp.kind == NFET else self.mid_rail)

    def supply(self, source, switch, rail):
        """Source stripes to their rail, drains through a vertical line to the switch's sources.

        The p line runs on met2 across the VDD rail; the n line runs on met3,
        because it crosses both channels.
        """
        for stripe in source.sources:
            self.to_level(stripe, rail)
        comb = self.join_drains(source)
        if comb is None:
            raise LayoutError(f"{source.name} needs at least two drain stripes for its comb")
        x = source.drains[0].center().x
        y = _snap(switch.diff.center().y)
        top = "met2" if source.kind == PFET else "met3"
        self.stack(x, comb.center().y, "met1", top, long_axis="x")
        self.strap(switch.sources, y)
        xs = [stripe.center().x for stripe in switch.sources]
        self.hline("met2", min(xs + [x]), max(xs + [x]), y, TRACK)
        if top == "met3":
            self.stack(x, y, "met2", "met3", long_axis="x")
        self.vline(top, x, y, comb.center().y, TRACK)


def delay_cell(layout, sizes, name="delay_cell", build_dir="build/devices"):
    """Stage i of rings A and B, their cross-coupling, tap buffers and clock inverters.

    Each ring runs on one met2 track that is cut only at its own stage, so the
    input on the left edge and the output on the right edge share a height and
    copies placed side by side close the ring by abutment.
    """
    sizes = check_sizes(sizes, DELAY_DEVICES)
    fp = {device: load(layout, device, sizes[device], build_dir) for device in DELAY_DEVICES if device[2] != "S"}
    fp["MPS"] = load(layout, "MPS", sizes["MPS"], build_dir, contacts="top")
    fp["MNS"] = load(layout, "MNS", sizes["MNS"], build_dir, contacts="bottom")

    builder = _TallBuilder(layout, name)
    for part, _ in SMALL_COLUMNS:
        builder.column(fp[f"MP{part}"], fp[f"MN{part}"], align="drain")
    for _ in "AB":
        builder.sources(fp["MPS"], fp["MNS"])
    columns, pairs = builder.plan()
    placed = dict(zip(SMALL_COLUMNS, columns))
    sources = dict(zip("AB", pairs))
    builder.frame()
    width = builder.width

    stage = {}
    for ring in "AB":
        mps, mns = sources[ring]
        mpw, mnw = placed["W", ring]
        builder.supply(mps, mpw, builder.mid_rail)
        builder.supply(mns, mnw, builder.height - RAIL // 2)
        builder.gate_bar(mps, "VBP")
        builder.gate_bar(mns, "VCTRL")
        x_gate, x_drain = builder.inverter(mpw, mnw, rails=False)
        stage[ring] = builder.landing(x_gate, ring), builder.drain_via(x_drain, ring)

    for ring, other in (("A", "B"), ("B", "A")):
        x_gate, x_drain = builder.inverter(*placed["X", ring])
        builder.landing(x_gate, ring)
        builder.drain_via(x_drain, other)

        tap = placed["T", ring]
        x_gate, x_tap = builder.inverter(*tap)
        builder.landing(x_gate, ring)
        builder.tap_pin(f"TAP{ring}", tap[1])

        clock = placed["C", ring]
        x_gate, _ = builder.inverter(*clock)
        builder.clock_stub(x_tap, x_gate, "MID")
        builder.tap_pin(f"CK{ring}", clock[1])

    builder.riser([fp for pair in pairs for fp in pair if fp.kind == PFET])

    # between the n source line of ring B and the TAPA pad
    builder.join_rails(_snap((placed["X", "A"][1].diff.center().x + placed["T", "A"][1].diff.left) // 2))

    for net in ("VCTRL", "VBP"):
        builder.pin(net, "met2", builder.track(net, 0, width))
    for ring in "AB":
        landing, via = stage[ring]
        builder.track(ring, 0, landing.right)
        builder.track(ring, via.left, width)
        y, half = builder.tracks[ring], RING_TRACK // 2
        builder.pin(f"IN{ring}", "met2", kdb.Box(0, y - half, PIN_LENGTH, y + half))
        builder.pin(f"OUT{ring}", "met2", kdb.Box(width - PIN_LENGTH, y - half, width, y + half))
    return builder.cell, builder.pins


DUMMY_PORTS = ("VCTRL", "VBP", "VDD", "VSS")
DUMMY_COLUMNS = (("W", "A"), ("C", "B"))


def _filler(layout, sizes, name, build_dir):
    """The delay cell's outline, rails, wells and bias tracks, with shorted devices in its two outer columns."""
    sizes = check_sizes(sizes, DELAY_DEVICES)
    fp = {device: load(layout, device, sizes[device], build_dir) for device in DELAY_DEVICES if device[2] != "S"}
    fp["MPS"] = load(layout, "MPS", sizes["MPS"], build_dir, contacts="top")
    fp["MNS"] = load(layout, "MNS", sizes["MNS"], build_dir, contacts="bottom")

    builder = _TallBuilder(layout, name, drawn_columns={SMALL_COLUMNS.index(column) for column in DUMMY_COLUMNS})
    for part, _ in SMALL_COLUMNS:
        builder.column(fp[f"MP{part}"], fp[f"MN{part}"], align="drain")
    for _ in "AB":
        builder.sources(fp["MPS"], fp["MNS"], drawn=False)
    builder.plan()
    placed = dict(zip(SMALL_COLUMNS, builder.columns))
    builder.frame()

    for column in DUMMY_COLUMNS:
        for device in placed[column]:
            builder.dummy(device)

    for net in ("VCTRL", "VBP"):
        builder.pin(net, "met2", builder.track(net, 0, builder.width))
    return builder, placed


def delay_dummy(layout, sizes, name="delay_dummy", build_dir="build/devices"):
    """Row-end filler with the delay cell's outline, rails, wells and bias tracks.

    Only the two outer columns are drawn, as shorted devices, because those are what
    an active cell sees across its edge. The source bands keep their wells and taps
    but no devices, which keeps the filler's instance count low.
    """
    builder, _ = _filler(layout, sizes, name, build_dir)
    return builder.cell, builder.pins


def clock_dummy(layout, sizes, name="clock_dummy", build_dir="build/devices"):
    """Row-end filler that also holds the two-inverter driver of PLLCLK.

    The driver takes the clock-inverter output of the neighbouring stage on IN,
    so that stage's tap line keeps the same load as every other. Its columns
    stand next to the filler's outer column on that side, the output stage
    further in. OUT sits on the output stage's n drain, low enough that the
    shields round the PLLCLK route keep clear of the route that feeds IN.
    """
    sizes = check_sizes(sizes, DELAY_DEVICES + CLOCK_DEVICES)
    builder, placed = _filler(layout, sizes, name, build_dir)
    first = (load(layout, "MPK1", sizes["MPK1"], build_dir), load(layout, "MNK1", sizes["MNK1"], build_dir))
    second = (load(layout, "MPK2", sizes["MPK2"], build_dir), load(layout, "MNK2", sizes["MNK2"], build_dir))

    # COLUMNS
    right = min(fp.diff.left for fp in placed["C", "B"]) - GAP
    columns = []
    for upper, lower in (first, second):
        shift = _drain_shift(upper, lower)
        x = _snap(right - max(upper.diff.right, lower.diff.right + shift))
        columns.append((builder._put(upper, x, True), builder._put(lower, x + shift, True)))
        right = min(columns[-1][0].diff.left, columns[-1][1].diff.left) - GAP
    (mpk1, mnk1), (mpk2, mnk2) = columns
    if min(mpk2.diff.left, mnk2.diff.left) < max(fp.diff.right for fp in placed["W", "A"]) + GAP:
        raise LayoutError("the clock driver's columns do not fit between the filler's outer columns")

    # FIRST STAGE
    x_gate, x_drain = builder.inverter(mpk1, mnk1)
    centre = builder.landing(x_gate, "B").center()
    pad = kdb.Box(centre.x - PIN_PAD // 2, centre.y - PIN_PAD // 2, centre.x + PIN_PAD // 2, centre.y + PIN_PAD // 2)
    wiring.via_stack(builder.cell, _um(centre.x), _um(centre.y), "met2", "met3", width=_um(PIN_PAD),
                     height=_um(PIN_PAD))
    builder.pin("IN", "met3", pad)

    # SECOND STAGE
    # The stub leaves the first drain line on met1, drops to li1 in the gap between
    # the columns and lands on the gate line of the second stage's right finger.
    # A contact on that gate line itself would meet the drain line beside it.
    for fp in (mpk2, mnk2):
        for stripe in fp.sources:
            builder.to_rail(fp, stripe)
        builder.join_drains(fp)
    x_gate = max(mpk2.gates[-1], mnk2.gates[-1])
    if not all(fp.pads[0].left <= x_gate <= fp.pads[0].right for fp in (mpk2, mnk2)):
        raise LayoutError("the clock driver's output stage has no common x for its gate line")
    builder.gate_line(mpk2, mnk2, x_gate)
    y_stub = builder.tracks["MID"]
    x_contact = _snap(min(mpk1.diff.left, mnk1.diff.left) - GAP // 2)
    drawn = builder.stack(x_contact, y_stub, "li1", "met1")
    builder.hline("met1", drawn["met1"].left, x_drain, y_stub, drawn["met1"].width())
    builder.hline("li1", x_gate, x_contact, y_stub, GATE_WIRE)
    builder.drain_line(mpk2, mnk2)
    builder.tap_pin("OUT", mnk2)
    return builder.cell, builder.pins


def bias_branch(layout, sizes, name="bias_branch", build_dir="build/devices"):
    """One finger of the VBP mirror with a dummy on each side, and the MOS decoupling of VCTRL and VBP.

    The dummies have the mirror devices' own size with every terminal on the
    rail, so LVS drops them as shorted devices.
    """
    fp = _prepare(layout, sizes, BIAS_DEVICES, build_dir)
    builder = _Builder(layout, name, ("VCTRL", "VBP"))
    builder.column(fp["MPD"], fp["MND"])
    for _ in range(3):
        builder.column(fp["MPB"], fp["MNB"], align="drain")
    (mpd, mnd), left, (mpb, mnb), right = builder.plan()
    builder.frame()

    for decap, track in ((mpd, "VBP"), (mnd, "VCTRL")):
        for stripe in decap.stripes:
            builder.to_rail(decap, stripe)
        builder.gate_bar(decap, track)
    for upper, lower in (left, right):
        builder.dummy(upper)
        builder.dummy(lower)
    for fp in (mpb, mnb):
        for stripe in fp.sources:
            builder.to_rail(fp, stripe)
        builder.join_drains(fp)
    x_gate = builder.gate_x(mpb, mnb)
    builder.gate_to_track(mnb, x_gate, "VCTRL")
    builder.gate_to_track(mpb, x_gate, "VBP")
    builder.drain_via(builder.drain_line(mpb, mnb), "VBP")

    for net in ("VCTRL", "VBP"):
        builder.pin(net, "met2", builder.track(net, 0, builder.width))
    return builder.cell, builder.pins
