import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import divider_wave

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("ring13_datasheet", ROOT / "blocks/ring13/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def phases_of(case):
    return datasheet.phase_errors(*datasheet.read_lock_run(CASES / case / "tt"))


# PHASE ERRORS

def test_ideal_edges_have_no_error():
    phases = phases_of("ideal")
    assert phases.order[:3] == ("TAP0", "TAPB1", "TAP2")
    assert phases.in_order
    assert np.max(np.abs(phases.errors)) < 1e-18


@pytest.mark.parametrize("case, moved_ps", [("early", -1.5), ("late", 2.5)])
def test_one_edge_moved(case, moved_ps):
    phases = phases_of(case)
    errors = dict(zip(phases.order, phases.errors * 1e12))
    assert errors.pop("TAP3") == pytest.approx(moved_ps, abs=1e-6)
    assert max(abs(error) for error in errors.values()) < 1e-6
    assert phases.spacing * 1e12 == pytest.approx(abs(moved_ps), abs=1e-6)
    assert "TAP3" in phases.worst_pair


def test_first_edge_is_the_reference():
    edges, period = datasheet.read_lock_run(CASES / "ideal" / "tt")
    edges["TAP0"] += 1e-12
    phases = datasheet.phase_errors(edges, period)
    assert phases.order[0] == "TAP0"
    assert np.allclose(phases.errors[1:] * 1e12, -1.0, atol=1e-6)


@pytest.mark.parametrize("case, message", [
    ("garbled", "'5.769230769231e-1O' is not a number"),
    ("short", "missing TAP9"),
    ("absent", "no such run folder"),
    ("unlocked", "no tap_edges.txt in tests/cases/datasheet/unlocked/tt (Error: no VCTRL within 0.5 MHz"),
])
def test_bad_input_fails_with_message(case, message, tmp_path, capsys):
    status = datasheet.main(["phases", "--corners", "tt", "--lock-runs", str(CASES / case),
                             "--out", str(tmp_path)])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "phase_errors.png").exists()


# HAND CHECK AGAINST THE LOCK POST SCRIPT

def test_adjacent_phase_differences_match_lock_post(tmp_path):
    folder = CASES / "lock" / "tt"
    divider = divider_wave.write(tmp_path / "divider.txt")
    printed = subprocess.run([sys.executable, "-m", "pestle.taps", "post", "--edges", str(folder / "tap_edges.txt"),
                              "--supply", str(folder / "supply.txt"), "--divider", str(divider)],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    spacing_ps = float(re.search(r"^spacing_error_ps = (\S+)$", printed, re.MULTILINE).group(1))
    phases = phases_of("lock")
    assert phases.in_order
    assert np.max(np.abs(phases.adjacent)) * 1e12 == pytest.approx(spacing_ps, abs=6e-5)


# TAP0 AGAINST THE PLLCLK LOAD

@pytest.mark.parametrize("moved_ps", [0.7, -0.7])
def test_tap0_offset_is_tap0_against_the_rest(moved_ps):
    # Moving TAP0 alone by d leaves every other error at -d from it, so the offset is d.
    edges, period = datasheet.read_lock_run(CASES / "ideal" / "tt")
    edges["TAP0"] += moved_ps * 1e-12
    assert datasheet.tap0_offset(datasheet.phase_errors(edges, period)) * 1e12 == pytest.approx(moved_ps, abs=1e-6)


def test_tap0_offset_ignores_a_common_shift():
    edges, period = datasheet.read_lock_run(CASES / "ideal" / "tt")
    edges = {name: time + 3e-12 for name, time in edges.items()}
    assert abs(datasheet.tap0_offset(datasheet.phase_errors(edges, period))) < 1e-18


def test_tap0_offset_needs_tap0_first():
    edges, period = datasheet.read_lock_run(CASES / "ideal" / "tt")
    edges["TAP0"] += 100e-12
    with pytest.raises(datasheet.DatasheetError, match="not TAP0"):
        datasheet.tap0_offset(datasheet.phase_errors(edges, period))


def test_pllclk_load_decks(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lib = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lib.parent.mkdir(parents=True)
    lib.write_text("* stand-in\n")
    corner = datasheet.Corner("tt", "tt", 1.8, 27.0)
    unloaded = datasheet.deck(datasheet.Transient("a", corner, 0.85, pllclk=0.0), "ring13.spice", "0" * 64)
    stated = datasheet.deck(datasheet.Transient("b", corner, 0.85), "ring13.spice", "0" * 64)
    assert "PLLCLK 0" not in unloaded
    assert re.search(r"(?m)^CPLLCLK PLLCLK 0 11\.794f$", stated)
    assert "v(pllclk)" in stated


NETLIST = """* stand-in of the extracted ring13
X1 cka0__a_1t0 TAP0__l1 VDD__l2 VDD__l3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 xdt0_ckn__a_1t0 cka0 VDD__l2 VDD__l3 sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
X3 xdt0_ckn__a_1t1 cka0__a_1t2 VSS__l4 VSS__l5 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X4 cka1__a_2t0 TAP1__l1 VDD__l2 VDD__l3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Rw1 cka0__a_1n0 cka0 40.0
Cw1 VSS cka0__a_1n0 3e-15
Cw2 cka0__a_1n1 TAP0__l1 1e-15
""" + "".join(f"Cw{10 + stage} VSS cka{stage}__a_9n0 1e-15\n" for stage in range(1, 13))


def test_open_clock_inverter_scales_its_net_to_the_others():
    # CKA of stage 0 carries 3 + 1 fF, each other CKA net 1 fF, so every capacitor on it is scaled by 1/4.
    assert datasheet.wiring_ff(NETLIST, "cka0") == pytest.approx(4.0)
    opened, scale, count = datasheet.open_clock_inverter(NETLIST)
    assert scale == pytest.approx(0.25) and count == 2
    assert datasheet.wiring_ff(opened, "cka0") == pytest.approx(1.0)
    assert datasheet.wiring_ff(opened, "cka1") == pytest.approx(1.0)
    assert "X2 xdt0_ckn__a_1t0 VSS VDD__l2" in opened and "X3 xdt0_ckn__a_1t1 VSS VSS__l4" in opened
    assert "X1 cka0__a_1t0 TAP0__l1" in opened and "Rw1 cka0__a_1n0 cka0 40.0" in opened


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("cka0", "ckz0"), "no wiring"),
    (lambda text: text.replace("X3 xdt0_ckn__a_1t1 cka0__a_1t2", "X3 xdt0_ckn__a_1t1 VSS"), "1 gates"),
    (lambda text: text.replace("3e-15", "3f"), "not a number"),
])
def test_open_clock_inverter_refuses_a_netlist_it_cannot_read(change, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.open_clock_inverter(change(NETLIST))
