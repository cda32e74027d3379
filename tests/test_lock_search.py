import os
import re
import subprocess
from pathlib import Path

import pytest

from pestle import lock, taps, vernier

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "blocks/ring13/lock_tb.sch"
CASES = ROOT / "tests/cases/lock"

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
STANDIN = dict(standin_lock=0.80, standin_gain=2e9, standin_stall=0.0, standin_fmax=2e9, standin_kick=6e-3,
               standin_offset=0.0, standin_fail_above=10)
TRANSIENT = re.compile(r"(?m)^lock: transient (\d+) at VCTRL = (\S+) V, (\S+) rising edges, (\S+) Hz")


# BENCH ON THE STAND-IN RING

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The lock bench as xschem netlists it, less the kit's models and the cells that signoff replaces."""
    folder = tmp_path_factory.mktemp("xschem")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's xschemrc can't be found")
    rcfile = Path(root, "sky130A/libs.tech/xschem/xschemrc")
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
                    "-o", str(folder), "-N", "lock_tb.spice", str(BENCH)], cwd=ROOT, check=True, capture_output=True)
    text = (folder / "lock_tb.spice").read_text()
    text = re.sub(r"(?ims)^\.subckt\b.*?^\.ends\b[^\n]*\n", "", text)
    text = re.sub(r"(?im)^\.include .*/sky130_fd_sc_hd\.spice\n", "", text)
    return re.sub(r"(?im)^\.lib .*\n", "", text)


def run_bench(bench, folder, table, process="tt", temperature=27, standin=None, ring=None):
    """Run the bench on the stand-in ring and return its log."""
    settings = STANDIN | (standin or {})
    ring = ring or (CASES / "ring13_standin.spice").read_text()
    head = [f".param sw_vth0_sky130_fd_pr__nfet_01v8={lock.THRESHOLD_SHIFT[process]}",
            f".temp {temperature}", *(f".param {name}={value}" for name, value in settings.items()), ring,
            (CASES / "divider_standin.spice").read_text()]
    title, body = bench.split("\n", 1)
    (folder / "lock_tb.spice").write_text("\n".join([title, *head, body]))
    (folder / "lock_table.spice").write_text(lock.control_table(lock.read_table(table), table.name))
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "lock_tb.spice"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    return done.stdout


def transients(log):
    return [(float(volts), float(edges), float(hertz)) for _, volts, edges, hertz in TRANSIENT.findall(log)]


def figure(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", log)
    return float(found[-1]) if found else None


def problems(log):
    return re.findall(r"(?m)^(?:Error|Warning).*", log)


def test_bench_is_the_netlist_of_the_schematic(bench):
    assert re.search(r"(?m)^xdut VCTRL TAP0 .* TAPB12 PLLCLK VDD GND ring13$", bench.replace("\n+", ""))
    loads = re.findall(r"(?m)^C(\w+) (\w+) GND (\S+)", bench)
    assert sorted((node, value) for _, node, value in loads) == sorted(
        [(line, "24f") for line in vernier.line_names()] + [("PLLCLK", "10f")])
    assert re.search(r"(?m)^xdiv PLLCLK DIVD GND GND VDIV VDIV DIVQ sky130_fd_sc_hd__dfxtp_1$", bench)
    assert re.search(r"(?m)^xdivinv DIVQ GND GND VDIV VDIV DIVD sky130_fd_sc_hd__inv_1$", bench)
    assert re.search(r"(?m)^VDIV VDIV GND \{vdd\}$", bench)
    assert re.search(r"(?m)^VDD VDD GND \{vdd\}$", bench)
    assert bench.count(".control") == 1 and ".include lock_table.spice" in bench


@pytest.mark.parametrize("process, temperature", [("tt", 27), ("ff", -40)])
def test_stalled_low_end_counts_as_zero_and_search_locks(bench, tmp_path, process, temperature):
    # The table's 0.82 V runs fast and its slope is half the ring's, so the first step
    # would leave the bracket and the low end (0.79 V) comes next, where the ring stalls.
    log = run_bench(bench, tmp_path, CASES / "high_table.csv", process, temperature, {"standin_stall": 0.795})
    runs = transients(log)
    assert runs[0][0] == pytest.approx(0.82) and runs[0][2] == pytest.approx(540e6, rel=1e-3)
    assert runs[1][0] == pytest.approx(0.79) and runs[1][2] == 0
    assert runs[2][0] == pytest.approx(0.805)
    assert not problems(log)
    assert abs(runs[-1][2] - 500e6) < 0.5e6
    assert figure(log, "vctrl_v") == pytest.approx(0.80, abs=0.3e-3)
    assert figure(log, "transients") == len(runs) <= 5

    # the post script reads what the measuring transient wrote
    edges, period = taps.read_edges(tmp_path / "tap_edges.txt", vernier.line_names())
    assert 1 / period == pytest.approx(runs[-1][2], rel=1e-6)
    assert taps.read_supply(tmp_path / "supply.txt") == pytest.approx(1e-3, rel=1e-3)
    assert abs(taps.worst_spacing(taps.spacing_errors(list(edges.values()), period))) < 0.1e-12
    columns = taps.read_divider(tmp_path / "divider.txt")
    high, missed = taps.divider_figures(columns["time"], columns["v(vdd)"], columns["v(tap0)"],
                                        columns["v(pllclk)"], columns["v(divq)"])
    assert high == pytest.approx(1.8, abs=0.01) and missed == 0


@pytest.mark.parametrize("offset", [0.0, 3e-3])
def test_search_measures_the_kick(bench, tmp_path, offset):
    # The stand-in kicks VBP with a 0.5 ns pulse, which traced back to the start reads
    # exp(0.25 ns / 3 ns) times its size. An offset of the settled VBP adds to the kick.
    # The first two transients (0.86 and 0.83 V) run fast enough to measure the kick.
    log = run_bench(bench, tmp_path, CASES / "kick_table.csv", standin={"standin_kick": 9e-3, "standin_offset": offset})
    assert figure(log, "vbp_kick_mv") == pytest.approx(9.0 * 1.087 + offset * 1e3, abs=0.1)
    assert abs(transients(log)[-1][2] - 500e6) < 0.5e6


def test_bracket_without_500_mhz_ends_after_the_count(bench, tmp_path):
    log = run_bench(bench, tmp_path, CASES / "lock_table.csv", standin={"standin_fmax": 450e6})
    assert len(transients(log)) == 10
    assert figure(log, "vctrl_v") is None
    assert "Error: no VCTRL within 0.5 MHz of 500 MHz in 10 transients" in log
    assert not (tmp_path / "tap_edges.txt").exists()


def test_exact_table_locks_in_one_transient(bench, tmp_path):
    log = run_bench(bench, tmp_path, CASES / "exact_table.csv")
    assert [volts for volts, _, _ in transients(log)] == [pytest.approx(0.80)]
    assert figure(log, "vctrl_v") == pytest.approx(0.80) and figure(log, "transients") == 1


@pytest.mark.parametrize("table, steps", [
    ("lock_table.csv", [0.78, 0.80]),           # the table's slope is the ring's
    ("steep_table.csv", [0.78, 0.785, 0.80]),   # four times too steep: a short step, then a secant
    ("high_table.csv", [0.82, 0.79, 0.80]),     # half as steep: the step would leave the bracket
])
def test_steps_from_the_table(bench, tmp_path, table, steps):
    runs = transients(run_bench(bench, tmp_path, CASES / table))
    assert [volts for volts, _, _ in runs] == [pytest.approx(volts, abs=1e-4) for volts in steps]
    assert abs(runs[-1][2] - 500e6) < 0.5e6


def test_lock_in_the_tenth_transient(bench, tmp_path):
    log = run_bench(bench, tmp_path, CASES / "ten_transients.csv")
    assert len(transients(log)) == 10
    assert figure(log, "vctrl_v") == pytest.approx(0.80, abs=0.3e-3)


def test_lock_that_needs_an_eleventh_transient_fails(bench, tmp_path):
    log = run_bench(bench, tmp_path, CASES / "eleven_transients.csv")
    assert len(transients(log)) == 10
    assert figure(log, "vctrl_v") is None


@pytest.mark.parametrize("frequency, counted", [(245e6, 0), (260e6, 260e6)])
def test_two_edges_count_as_zero_and_three_give_a_frequency(bench, tmp_path, frequency, counted):
    lock_v = 0.78 + (500e6 - frequency) / STANDIN["standin_gain"]
    log = run_bench(bench, tmp_path, CASES / "lock_table.csv", standin={"standin_lock": lock_v})
    first = transients(log)[0]
    assert first[1] == (2 if counted == 0 else 3)
    assert first[2] == pytest.approx(counted, rel=1e-3)


def test_missing_table_entry_fails_with_message(bench, tmp_path):
    log = run_bench(bench, tmp_path, CASES / "lock_table.csv", "ss", 27)
    assert "Error: the lock table has no row for an nfet_01v8 threshold shift of 0.015 V at 27 C" in log
    assert not transients(log) and figure(log, "vctrl_v") is None


def test_failed_operating_point_is_not_a_stalled_ring(bench, tmp_path):
    log = run_bench(bench, tmp_path, CASES / "lock_table.csv", standin={"standin_fail_above": 0.79})
    assert [hertz for _, _, hertz in transients(log)] == [pytest.approx(4.6e8, rel=0.01)]
    assert "Error: no operating point at VCTRL = 0.800" in log
    assert figure(log, "vctrl_v") is None


@pytest.mark.parametrize("node", ["NA0", "NB0"])
def test_missing_ring_node_fails(bench, tmp_path, node):
    ring = re.sub(rf"(?m)^R{node} .*\n", "", (CASES / "ring13_standin.spice").read_text())
    log = run_bench(bench, tmp_path, CASES / "lock_table.csv", ring=ring)
    assert f"IC on non-existent node - xdut.{node.lower()}" in log
    assert not transients(log) and figure(log, "vctrl_v") is None


def test_missing_vbp_fails(bench, tmp_path):
    ring = re.sub(r"\bVBP\b", "VBQ", (CASES / "ring13_standin.spice").read_text())
    log = run_bench(bench, tmp_path, CASES / "lock_table.csv", ring=ring)
    assert "Error: the ring did not start with NA0 low, NB0 high and VBP between the rails" in log
    assert not transients(log) and figure(log, "vctrl_v") is None


# LOCK TABLE

def test_refresh_writes_one_row_per_case_in_order(tmp_path):
    runs = CASES.parent / "lock_runs"
    table = tmp_path / "lock_table.csv"
    folders = [str(runs / name) for name in ("ff_cold_temp_-40", "tt_temp_27", "ss_hot_temp_85", "tt")]
    assert lock.main(["refresh", *folders, "--output", str(table)]) == 0
    rows = lock.read_table(table)
    assert [(row["case"], row["temperature"]) for row in rows] == [("tt", 27), ("ss", 85), ("ff", -40)]
    assert rows[0]["vctrl_v"] == pytest.approx(0.8981235, abs=1e-9)
    assert rows[0]["vbp_kick_mv"] == pytest.approx(-6.0123, abs=1e-6)
    assert rows[0]["gain_mhz_per_v"] == 1035
    assert table.read_text().startswith("# Generated by python3 -m pestle.lock refresh from the lock runs in ")


@pytest.mark.parametrize("name, message", [
    ("unlocked", "no vctrl_v, so the run did not lock"),
    ("garbled_title", "names no known process and temperature"),
    ("garbled_value", "'8.6e-0x1' is not a number"),
    ("no_log", "cannot read the lock run"),
    ("absent", "cannot read the lock run"),
])
def test_refresh_refuses_a_bad_run(name, message):
    with pytest.raises(lock.LockTableError, match=re.escape(message)):
        lock.refresh([CASES.parent / "lock_runs" / name])


def test_refresh_refuses_two_runs_of_one_case_that_disagree():
    with pytest.raises(lock.LockTableError, match="another run at"):
        lock.refresh([CASES.parent / "lock_runs" / "tt", CASES.parent / "lock_runs" / "disagreeing"])


def test_stale_table_is_found_by_the_transient_count(capsys):
    runs = CASES.parent / "lock_runs"
    assert lock.main(["stale", str(runs / "tt"), str(runs / "tt_temp_27")]) == 0
    assert lock.main(["stale", str(runs / "tt"), str(runs / "ss_hot_temp_85"), str(runs / "ff_cold_temp_-40")]) == 1
    err = capsys.readouterr().err
    assert "ss_hot_temp_85: locked in 3 transients" in err and "ff_cold_temp_-40: locked in 2 transients" in err
    assert "stale at 2 of 3 points" in err


@pytest.mark.parametrize("folders", [[], ["unlocked"]])
def test_stale_check_without_a_locked_run_fails(folders):
    assert lock.main(["stale", *(str(CASES.parent / "lock_runs" / name) for name in folders)]) == 1


def test_committed_table_is_generated_from_lock_runs():
    committed = ROOT / "blocks/ring13/lock_table.csv"
    assert committed.read_text().startswith("# Generated by python3 -m pestle.lock refresh from the lock runs in ")
    assert [(row["case"], row["temperature"]) for row in lock.read_table(committed)] == [
        (case, temperature) for case in ("tt", "ss", "ff") for temperature in (-40, 27, 85)]


def test_negative_values_are_bracketed_for_compose():
    rows = lock.read_table(CASES / "lock_table.csv")
    text = lock.control_table(rows, "lock_table.csv")
    assert "(-40)" in text and "(-0.015)" in text
    assert not re.search(r"values .*[^(]-\d", text)


def test_smallest_positive_vctrl_is_accepted():
    assert lock.read_table(CASES / "small_vctrl.csv")[0]["vctrl_v"] == 0.001


@pytest.mark.parametrize("name, message", [
    ("zero_vctrl.csv", "vctrl_v must be positive"),
    ("zero_gain.csv", "gain_mhz_per_v must be positive"),
    ("garbled_number.csv", "'0.8o' is not a number"),
    ("missing_column.csv", "the columns must be case, temperature, vctrl_v, vbp_kick_mv, gain_mhz_per_v"),
    ("short_row.csv", "expected 5 fields"),
    ("duplicate_row.csv", "tt at 27 C is given twice"),
    ("unknown_case.csv", "unknown case 'typical'"),
    ("empty.csv", "the columns must be"),
    ("header_only.csv", "has no rows"),
    ("absent.csv", "cannot read the lock table"),
])
def test_bad_table_refused(name, message):
    with pytest.raises(lock.LockTableError, match=re.escape(message)):
        lock.read_table(CASES / name)


def test_bad_table_fails_the_command(tmp_path, capsys):
    assert lock.main(["table", str(CASES / "garbled_number.csv"), str(tmp_path / "table.spice")]) == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "table.spice").exists()

