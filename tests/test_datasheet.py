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
