import math
import os
import pathlib
import re

import klayout.db as kdb
import pytest

from pestle import tech, wiring
from pestle.wiring import GridError, WiringError


@pytest.fixture
def cell():
    # The layout owns the cell, so it must outlive the test
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    yield layout.create_cell("TOP")
    layout._destroy()


def boxes(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(name))
    assert index is not None, f"nothing drawn on {name}"
    return [shape.box for shape in cell.shapes(index).each()]


def region(cell, spec):
    layout = cell.layout()
    number, datatype = tech.layer(spec) if isinstance(spec, str) else spec
    index = layout.find_layer(number, datatype)
    assert index is not None, f"nothing drawn on {spec}"
    return kdb.Region(cell.shapes(index)).merged()


def separation(a, b):
    dx = max(a.left - b.right, b.left - a.right)
    dy = max(a.bottom - b.top, b.bottom - a.top)
    if dx > 0 and dy > 0:
        return math.hypot(dx, dy)
    return max(dx, dy)


# VIA STACK READ-BACK

def check_level(cell, cut_name, lower, upper):
    """Check one cut level from the drawn shapes against pestle.tech; return the cut count."""
    rule = tech.CUT_RULES[cut_name]
    cuts = boxes(cell, cut_name)
    assert cuts
    for cut in cuts:
        assert (cut.width(), cut.height()) == (rule.size, rule.size)
    for i, a in enumerate(cuts):
        for b in cuts[i + 1:]:
            assert separation(a, b) >= rule.spacing

    for layer_name in (lower, upper):
        enclosure = rule.enclosure(layer_name)
        pads = list(region(cell, layer_name).each())
        for cut in cuts:
            owners = [pad.bbox() for pad in pads if pad.bbox().contains(cut.p1) and pad.bbox().contains(cut.p2)]
            assert len(owners) == 1, f"{cut_name} cut {cut} not inside one {layer_name} pad"
            pad = owners[0]
            left, right = cut.left - pad.left, pad.right - cut.right
            below, above = cut.bottom - pad.bottom, pad.top - cut.top
            assert min(left, right, below, above) >= enclosure.sides, (layer_name, cut)
            assert (min(left, right) >= enclosure.ends) or (min(below, above) >= enclosure.ends), (layer_name, cut)
    return len(cuts)


def check_pads(cell, names):
    for name in names:
        for pad in region(cell, name).each():
            box = pad.bbox()
            assert min(box.width(), box.height()) >= wiring.min_width_nm(name), name
            if name in tech.METAL_RULES:
                assert pad.area() >= tech.METAL_RULES[name].area, name
            else:
                assert pad.area() >= tech.BASE_AREA.get(name, 0), name


LANDINGS = [(None, None), (1.0, 1.0), (0.5, 2.0), (2.0, 0.3), (None, 0.8)]


@pytest.mark.parametrize("long_axis", ["x", "y"])
@pytest.mark.parametrize("width, height", LANDINGS)
def test_via_met1_met2(cell, width, height, long_axis):
    drawn = wiring.via_stack(cell, 1.0, 2.0, "met1", "met2", width=width, height=height, long_axis=long_axis)
    count = check_level(cell, "via", "met1", "met2")
    check_pads(cell, ["met1", "met2"])
    assert set(drawn) == {"met1", "met2", "via"}
    assert drawn["met1"].center() == kdb.Point(1000, 2000)
    if (width, height) == (1.0, 1.0):
        # 3 by 3: 0.79 um of cuts leaves 0.105 um a side, above both 0.085 ends
        assert count == 9
        assert (drawn["met1"].width(), drawn["met1"].height()) == (1000, 1000)
    if (width, height) == (None, None):
        assert count == 1


@pytest.mark.parametrize("long_axis", ["x", "y"])
@pytest.mark.parametrize("width, height", LANDINGS)
def test_via_li1_met1(cell, width, height, long_axis):
    wiring.via_stack(cell, 0, 0, "li1", "met1", width=width, height=height, long_axis=long_axis)
    count = check_level(cell, "mcon", "li1", "met1")
    check_pads(cell, ["li1", "met1"])
    if (width, height) == (1.0, 1.0):
        # Three rows leave 0.055 um, short of met1's 0.06 ends, so one axis holds two
        assert count == 6


def test_via_stack_poly_to_met2(cell):
    drawn = wiring.via_stack(cell, 0, 0, "poly", "met2")
    check_level(cell, "licon1", "poly", "li1")
    check_level(cell, "mcon", "li1", "met1")
    check_level(cell, "via", "met1", "met2")
    check_pads(cell, ["poly", "li1", "met1", "met2"])
    licon = drawn["licon1"]
    npc = drawn["npc"]
    assert npc.enlarged(-tech.NPC_ENCLOSURE, -tech.NPC_ENCLOSURE).contains(licon.p1)
    assert npc.enlarged(-tech.NPC_ENCLOSURE, -tech.NPC_ENCLOSURE).contains(licon.p2)
    assert min(npc.width(), npc.height()) >= tech.NPC_WIDTH


@pytest.mark.parametrize("base, implant", [("tap", "psdm"), ("diff", "nsdm")])
def test_via_stack_on_diffusion(cell, base, implant):
    drawn = wiring.via_stack(cell, 0, 0, base, "met1", implant=implant)
    check_level(cell, "licon1", base, "li1")
    check_pads(cell, [base, "li1", "met1"])
    grown = drawn[base].enlarged(tech.IMPLANT_ENCLOSURE, tech.IMPLANT_ENCLOSURE)
    assert drawn[implant].contains(grown.p1) and drawn[implant].contains(grown.p2)
    assert drawn[implant].area() >= tech.IMPLANT_AREA


def test_via_stack_li1_to_met4(cell):
    wiring.via_stack(cell, 0, 0, "li1", "met4", width=1.2, height=1.2)
    for cut, lower, upper in (("mcon", "li1", "met1"), ("via", "met1", "met2"),
                              ("via2", "met2", "met3"), ("via3", "met3", "met4")):
        assert check_level(cell, cut, lower, upper) >= 4
    check_pads(cell, ["li1", "met1", "met2", "met3", "met4"])


def test_via_stack_refusals(cell):
    with pytest.raises(WiringError, match="no via cut fits"):
        wiring.via_stack(cell, 0, 0, "met1", "met2", width=0.2, height=0.2)
    with pytest.raises(WiringError, match="above"):
        wiring.via_stack(cell, 0, 0, "met2", "met1")
    with pytest.raises(GridError):
        wiring.via_stack(cell, 0.0025, 0, "met1", "met2")
    with pytest.raises(GridError):
        wiring.via_stack(cell, 0, 0, "met1", "met2", width=0.805)
    with pytest.raises(ValueError):
        wiring.via_stack(cell, 0, 0, "met1", "met9")


# WIRES

def test_wire_length_is_hand_sum(cell):
    points = [(0, 0), (2.5, 0), (2.5, 1.25), (-1.0, 1.25), (-1.0, 3.0)]
    length = wiring.wire(cell, "met1", points, 0.14)
    assert length == pytest.approx(2.5 + 1.25 + 3.5 + 1.75, abs=1e-9)
    # Corners are filled exactly once, so the area is length times width
    assert region(cell, "met1").area() == round(length * 1000) * 140


def test_wire_accepts_points(cell):
    length = wiring.wire(cell, "met2", [kdb.DPoint(0, 0), kdb.DPoint(0, -0.6)], 0.2, extension=0.1)
    assert length == pytest.approx(0.6, abs=1e-9)
    assert region(cell, "met2").bbox() == kdb.Box(-100, -700, 100, 100)


@pytest.mark.parametrize("points, width, error", [
    ([(0, 0), (1.0025, 0)], 0.14, GridError),
    ([(0, 0.001), (1, 0.001)], 0.14, GridError),
    ([(0, 0), (1, 0)], 0.143, GridError),
    ([(0, 0), (1, 0)], 0.145, GridError),
    ([(0, 0), (1, 1)], 0.14, WiringError),
    ([(0, 0), (1, 0)], 0.13, WiringError),
    ([(0, 0)], 0.14, WiringError),
    ([(0, 0), (0, 0)], 0.14, WiringError),
])
def test_wire_refusals(cell, points, width, error):
    with pytest.raises(error):
        wiring.wire(cell, "met1", points, width)
    assert cell.layout().find_layer(*tech.layer("met1")) is None or cell.shapes(
        cell.layout().find_layer(*tech.layer("met1"))).is_empty()


def test_diagonal_is_not_a_grid_error(cell):
    with pytest.raises(WiringError, match="diagonal") as caught:
        wiring.wire(cell, "met1", [(0, 0), (1, 1)], 0.14)
    assert not isinstance(caught.value, GridError)


def test_wire_width_under_minimum(cell):
    with pytest.raises(WiringError, match="minimum"):
        wiring.wire(cell, "met3", [(0, 0), (2, 0)], 0.2)
    assert wiring.wire(cell, "met3", [(0, 0), (2, 0)], 0.3) == pytest.approx(2.0)


def test_grid_error_is_value_error():
    assert issubclass(GridError, ValueError)


# BOXES, PINS AND LABELS

def test_box(cell):
    drawn = wiring.box(cell, "met2", 1.0, 0.5, 0.0, 0.0)
    assert drawn == kdb.Box(0, 0, 1000, 500)
    with pytest.raises(GridError):
        wiring.box(cell, "met2", 0, 0, 1.0001, 1)
    with pytest.raises(ValueError):
        wiring.box(cell, "met7", 0, 0, 1, 1)


def texts(cell, spec):
    layout = cell.layout()
    index = layout.find_layer(*spec)
    assert index is not None, f"nothing drawn on {spec}"
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(index).each() if shape.is_text()]


def test_pin(cell):
    shape = wiring.pin(cell, "met1", (0.0, 0.0, 1.0, 0.5), "VDD")
    assert shape == kdb.Box(0, 0, 1000, 500)
    metal = tech.layer("met1")
    assert region(cell, metal).bbox() == shape
    assert region(cell, (metal[0], tech.PIN_DATATYPE)).bbox() == shape
    for datatype in (tech.LABEL_DATATYPE, tech.PIN_DATATYPE):
        assert texts(cell, (metal[0], datatype)) == [("VDD", kdb.Point(500, 250))]


def test_pin_from_box_types(cell):
    wiring.pin(cell, "met2", kdb.Box(0, 0, 300, 300), "A")
    wiring.pin(cell, "li1", kdb.DBox(0, 0, 0.34, 0.17), "B")
    assert texts(cell, (69, tech.LABEL_DATATYPE)) == [("A", kdb.Point(150, 150))]
    assert texts(cell, (67, tech.LABEL_DATATYPE)) == [("B", kdb.Point(170, 85))]
    with pytest.raises(ValueError):
        wiring.pin(cell, "poly", (0, 0, 1, 1), "G")


def test_label(cell):
    wiring.label(cell, "met3", 1.5, -2.0, "OUT")
    assert texts(cell, (70, tech.LABEL_DATATYPE)) == [("OUT", kdb.Point(1500, -2000))]
    with pytest.raises(GridError):
        wiring.label(cell, "met3", 1.5001, 0, "OUT")


# TECH AGAINST THE KIT

def kit_file(*parts):
    path = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / pathlib.Path(*parts)
    assert path.is_file(), f"kit file not found at {path}"
    return path.read_text()


def deck_values():
    deck = kit_file("klayout", "drc", "sky130A.lydrc")
    values = {}
    for rule, number in re.findall(r'\.output\("([^"]+)",\s*"[^"]*:\s*([0-9.]+)\s*um', deck):
        values.setdefault(rule, float(number))
    return values


def magic_statements():
    text = kit_file("magic", "sky130A.tech")
    text = re.sub(r"\\\n", " ", text)
    section = text[text.index("\ndrc\n"):]
    section = section[:section.index("\nend\n")]
    statements = []
    for line in section.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            statements.append(re.findall(r'"[^"]*"|\S+', line))
    return statements


def magic_value(statements, keyword, *layers, mode=None):
    found = set()
    for tokens in statements:
        if tokens[0] != keyword or tokens[1:1 + len(layers)] != list(layers):
            continue
        if mode is not None and mode not in tokens:
            continue
        found.add(int(tokens[1 + len(layers)]))
    assert len(found) == 1, (keyword, layers, mode, found)
    return found.pop()


def um(nm):
    return nm / 1000.0


def test_tech_matches_klayout_deck():
    deck = deck_values()
    metals = tech.METAL_RULES
    cuts = tech.CUT_RULES
    expected = {
        "li.1": metals["li1"].width, "li.3": metals["li1"].spacing,
        "m1.1": metals["met1"].width, "m1.2": metals["met1"].spacing,
        "m2.1": metals["met2"].width, "m2.2": metals["met2"].spacing,
        "m3.1": metals["met3"].width, "m3.2": metals["met3"].spacing,
        "m4.1": metals["met4"].width, "m4.2": metals["met4"].spacing,
        "licon.1": cuts["licon1"].size, "licon.2": cuts["licon1"].spacing,
        "licon.5": cuts["licon1"].below["diff"].sides,
        "licon.7": cuts["licon1"].below["tap"].ends,
        "licon.8": cuts["licon1"].below["poly"].sides,
        "licon.8a": cuts["licon1"].below["poly"].ends,
        "li.5": cuts["licon1"].above.ends,
        "ct.1": cuts["mcon"].size, "ct.2": cuts["mcon"].spacing,
        "m1.4": cuts["mcon"].above.sides, "m1.5": cuts["mcon"].above.ends,
        "via.1a": cuts["via"].size, "via.2": cuts["via"].spacing,
        "via.4a": cuts["via"].below["met1"].sides, "via1.5a": cuts["via"].below["met1"].ends,
        "m2.4": cuts["via"].above.sides, "m2.5": cuts["via"].above.ends,
        "via2.1a": cuts["via2"].size, "via2.2": cuts["via2"].spacing,
        "via2.4": cuts["via2"].below["met2"].sides, "via2.5": cuts["via2"].below["met2"].ends,
        "m3.4": cuts["via2"].above.sides,
        "via3.1a": cuts["via3"].size, "via3.2": cuts["via3"].spacing,
        "via3.4": cuts["via3"].below["met3"].sides, "via3.5": cuts["via3"].below["met3"].ends,
        "m4.3": cuts["via3"].above.sides,
        "licon.15": tech.NPC_ENCLOSURE, "npc.1": tech.NPC_WIDTH,
        "n/psdm.5a": tech.IMPLANT_ENCLOSURE, "n/psdm.5b": tech.IMPLANT_ENCLOSURE,
        "poly.1a": tech.BASE_WIDTH["poly"], "difftap.1": tech.BASE_WIDTH["diff"],
    }
    for rule, nm in expected.items():
        assert rule in deck, f"rule {rule} not found in the deck"
        assert deck[rule] == pytest.approx(um(nm)), rule

    areas = {"li.6": metals["li1"].area, "m1.6": metals["met1"].area, "m2.6": metals["met2"].area,
             "m3.6": metals["met3"].area, "m4.4": metals["met4"].area, "n/psdm.10a": tech.IMPLANT_AREA}
    for rule, nm2 in areas.items():
        assert deck[rule] == pytest.approx(nm2 * 1e-6), rule
    assert metals["met1"].area_um2 == pytest.approx(0.083)


def test_tech_matches_magic_rules():
    rules = magic_statements()
    cuts = tech.CUT_RULES
    licon, mcon, via, via2, via3 = (cuts[name] for name in ("licon1", "mcon", "via", "via2", "via3"))

    for name, rule in tech.METAL_RULES.items():
        layer = {"li1": "*li", "met1": "*m1,rm1"}.get(name, f"all{name.replace('met', 'm')},{name.replace('met', 'm')}fill")
        assert magic_value(rules, "width", layer) == rule.width, name
    assert magic_value(rules, "area", "allm1,*obsm1") == tech.METAL_RULES["met1"].area
    assert magic_value(rules, "area", "allm2,obsm2") == tech.METAL_RULES["met2"].area
    assert magic_value(rules, "area", "allm3,obsm3") == tech.METAL_RULES["met3"].area
    assert magic_value(rules, "area", "allm4,obsm4") == tech.METAL_RULES["met4"].area
    assert magic_value(rules, "area", "*psd,*mvpsd") == tech.BASE_AREA["tap"]
    assert magic_value(rules, "area", "*nsd,*mvnsd") == tech.BASE_AREA["tap"]

    # Magic's contact area is the cut plus the lower metal's all-round enclosure
    assert magic_value(rules, "width", "mcon/m1") == mcon.size
    assert magic_value(rules, "surround", "mcon/m1", "*met1", mode="absence_illegal") == mcon.above.sides
    assert magic_value(rules, "surround", "mcon/m1", "*met1", mode="directional") == mcon.above.ends

    lower = via.below["met1"]
    assert magic_value(rules, "width", "v1/m1") == via.size + 2 * lower.sides
    assert magic_value(rules, "surround", "v1/m1", "*m1,rm1") == lower.ends - lower.sides
    assert lower.sides == via.above.sides
    assert magic_value(rules, "surround", "v1/m2", "*m2,rm2") == via.above.ends - via.above.sides

    lower = via2.below["met2"]
    assert magic_value(rules, "width", "v2/m2") == via2.size + 2 * lower.sides
    assert magic_value(rules, "surround", "v2/m2", "*m2,rm2") == lower.ends - lower.sides
    assert magic_value(rules, "surround", "v2/m3", "*m3,rm3") == via2.above.sides - lower.sides

    lower = via3.below["met3"]
    assert magic_value(rules, "width", "v3/m3") == via3.size + 2 * lower.sides
    assert magic_value(rules, "surround", "v3/m3", "*m3,rm3") == lower.ends - lower.sides
    assert magic_value(rules, "surround", "v3/m4", "*m4,rm4") == via3.above.sides - lower.sides

    assert magic_value(rules, "width", "pc/li") == licon.size
    assert magic_value(rules, "surround", "pc/li", "*li,coreli") == licon.above.ends
    assert magic_value(rules, "surround", "pc/a", "*poly,mrp1,xhrpoly,uhrpoly", mode="absence_illegal") == \
        licon.below["poly"].sides
    assert magic_value(rules, "surround", "pc/a", "*poly,mrp1,xhrpoly,uhrpoly", mode="directional") == \
        licon.below["poly"].ends
    assert magic_value(rules, "surround", "ndc/a", "*ndiff,nfet,scnfet,npd,npass,nfetlvt,rnd",
                       mode="directional") == licon.below["diff"].ends
    assert magic_value(rules, "surround", "psc/a", "*psd,ndiff,corepvar") == licon.below["tap"].ends
