import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pestle import taps

CASES = Path(__file__).parent / "cases" / "study"


# WORST SPACING

def test_worst_first_in_list():
    assert taps.worst_spacing([3.0, -1.0, 2.0]) == 3.0


def test_worst_last_in_list():
    assert taps.worst_spacing([1.0, -0.5, -4.0]) == -4.0


@pytest.mark.parametrize("errors", [[1.0, -2.0], [-2.0, 1.0]])
def test_worst_negative_in_both_orders(errors):
    assert taps.worst_spacing(errors) == -2.0


@pytest.mark.parametrize("errors", [[2.5, -1.5], [-1.5, 2.5]])
def test_worst_positive_in_both_orders(errors):
    assert taps.worst_spacing(errors) == 2.5


def test_empty_error_list_refused():
    with pytest.raises(taps.EdgeError):
        taps.worst_spacing([])


@pytest.mark.parametrize("edges", [[], [1e-9]])
def test_short_edge_list_refused(edges):
    with pytest.raises(taps.EdgeError):
        taps.spacing_errors(edges, 2e-9)


def test_edges_beyond_one_period_refused():
    with pytest.raises(taps.EdgeError):
        taps.spacing_errors([0.0, 1e-9, 2.5e-9], 2e-9)


def test_line_without_edge_refused():
    with pytest.raises(taps.EdgeError):
        taps.edges_in_window([[1e-9], [5e-9]], 0.5e-9, 2e-9)


# SPACING ERRORS

def test_uniform_edges_have_no_error():
    period = 2e-9
    edges = np.arange(26) * period / 26 + 0.3e-9
    errors = taps.spacing_errors(np.random.default_rng(5).permutation(edges), period)
    assert np.max(np.abs(errors)) < 1e-18


def test_wrap_included_and_errors_sum_to_zero():
    period = 1e-9
    edges = [0.0, 0.25e-9, 0.5e-9, 0.70e-9]
    errors = taps.spacing_errors(edges, period)
    assert errors[-1] == pytest.approx(0.30e-9 - 0.25e-9)
    assert np.sum(errors) == pytest.approx(0.0, abs=1e-21)


def test_crossing_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.4, 1.4, 0.2, 1.0])
    assert taps.crossings(time, value, 0.9) == pytest.approx([1.5, 3.875])
    assert taps.crossings(time, value, 0.9, rising=False) == pytest.approx([2 + 0.5 / 1.2])


def test_period_needs_enough_edges():
    assert taps.period([0.0, 2.0, 4.1], 2) == pytest.approx(2.05)
    with pytest.raises(taps.EdgeError):
        taps.period([0.0, 2.0], 2)


# AGAINST NGSPICE

def test_spacing_matches_ngspice_meas(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "eight_lines.sp"
    shutil.copy(CASES / "eight_lines.sp", deck)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"^worst\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert found, done.stdout
    reference_ps = float(found.group(1))
    meas = {int(k): float(v) for k, v in re.findall(r"^t(\d)\s*=\s*(\S+)", done.stdout, re.MULTILINE)}
    assert sorted(meas) == list(range(8))

    table = np.loadtxt(tmp_path / "lines.txt", skiprows=1)
    time = table[:, 0]
    edge_lists = [taps.crossings(time, table[:, 1 + k], 0.9) for k in range(8)]
    period = taps.period(edge_lists[0][:3], 1)
    edges = taps.edges_in_window(edge_lists, edge_lists[0][1] - period / 16, period)
    worst_ps = taps.worst_spacing(taps.spacing_errors(edges, period)) * 1e12

    for k in range(8):
        assert edges[k] == pytest.approx(meas[k], abs=0.02e-12)
    assert worst_ps == pytest.approx(reference_ps, abs=0.05)
    assert worst_ps == pytest.approx(22.0, abs=0.05)
