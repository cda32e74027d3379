import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

import divider_wave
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


# LOCK BENCH POST SCRIPT

POST = Path(__file__).parent / "cases" / "lock_post"
ROOT = Path(__file__).parent.parent


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


@pytest.fixture(scope="module")
def healthy_divider(tmp_path_factory):
    return divider_wave.write(tmp_path_factory.mktemp("divider") / "divider.txt")


def run_post(capsys, edges, supply=POST / "supply.txt", *extra, divider=None):
    divider = divider or divider_wave.write(Path(tempfile.mkdtemp()) / "divider.txt")
    status = taps.main(["post", "--edges", str(edges), "--supply", str(supply), "--divider", str(divider), *extra])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


def test_post_against_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(POST / "twenty_six_lines.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "twenty_six_lines.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"^meas_spacing_ps = (\S+)", done.stdout, re.MULTILINE)
    assert found, done.stdout

    divider = divider_wave.write(tmp_path / "divider.txt")
    post = subprocess.run(["python3", "-m", "pestle.taps", "post", "--edges", str(tmp_path / "tap_edges.txt"),
                           "--supply", str(tmp_path / "supply.txt"), "--divider", str(divider)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    result = figures(post.stdout)
    assert sorted(result) == ["dead_zone_ps", "dnl_lsb", "idd_ma", "pllclk_high_v", "pllclk_missed_edges",
                              "spacing_error_ps"]

    # TAP4 is 3 ps late, and 26 loads of 24 fF swing 1.8 V at 500 MHz
    assert result["spacing_error_ps"] == pytest.approx(float(found.group(1)), abs=0.01)
    assert result["spacing_error_ps"] == pytest.approx(3.0, abs=0.01)
    assert result["idd_ma"] == pytest.approx(26 * 24e-15 * 1.8 * 500e6 * 1e3, rel=0.01)
    assert result["dnl_lsb"] == pytest.approx(3e-12 / (2e-9 / 104), abs=0.01)
    assert result["dead_zone_ps"] == 0


def test_post_example_files(capsys):
    status, result, _ = run_post(capsys, POST / "tap_edges.txt")
    assert status == 0
    assert result["spacing_error_ps"] == pytest.approx(3.0, abs=0.01)
    assert result["idd_ma"] == pytest.approx(0.56171, abs=1e-5)


def test_post_reads_files_from_the_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(POST / "tap_edges.txt", tmp_path)
    shutil.copy(POST / "supply.txt", tmp_path)
    divider_wave.write(tmp_path / "divider.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert taps.main(["post"]) == 0
    assert figures(capsys.readouterr().out)["spacing_error_ps"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("edges", ["worst_first_edges.txt", "worst_last_edges.txt"])
def test_post_picks_the_worst_spacing(capsys, edges):
    status, result, _ = run_post(capsys, POST / edges)
    assert status == 0
    assert result["spacing_error_ps"] == pytest.approx(2.0, abs=1e-3)


def test_post_accepts_bare_pairs(capsys):
    status, result, _ = run_post(capsys, POST / "bare_edges.txt")
    assert status == 0
    assert result["spacing_error_ps"] == pytest.approx(0.5, abs=1e-3)


def test_post_writes_the_transfer_curve(tmp_path, capsys):
    curve = tmp_path / "curve.txt"
    status, _, _ = run_post(capsys, POST / "tap_edges.txt", POST / "supply.txt", "--curve", str(curve))
    assert status == 0
    table = np.loadtxt(curve)
    assert table.shape == (20000, 2)
    assert table[0, 1] == 0 and table[-1, 1] == 103
    assert np.all(np.diff(table[:, 1]) >= 0)


@pytest.mark.parametrize("edges, supply, message", [
    ("short_edges.txt", "supply.txt", "25 of 26 edges"),
    ("empty.txt", "supply.txt", "empty"),
    ("no_such_file.txt", "supply.txt", "cannot read"),
    ("garbled_edges.txt", "supply.txt", "not a number"),
    ("binary_edges.txt", "supply.txt", "not text"),
    ("tap_edges.txt", "empty.txt", "empty"),
    ("tap_edges.txt", "no_such_file.txt", "cannot read"),
    ("tap_edges.txt", "negative_supply.txt", "must be positive"),
    ("tap_edges.txt", "tap_edges.txt", "idd"),
])
def test_post_refuses_bad_files(capsys, edges, supply, message):
    status, result, error = run_post(capsys, POST / edges, POST / supply)
    assert status != 0
    assert message in error
    assert result == {}


def test_post_refuses_edges_beyond_one_period(tmp_path, capsys):
    text = (POST / "tap_edges.txt").read_text().replace("period = 2.000000000000e-09", "period = 1.5e-09")
    (tmp_path / "edges.txt").write_text(text)
    status, _, error = run_post(capsys, tmp_path / "edges.txt")
    assert status != 0 and "period" in error


def test_post_without_files_exits_non_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        taps.main(["post"])
    assert stop.value.code != 0


# PLLCLK AND THE DIVIDER

def divider_result(capsys, path):
    status, result, error = run_post(capsys, POST / "tap_edges.txt", divider=path)
    return status, result, error


def test_healthy_divider(tmp_path, capsys):
    status, result, _ = divider_result(capsys, divider_wave.write(tmp_path / "d.txt"))
    assert status == 0
    assert result["pllclk_high_v"] == pytest.approx(1.8, abs=1e-4)
    assert result["pllclk_missed_edges"] == 0


def test_high_level_just_under_ninety_percent(tmp_path, capsys):
    status, result, _ = divider_result(capsys, divider_wave.write(tmp_path / "d.txt", highs=[1.619] * 4))
    assert status == 0
    assert result["pllclk_high_v"] == pytest.approx(1.619, abs=1e-4)


# The windows run from TAP0 falls at 3, 5 and 7 ns, so they judge the clock pulses of periods 1 and 2.
@pytest.mark.parametrize("highs", [[1.8, 1.70, 1.65, 1.8], [1.8, 1.65, 1.70, 1.8]])
def test_least_high_level_in_both_orders(tmp_path, capsys, highs):
    status, result, _ = divider_result(capsys, divider_wave.write(tmp_path / "d.txt", highs=highs))
    assert status == 0
    assert result["pllclk_high_v"] == pytest.approx(1.65, abs=1e-4)


@pytest.mark.parametrize("kick", [0.08, -0.3])
def test_kicks_at_the_ends_of_the_high_phase_are_left_out(tmp_path, capsys, kick):
    status, result, _ = divider_result(capsys, divider_wave.write(tmp_path / "d.txt", kick=kick))
    assert status == 0
    assert result["pllclk_high_v"] == pytest.approx(1.8, abs=1e-4)


def test_sagging_high_phase_reads_its_least_middle_value(tmp_path):
    time = np.arange(0.0, 2e-9, 1e-12)
    pllclk = np.interp(time, [0, 0.2e-9, 0.3e-9, 1.7e-9, 1.8e-9, 2e-9], [0, 0, 1.8, 1.3, 0, 0])
    # above 0.9 V from 0.25 ns to 1.7 ns + 0.1 ns * 0.4 / 1.3, and the middle half ends a quarter before that
    fall = 1.7e-9 + 0.1e-9 * 0.4 / 1.3
    expected = np.interp(fall - (fall - 0.25e-9) / 4, [0.3e-9, 1.7e-9], [1.8, 1.3])
    assert taps.high_level(time, pllclk, 0.9, 0.0, 2e-9) == pytest.approx(expected, abs=0.005)


def test_start_up_periods_are_not_judged(tmp_path, capsys):
    path = divider_wave.write(tmp_path / "d.txt", highs=[0.5, 1.8, 1.8, 0.5], skipped=(0, 3))
    status, result, _ = divider_result(capsys, path)
    assert status == 0
    assert result == {**result, "pllclk_high_v": pytest.approx(1.8, abs=1e-4), "pllclk_missed_edges": 0}


@pytest.mark.parametrize("skipped, missed", [((1,), 1), ((2,), 1), ((1, 2), 2)])
def test_one_missed_edge_is_counted(tmp_path, capsys, skipped, missed):
    status, result, _ = divider_result(capsys, divider_wave.write(tmp_path / "d.txt", skipped=skipped))
    assert status == 0
    assert result["pllclk_missed_edges"] == missed


def test_double_change_counts_as_missed(tmp_path, capsys):
    status, result, _ = divider_result(capsys, divider_wave.write(tmp_path / "d.txt", doubled=(2,)))
    assert status == 0
    assert result["pllclk_missed_edges"] == 1


def test_clock_under_half_vdd_still_counts_its_periods(tmp_path, capsys):
    path = divider_wave.write(tmp_path / "d.txt", highs=[0.8] * 4, skipped=(0, 1, 2, 3))
    status, result, _ = divider_result(capsys, path)
    assert status == 0
    assert result["pllclk_high_v"] == pytest.approx(0.8, abs=1e-4)
    assert result["pllclk_missed_edges"] == 2


@pytest.mark.parametrize("change, message", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: path.write_text(""), "empty"),
    (lambda path: path.write_bytes(b"\xff\xfe\x00"), "not text"),
    (lambda path: path.write_text(path.read_text().replace("v(divq)", "v(q)")), "columns"),
    (lambda path: path.write_text(path.read_text().replace("e-09", "e-O9", 1)), "not a row of numbers"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[:-1] + ["1e-9 1.8"])), "expected 5"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[:1])), "fewer than two"),
])
def test_bad_divider_file_fails(tmp_path, capsys, change, message):
    path = divider_wave.write(tmp_path / "d.txt")
    change(path)
    status, result, error = divider_result(capsys, path)
    assert status != 0
    assert message in error
    assert result == {}


def test_too_few_periods_fail(tmp_path, capsys):
    status, result, error = divider_result(capsys, divider_wave.write(tmp_path / "d.txt", periods=2))
    assert status != 0
    assert "too few" in error and result == {}


def test_divider_against_ngspice(tmp_path):
    """A real dfxtp_1 divide-by-two clocked by ideal pulses of known height."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    lib = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    deck = (POST / "divider.sp").read_text().replace("@LIB@", str(lib)).replace("@CELLS@", str(cells))
    (tmp_path / "divider.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr

    for name, high, missed in (("full", 1.8, 0), ("weak", 0.5, 2)):
        columns = taps.read_divider(tmp_path / f"divider_{name}.txt")
        result = taps.divider_figures(columns["time"], columns["v(vdd)"], columns["v(tap0)"],
                                      columns["v(pllclk)"], columns["v(divq)"])
        assert result == (pytest.approx(high, abs=1e-3), missed)
