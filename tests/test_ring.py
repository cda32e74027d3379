import importlib.util
import pathlib
import tomllib

import klayout.db as kdb
import pytest

from pestle import layout_check, ring, tech

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = tomllib.loads((ROOT / "signoff" / "ring13.limits.toml").read_text())
CONFIG = tomllib.loads((ROOT / "signoff" / "ring13.toml").read_text())
TAPS = [f"TAP{stage}" for stage in range(13)] + [f"TAPB{stage}" for stage in range(13)]
NODES = [f"N{name}{stage}" for name in "AB" for stage in range(13)]


def cells_script():
    spec = importlib.util.spec_from_file_location("ring13_cells", ROOT / "blocks" / "ring13" / "cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CELLS = cells_script()


def spec_row(name):
    return next(row for row in LIMITS["spec"] if row["name"] == name)


# FIXTURES

@pytest.fixture(scope="module")
def device_dir(tmp_path_factory):
    return str(tmp_path_factory.mktemp("devices"))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, device_dir):
    """ring13 drawn from the real cells, written to GDS and read back."""
    layout = CELLS.new_layout()
    result = ring.ring(layout, CELLS.SIZES, build_dir=device_dir)
    path = tmp_path_factory.mktemp("gds") / "ring13.gds"
    CELLS.write(result.cell, path)
    read = kdb.Layout()
    read.read(str(path))
    yield result, read, read.cell("ring13")
    layout._destroy()


def texts(layout, cell, layer_name):
    index = layout.find_layer(kdb.LayerInfo(*tech.label_layer(layer_name)))
    if index is None:
        return {}
    found = {}
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    return found


# STAGE COUNT

@pytest.mark.parametrize("stages", [12, 14, 2, 1, 0, -13])
def test_even_or_short_stage_count_refused(stages):
    with pytest.raises(ring.RingError, match="odd stage count of at least 3"):
        ring.rows(stages)


@pytest.mark.parametrize("stages", ["13", 13.0, None, True])
def test_garbled_stage_count_refused(stages):
    with pytest.raises(ring.RingError, match="must be an integer"):
        ring.rows(stages)


def test_rows_of_thirteen_and_of_three():
    assert ring.rows(13) == (list(range(7)), list(range(7, 13)))
    assert ring.rows(3) == ([0, 1], [2])


def test_tiler_refuses_even_count_before_drawing(device_dir):
    layout = CELLS.new_layout()
    with pytest.raises(ring.RingError, match="odd stage count"):
        ring.ring(layout, CELLS.SIZES, stages=12, build_dir=device_dir)
    assert layout.cells() == 0


# COMMON HOP LENGTH

def test_common_hop_from_pitches():
    # twice the ring-track height, the row gap and half a cell pitch, plus the sideways steps
    assert ring.common_hop(9480, 0, 1000, 3460, 0) == 12660
    assert ring.common_hop(9480, 2100, 1000, 3460, 900) == 15510


def test_hop_at_the_common_length_passes():
    ring.check_hops([ring.Hop("NA3", "A", [], 15510), ring.Hop("NB12", "B", [], 15510)], 15510)


@pytest.mark.parametrize("order", [1, -1])
def test_hop_one_grid_step_over_the_common_length_refused(order):
    hops = [ring.Hop("NA3", "A", [], 15510), ring.Hop("NB12", "B", [], 15515)][::order]
    with pytest.raises(ring.RingError, match="hop NB12 needs at least 15.515 um"):
        ring.check_hops(hops, 15510)


def test_tiler_refuses_common_length_under_the_turning_hop(device_dir):
    layout = CELLS.new_layout()
    with pytest.raises(ring.RingError, match="hop NB6 needs at least 16.01 um, over the common hop length of 16.005"):
        ring.ring(layout, CELLS.SIZES, build_dir=device_dir, common=16.005)


def test_tiler_refuses_row_hop_longer_than_the_turning_hop(device_dir):
    # A 30 um cell gap makes the straight row hop longer than the 29.96 um turn.
    layout = CELLS.new_layout()
    with pytest.raises(ring.RingError, match="hop NA0 needs at least 30 um"):
        ring.ring(layout, CELLS.SIZES, build_dir=device_dir, cell_gap=30.0)


@pytest.mark.parametrize("gap", [-1.0, 0.0, 1.001, "1"])
def test_garbled_row_gap_refused(device_dir, gap):
    layout = CELLS.new_layout()
    with pytest.raises((ring.RingError, ValueError), match="gap"):
        ring.ring(layout, CELLS.SIZES, build_dir=device_dir, row_gap=gap)


# TAP CHANNELS

def route(name, column, padding):
    return ring.TapRoute(name, (column, 0), column, padding=padding)


@pytest.mark.parametrize("order", [1, -1])
def test_room_goes_to_the_route_that_needs_padding(order):
    plain, padded = route("TAP0", 0, 0), route("TAPB12", 5000, 8000)
    ring.allot_channels([plain, padded][::order], ring.TAP_PITCH)
    assert (plain.right, padded.left) == (0, 5000 - ring.TAP_PITCH)

    padded, plain = route("TAP7", 0, 8000), route("TAPB7", 5000, 0)
    ring.allot_channels([plain, padded][::order], ring.TAP_PITCH)
    assert (padded.right, plain.left) == (5000 - ring.TAP_PITCH, 0)


def test_routes_one_grid_step_inside_the_shield_pitch_refused():
    with pytest.raises(ring.RingError, match="under the 1.24 um"):
        ring.allot_channels([route("TAP0", 0, 0), route("TAP1", ring.TAP_PITCH - 5, 0)], ring.TAP_PITCH)
    ring.allot_channels([route("TAP0", 0, 0), route("TAP1", ring.TAP_PITCH, 0)], ring.TAP_PITCH)


def test_meander_uses_exactly_its_padding_inside_its_channel():
    padded = route("TAP7", 10000, 7005)
    padded.left, padded.right = 1000, 2500
    rows = ring.meander(padded)
    steps = [abs(b - a) for a, b in zip([padded.column] + rows, rows)]
    assert sum(steps) == 7005
    assert all(8999 < x < 12501 for x in rows)


def test_meander_without_room_refused():
    with pytest.raises(ring.RingError, match="has no room"):
        ring.meander(route("TAP7", 0, 10))


# DRAWN RING13

def test_every_hop_of_both_rings_drawn_to_the_common_length(drawn):
    result, layout, cell = drawn
    assert {hop.length for hop in result.hops} == {result.common}
    assert sorted(hop.node for hop in result.hops) == sorted(NODES)
    _, own = layout_check.hop_lengths(layout, cell)
    assert max(own.values()) - min(own.values()) <= tech.GRID_NM / 1000


def test_node_labels_on_metal_in_the_top_cell(drawn):
    _, layout, cell = drawn
    found = layout_check.node_labels(layout, cell, NODES)
    assert all(len(places) == 1 and places[0][0] == "met2" for places in found.values())


def test_feedback_hop_within_the_ratio_row(drawn):
    _, layout, cell = drawn
    lengths, _ = layout_check.hop_lengths(layout, cell)
    row = spec_row("feedback_ratio")
    for name in "AB":
        ratio, _ = layout_check.ring_ratio(lengths, name)
        assert row["min"] <= ratio <= row["max"]


def test_tap_routes_equal_in_length_on_the_gds(drawn):
    _, layout, cell = drawn
    metal = layout_check.flat(layout, cell, "met4", own=True)
    labels = texts(layout, cell, "met4")
    lengths = {}
    for name in TAPS:
        assert len(labels.get(name, [])) == 1, f"{name}: expected one label on met4"
        point = labels[name][0]
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        wire = metal.interacting(probe)
        assert wire.count() == 1, f"{name}: label on {wire.count()} met4 pieces"
        lengths[name] = layout_check.centre_line_nm(wire)
    assert max(lengths.values()) - min(lengths.values()) <= tech.GRID_NM, lengths


def test_tap_and_clock_pins_on_the_bottom_edge(drawn):
    result, _, cell = drawn
    bottom = cell.bbox().bottom
    for name in TAPS + ["PLLCLK"]:
        layer, box = result.pins[name]
        assert layer == "met4" and box.bottom == bottom, name


def test_pllclk_runs_straight_down_left_of_every_tap_route(drawn):
    result, _, _ = drawn
    routes = {route.name: route for route in result.taps}
    column = {x for x, _ in routes.pop("PLLCLK").points}
    assert len(column) == 1
    nearest = min(x for route in routes.values() for x, _ in route.points)
    assert nearest - column.pop() >= ring.TAP_PITCH


def feed_of(layout, cell):
    """met4 of the PLLCLK driver's feed, and where it must start and end."""
    top_row = [inst for inst in cell.each_inst() if inst.cell.name == "delay_cell" and inst.trans.rot == 0]
    first = min(top_row, key=lambda inst: inst.trans.disp.x)
    filler = next(inst for inst in cell.each_inst() if inst.cell.name == "clock_dummy")
    pad = texts(layout, first.cell, "met3")["CKA"][0]
    pin = texts(layout, filler.cell, "met3")["IN"][0]
    start = first.trans * kdb.Point(pad.x, pad.y)
    end = filler.trans * kdb.Point(pin.x, pin.y)
    metal = layout_check.flat(layout, cell, "met4", own=True)
    return metal.interacting(kdb.Region(kdb.Box(start, start).enlarged(1, 1))), start, end, first


def test_pllclk_driver_is_fed_from_the_clock_inverter_of_stage_0(drawn):
    _, layout, cell = drawn
    feed, _, end, _ = feed_of(layout, cell)
    assert feed.count() == 1
    assert not feed.interacting(kdb.Region(kdb.Box(end, end).enlarged(1, 1))).is_empty()
    labels = texts(layout, cell, "met4")
    for name in TAPS + ["PLLCLK"]:
        point = labels[name][0]
        assert feed.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()


def test_pllclk_feed_runs_lengthwise_only_over_the_vdd_rail(drawn):
    _, layout, cell = drawn
    feed, _, _, first = feed_of(layout, cell)
    label = texts(layout, first.cell, "met1")["VDD"][0]
    rail = (first.trans * kdb.Point(label.x, label.y)).y
    runs = [polygon.bbox() for polygon in feed.decompose_trapezoids_to_region().each()
            if polygon.bbox().width() > 2 * ring.TAP_WIDTH]
    assert runs and all(abs(box.center().y - rail) <= ring.TAP_WIDTH for box in runs)


def test_ports_are_the_configured_ones(drawn):
    result, layout, cell = drawn
    ports = next(entry["ports"] for entry in CONFIG["cell"] if entry["name"] == "ring13").split()
    assert set(result.pins) == set(ports)
    labelled = set()
    for metal in ("met3", "met4", "met5"):
        labelled |= set(texts(layout, cell, metal))
    assert set(ports) <= labelled


def test_area_within_the_specification(drawn):
    _, _, cell = drawn
    box = cell.dbbox()
    assert box.width() * box.height() <= spec_row("area")["max"]


def test_no_shield_left_floating(drawn):
    result, _, _ = drawn
    assert result.notes == []


# SUPPLY GRID

def region(layout, cell, layer_name, merged=True):
    index = layout.find_layer(kdb.LayerInfo(*tech.layer(layer_name)))
    assert index is not None, f"no {layer_name} in ring13"
    shapes = kdb.Region(cell.begin_shapes_rec(index))
    return shapes.merged() if merged else shapes


def test_supply_pins_sit_on_the_met5_buses(drawn):
    result, layout, cell = drawn
    buses = region(layout, cell, "met5")
    for net in ("VDD", "VSS"):
        layer, pin = result.pins[net]
        assert layer == "met5"
        assert (kdb.Region(pin) - buses).is_empty(), f"{net} pin is off the met5 buses"


def test_every_row_has_a_bus_of_each_supply(drawn):
    _, layout, cell = drawn
    buses = [polygon.bbox() for polygon in region(layout, cell, "met5", merged=False).each()]
    width = cell.bbox().width()
    long = [box for box in buses if box.width() > 0.9 * width]
    assert len(long) == 4, f"expected four met5 buses across the block, found {len(long)}"
    gaps = sorted(long, key=lambda box: box.bottom)
    for lower, upper in zip(gaps, gaps[1:]):
        assert upper.bottom - lower.top >= tech.METAL_RULES["met5"].spacing


def test_every_active_cell_drops_both_supplies(drawn):
    _, layout, cell = drawn
    cuts = region(layout, cell, "via4")
    buses = [polygon.bbox() for polygon in region(layout, cell, "met5", merged=False).each()]
    per_bus = [cuts.interacting(kdb.Region(bus)).count() for bus in buses if bus.width() > 0.9 * cell.bbox().width()]
    # Seven active cells in the top row and six in the bottom, each with one drop per supply, and the ends.
    assert sorted(per_bus)[0] >= 6
    assert sum(per_bus) >= 2 * 13


def test_delay_cell_without_room_for_its_riser_is_refused(device_dir):
    sizes = dict(CELLS.SIZES)
    sizes["MPS"] = (96.0, 0.15, 8)     # sources that reach the cell's right edge
    layout = CELLS.new_layout()
    with pytest.raises(ring.RingError, match="no VDD riser"):
        ring.ring(layout, sizes, build_dir=device_dir)
