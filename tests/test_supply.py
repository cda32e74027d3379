import re
import shutil
from pathlib import Path

import pytest

from pestle import ngspice, supply, transient

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/supply"
NETWORK = CASES / "network.spice"
MESH = CASES / "mesh.spice"

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
BENCH = """* supply drop of the mesh
.include {netlist}
x1 VDD 0 DROP mesh
V1 VDD 0 1.8
.control
op
wrdata drop.txt v(drop)
.endc
.end
"""


def terminal(subckt, node="VDD__label1xt1", net="VDD"):
    return supply.resistance(supply.read(NETWORK, subckt), net, [node])[node]


# HAND-MADE NETWORKS

def test_series():
    assert terminal("series") == pytest.approx(100 + 200, rel=1e-12)


def test_parallel():
    assert terminal("parallel") == pytest.approx(1 / (1 / 100 + 1 / 300), rel=1e-12)


def test_unbalanced_bridge():
    # delta to star on the triangle VDD, n1, n2 (100, 200 and 500 Ohm)
    star_vdd = 100 * 200 / (100 + 200 + 500)
    star_n1 = 100 * 500 / (100 + 200 + 500)
    star_n2 = 200 * 500 / (100 + 200 + 500)
    hand = star_vdd + 1 / (1 / (star_n1 + 300) + 1 / (star_n2 + 400))
    assert terminal("bridge") == pytest.approx(hand, rel=1e-12)


def test_drops_with_every_current_at_once():
    # 1 mA at t1 and 2 mA at t2 share the 10 Ohm to the port
    netlist = supply.read(NETWORK, "shared")
    found = supply.drops(netlist, "VSS", {"VSS__label2xt1": 1e-3, "VSS__label2xt2": 2e-3})
    assert found["VSS__label2xt1"] == pytest.approx(10 * 3e-3 + 20 * 1e-3, rel=1e-12)
    assert found["VSS__label2xt2"] == pytest.approx(10 * 3e-3 + 40 * 2e-3, rel=1e-12)


def test_shared_drop_of_the_stage_sources():
    # 3 mA shared by the two stage-source terminals, 1.5 mA each
    found = supply.shared_drop(supply.read(NETWORK, "shared"), supplies=("VSS",), total=3e-3)["VSS"]
    assert set(found) == {"VSS__label2xt1", "VSS__label2xt2"}
    assert found["VSS__label2xt1"] == pytest.approx((10 * 3e-3 + 20 * 1.5e-3, (10 + 20) * 1.5e-3), rel=1e-12)
    assert found["VSS__label2xt2"] == pytest.approx((10 * 3e-3 + 40 * 1.5e-3, (10 + 40) * 1.5e-3), rel=1e-12)


def test_shared_drop_without_stage_sources_fails():
    with pytest.raises(supply.SupplyError, match="no stage source has its source on VDD"):
        supply.shared_drop(supply.read(NETWORK, "shared"), supplies=("VDD",))


def test_port_node_measures_zero():
    assert terminal("series", node="VDD") == 0.0


def test_names_match_in_any_case():
    assert terminal("series", node="vdd__LABEL1xt1", net="vdd") == pytest.approx(100 + 200, rel=1e-12)


# REFUSALS

def test_terminal_without_a_path_fails():
    netlist = supply.read(NETWORK, "islands")
    assert supply.resistance(netlist, "VDD", ["VDD__label1xt1"])["VDD__label1xt1"] == pytest.approx(100)
    with pytest.raises(supply.SupplyError, match="no resistive path from VDD__label1xt9 to VDD"):
        supply.resistance(netlist, "VDD", ["VDD__label1xt1", "VDD__label1xt9"])


def test_missing_net_fails():
    with pytest.raises(supply.SupplyError, match="no net VCC"):
        supply.resistance(supply.read(NETWORK, "series"), "VCC", ["VCC__label1xt1"])


def test_missing_port_node_fails():
    with pytest.raises(supply.SupplyError, match="net VDD has no reference node VDD__label1xn7"):
        supply.resistance(supply.read(NETWORK, "series"), "VDD", ["VDD__label1xt1"], ["VDD__label1xn7"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match=re.escape(f"{tmp_path / 'none.spice'}: no such netlist")):
        supply.read(tmp_path / "none.spice")


def test_missing_subckt_fails():
    with pytest.raises(supply.SupplyError, match=re.escape(f"{NETWORK}: no subcircuit ring13 (subcircuits: series")):
        supply.read(NETWORK, "ring13")


def test_several_subckts_need_a_name():
    with pytest.raises(supply.SupplyError, match="holds 6 subcircuits"):
        supply.read(NETWORK)


@pytest.mark.parametrize("line, message", [
    ("Rw2 VDD__label1xn0 VDD__label1xt1", "got 3 fields"),
    ("Rw2 VDD__label1xn0 VDD__label1xt1 200 300", "got 5 fields"),
    ("Rw2 VDD__label1xn0 VDD__label1xt1 2OO", "'2OO' is not a number"),
    ("Rw2 VDD__label1xn0 VDD__label1xt1 0", "must be positive"),
    ("Rw2 VDD__label1xn0 VDD__label1xt1 -200", "must be positive"),
])
def test_garbled_resistor_fails_with_file_and_line(tmp_path, line, message):
    path = tmp_path / "garbled.spice"
    path.write_text(f"* garbled\n.subckt series VDD\nRw1 VDD VDD__label1xn0 100\n{line}\n.ends series\n")
    with pytest.raises(supply.SupplyError, match=re.escape(f"{path}:4: ") + ".*" + re.escape(message)):
        supply.read(path)


# REPORT

def grid_rows(path):
    found, dummies = supply.measures(supply.read(path, "grid"), supplies=("VSS",))
    return supply.summarize(found), dummies


def test_worst_and_median_in_both_orders(tmp_path):
    rows, dummies = grid_rows(NETWORK)
    assert dummies == 1
    assert len(rows) == 1
    assert rows[0]["kind"] == "tap buffer" and rows[0]["terminal"] == "source" and rows[0]["count"] == 3
    assert rows[0]["worst"] == pytest.approx(300, rel=1e-12)
    assert rows[0]["median"] == pytest.approx(200, rel=1e-12)

    lines = NETWORK.read_text().splitlines()
    start = lines.index(".subckt grid TAP0 TAP1 TAP2 VSS")
    block = lines[start + 1:start + 5]
    lines[start + 1:start + 5] = block[::-1]
    reversed_order = tmp_path / "reversed.spice"
    reversed_order.write_text("\n".join(lines) + "\n")
    again, _ = grid_rows(reversed_order)
    assert again[0]["worst"] == rows[0]["worst"]
    assert again[0]["median"] == rows[0]["median"]

    text = supply.markdown(rows, dummies)
    assert "| tap buffer | nfet | 0.42 | 0.15 | source | VSS | VSS port | 3 | 200.0 | 300.0 |" in text
    assert "Shorted dummies left out: 1." in text


@pytest.mark.parametrize("line, expected", [
    ("X3 x3_xa_sp__a_9502_9309t4 vbp__a_2598_12414t103 VDD__label27xt136 VDD__label27xt135 "
     "sky130_fd_pr__pfet_01v8 w=12 l=0.15", "stage source"),
    ("X6 VSS__label28xt49 VCTRL__label26xt98 x0_xb_sn__a_2864_8566t3 VSS__label28xt48 "
     "sky130_fd_pr__nfet_01v8 w=10 l=0.2", "stage source"),
    ("X2 nb1__label14xt0 nb0__label13xt7 x1_xb_sn__a_5180_8566t0 VSS__label28xt24 "
     "sky130_fd_pr__nfet_01v8 w=1.25 l=0.15", "switch"),
    ("X9 xa_sp INA__label3xt1 OUTA__label15xt2 VDD__label1xt7 sky130_fd_pr__pfet_01v8 w=2.5 l=0.15", "switch"),
    ("X1 VSS__label28xt41 na12__label12xt8 nb12__label25xt0 VSS__label28xt40 "
     "sky130_fd_pr__nfet_01v8 w=0.42 l=0.2", "cross-coupler"),
    ("X5 VDD__label27xt449 na11__label11xt7 TAP11__label54xt0 VDD__label27xt448 "
     "sky130_fd_pr__pfet_01v8 w=2.25 l=0.15", "tap buffer"),
    ("X0 TAPA__label4xt1 OUTA__label15xt8 VDD__label1xt33 VDD__label1xt32 "
     "sky130_fd_pr__pfet_01v8 w=2.25 l=0.15", "tap buffer"),
    ("X4 VSS__label28xt482 TAPB8__label49xt3 ckb8 VSS__label28xt481 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
     "clock inverter"),
    ("X9 vbp__a_2598_12414t4 VCTRL__label26xt105 VSS__label28xt63 VSS__label28xt62 "
     "sky130_fd_pr__nfet_01v8 w=2.5 l=0.2", "bias branch"),
    ("X26 VSS__label28xt66 VCTRL__label26xt109 VSS__label28xt65 VSS__label28xt64 "
     "sky130_fd_pr__nfet_01v8 w=2 l=4", "bias branch"),
    ("X11 VSS__label28xt374 VSS__label28xt372 VSS__label28xt374 VSS__label28xt373 "
     "sky130_fd_pr__nfet_01v8 w=1.25 l=0.15", supply.DUMMY),
    ("X7 net1 net2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15", "other"),
])
def test_device_types(line, expected):
    assert supply.kind(supply.parse_device(line)) == expected


def test_source_is_the_end_on_the_supply():
    item = supply.parse_device("X3 x3_xa_sp__a_1t4 vbp__a_2t103 VDD__label27xt136 VDD__label27xt135 "
                               "sky130_fd_pr__pfet_01v8 w=12 l=0.15")
    assert supply.ends_on(item, "vdd") == [("source", "VDD__label27xt136")]
    assert supply.ends_on(item, "x3_xa_sp") == [("source", "x3_xa_sp__a_1t4")]


# SHORTED SUPPLIES

def test_shorted_copy(tmp_path):
    counts = supply.short(MESH, tmp_path / "shorted.spice")
    assert (tmp_path / "shorted.spice").read_text().splitlines() == [
        "* VDD and VSS meshes around one load, in the form Magic extracts",
        ".subckt mesh VDD VSS DROP",
        "Iload VDD VSS 1m",
        "Edrop DROP VSS VDD VDD 1",
        "Rw6 DROP DROP__label3xt0 7",
        "Cw1 VDD VSS 1e-15",
        "Cw3 DROP__label3xt0 VDD 3e-16",
        "Cw4 VDD VSS 1e-16",
        ".ends mesh",
    ]
    assert counts == {"resistors": 5, "capacitors": 1, "nodes": 4}


def test_shorted_copy_of_a_missing_net_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="no net VCC"):
        supply.short(MESH, tmp_path / "shorted.spice", nets=("VCC",))


def drop(folder, netlist):
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(BENCH.format(netlist=netlist))
    ngspice.run(folder, "drop.txt")
    return float((folder / "drop.txt").read_text().split()[-1])


def test_load_current_through_the_mesh(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    supply.short(MESH, tmp_path / "shorted.spice")
    hand = 1e-3 * (10 + 1 / (1 / 20 + 1 / 30))
    assert drop(tmp_path / "extracted", MESH) == pytest.approx(hand, rel=1e-6)
    assert drop(tmp_path / "shorted", tmp_path / "shorted.spice") == 0.0


# SUPPLY COST

def test_lock_table_gives_the_default_vctrl():
    table = CASES / "lock_table.csv"
    assert supply.locked_vctrl("tt", "27", table) == 0.8638137
    assert supply.locked_vctrl("ss", "85", table) == 1.0072124


def test_committed_lock_table_has_the_tt_row():
    assert 0.4 < supply.locked_vctrl("tt", "27") < 1.4


def test_missing_lock_table_row_fails():
    with pytest.raises(supply.SupplyError, match="no row for tt at 26 C"):
        supply.locked_vctrl("tt", "26", CASES / "lock_table.csv")


def test_run_with_too_few_periods_fails(tmp_path, monkeypatch):
    def short_run(netlist, folder, corner, temp, vctrl, stop):
        return {"f_mhz": 500.0, "periods": 2}

    monkeypatch.setattr(transient, "simulate", short_run)
    with pytest.raises(supply.SupplyError, match="2 whole TAP0 periods in 8n, at least three are needed"):
        supply.cost(MESH, tmp_path, vctrl=0.9)


def test_failed_ngspice_run_fails(tmp_path, monkeypatch):
    def failed_run(netlist, folder, corner, temp, vctrl, stop):
        raise ngspice.NgspiceError(f"ngspice failed in {folder} (status 1), see log")

    monkeypatch.setattr(transient, "simulate", failed_run)
    with pytest.raises(supply.SupplyError, match="extracted run: ngspice failed"):
        supply.cost(MESH, tmp_path, vctrl=0.9)


def test_transient_library_comes_from_the_pdk_root(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* library\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert f".lib {library} tt\n" in transient.deck(MESH, "tt", 27, 0.9)

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(transient.TransientError, match="no such SPICE library"):
        transient.deck(MESH, "tt", 27, 0.9)

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(transient.TransientError, match="PDK_ROOT is not set"):
        transient.deck(MESH, "tt", 27, 0.9)
