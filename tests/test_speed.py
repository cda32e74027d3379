import importlib.util
from pathlib import Path

import pytest

from pestle import transient

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("ring13_speed", ROOT / "blocks/ring13/study/speed.py")
speed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(speed)

STAGE = (ROOT / "tests/cases/speed/stage.spice").read_text().splitlines(keepends=True)


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def resistors(lines):
    return [line.split()[0] for line in lines if line.startswith("R")]


def test_roles_come_from_terminals():
    roles = {name: speed.role(fields) for name, fields in devices(STAGE).items()}
    assert roles == {"X1": "MPW", "X2": "MNW", "X3": "MPS", "X4": "MNS", "X5": None}


def test_collapse_shorts_only_the_named_nets():
    out, _ = speed.variant(STAGE, collapse=r"x\d+_x[ab]_sp")
    assert resistors(out) == ["Rw3", "Rw4", "Rw5", "Rw6", "Rw7", "Rw8", "Rw9"]
    assert devices(out)["X1"][3] == "x3_xa_sp"
    assert "Cw1 na3__label3xt2 x3_xa_sp 7.3e-16\n" in out


def test_mesh_keeps_the_resistors_to_device_terminals():
    out, _ = speed.variant(STAGE, mesh="VDD|VSS")
    assert resistors(out) == ["Rw1", "Rw2", "Rw3", "Rw4", "Rw5", "Rw6", "Rw8", "Rw9"]
    assert "Cw2" not in "".join(out)


def test_scale_changes_width_of_one_role_only():
    out, scaled = speed.variant(STAGE, scale={"MNW": 1.5})
    assert scaled == {"MNW": 1}
    assert "w=1.5" in devices(out)["X2"] and "as=0.31" in devices(out)["X2"]
    assert "w=2" in devices(out)["X1"]


def test_node_capacitance_lands_on_every_ring_node():
    out, _ = speed.variant(STAGE, node_cap=2.0)
    added = [line for line in out if line.startswith("Cnode_")]
    assert len(added) == 26 and added[0] == "Cnode_a0 na0 VSS 2f\n"
    assert out.index(added[-1]) == len(out) - 2


def test_garbled_scale_refused():
    with pytest.raises(SystemExit, match="MPW, MNW, MPS or MNS"):
        speed.scale_pairs(["MPT=2"])


def test_measure_reads_frequency_spacing_and_current(tmp_path):
    import numpy as np

    period, step = 2e-9, 1e-12
    time = np.arange(0, 8e-9, step)
    shift = np.zeros(26)
    shift[5] = 3e-12
    columns = []
    for line in range(26):
        phase = ((time - line * period / 26 - shift[line]) % period) / period
        columns.append(1.8 * (1 - np.abs(2 * phase - 1)))
    columns += [np.full_like(time, -2e-3), np.full_like(time, 0.8)]
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(tmp_path / "wave.txt", data)

    result = transient.measure(tmp_path / "wave.txt")
    assert result["f_mhz"] == pytest.approx(500.0, abs=0.01)
    assert abs(result["spacing_ps"]) == pytest.approx(3.0, abs=0.01)
    assert result["idd_ma"] == pytest.approx(2.0)
