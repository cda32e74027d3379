import importlib.util
import json
import pathlib
import re

import klayout.db as kdb
import pytest

from pestle import delay, tech

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "delay"
SCHEMATICS = ROOT / "blocks" / "ring13"

DRAW = {
    "csinv": (delay.csinv, delay.CSINV_DEVICES),
    "delay_cell": (delay.delay_cell, delay.DELAY_DEVICES),
    "bias_branch": (delay.bias_branch, delay.BIAS_DEVICES),
    "delay_dummy": (delay.delay_dummy, delay.DELAY_DEVICES),
    "clock_dummy": (delay.clock_dummy, delay.DELAY_DEVICES + delay.CLOCK_DEVICES),
}
ROW_LINES = ("VDD", "VSS", "VCTRL", "VBP")
RING_TRACK_CEILING_NM = 4000


def cells_script():
    spec = importlib.util.spec_from_file_location("ring13_cells", SCHEMATICS / "cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CELLS = cells_script()


TABLE_FILES = sorted((CASES / "tables").glob("*.json"))
TABLES = {"committed": {}}
TABLES.update({path.stem: json.loads(path.read_text()) for path in TABLE_FILES})


def table(names):
    return {name: CELLS.SIZES[name] for name in names}


def sizes_of(table_name):
    sizes = dict(CELLS.SIZES)
    sizes.update({name: tuple(value) for name, value in TABLES[table_name].items()})
    return sizes


# SCHEMATIC READING

def schematic_ports(cell):
    text = (SCHEMATICS / f"{cell}.sch").read_text()
    ports = re.findall(r"^C \{devices/(?:ipin|opin|iopin)\.sym\}[^{]*\{[^}]*\blab=([^\s}]+)", text, re.M)
    assert ports, f"no ports found in {cell}.sch"
    return set(ports)


def schematic_devices(cell):
    text = (SCHEMATICS / f"{cell}.sch").read_text()
    devices = {}
    for body in re.findall(r"^C \{sky130_fd_pr/[np]fet_01v8\.sym\}[^{]*\{([^}]*)\}", text, re.M):
        values = dict(re.findall(r"\b(name|W|L|nf)=([^\s}]+)", body))
        assert {"name", "W", "L", "nf"} <= set(values), f"device in {cell}.sch lacks W, L or nf: {body[:60]}"
        devices[values["name"]] = (float(values["W"]), float(values["L"]), int(values["nf"]))
    assert devices, f"no devices found in {cell}.sch"
    return devices


# FIXTURES

@pytest.fixture(scope="module")
def device_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")


def draw_all(sizes, device_dir):
    layout = CELLS.new_layout()
    result = {}
    for name, (draw, names) in DRAW.items():
        cell, pins = draw(layout, {key: sizes[key] for key in names}, name=name, build_dir=str(device_dir))
        result[name] = (cell, pins)
    return layout, result


@pytest.fixture(scope="module", params=list(TABLES))
def drawn(request, device_dir):
    layout, result = draw_all(sizes_of(request.param), device_dir)
    yield result
    layout._destroy()


@pytest.fixture(scope="module")
def committed(device_dir):
    layout, result = draw_all(CELLS.SIZES, device_dir)
    yield result
    layout._destroy()


def flat_region(cell, layer_name):
    index = cell.layout().find_layer(*tech.layer(layer_name))
    assert index is not None, f"nothing drawn on {layer_name}"
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


# PORTS

@pytest.mark.parametrize("name", DRAW)
def test_pins_name_every_schematic_port(drawn, name):
    _, pins = drawn[name]
    assert set(pins) == schematic_ports(name)


@pytest.mark.parametrize("name", DRAW)
def test_every_port_labelled_on_its_metal_in_the_top_cell(drawn, name):
    cell, pins = drawn[name]
    layout = cell.layout()
    for port, (layer, box) in pins.items():
        metal = kdb.Region(cell.shapes(layout.find_layer(*tech.layer(layer))))
        assert metal.interacting(kdb.Region(box)).area() > 0, f"{port}: no {layer} under the pin"
        texts = cell.shapes(layout.find_layer(*tech.label_layer(layer))).each()
        found = [text.text for text in texts if text.is_text() and text.text.string == port]
        assert found, f"{port}: no label on {layer} in {cell.name}"
        assert all(box.contains(text.trans.disp.to_p()) for text in found), f"{port}: label outside its pin"


def test_delay_cell_ports_match_the_configuration():
    assert set(delay.DELAY_PORTS) == schematic_ports("delay_cell")
    assert set(delay.CSINV_PORTS) == schematic_ports("csinv")
    assert set(delay.BIAS_PORTS) == schematic_ports("bias_branch")
    assert set(delay.CLOCK_PORTS) == schematic_ports("clock_dummy")


# GRID AND OUTLINE

@pytest.mark.parametrize("name", DRAW)
def test_bounding_box_on_grid(drawn, name):
    cell, _ = drawn[name]
    box = cell.bbox()
    assert (box.left, box.bottom) == (0, 0)
    for value in (box.right, box.top):
        assert value % tech.GRID_NM == 0, f"{name} edge at {value} nm is off the grid"


@pytest.mark.parametrize("name", DRAW)
def test_every_shape_on_grid(drawn, name):
    cell, _ = drawn[name]
    layout = cell.layout()
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            for value in (box.left, box.bottom, box.right, box.top):
                assert value % tech.GRID_NM == 0, f"{layout.get_info(index)} at {box} is off the grid"
            shapes.next()


def test_delay_cell_within_area_budget(committed):
    # 18 cells of ring13 in 70 % of its 10,000 um2, the rest for the bias, guard ring and tap routes
    cell, _ = committed["delay_cell"]
    assert cell.dbbox().area() <= 0.7 * 10000 / 18


# ABUTMENT

@pytest.mark.parametrize("name", DRAW)
def test_row_lines_span_the_cell(drawn, name):
    cell, pins = drawn[name]
    box = cell.bbox()
    for net in ROW_LINES:
        layer, pin = pins[net]
        assert (pin.left, pin.right) == (box.left, box.right), f"{net} does not span {name}"


@pytest.mark.parametrize("name", DRAW)
def test_side_by_side_copies_share_rails_and_bias_lines(drawn, name):
    cell, pins = drawn[name]
    layout = cell.layout()
    width = cell.bbox().width()
    pair = layout.create_cell(f"{name}_pair")
    for x in (0, width):
        pair.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, 0)))

    for net in ROW_LINES:
        layer, pin = pins[net]
        joined = kdb.Box(0, pin.bottom, 2 * width, pin.top)
        metal = flat_region(pair, layer)
        assert (kdb.Region(joined) - metal).is_empty(), f"{net} breaks at the junction"
        assert metal.interacting(kdb.Region(joined)).count() == 1, f"{net} is not one piece across two copies"


def test_ring_outputs_meet_next_inputs(drawn):
    _, pins = drawn["delay_cell"]
    cell, _ = drawn["delay_cell"]
    width = cell.bbox().width()
    for ring in "AB":
        _, out = pins[f"OUT{ring}"]
        _, into = pins[f"IN{ring}"]
        assert out.right == width and into.left == 0
        assert (out.bottom, out.top) == (into.bottom, into.top)
    assert pins["OUTA"][1].bottom != pins["OUTB"][1].bottom


def test_ring_channel_sits_at_the_bottom_edge(drawn):
    # A turning hop between two rows that face at their bottom edges is twice the track height.
    _, pins = drawn["delay_cell"]
    for net in ("INA", "INB"):
        assert pins[net][1].center().y < RING_TRACK_CEILING_NM, f"{net} is too far from the bottom edge"
    for net in ("VCTRL", "VBP"):
        assert pins[net][1].center().y > max(pins[ring][1].top for ring in ("INA", "INB"))


def test_ring_tracks_keep_their_spacing(committed):
    cell, pins = committed["delay_cell"]
    metal = flat_region(cell, "met2")
    width = cell.bbox().width()
    for ring, other in (("A", "B"), ("B", "A")):
        track = pins[f"IN{ring}"][1]
        band = kdb.Region(kdb.Box(0, track.bottom - 700, width, track.top + 700))
        neighbours = (metal & band).interacting(kdb.Region(pins[f"IN{other}"][1]))
        assert neighbours.is_empty(), f"ring {other} runs within 0.7 um of ring {ring}"


def test_tap_pads_have_their_own_columns(drawn):
    _, pins = drawn["delay_cell"]
    pads = [pins[name][1] for name in ("TAPA", "TAPB", "CKA", "CKB")]
    for number, pad in enumerate(pads):
        for other in pads[number + 1:]:
            assert pad.right < other.left or other.right < pad.left


# SIZE TABLE

CASE_FILES = sorted(CASES.glob("*.json"))


@pytest.mark.parametrize("case", CASE_FILES, ids=[path.stem for path in CASE_FILES])
def test_bad_size_table_is_refused_before_drawing(case, tmp_path):
    spec = json.loads(case.read_text())
    sizes = table(delay.DELAY_DEVICES)
    sizes.update({name: tuple(value) for name, value in spec.get("change", {}).items()})
    for name in spec.get("remove", []):
        del sizes[name]
    layout = CELLS.new_layout()
    devices = tmp_path / "devices"
    with pytest.raises(delay.SizeError, match=re.escape(spec["error"])):
        delay.delay_cell(layout, sizes, build_dir=str(devices))
    assert layout.cells() == 0
    assert not devices.exists()


def test_sizes_file_replaces_entries_of_the_committed_table(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps({"MPW": [3, 0.15, 2]}))
    sizes = CELLS.read_sizes(path)
    assert sizes["MPW"] == [3, 0.15, 2]
    assert sizes["MNW"] == CELLS.SIZES["MNW"]


def test_unreadable_sizes_file_writes_nothing(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text("[3, 0.15, 2]")
    assert CELLS.main(["--sizes", str(path), "--gds-dir", str(tmp_path / "gds"),
                       "--device-dir", str(tmp_path / "devices")]) == 1
    assert sorted(item.name for item in tmp_path.iterdir()) == ["sizes.json"]


def test_cells_script_writes_nothing_for_a_bad_table(tmp_path):
    sizes = dict(CELLS.SIZES)
    sizes["MNC"] = (0.3, 0.15, 1)
    with pytest.raises(delay.SizeError, match="MNC: W/nf = 0.3 um is under the kit minimum"):
        CELLS.build(sizes, tmp_path / "gds", tmp_path / "devices")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name", DRAW)
def test_size_table_follows_the_schematics(name):
    _, names = DRAW[name]
    for device, size in schematic_devices(name).items():
        key = device if device in names else device[:-1]
        assert key in names, f"{name}.sch has {device}, which the size table does not know"
        assert size == pytest.approx(CELLS.SIZES[key]), f"{device} in {name}.sch is {size}, table has {CELLS.SIZES[key]}"


# FINGERS

@pytest.mark.parametrize("name, size", [
    ("MNS", (30.0, 0.15, 12)),
    ("MPS", (60.0, 0.15, 12)),
    ("MPW", (3.0, 0.15, 2)),
    ("MNW", (1.26, 0.2, 3)),
    ("MPD", (8.0, 4.0, 4)),
])
def test_gate_contacts_form_one_row_on_the_channel_side(name, size, device_dir):
    layout = CELLS.new_layout()
    fp = delay.load(layout, name, delay.check_sizes({name: size}, [name])[name], str(device_dir))
    li1 = flat_region(fp.cell, "li1")
    # The diffusion contacts' li1 overhangs the diffusion by 20 nm, a gate contact starts 190 nm out.
    if fp.kind == delay.NFET:
        far = kdb.Box(fp.diff.left - 1000, fp.diff.bottom - 2000, fp.diff.right + 1000, fp.diff.bottom - 100)
    else:
        far = kdb.Box(fp.diff.left - 1000, fp.diff.top + 100, fp.diff.right + 1000, fp.diff.top + 2000)
    assert li1.interacting(kdb.Region(far)).is_empty(), "gate contacts on the rail side"
    assert len(fp.pads) == 1 and len(fp.gates) == size[2]
    assert all(fp.pads[0].left < x < fp.pads[0].right for x in fp.gates)
    if size[1] * 1000 < delay.ROW_CONTACT_LENGTH:
        assert flat_region(fp.cell, "poly").count() == 1, "fingers not joined in poly"
    layout._destroy()


def test_drawn_size_rounds_odd_fingers_and_lengths_up():
    assert delay.drawn_size(delay.Mos(5.0, 0.5, 8)) == delay.Mos(5.04, 0.5, 8)
    assert delay.drawn_size(delay.Mos(2.0, 0.155, 2)) == delay.Mos(2.0, 0.16, 2)
    assert delay.drawn_size(delay.Mos(3.0, 0.15, 2)) == delay.Mos(3.0, 0.15, 2)


def test_rounding_notes_name_only_the_rounded_devices():
    sizes = sizes_of("short_folded_sources")
    sizes.update(MNS=(5.0, 0.5, 8), MNB=(0.63, 0.5, 1), MPW=(2.0, 0.155, 1))
    notes = CELLS.rounding_notes(sizes)
    assert [note.split()[0] for note in notes] == ["MNS", "MPW"]


@pytest.mark.parametrize("filler", ["delay_dummy", "clock_dummy"])
def test_filler_shares_the_delay_cell_outline_and_rails(committed, filler):
    cell, pins = committed["delay_cell"]
    dummy, dummy_pins = committed[filler]
    assert dummy.bbox() == cell.bbox()
    for net in ROW_LINES:
        assert dummy_pins[net] == pins[net], f"{net} differs between {filler} and the delay cell"


def test_dummy_draws_few_devices(committed):
    dummy, _ = committed["delay_dummy"]
    devices = [instance for instance in dummy.each_inst()]
    assert 0 < len(devices) <= 4


# PLLCLK DRIVER

def test_clock_filler_keeps_the_dummy_outer_columns(committed):
    dummy, _ = committed["delay_dummy"]
    filler, _ = committed["clock_dummy"]
    placed = {(inst.cell.name, inst.trans.disp.x, inst.trans.disp.y) for inst in filler.each_inst()}
    assert {(inst.cell.name, inst.trans.disp.x, inst.trans.disp.y) for inst in dummy.each_inst()} <= placed
    assert len(placed) == len(list(dummy.each_inst())) + 4


def test_clock_driver_pads_lie_in_the_small_bands_right_of_the_power_straps(committed):
    # The block's met4 power straps cover the first 4.9 um of the filler, so both
    # pads must leave room for a met4 landing and its spacing beyond them.
    filler, pins = committed["clock_dummy"]
    for name in ("IN", "OUT"):
        layer, box = pins[name]
        assert layer == "met3"
        assert box.left >= 4900 + tech.METAL_RULES["met4"].spacing, name
        assert box.top < filler.bbox().height() // 4, name
    assert pins["OUT"][1].top < pins["IN"][1].bottom


def test_clock_driver_that_does_not_fit_is_refused(device_dir):
    sizes = dict(CELLS.SIZES)
    sizes["MPK2"] = (24.0, 0.15, 12)
    layout = CELLS.new_layout()
    with pytest.raises(delay.LayoutError, match="do not fit"):
        delay.clock_dummy(layout, sizes, build_dir=str(device_dir))
    layout._destroy()
