import pathlib

import klayout.db as kdb
import pytest

from pestle import lef, tech, wiring
from pestle.lef import LefError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases" / "lef"
CONFIG = ROOT / "signoff" / "ring13.toml"
PORTS = lef.configured_ports(CONFIG, "ring13")


def stand_in(path, skip=()):
    """A ring13 with nothing but its pins: supplies on met5, VCTRL on met3, the rest on met4."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell("ring13")
    for number, name in enumerate(PORTS):
        if name in skip:
            continue
        metal = {"VDD": "met5", "VSS": "met5", "VCTRL": "met3"}.get(name, "met4")
        x = 2.0 * number
        wiring.pin(top, metal, (x, 0, x + 1.6, 1.6), name)
    wiring.box(top, "met4", 0, 2, 2 * len(PORTS), 3)
    layout.write(str(path))
    return path


def names(text):
    return [name for name, _, _ in lef.pins(text)]


def test_writer_names_every_port_once(tmp_path):
    output = tmp_path / "ring13.lef"
    assert lef.main(["--gds", str(stand_in(tmp_path / "ring13.gds")), "--cell", "ring13",
                     "--config", str(CONFIG), "--output", str(output)]) == 0
    assert sorted(names(output.read_text())) == sorted(PORTS)


def test_writer_refuses_layout_without_a_port(tmp_path, capsys):
    output = tmp_path / "ring13.lef"
    assert lef.main(["--gds", str(stand_in(tmp_path / "ring13.gds", skip=("TAPB7",))), "--cell", "ring13",
                     "--config", str(CONFIG), "--output", str(output)]) == 1
    assert "TAPB7" in capsys.readouterr().err
    assert not output.exists()


def test_committed_lef_names_every_port_once():
    text = (ROOT / "lef" / "ring13.lef").read_text()
    assert text.startswith("# Generated ")
    lef.check_pins(text, PORTS)
    assert sorted(names(text)) == sorted(PORTS)


def test_lef_without_a_port_fails():
    with pytest.raises(LefError, match="no PIN TAPB7"):
        lef.check_pins((CASES / "no_tapb7.lef").read_text(), PORTS)
