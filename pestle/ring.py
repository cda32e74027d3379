import importlib.util
from dataclasses import dataclass, field

import klayout.db as kdb

from pestle import delay, tech, wiring


class RingError(ValueError):
    pass


# SPACINGS IN NM
ROW_GAP = 1000          # between the facing edges of the two rows
CELL_GAP = 2100         # between neighbouring cells of a row, where the row hops jog
HOP_WIDTH = delay.RING_TRACK
LEG_EDGE = 300          # outer jog legs to the cell edges
LEG_SPACING = 600       # ring A leg to ring B leg of a turning hop
JOG_SPACING = 450       # ring A leg to ring B leg of a row hop
# Ring B's outer jog legs pick up about 0.6 fF per node from the neighbouring cells,
# which offset every TAPB edge by 5 ps, so a VSS shield rises between ring A's legs
# to give ring A as much. Both heights were matched on the extracted netlist, where
# ring B carries 0.2 fF more in the bottom row; redo them when the cells change.
JOG_SHIELD = (5570, 6120)   # shield top above the facing edge, top row and bottom row
TURN_EDGE = 300         # inner turning leg to the last cell's edge
DIP_START = 600         # ring A padding dip of a turning hop, from the receiving cell's edge
DIP_WIDTH = 800

TAP_WIDTH = 300
TAP_CLEAR = 300         # tap route to its shields
SHIELD = 340            # holds a via3 with its met4 enclosure
TAP_PITCH = TAP_WIDTH + 2 * TAP_CLEAR + SHIELD
TAP_LANDING = 500
TAP_DROP = 800          # tap pad to the jog of a top-row route
BAND_TOP = 1240         # bottom row edge to the first meander row
PIN_LENGTH = 500

BUS = 300               # half height of the met3 VSS buses along the row edges
BUS_CLEAR = 600         # gap bus to a turning hop's met2
# The two underlays below were sized on the extracted netlist, so that every tap line
# carries the same capacitance within about 0.2 fF; redo them when the cells change.
UNDERLAY = 940          # met3 VSS strip under each meander row
DUMMY_UNDERLAY = 5000   # met3 VSS under a top-row route where it crosses a bottom-row dummy
STRAPS = (              # met3 straps at each end of the block, outside in: net, centre, width
    ("VCTRL", 600, 400),
    ("VBP", 1300, 400),
    ("VDD", 2200, 800),
    ("VSS", 3400, 1000),
)
POWER_GAP = 1600        # met5 VDD bus to met5 VSS bus
BUS_ENDS = {            # met5 end straps that join each net's buses, from the edge: inner and outer x
    "VSS": (0, 1600),
    "VDD": (3200, 4800),
}
POWER_STRAPS = {        # met4 straps at each end of the block, from the edge: inner and outer x
    "VDD": (600, 2600),
    "VSS": (2900, 4900),
}
COLUMN_INSET = 300      # supply via column to the cells on either side of its gap
COLUMN_HEIGHT = 3000
SUPPLY_PIN = 4000       # width of the met5 VDD and VSS pins
BUS_CLEARANCE = 1000    # VDD bus below the landings it serves
GUARD_SPACE = 400       # core to the guard ring's box
GUARD_WIDTH = 340
GUARD_OUTSIDE = 2 * tech.IMPLANT_ENCLOSURE + GUARD_WIDTH   # box edge to the ring's outer psdm edge
CELL_NAMES = ("delay_cell", "delay_dummy", "clock_dummy", "bias_branch")


def _um(nm):
    return nm / 1000.0


def _grid(nm):
    return nm // tech.GRID_NM * tech.GRID_NM


# STAGES

def rows(stages):
    """Stage numbers of the top row, left to right, and of the bottom row, right to left."""
    if isinstance(stages, bool) or not isinstance(stages, int):
        raise RingError(f"stage count must be an integer, not {stages!r}")
    if stages < 3 or stages % 2 == 0:
        raise RingError(f"a ring needs an odd stage count of at least 3 to oscillate, not {stages}")
    top = (stages + 1) // 2
    return list(range(top)), list(range(top, stages))


# HOPS

@dataclass
class Hop:
    node: str
    ring: str
    points: list            # nm, from the driving cell's edge to the receiving cell's edge
    minimum: int            # shortest route between the two edges, in nm
    length: int = 0
    label: tuple = None

    def measure(self):
        return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(self.points, self.points[1:]))


def common_hop(cell_width, cell_gap, row_gap, ring_height, turn_offset):
    """External wiring of the outer turning hop, which every hop of both rings is drawn to.

    The outer ring leaves the last top cell, steps turn_offset sideways, crosses
    both ring channels and the row gap, and runs back half a cell pitch to the
    first bottom cell, because the bottom row sits centred under the top row.
    """
    return 2 * turn_offset + (cell_width + cell_gap) // 2 + 2 * ring_height + row_gap


def check_hops(hops, common):
    """Refuse any hop whose shortest route is longer than the common length."""
    for hop in hops:
        if hop.minimum > common:
            raise RingError(
                f"hop {hop.node} needs at least {_um(hop.minimum):g} um, over the common hop length of "
                f"{_um(common):g} um; the tiler pads short hops and never stretches the others to a long one"
            )


# TAP ROUTES

@dataclass
class TapRoute:
    name: str
    pad: tuple              # nm, centre of the cell's met3 pad
    column: int             # x of the vertical run across the bottom row
    points: list = field(default_factory=list)
    padding: int = 0
    rows: list = field(default_factory=list)    # x reached by each meander row
    left: int = 0
    right: int = 0
    top: bool = True

    @property
    def length(self):
        return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(self.points, self.points[1:]))


def allot_channels(routes, pitch):
    """Share the room between neighbouring columns by what each route still needs."""
    ordered = sorted(routes, key=lambda route: route.column)
    for first, second in zip(ordered, ordered[1:]):
        free = second.column - first.column - pitch
        if free < 0:
            raise RingError(
                f"tap routes {first.name} and {second.name} run {_um(second.column - first.column):g} um apart, "
                f"under the {_um(pitch):g} um that a shield between them needs"
            )
        need = first.padding + second.padding
        share = 0 if need == 0 else _grid(free * first.padding // need)
        first.right, second.left = share, free - share
    return ordered


def meander(route):
    """x of each meander row, sweeping the route's channel until its padding is used."""
    remaining, x = route.padding, route.column
    width = route.left + route.right
    if remaining and width == 0:
        raise RingError(f"tap route {route.name} needs {_um(remaining):g} um of padding and has no room")
    reached = []
    direction = -1 if route.left >= route.right else 1
    while remaining > 0:
        edge = route.column - route.left if direction < 0 else route.column + route.right
        step = min(remaining, abs(edge - x))
        x += direction * step
        remaining -= step
        reached.append(x)
        direction = -direction
    route.rows = reached
    return reached


# DRAWING HELPERS

def _layer(cell, name):
    return wiring._index(cell, name)


def _box(cell, name, box):
    cell.shapes(_layer(cell, name)).insert(box)


def _wire(cell, layer, points, width):
    return wiring.wire(cell, layer, [(_um(x), _um(y)) for x, y in points], _um(width))


def _via(cell, x, y, bottom, top, width=None, height=None):
    return wiring.via_stack(cell, _um(x), _um(y), bottom, top,
                            width=None if width is None else _um(width),
                            height=None if height is None else _um(height))


def _cut_grid(cell, cut, region, limit):
    """Cuts on the cut's own pitch wherever a whole cut fits in region and inside the box limit."""
    pitch = cut.size + cut.spacing
    fit = (region & kdb.Region(limit)).merged()
    count = 0
    for polygon in fit.each():
        box = polygon.bbox()
        nx = (box.width() + cut.spacing) // pitch
        ny = (box.height() + cut.spacing) // pitch
        x0 = _grid(box.left + (box.width() - (nx * pitch - cut.spacing)) // 2)
        y0 = _grid(box.bottom + (box.height() - (ny * pitch - cut.spacing)) // 2)
        for i in range(nx):
            for j in range(ny):
                square = kdb.Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + cut.size, y0 + j * pitch + cut.size)
                if (kdb.Region(square) - fit).is_empty():
                    _box(cell, cut.name, square)
                    count += 1
    return count


def _across(band, width):
    """A band's y range over width on either side of the origin."""
    return kdb.Box(-width, band.bottom, width, band.top)


def _place(cell, child, trans):
    cell.insert(kdb.CellInstArray(child.cell_index(), trans))


def _transformed(pins, trans):
    return {name: (layer, box.transformed(trans)) for name, (layer, box) in pins.items()}


def guard_module():
    """pestle.guard, when it is there; ring13 is drawn without its outer ring otherwise."""
    if importlib.util.find_spec("pestle.guard") is None:
        return None
    from pestle import guard
    return guard


# TILER

@dataclass
class Ring:
    cell: object
    pins: dict
    hops: list
    taps: list
    common: int
    tap_length: int
    notes: list = field(default_factory=list)


class _Tiler:
    def __init__(self, layout, sizes, stages, name, build_dir, row_gap, cell_gap):
        self.top_stages, self.bottom_stages = rows(stages)
        self.stages = stages
        self.layout = layout
        self.row_gap = wiring.to_nm(row_gap, "row gap")
        self.cell_gap = wiring.to_nm(cell_gap, "cell gap")
        if self.cell_gap % (2 * tech.GRID_NM) or self.row_gap <= 0 or self.cell_gap <= 0:
            raise RingError("row and cell gaps must be positive, and the cell gap a multiple of 10 nm")
        for cell_name in CELL_NAMES:
            if layout.has_cell(cell_name):
                raise RingError(f"the layout already holds a cell {cell_name}")

        self.stage, self.stage_pins = delay.delay_cell(layout, sizes, build_dir=build_dir)
        self.dummy, self.dummy_pins = delay.delay_dummy(layout, sizes, build_dir=build_dir)
        self.clock_dummy, self.clock_dummy_pins = delay.clock_dummy(layout, sizes, build_dir=build_dir)
        self.bias, self.bias_pins = delay.bias_branch(layout, sizes, build_dir=build_dir)
        self.cell = layout.create_cell(name)
        self.notes = []

        box = self.stage.bbox()
        for filler in (self.dummy, self.clock_dummy):
            if filler.bbox() != box:
                raise RingError(f"{filler.name} is {filler.bbox()}, not the delay cell's outline {box}")
        self.width, self.height = box.width(), box.height()
        self.pitch = self.width + self.cell_gap
        if self.pitch % (2 * tech.GRID_NM):
            raise RingError(f"cell pitch {_um(self.pitch):g} um puts the bottom row's half-pitch offset off the grid")
        self.ring_height = {ring: self.stage_pins[f"OUT{ring}"][1].center().y for ring in "AB"}
        for ring in "AB":
            inp, out = self.stage_pins[f"IN{ring}"][1], self.stage_pins[f"OUT{ring}"][1]
            if inp.left != 0 or out.right != self.width or inp.center().y != out.center().y:
                raise RingError(f"IN{ring} and OUT{ring} of the delay cell do not face each other across the cell")
        if self.ring_height["A"] >= self.ring_height["B"]:
            raise RingError("the tiler expects ring A's track nearer the facing edge than ring B's")

        self.top_count = len(self.top_stages)
        self.bottom_count = len(self.bottom_stages)
        self.full_width = (self.top_count + 1) * self.pitch + self.width

    # PLACEMENT

    def top_x(self, slot):
        return slot * self.pitch

    def bottom_x(self, slot):
        return self.pitch // 2 + slot * self.pitch

    def top_trans(self, slot):
        return kdb.Trans(self.top_x(slot), 0)

    def bottom_trans(self, slot):
        return kdb.Trans(kdb.Trans.R180, self.bottom_x(slot) + self.width, -self.row_gap)

    def place(self):
        self.placed = {}
        last_top = self.top_count + 1
        for slot in range(last_top + 1):
            trans = self.top_trans(slot)
            if slot == 0:
                # The PLLCLK driver sits beside stage 0, whose clock inverter feeds it.
                _place(self.cell, self.clock_dummy, trans)
                self.clock_driver = _transformed(self.clock_dummy_pins, trans)
            elif slot == last_top:
                _place(self.cell, self.dummy, trans)
            else:
                stage = self.top_stages[slot - 1]
                _place(self.cell, self.stage, trans)
                self.placed[stage] = (trans, _transformed(self.stage_pins, trans))
        last_bottom = self.bottom_count + 1
        for slot in range(last_bottom + 1):
            trans = self.bottom_trans(slot)
            if slot in (0, last_bottom):
                _place(self.cell, self.dummy, trans)
            else:
                stage = self.stages - slot
                _place(self.cell, self.stage, trans)
                self.placed[stage] = (trans, _transformed(self.stage_pins, trans))

    # FILLERS BETWEEN CELLS

    def fill_gaps(self):
        """Rails, bias tracks and n-well across every gap, so each row is one strip."""
        nwell = self.stage.layout().find_layer(kdb.LayerInfo(*tech.layer("nwell")))
        well = kdb.Region(self.stage.begin_shapes_rec(nwell)).merged().bbox()
        spans = []
        for net in ("VSS", "VDD", "VCTRL", "VBP"):
            layer, box = self.stage_pins[net]
            spans.append((layer, box.bottom, box.top))
        spans.append(("met1", self.height - delay.RAIL, self.height))
        spans.append(("nwell", well.bottom, well.top))

        for slot in range(self.top_count + 1):
            left = self.top_x(slot) + self.width
            for layer, bottom, top in spans:
                _box(self.cell, layer, kdb.Box(left, bottom, left + self.cell_gap, top))
        for slot in range(self.bottom_count + 1):
            left = self.bottom_x(slot) + self.width
            for layer, bottom, top in spans:
                _box(self.cell, layer, kdb.Box(left, -self.row_gap - top, left + self.cell_gap, -self.row_gap - bottom))

    # RING HOPS

    def _jog_legs(self):
        b1, b2 = LEG_EDGE, self.cell_gap - LEG_EDGE
        a1, a2 = b1 + JOG_SPACING, b2 - JOG_SPACING
        if a2 - a1 < 2 * (HOP_WIDTH + tech.METAL_RULES["met2"].spacing):
            need = 2 * (LEG_EDGE + JOG_SPACING + HOP_WIDTH + tech.METAL_RULES["met2"].spacing)
            raise RingError(f"a cell gap of {_um(self.cell_gap):g} um holds no row-hop jog; it needs {_um(need):g} um")
        return {"A": (a1, a2), "B": (b1, b2)}

    def _in_gap(self, frame, origin, direction, top):
        y0 = 0 if top else -self.row_gap
        sign = 1 if top else -1
        return [(origin + direction * u, y0 + sign * v) for u, v in frame]

    def _row_hop(self, ring, origin, direction, top):
        """A jog up the gap between two cells; direction +1 runs right along the top row, -1 left along the bottom."""
        height = self.ring_height[ring]
        legs = self._jog_legs()[ring]
        jog = (self.common - self.cell_gap) // 2
        frame = [(0, height), (legs[0], height), (legs[0], height + jog), (legs[1], height + jog),
                 (legs[1], height), (self.cell_gap, height)]
        points = self._in_gap(frame, origin, direction, top)
        label = ((points[2][0] + points[3][0]) // 2, points[2][1])
        return points, label

    def _jog_shield(self, origin, direction, top):
        """met2 from the VSS rail up between ring A's legs; returns its points, the first on the rail."""
        rail = self.stage_pins["VSS"][1].center().y
        height = JOG_SHIELD[0 if top else 1]
        jog = (self.common - self.cell_gap) // 2
        if height > self.ring_height["A"] + jog - HOP_WIDTH // 2 - tech.METAL_RULES["met2"].spacing:
            raise RingError(f"a jog shield {_um(height):g} um high meets the top of ring A's jog")
        middle = sum(self._jog_legs()["A"]) // 2
        return self._in_gap([(middle, rail), (middle, height)], origin, direction, top)

    def _turn(self, ring):
        """Right-hand turning hop, from the last top cell to the first bottom cell."""
        edge = self.top_x(self.top_count) + self.width
        back = edge - self.pitch // 2
        height = self.ring_height[ring]
        inner = TURN_EDGE
        outer = TURN_EDGE + LEG_SPACING
        low = -self.row_gap - height
        if ring == "B":
            points = [(edge, height), (edge + outer, height), (edge + outer, low), (back, low)]
        else:
            depth = (self.common - (2 * inner + self.pitch // 2 + 2 * height + self.row_gap)) // 2
            if depth >= height - HOP_WIDTH:
                raise RingError(f"ring A's turning hop needs a {_um(depth):g} um dip, deeper than its track height")
            dip_far, dip_near = back + DIP_START + DIP_WIDTH, back + DIP_START
            points = [(edge, height), (edge + inner, height), (edge + inner, low), (dip_far, low),
                      (dip_far, low + depth), (dip_near, low + depth), (dip_near, low), (back, low)]
        label = (points[1][0], (points[1][1] + points[2][1]) // 2)
        return points, label

    def _turn_shields(self):
        """VSS shields beside the right turning hops in the bottom row, from that row's VSS rail.

        Without them a turning node carried 0.3 to 0.7 fF less than a row-hop
        node and stage 6 ran about 2 ps fast. Ring A's shield follows the inner
        side of its hop round the dip, ring B's the outer side.
        """
        edge = self.top_x(self.top_count) + self.width
        back = edge - self.pitch // 2
        rail = -self.row_gap - self.stage_pins["VSS"][1].center().y
        step = HOP_WIDTH + tech.METAL_RULES["met2"].spacing
        low_a = -self.row_gap - self.ring_height["A"]
        low_b = -self.row_gap - self.ring_height["B"]
        depth = (self.common - (2 * TURN_EDGE + self.pitch // 2 + 2 * self.ring_height["A"] + self.row_gap)) // 2
        x_a, x_b = edge + TURN_EDGE - step, edge + TURN_EDGE + LEG_SPACING + step
        dip_far, dip_near = back + DIP_START + DIP_WIDTH + step, back + DIP_START - step
        top = low_a + depth + step
        # Each shield lands on the rail two steps away from its hop, where the via pad has room.
        inner = [(x_a - 2 * step, rail), (x_a, rail), (x_a, low_a + step), (dip_far, low_a + step), (dip_far, top),
                 (dip_near, top), (dip_near, low_a + step)]
        outer = [(x_b + 2 * step, rail), (x_b, rail), (x_b, low_b - step), (back + step, low_b - step)]
        return [inner, outer]

    def _mirror(self, points):
        return [(self.full_width - x, y) for x, y in reversed(points)]

    def plan_hops(self, common=None):
        inner_turn = common_hop(self.width, self.cell_gap, self.row_gap, self.ring_height["A"], TURN_EDGE)
        outer_turn = common_hop(self.width, self.cell_gap, self.row_gap, self.ring_height["B"],
                                TURN_EDGE + LEG_SPACING)
        self.common = outer_turn if common is None else wiring.to_nm(common, "common hop length")
        hops = []
        last_top = self.top_stages[-1]
        for ring in "AB":
            for stage in range(self.stages):
                node = f"N{ring}{stage}"
                if stage == last_top or stage == self.stages - 1:
                    minimum = outer_turn if ring == "B" else inner_turn
                else:
                    minimum = self.cell_gap
                hops.append(Hop(node, ring, [], minimum))
        check_hops(hops, self.common)
        if (self.common - self.cell_gap) % (2 * tech.GRID_NM):
            raise RingError(f"common hop length {_um(self.common):g} um leaves a row-hop jog off the grid")

        self.hop_shields = []
        for hop in hops:
            stage = int(hop.node[2:])
            if stage in self.top_stages[:-1]:
                _, pins = self.placed[stage]
                hop.points, hop.label = self._row_hop(hop.ring, pins[f"OUT{hop.ring}"][1].right, 1, True)
                if hop.ring == "A":
                    self.hop_shields.append(self._jog_shield(pins["OUTA"][1].right, 1, True))
            elif stage == last_top:
                hop.points, hop.label = self._turn(hop.ring)
            elif stage == self.stages - 1:
                points, _ = self._turn(hop.ring)
                hop.points = self._mirror(points)
                hop.label = (hop.points[-2][0], (hop.points[-2][1] + hop.points[-3][1]) // 2)
            else:
                _, pins = self.placed[stage]
                hop.points, hop.label = self._row_hop(hop.ring, pins[f"OUT{hop.ring}"][1].left, -1, False)
                if hop.ring == "A":
                    self.hop_shields.append(self._jog_shield(pins["OUTA"][1].left, -1, False))
            hop.length = hop.measure()
            if hop.length != self.common:
                raise RingError(f"hop {hop.node} came out {_um(hop.length):g} um, not {_um(self.common):g} um")
        for points in self._turn_shields():
            self.hop_shields += [points, [(self.full_width - x, y) for x, y in points]]
        self.hops = hops
        return hops

    def draw_hops(self):
        for hop in self.hops:
            _wire(self.cell, "met2", hop.points, HOP_WIDTH)
            wiring.label(self.cell, "met2", _um(hop.label[0]), _um(hop.label[1]), hop.node)
        for points in self.hop_shields:
            _wire(self.cell, "met2", points, HOP_WIDTH)
            wiring.via_stack(self.cell, _um(points[0][0]), _um(points[0][1]), "met1", "met2", long_axis="y")

    # TAP ROUTES

    def plan_taps(self):
        # Top-row routes step apart by as much as the next cell's routes allow, to clear the bottom row's pads.
        span = self.stage_pins["TAPB"][1].center().x - self.stage_pins["TAPA"][1].center().x
        jog = _grid((self.pitch - span - TAP_PITCH) // 2)
        if jog <= 0:
            raise RingError(f"a cell pitch of {_um(self.pitch):g} um leaves no room to spread the tap routes")

        routes = []
        for stage in range(self.stages):
            _, pins = self.placed[stage]
            top = stage in self.top_stages
            for port, prefix in (("TAPA", "TAP"), ("TAPB", "TAPB")):
                centre = pins[port][1].center()
                if top:
                    column = centre.x - jog if port == "TAPA" else centre.x + jog
                else:
                    column = centre.x
                routes.append(TapRoute(f"{prefix}{stage}", (centre.x, centre.y), column, top=top))

        # PLLCLK leaves its driver straight down. The driver's input is fed from the clock
        # inverter of the first stage, straight up across that cell's ring channel and then
        # along its VDD rail to the filler, so it runs lengthwise beside no ring node or tap route.
        source = self.placed[self.top_stages[0]][1]["CKA"][1].center()
        driver_in = self.clock_driver["IN"][1].center()
        out = self.clock_driver["OUT"][1].center()
        level = self.stage_pins["VDD"][1].center().y
        self.clock = TapRoute("PLLCLK", (out.x, out.y), out.x, top=True)
        self.clock_feed = [(source.x, source.y), (source.x, level), (driver_in.x, level), (driver_in.x, driver_in.y)]
        self.taps = routes
        return routes

    def tap_geometry(self, band_top):
        """Points of every route down to the meander band, padding each to one length."""
        pad_y = self.stage_pins["TAPA"][1].center().y
        drop = pad_y - TAP_DROP
        for route in self.taps:
            x, y = route.pad
            route.points = [(x, y), (x, drop), (route.column, drop), (route.column, band_top)] if route.top \
                else [(x, y), (x, band_top)]
        x, y = self.clock.pad
        self.clock.points = [(x, y), (x, band_top)]

        longest = max(route.length for route in self.taps)
        for route in self.taps:
            route.padding = longest - route.length
        allot_channels(self.taps + [self.clock], TAP_PITCH)
        return max(len(meander(route)) for route in self.taps)

    def finish_taps(self, band_top, bottom):
        for route in self.taps + [self.clock]:
            y = band_top
            points = list(route.points)
            for x in route.rows:
                points.append((points[-1][0], y))
                points.append((x, y))
                y -= TAP_PITCH
            points.append((points[-1][0], bottom))
            route.points = [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]]
        lengths = {route.length for route in self.taps}
        if len(lengths) != 1:
            raise RingError(f"tap routes came out {sorted(lengths)} nm long, not one length")
        self.tap_length = lengths.pop()

    def draw_taps(self, bottom):
        """Every tap route and PLLCLK, then the feed of the PLLCLK driver; returns the routes' and the feed's met4.

        The feed gets no shields of its own. Lengthwise it runs only along the VDD
        rail, and shields there would reach no VSS bus.
        """
        for route in self.taps + [self.clock]:
            x, y = route.pad
            _via(self.cell, x, y, "met3", "met4", TAP_LANDING, TAP_LANDING)
            _wire(self.cell, "met4", route.points, TAP_WIDTH)
            end = route.points[-1][0]
            pin = kdb.Box(end - TAP_WIDTH // 2, bottom, end + TAP_WIDTH // 2, bottom + PIN_LENGTH)
            wiring.pin(self.cell, "met4", pin, route.name)
            self.pins[route.name] = ("met4", pin)
        signal = kdb.Region(self.cell.shapes(_layer(self.cell, "met4"))).merged()

        for x, y in (self.clock_feed[0], self.clock_feed[-1]):
            _via(self.cell, x, y, "met3", "met4", TAP_LANDING, TAP_LANDING)
        _wire(self.cell, "met4", self.clock_feed, TAP_WIDTH)
        feed = kdb.Region(self.cell.shapes(_layer(self.cell, "met4"))).merged() - signal
        return signal, feed

    def draw_shields(self, signal, outline, buses, clear=None):
        """VSS met4 beside every tap and clock route, dropped onto the met3 VSS buses, and kept off clear."""
        near = signal.sized(TAP_CLEAR, TAP_CLEAR, 4)
        if clear is not None:
            near += clear.sized(TAP_CLEAR, TAP_CLEAR, 4)
        shields = signal.sized(TAP_CLEAR + SHIELD, TAP_CLEAR + SHIELD, 4) - near
        half = tech.METAL_RULES["met4"].spacing // 2
        shields = shields.sized(half, half, 4).sized(-half, -half, 4) - near
        half = tech.METAL_RULES["met4"].width // 2
        shields = shields.sized(-half, -half, 4).sized(half, half, 4)
        shields &= kdb.Region(outline)
        shields = kdb.Region([polygon for polygon in shields.merged().each()
                              if polygon.area() >= tech.METAL_RULES["met4"].area])
        for polygon in shields.each():
            self.cell.shapes(_layer(self.cell, "met4")).insert(polygon)

        via = tech.CUT_RULES["via3"]
        half = via.size // 2
        upper, lower = via.above.sides, via.enclosure("met3").ends
        centres = shields.sized(-half - upper, -half - upper, 4) & buses.sized(-half - lower, -half - lower, 4)
        placed = kdb.Region()
        floating = 0
        for polygon in shields.each():
            spots = centres & kdb.Region(polygon)
            cuts = 0
            for spot in spots.each():
                middle = spot.bbox().center()
                for x, y in ((_grid(middle.x), _grid(middle.y)), (_grid(middle.x) + tech.GRID_NM, _grid(middle.y)),
                             (_grid(middle.x), _grid(middle.y) + tech.GRID_NM)):
                    cut = kdb.Box(x - half, y - half, x + half, y + half)
                    held = (kdb.Region(cut.enlarged(upper, upper)) - shields).is_empty() and \
                        (kdb.Region(cut.enlarged(lower, lower)) - buses).is_empty()
                    clear = placed.interacting(kdb.Region(cut.enlarged(via.spacing - 1, via.spacing - 1))).is_empty()
                    if held and clear:
                        _box(self.cell, "via3", cut)
                        placed.insert(cut)
                        cuts += 1
                        break
            if cuts == 0:
                floating += 1
        if floating:
            self.notes.append(f"{floating} shield pieces reach no VSS bus and float")
        return shields

    # SUPPLY AND BIAS

    def supplies(self, guard_box):
        """Bias branch above the top row, and met3 straps at both ends joining rows, branch and guard ring."""
        bias_box = self.bias.bbox()
        bias_trans = kdb.Trans(_grid((self.full_width - bias_box.width()) // 2), self.height)
        _place(self.cell, self.bias, bias_trans)
        bias_pins = _transformed(self.bias_pins, bias_trans)
        straps = {net: (centre, width) for net, centre, width in STRAPS}
        self.straps = {}
        ring_bottom = guard_box.bottom - tech.IMPLANT_ENCLOSURE - GUARD_WIDTH // 2
        ring_top = guard_box.top + tech.IMPLANT_ENCLOSURE + GUARD_WIDTH // 2

        # LANDINGS: layer, y and height of each line a strap drops onto
        landings = {"VSS": []}
        for net in ("VDD", "VCTRL", "VBP"):
            layer, box = self.stage_pins[net]
            _, band = bias_pins[net]
            landings[net] = [(layer, box.center().y, box.height()),
                             (layer, -self.row_gap - box.center().y, box.height()),
                             (layer, band.center().y, band.height())]

            # The bottom row starts half a pitch in and the branch sits mid-block, so their lines reach out.
            centre, width = straps[net]
            outer = centre - width // 2
            _box(self.cell, layer, kdb.Box(outer, band.bottom, self.full_width - outer, band.top))
            low, high = -self.row_gap - box.top, -self.row_gap - box.bottom
            _box(self.cell, layer, kdb.Box(outer, low, self.bottom_x(0), high))
            _box(self.cell, layer, kdb.Box(self.full_width - self.bottom_x(0), low, self.full_width - outer, high))

        for side in ("left", "right"):
            for net, (centre, width) in straps.items():
                x = centre if side == "left" else self.full_width - centre
                if net == "VSS":
                    low, high = ring_bottom - GUARD_WIDTH // 2, ring_top + GUARD_WIDTH // 2
                    for y in (ring_bottom, ring_top):
                        _via(self.cell, x, y, "met1", "met3", width, GUARD_WIDTH)
                else:
                    levels = [y for _, y, _ in landings[net]]
                    low, high = min(levels) - width // 2, max(levels) + width // 2
                    for layer, y, height in landings[net]:
                        _via(self.cell, x, y, layer, "met3", width, height if layer == "met1" else None)
                _box(self.cell, "met3", kdb.Box(x - width // 2, low, x + width // 2, high))
                self.straps[side, net] = kdb.Box(x - width // 2, low, x + width // 2, high)
                if side == "left" and net == "VCTRL":
                    y = self.height // 2
                    pin = kdb.Box(x - width // 2, y - PIN_LENGTH, x + width // 2, y + PIN_LENGTH)
                    wiring.pin(self.cell, "met3", pin, net)
                    self.pins[net] = ("met3", pin)

        # VSS BUSES along the facing edges and the outer edges of both rows
        centre, width = straps["VSS"]
        left, right = centre - width // 2, self.full_width - centre + width // 2
        buses = kdb.Region()
        for middle in (-self.row_gap // 2, -self.row_gap - self.height, self.height):
            half = BUS + (self.row_gap // 2 if middle == -self.row_gap // 2 else 0)
            buses.insert(kdb.Box(left, middle - half, right, middle + half))

        # Keep the gap bus off the turning hops, which would otherwise carry more than the row hops.
        low, high = -self.row_gap - BUS, BUS
        for hop in self.hops:
            for (x1, y1), (x2, y2) in zip(hop.points, hop.points[1:]):
                if x1 == x2 and min(y1, y2) < high + BUS_CLEAR and max(y1, y2) > low - BUS_CLEAR:
                    buses -= kdb.Region(kdb.Box(x1 - BUS_CLEAR, low, x1 + BUS_CLEAR, high))
        for polygon in buses.each():
            self.cell.shapes(_layer(self.cell, "met3")).insert(polygon)
        return buses

    def underlay(self, band_top, rows):
        """met3 VSS strips under the meander rows, from one VSS strap to the other.

        The bottom-row routes carry their padding in the band, and over bare
        field that length sees less capacitance than the top-row routes' run
        across the bottom row's cells. The strips add it back.
        """
        centre, width = next((centre, width) for net, centre, width in STRAPS if net == "VSS")
        left, right = centre - width // 2, self.full_width - centre + width // 2
        strips = kdb.Region()
        for row in range(rows):
            y = band_top - row * TAP_PITCH
            strips.insert(kdb.Box(left, y - UNDERLAY // 2, right, y + UNDERLAY // 2))

        # Routes over a row-end dummy miss the met3 of an active cell, so they get a VSS strip instead.
        half = TAP_PITCH // 2 + SHIELD // 2
        middle = -self.row_gap - self.height // 2
        for slot in (0, self.bottom_count + 1):
            left = self.bottom_x(slot)
            for route in self.taps:
                column = route.points[-1][0]
                if route.top and left < column < left + self.width:
                    strips.insert(kdb.Box(column - half, middle - DUMMY_UNDERLAY // 2,
                                          column + half, middle + DUMMY_UNDERLAY // 2))
        for polygon in strips.each():
            self.cell.shapes(_layer(self.cell, "met3")).insert(polygon)
        return strips

    def power_grid(self):
        """met5 VDD and VSS buses over the source bands of both rows, joined and fed at both ends of the block.

        Every active cell drops both supplies through via stacks in the gap on its
        right, where met4 is free of tap routes in both rows.
        """
        via3, via4 = tech.CUT_RULES["via3"], tech.CUT_RULES["via4"]
        bands = self.source_bands()

        # STRAPS ON MET4
        # The met3 straps carry the whole block's current past the other row, so a wider
        # met4 strap doubles each of them and takes the buses' via4.
        wide = {}
        for (side, net), strap in self.straps.items():
            if net not in POWER_STRAPS:
                continue
            inner, outer = POWER_STRAPS[net]
            left, right = (inner, outer) if side == "left" else (self.full_width - outer, self.full_width - inner)
            band = bands[net]
            low = min(strap.bottom, -self.row_gap - band.top)
            high = max(strap.top, band.top)
            wide[side, net] = kdb.Box(left, low, right, high)
            _box(self.cell, "met4", wide[side, net])
            _cut_grid(self.cell, via3, kdb.Region(strap.enlarged(-via3.enclosure("met3").ends,
                                                                 -via3.enclosure("met3").ends)), strap)

        # VDD DROPS
        # A met3 bar takes each cell's VDD landing into the gap on its right.
        pad = self.riser_pad()
        for trans, _ in self.placed.values():
            bar = kdb.Box(pad.left, pad.bottom, self.width + self.cell_gap - COLUMN_INSET, pad.top)
            stack = kdb.Box(self.width + COLUMN_INSET, pad.bottom, self.width + self.cell_gap - COLUMN_INSET, pad.top)
            _box(self.cell, "met3", bar.transformed(trans))
            self.drop(stack.transformed(trans), "met3", _across(bands["VDD"], self.full_width).transformed(trans))

        # VSS DROPS
        # The outer VSS rail runs through every gap, so the stack stands on a met1 tongue from it.
        band = bands["VSS"]
        rail = kdb.Box(0, self.height - delay.RAIL, self.width, self.height)
        for trans, _ in self.placed.values():
            stack = kdb.Box(self.width + COLUMN_INSET, band.top - COLUMN_HEIGHT,
                            self.width + self.cell_gap - COLUMN_INSET, band.top)
            _box(self.cell, "met1", kdb.Box(stack.left, stack.bottom, stack.right, rail.top).transformed(trans))
            self.drop(stack.transformed(trans), "met1", _across(band, self.full_width).transformed(trans))

        # BUSES
        # Each net's two buses are joined at both ends by met5 straps: VSS at the edge,
        # where its buses are the outer ones, and VDD inside it, between its own buses.
        for net, band in bands.items():
            if net == "VDD":
                # The VDD bus stops short of the band's bottom, which lies over the row hops' jogs.
                band = kdb.Box(band.left, pad.bottom - BUS_CLEARANCE, band.right, band.top)
            inner, outer = BUS_ENDS[net]
            left, right = inner, self.full_width - inner
            levels = sorted({(band.bottom, band.top), (-self.row_gap - band.top, -self.row_gap - band.bottom)})
            for bottom, top in levels:
                bus = kdb.Box(left, bottom, right, top)
                _box(self.cell, "met5", bus)
                for side in ("left", "right"):
                    land = wide[side, net] & bus
                    _cut_grid(self.cell, via4, kdb.Region(land.enlarged(-via4.enclosure("met4").sides)),
                              bus.enlarged(-via4.above.sides, -via4.above.sides))
            low, high = levels[0][0], levels[-1][1]
            for x1, x2 in ((inner, outer), (self.full_width - outer, self.full_width - inner)):
                _box(self.cell, "met5", kdb.Box(x1, low, x2, high))

            # The extraction feeds a whole net from the one point of its label, so each
            # supply pin sits mid-block on its top-row bus, where met5 spreads it both ways.
            middle = self.full_width // 2
            pin = kdb.Box(middle - SUPPLY_PIN // 2, band.bottom, middle + SUPPLY_PIN // 2, band.top)
            wiring.pin(self.cell, "met5", pin, net)
            self.pins[net] = ("met5", pin)
        return bands

    def drop(self, box, bottom, bus):
        """Via stack from bottom to the met5 bus over box, narrowed to keep met4 spacing from anything already there."""
        space = tech.METAL_RULES["met4"].spacing
        taken = kdb.Region(self.cell.begin_shapes_rec(_layer(self.cell, "met4"))).merged()
        free = (kdb.Region(box) - taken.sized(space)).merged()
        pieces = sorted(free.each(), key=lambda polygon: -polygon.bbox().width())
        need = tech.CUT_RULES["via4"].size + 2 * tech.CUT_RULES["via4"].enclosure("met4").sides
        if not pieces or pieces[0].bbox().width() < need or pieces[0].bbox().height() < need:
            raise RingError(f"no room on met4 for a supply drop at {box}")
        where = pieces[0].bbox()
        step = 2 * tech.GRID_NM
        left, bottom_edge = -(-where.left // step) * step, -(-where.bottom // step) * step
        right, top = where.right // step * step, where.top // step * step
        landing = kdb.Box(left, bottom_edge, right, top)
        _via(self.cell, landing.center().x, landing.center().y, bottom, "met4", landing.width(), landing.height())
        via4 = tech.CUT_RULES["via4"]
        if not _cut_grid(self.cell, via4, kdb.Region(landing.enlarged(-via4.enclosure("met4").sides)),
                         bus.enlarged(-via4.above.sides, -via4.above.sides)):
            raise RingError(f"no via4 fits on the supply drop at {landing}")

    def riser_pad(self):
        """The landing at the top of the delay cell's VDD riser, in the cell's own coordinates."""
        span = delay.riser_span(self.width, self.source_bands()["VDD"].bottom)
        landing = kdb.Box(span.left, span.top - delay.RISER_HEIGHT, span.right, span.top)
        layout = self.stage.layout()
        metal = kdb.Region(self.stage.shapes(layout.find_layer(kdb.LayerInfo(*tech.layer("met3"))))).merged()
        if (kdb.Region(landing) - metal).is_empty():
            return landing
        raise RingError(f"the delay cell has no VDD riser landing on met3 over {landing}")

    def source_bands(self):
        """y ranges of the stage's p and n source diffusions, across the whole cell, held POWER_GAP apart."""
        layout = self.stage.layout()
        diff = kdb.Region(self.stage.begin_shapes_rec(layout.find_layer(kdb.LayerInfo(*tech.layer("diff")))))
        well = kdb.Region(self.stage.begin_shapes_rec(layout.find_layer(kdb.LayerInfo(*tech.layer("nwell")))))
        vdd = self.stage_pins["VDD"][1]
        above = diff.merged() & kdb.Region(kdb.Box(0, vdd.top, self.width, self.height))
        p_band = (above & well).bbox()
        n_band = (above - well).bbox()
        if p_band.empty() or n_band.empty() or p_band.top >= n_band.bottom:
            raise RingError("the delay cell has no p source band below an n source band above its VDD rail")
        short = POWER_GAP - (n_band.bottom - p_band.top)
        if short > 0:
            trim = _grid(short // 2 + tech.GRID_NM)
            p_band = kdb.Box(p_band.left, p_band.bottom, p_band.right, p_band.top - trim)
            n_band = kdb.Box(n_band.left, n_band.bottom + trim, n_band.right, n_band.top)
        return {"VDD": kdb.Box(0, p_band.bottom, self.width, p_band.top),
                "VSS": kdb.Box(0, n_band.bottom, self.width, n_band.top)}

    def guard(self, box):
        guard = guard_module()
        if guard is None:
            self.notes.append("pestle.guard is missing, so ring13 has no outer guard ring")
            return None
        return guard.guard_ring(self.cell, (_um(box.left), _um(box.bottom), _um(box.right), _um(box.top)),
                                width_um=_um(GUARD_WIDTH), net="VSS", pin=False)

    # WHOLE BLOCK

    def build(self, common=None):
        self.pins = {}
        self.place()
        self.plan_hops(common)
        self.fill_gaps()
        self.draw_hops()

        self.plan_taps()
        band_top = -self.row_gap - self.height - BAND_TOP
        rows_needed = self.tap_geometry(band_top)
        core_bottom = band_top - (rows_needed - 1) * TAP_PITCH - TAP_PITCH
        guard_box = kdb.Box(0, core_bottom, self.full_width, self.height + self.bias.bbox().height())
        guard_box = guard_box.enlarged(GUARD_SPACE, GUARD_SPACE)
        bottom = guard_box.bottom - GUARD_OUTSIDE
        self.finish_taps(band_top, bottom)

        buses = self.supplies(guard_box)
        buses += self.underlay(band_top, rows_needed)
        signal, feed = self.draw_taps(bottom)
        self.draw_shields(signal, guard_box.enlarged(GUARD_OUTSIDE, GUARD_OUTSIDE), buses, clear=feed)
        self.power_grid()
        self.guard(guard_box)

        # Shift so that the block's corner sits at the origin.
        corner = self.cell.bbox().p1
        shift = kdb.Trans(-corner.x, -corner.y)
        self.cell.transform(shift)
        self.pins = _transformed(self.pins, shift)
        for hop in self.hops:
            hop.points = [(x - corner.x, y - corner.y) for x, y in hop.points]
            hop.label = (hop.label[0] - corner.x, hop.label[1] - corner.y)
        return Ring(self.cell, self.pins, self.hops, self.taps + [self.clock], self.common, self.tap_length,
                    self.notes)


def ring(layout, sizes, stages=13, name="ring13", build_dir="build/devices", row_gap=_um(ROW_GAP),
         cell_gap=_um(CELL_GAP), common=None):
    """Two facing rows of differential delay cells closed into a ring, with equal hops and shielded tap routes.

    common overrides the hop length that the cell and row pitches give; a hop
    that needs more is refused.
    """
    rows(stages)
    tiler = _Tiler(layout, sizes, stages, name, build_dir, row_gap, cell_gap)
    return tiler.build(common)
