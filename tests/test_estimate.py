import importlib.util
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from pestle import estimate, wiring

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("ring13_study_estimate", ROOT / "blocks/ring13/study/study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# KIT NUMBERS
# sky130A.tech, extract section, style ngspice, nominal variant "()", units microns:
#   defaultareacap allm2 metal2 17.5, defaultperimeter allm2 metal2 37.76, defaultsidewall allm2 metal2 50 0.3
#   defaultareacap allm4 metal4 8.42, defaultperimeter allm4 metal4 36.68, defaultsidewall allm4 metal4 94.0 0.57
M2_AREA, M2_FRINGE, M2_SIDEWALL, M2_OFFSET = 17.5, 37.76, 50.0, 0.3
M4_AREA, M4_FRINGE, M4_SIDEWALL, M4_OFFSET = 8.42, 36.68, 94.0, 0.57

WIDTH, HEIGHT = 20.0, 8.0


def draw_cell(path, ina=2.0, inb=4.0, tapa=1.0, tapb=1.5, gap_a=0.27, gap_b=0.5, name="delay_cell",
              leave_out=(), bare_label=(), width=WIDTH, neighbours=True):
    """A frame with two ring tracks, a bias track above each, and two met3 tap pads."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    wiring.box(cell, "met1", 0, 0, width, HEIGHT)
    for pin, y, gap in (("INA", ina, gap_a), ("INB", inb, gap_b)):
        wiring.box(cell, "met2", 0, y - 0.07, width, y + 0.07)
        if neighbours:
            wiring.box(cell, "met2", 0, y + 0.07 + gap, width, y + 0.07 + gap + 0.32)
        if pin not in leave_out:
            wiring.pin(cell, "met2", (0, y - 0.07, 0.5, y + 0.07), pin)
    for pin, x, y in (("TAPA", round(width - 1.0, 3), tapa), ("TAPB", round(width - 0.3, 3), tapb)):
        if pin in bare_label:
            wiring.label(cell, "met3", x, y, pin)
        elif pin not in leave_out:
            wiring.pin(cell, "met3", (x - 0.25, y - 0.25, x + 0.25, y + 0.25), pin)
    layout.write(str(path))
    return path


@pytest.fixture
def caps():
    return estimate.read_caps()


# KIT CAPACITANCE

def test_kit_numbers_read_from_the_tech_file(caps):
    met2, met4 = caps["met2"], caps["met4"]
    assert (met2.area, met2.fringe, met2.sidewall, met2.offset) == (M2_AREA, M2_FRINGE, M2_SIDEWALL, M2_OFFSET)
    assert (met4.area, met4.fringe, met4.sidewall, met4.offset) == (M4_AREA, M4_FRINGE, M4_SIDEWALL, M4_OFFSET)
    assert set(caps) == {"met1", "met2", "met3", "met4"}


def test_wire_per_um(caps):
    assert caps["met2"].ground_per_um(0.14) == pytest.approx(M2_AREA * 0.14 + 2 * M2_FRINGE)
    assert caps["met4"].coupling_per_um(1.0) == pytest.approx(M4_SIDEWALL / (1.0 + M4_OFFSET))


def test_only_the_nominal_variant_and_substrate_lines_count():
    caps = estimate.read_caps(CASES / "estimate/variants.tech")
    assert caps["met1"].area == 25.78
    assert (caps["met2"].fringe, caps["met2"].sidewall) == (37.76, 50.0)
    assert caps["met4"].offset == 0.57


def test_missing_sidewall_fails():
    with pytest.raises(estimate.EstimateError, match="no sidewall capacitance for metal4"):
        estimate.read_caps(CASES / "estimate/no_met4_sidewall.tech")


def test_lambda_units_fail():
    with pytest.raises(estimate.EstimateError, match="units microns"):
        estimate.read_caps(CASES / "estimate/lambda_units.tech")


def test_garbled_number_fails():
    with pytest.raises(estimate.EstimateError, match="'17,5' is not a number"):
        estimate.read_caps(CASES / "estimate/garbled_number.tech")


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(estimate.EstimateError, match="no such Magic tech file"):
        estimate.read_caps(tmp_path / "none.tech")


# DRAWN CELL

def test_cell_geometry_from_the_gds(tmp_path):
    cell = estimate.read_cell(draw_cell(tmp_path / "cell.gds"))
    assert (cell.width, cell.height) == (WIDTH, HEIGHT)
    assert cell.ring_pins["INA"][1] == pytest.approx(2.0)
    assert cell.ring_pins["INB"][1:] == pytest.approx((4.0, 0.14))
    assert cell.tap_pins["TAPB"] == pytest.approx((19.7, 1.5))
    assert cell.track_spacing == pytest.approx(0.27)


@pytest.mark.parametrize("gap_a, gap_b", [(0.27, 0.5), (0.5, 0.27)])
def test_track_spacing_is_the_smallest_gap(tmp_path, gap_a, gap_b):
    cell = estimate.read_cell(draw_cell(tmp_path / "cell.gds", gap_a=gap_a, gap_b=gap_b))
    assert cell.track_spacing == pytest.approx(0.27)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(estimate.EstimateError, match="no such GDS file"):
        estimate.read_cell(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file at all")
    with pytest.raises(estimate.EstimateError, match="not a readable GDS"):
        estimate.read_cell(path)


def test_gds_without_the_cell_fails(tmp_path):
    path = draw_cell(tmp_path / "cell.gds", name="csinv")
    with pytest.raises(estimate.EstimateError, match="no cell delay_cell.*csinv"):
        estimate.read_cell(path)


@pytest.mark.parametrize("pin", ["INA", "INB", "TAPA", "TAPB"])
def test_missing_pin_fails(tmp_path, pin):
    path = draw_cell(tmp_path / "cell.gds", leave_out=(pin,))
    with pytest.raises(estimate.EstimateError, match=f"no {pin} pin"):
        estimate.read_cell(path)


def test_ring_tracks_alone_face_each_other(tmp_path):
    cell = estimate.read_cell(draw_cell(tmp_path / "cell.gds", neighbours=False))
    assert cell.track_spacing == pytest.approx(4.0 - 2.0 - 0.14)


def test_label_without_pin_box_fails(tmp_path):
    path = draw_cell(tmp_path / "cell.gds", bare_label=("TAPB",))
    with pytest.raises(estimate.EstimateError, match="TAPB on met3, but no met3 pin box"):
        estimate.read_cell(path)


# RING13 WIRING

@pytest.mark.parametrize("ina, inb", [(2.0, 4.0), (4.0, 2.0)])
def test_hop_against_hand_calculation(tmp_path, caps, ina, inb):
    gds = draw_cell(tmp_path / "cell.gds", ina=ina, inb=inb, gap_a=0.27, gap_b=0.27)
    result = estimate.estimate(gds, gap=1.0, caps=caps)
    length, width, spacing = 2 * 4.0 + 1.0 + WIDTH / 2, 0.14, 0.27
    ground = M2_AREA * length * width + M2_FRINGE * 2 * (length + width)
    coupling = M2_SIDEWALL * length / (spacing + M2_OFFSET)
    assert result.hop_length == pytest.approx(length)
    assert result.hop_ground * 1e18 == pytest.approx(ground, rel=1e-3)
    assert result.hop_coupling * 1e18 == pytest.approx(coupling, rel=1e-3)
    assert result.hop_total * 1e18 == pytest.approx(ground + 2 * coupling, rel=1e-3)


@pytest.mark.parametrize("tapa, tapb", [(1.0, 1.5), (1.5, 1.0)])
def test_tap_route_against_hand_calculation(tmp_path, caps, tapa, tapb):
    gds = draw_cell(tmp_path / "cell.gds", tapa=tapa, tapb=tapb)
    result = estimate.estimate(gds, gap=0.5, caps=caps)
    length, width, spacing = 1.5 + 0.5 + HEIGHT, 0.3, WIDTH / 8 - 0.3
    assert result.tap_length == pytest.approx(length)
    assert result.tap_ground * 1e18 == pytest.approx(M4_AREA * length * width + M4_FRINGE * 2 * (length + width),
                                                     rel=1e-3)
    assert result.tap_coupling * 1e18 == pytest.approx(M4_SIDEWALL * length / (spacing + M4_OFFSET), rel=1e-3)


def test_tap_order_follows_the_drawn_pins(tmp_path, caps):
    result = estimate.estimate(draw_cell(tmp_path / "cell.gds"), caps=caps)
    order = result.tap_order
    assert sorted(order) == sorted(study.TAP_LINES)
    assert order[:6] == ("TAP0", "TAPB0", "TAPB12", "TAP12", "TAP1", "TAPB1")
    assert order[-4:] == ("TAPB7", "TAP7", "TAP6", "TAPB6")


def test_routes_fit_at_minimum_spacing(tmp_path, caps):
    result = estimate.estimate(draw_cell(tmp_path / "cell.gds", width=4.8), caps=caps)
    assert result.tap_spacing == pytest.approx(0.3)


def test_routes_that_do_not_fit_fail(tmp_path, caps):
    with pytest.raises(estimate.EstimateError, match="don't fit"):
        estimate.estimate(draw_cell(tmp_path / "cell.gds", width=4.79), caps=caps)


def test_command_line_prints_values(tmp_path, capsys):
    estimate.main(["--gds", str(draw_cell(tmp_path / "cell.gds")), "--gap", "1.0"])
    printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    for name in ("cell_pitch_um", "cell_height_um", "hop_length_um", "hop_ff", "tap_route_length_um",
                 "tap_route_ground_ff", "tap_route_coupling_ff"):
        assert name in printed
    assert float(printed["hop_length_um"]) == pytest.approx(9.0 + WIDTH / 2)


def test_command_line_fails_with_a_message(tmp_path):
    with pytest.raises(SystemExit, match="no such GDS file"):
        estimate.main(["--gds", str(tmp_path / "none.gds")])


# EXTRACTED DECK

def extracted_args(tmp_path, folder):
    return SimpleNamespace(extracted=CASES / "study" / folder, build=tmp_path / "build",
                           gds=draw_cell(tmp_path / "cell.gds"), gap=1.0, results=tmp_path / "results")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="no extracted netlist of delay_cell"):
        study.extracted_mode(extracted_args(tmp_path, "extracted_missing"))


def test_netlist_without_the_subcircuit_fails(tmp_path):
    with pytest.raises(SystemExit, match="holds no .subckt delay_cell"):
        study.extracted_mode(extracted_args(tmp_path, "extracted_no_subckt"))


def test_netlist_with_other_port_order_fails(tmp_path):
    with pytest.raises(SystemExit, match="has the ports OUTA INB INA"):
        study.extracted_mode(extracted_args(tmp_path, "extracted_ports"))


def test_missing_gds_ends_the_extracted_mode(tmp_path):
    args = extracted_args(tmp_path, "extracted")
    args.gds = tmp_path / "none.gds"
    with pytest.raises(SystemExit, match="wiring estimate: .*no such GDS file"):
        study.extracted_mode(args)


def test_extracted_deck(tmp_path, caps):
    args = extracted_args(tmp_path, "extracted")
    cells = study.extracted_mode(args)
    wires = estimate.estimate(args.gds, gap=1.0, caps=caps)
    sim = study.Sim("headroom", "ss", 85, "1.4", 18e-9)
    text = study.deck(sim, cells, study.saved_vectors(sim))
    lines = text.splitlines()

    assert lines[0].startswith("* ring13 pseudo-differential ring at extracted level")
    assert f".include {tmp_path / 'build/extracted/delay_cell.spice'}" in lines
    assert f".include {tmp_path / 'build/extracted/bias_branch.spice'}" in lines
    hop = f"{wires.hop_total * 1e15:.4f}f"
    for node in study.RING_NODES:
        assert f"CW{node[1]}{node[2:]} {node} 0 {hop}" in lines
    assert not any(line.endswith(" 3f") for line in lines)
    routes = [line for line in lines if line.startswith("CR")]
    assert len(routes) == 26 and all(line.endswith(f" {wires.tap_total * 1e15:.4f}f") for line in routes)
    assert wires.tap_total == pytest.approx(wires.tap_ground + 2 * wires.tap_coupling)
    assert not any(line.startswith("CC") for line in lines)
    assert ".ic v(NA0)=0" in lines

    report = (args.results / "estimate.md").read_text()
    assert "Generated by pestle/estimate.py" in report and "python3" in report


def test_schematic_deck_keeps_the_three_femtofarads(tmp_path):
    sim = study.Sim("headroom", "ss", 85, "1.4", 18e-9)
    text = study.deck(sim, study.Netlists(tmp_path), study.saved_vectors(sim))
    assert text.startswith("* ring13 pseudo-differential ring at schematic level")
    assert "CWA0 NA0 0 3f\n" in text and "CWB12 NB12 0 3f\n" in text
    assert "TAP ROUTES" not in text


def test_report_names_the_tech_file_from_the_pdk_root(tmp_path, monkeypatch):
    path = tmp_path / "sky130A/libs.tech/magic/sky130A.tech"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert estimate.shown_path(path) == "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert estimate.shown_path(path) == str(path)
