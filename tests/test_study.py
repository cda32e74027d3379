import importlib.util
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("ring13_study", ROOT / "blocks/ring13/study/study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

PORTS = {
    "csinv": "IN OUT VCTRL VBP VDD VSS",
    "delay_cell": "INA INB OUTA OUTB TAPA TAPB CKA CKB VCTRL VBP VDD VSS",
    "bias_branch": "VCTRL VBP VDD VSS",
}


# TAP ORDER

def test_expected_order_is_a_permutation():
    order = study.expected_order()
    assert sorted(order) == list(range(26))
    names = [study.TAP_LINES[k] for k in order]
    assert names[:4] == ["TAP0", "TAPB1", "TAP2", "TAPB3"]
    assert names[13:15] == ["TAPB0", "TAP1"]


def test_tap_order_accepts_rotation_and_refuses_swap():
    order = study.expected_order()
    assert study.in_tap_order(order[5:] + order[:5])
    swapped = list(order)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    assert not study.in_tap_order(swapped)


# LOCK SEARCH

class FakeRing:
    """Frequency against VCTRL with a dead ring below 0.7 V."""

    def __init__(self, slope=2.5e9, offset=0.8):
        self.slope = slope
        self.offset = offset
        self.calls = []

    def frequency(self, vctrl):
        if vctrl < 0.7:
            return 0.0
        step = vctrl - self.offset
        return max(0.0, 500e6 + self.slope * step + 0.3e9 * step ** 2)

    def run(self, sim, cells, runs):
        self.calls.append(float(sim.vctrl))
        return SimpleNamespace(vctrl=float(sim.vctrl), cpu_s=0.0)

    def measure(self, wave):
        f = self.frequency(wave.vctrl)
        result = {"f_hz": f}
        if f > 0:
            result.update(errors=np.zeros(26), order=study.expected_order(), spacing_s=0.0,
                          idd_a=1e-3)
        return result


@pytest.fixture
def fake(monkeypatch):
    ring = FakeRing()
    monkeypatch.setattr(study, "run", ring.run)
    monkeypatch.setattr(study, "measure", ring.measure)
    return ring


def fake_lock(guess):
    return study.lock("tt_27", "tt", 27, None, None, guess)


def test_lock_from_good_guess(fake):
    outcome = fake_lock(0.81)
    assert outcome["locked"]
    assert abs(outcome["f_hz"] - 500e6) < 0.5e6
    assert outcome["vctrl"] == pytest.approx(0.8, abs=1e-3)
    assert outcome["transients"] <= 5
    assert outcome["gain_hz_per_v"] == pytest.approx(2.5e9, rel=0.05)


def test_lock_widens_down_through_dead_ring(fake):
    fake.offset = 0.72
    outcome = fake_lock(1.2)
    assert outcome["locked"]
    assert abs(outcome["f_hz"] - 500e6) < 0.5e6
    assert len(fake.calls) <= study.MAX_TRANSIENTS


def test_lock_from_stalled_bracket(fake):
    outcome = fake_lock(0.5)
    assert outcome["locked"]
    assert outcome["vctrl"] == pytest.approx(0.8, abs=1e-3)


def test_no_lock_stops_at_the_count(fake):
    fake.offset = 3.0
    outcome = fake_lock(1.0)
    assert not outcome["locked"]
    assert outcome["transients"] == study.MAX_TRANSIENTS


# SCHEMATICS

def test_size_table_is_applied(tmp_path):
    table = tmp_path / "sizes.csv"
    table.write_text("cell,instance,W,L,nf\ncsinv,MNS,12,0.3,4\n")
    target = study.apply_sizes(ROOT / "blocks/ring13", table, tmp_path)
    text = (target / "csinv.sch").read_text()
    block = text[text.index("{name=MNS"):]
    block = block[:block.index("}")]
    assert "\nW=12\n" in block and "\nL=0.3\n" in block and "\nnf=4\n" in block


def test_unknown_instance_refused(tmp_path):
    table = tmp_path / "sizes.csv"
    table.write_text("cell,instance,W,L,nf\ncsinv,MXX,1,0.15,1\n")
    with pytest.raises(SystemExit):
        study.apply_sizes(ROOT / "blocks/ring13", table, tmp_path)


def test_cells_netlist_with_agreed_ports(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    cells = study.netlist(ROOT / "blocks/ring13", tmp_path)
    for cell, ports in PORTS.items():
        text = (cells / f"{cell}.spice").read_text()
        assert f"\n.subckt {cell} {ports}\n" in text
