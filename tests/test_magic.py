import os
import pathlib
import re
import sys
import time

import klayout.db as kdb
import pytest

from pestle import magic, tech
from pestle.magic import DeviceError, MagicError

CASES = pathlib.Path(__file__).parent / "cases" / "magic"
NO_MAGIC = "pestle-no-such-magic"

# _defaults keys that describe the device rather than drive the drawing
INFO_KEYS = {"w", "l", "nf", "class", "compatible", "wmin", "lmin", "wmax", "lmax",
             "val", "carea", "cperi", "rho", "term", "sterm", "dw"}


# KIT TCL

def kit_tcl():
    path = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tcl"
    assert path.is_file(), f"kit Tcl file not found at {path}"
    return path.read_text()


def tcl_list(text):
    text = re.sub(r"\\\n\s*", " ", text)
    items, i = [], 0
    while i < len(text):
        if text[i].isspace():
            i += 1
        elif text[i] == "{":
            depth, j = 1, i + 1
            while depth:
                depth += {"{": 1, "}": -1}.get(text[j], 0)
                j += 1
            items.append(text[i + 1:j - 1])
            i = j
        else:
            j = i
            while j < len(text) and not text[j].isspace():
                j += 1
            items.append(text[i:j])
            i = j
    return items


def kit_defaults(source, generator):
    head = f"proc sky130::{generator}_defaults {{}} {{"
    start = source.index(head)
    body = source.index("return {", start) + len("return {")
    depth, end = 1, body
    while depth:
        depth += {"{": 1, "}": -1}.get(source[end], 0)
        end += 1
    items = tcl_list(source[body:end - 1])
    assert len(items) % 2 == 0, f"odd _defaults list for {generator}"
    return dict(zip(items[::2], items[1::2]))


def table_options(device):
    return {key: float(value) for key, value in device.options}


def kit_options(defaults):
    return {key: float(value) for key, value in defaults.items() if key not in INFO_KEYS}


def test_table_matches_kit_defaults():
    source = kit_tcl()
    for kind in ("nfet_01v8", "pfet_01v8", "cap_mim_m3_1"):
        device = magic.DEVICES[kind]
        defaults = kit_defaults(source, f"sky130_fd_pr__{kind}")
        assert float(defaults["wmin"]) == device.wmin, kind
        assert float(defaults["lmin"]) == device.lmin, kind
        assert ("nf" in defaults) == device.fingers, kind
        assert kit_options(defaults) == table_options(device), kind
        for key in ("wmax", "lmax"):
            expected = getattr(device, key)
            assert (float(defaults[key]) if key in defaults else None) == expected, (kind, key)

    variants = set(re.findall(r"proc sky130::sky130_fd_pr__res_xhigh_po_(\w+)_defaults", source))
    assert variants == set(magic.XHIGH_PO_WIDTHS.values())
    device = magic.DEVICES["res_xhigh_po"]
    for width, suffix in magic.XHIGH_PO_WIDTHS.items():
        defaults = kit_defaults(source, f"sky130_fd_pr__res_xhigh_po_{suffix}")
        assert float(defaults["wmin"]) == width == float(defaults["wmax"])
        assert float(defaults["lmin"]) == device.lmin
        assert kit_options(defaults) == table_options(device), suffix
    assert min(magic.XHIGH_PO_WIDTHS) == device.wmin


# REFUSALS

@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8"])
def test_width_under_minimum_refused(tmp_path, kind):
    build = tmp_path / "devices"
    with pytest.raises(DeviceError, match="minimum"):
        magic.device_gds(kind, build_dir=build, w=magic.DEVICES[kind].wmin - 0.005, l=0.15)
    assert not build.exists()


@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8"])
def test_length_under_minimum_refused(tmp_path, kind):
    build = tmp_path / "devices"
    with pytest.raises(DeviceError, match="minimum"):
        magic.device_gds(kind, build_dir=build, w=1.0, l=magic.DEVICES[kind].lmin - 0.005)
    assert not build.exists()


@pytest.mark.parametrize("params, message", [
    (dict(kind="nfet_02v8", w=1, l=0.15), "unknown device"),
    (dict(kind="nfet_01v8", kit="nokit", w=1, l=0.15), "nokit"),
    (dict(kind="nfet_01v8", w=1.0025, l=0.15), "grid"),
    (dict(kind="nfet_01v8", w=1, l=0.1525), "grid"),
    (dict(kind="nfet_01v8", w=1, l=0.15, nf=0), "positive integer"),
    (dict(kind="nfet_01v8", w=1, l=0.15, nf=1.5), "positive integer"),
    (dict(kind="nfet_01v8", w=1, l=0.15, nf="two"), "positive integer"),
    (dict(kind="nfet_01v8", w=1, l=0.15, nf=True), "positive integer"),
    (dict(kind="nfet_01v8", w=1, l=0.15, sideways=1), "no parameter sideways"),
    (dict(kind="nfet_01v8", w=1, l=0.15, wmin=0.3), "no parameter wmin"),
    (dict(kind="nfet_01v8", w=1, l=0.15, guard=-1), "negative"),
    (dict(kind="nfet_01v8", w=1, l=0.15, guard=0.5), "integer"),
    (dict(kind="nfet_01v8", l=0.15), "needs w"),
    (dict(kind="cap_mim_m3_1", w=1.995, l=2), "minimum"),
    (dict(kind="cap_mim_m3_1", w=30.005, l=2), "maximum"),
    (dict(kind="cap_mim_m3_1", w=2, l=2, nf=2), "no parameter nf"),
    (dict(kind="res_xhigh_po", w=0.5, l=1), "kit width"),
    (dict(kind="res_xhigh_po", w=0.35, l=0.495), "minimum"),
])
def test_refused_before_any_file(tmp_path, params, message):
    build = tmp_path / "devices"
    with pytest.raises(DeviceError, match=message):
        magic.device_gds(build_dir=build, magic=NO_MAGIC, **params)
    assert not build.exists()


def test_device_error_is_value_error():
    assert issubclass(DeviceError, ValueError)
    assert issubclass(MagicError, RuntimeError)


# NAMES

def test_device_name_is_canonical():
    base = magic.device_name("nfet_01v8", w=1, l=0.15, nf=2)
    assert base == "nfet_01v8_w1p00_l0p15_nf2"
    assert magic.device_name("nfet_01v8", w="1.0", l=0.15, nf="2") == base
    assert magic.device_name("nfet_01v8", w=1, l=0.15, nf=2.0, guard=1, viasrc=100) == base
    assert magic.device_name("nfet_01v8", w=0.42, l=0.15) == "nfet_01v8_w0p42_l0p15_nf1"
    assert magic.device_name("pfet_01v8", w=1.005, l=0.5) == "pfet_01v8_w1p005_l0p50_nf1"

    one = magic.device_name("nfet_01v8", w=1, l=0.15, topc=0, guard=0, viagate=50)
    other = magic.device_name("nfet_01v8", viagate=50, guard=0, topc=0, w=1, l=0.15)
    assert one == other == "nfet_01v8_w1p00_l0p15_nf1_guard0_topc0_viagate50"

    assert magic.device_name("cap_mim_m3_1", w=2, l=3) == "cap_mim_m3_1_w2p00_l3p00"
    assert magic.device_name("res_xhigh_po", w=0.35, l=1) == "res_xhigh_po_w0p35_l1p00"


# DRAWING

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")


MINIMUM = {
    "nfet_01v8": dict(w=0.42, l=0.15),
    "pfet_01v8": dict(w=0.42, l=0.15),
    "cap_mim_m3_1": dict(w=2.0, l=2.0),
    "res_xhigh_po": dict(w=0.35, l=0.5),
}


def read_top(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


@pytest.mark.parametrize("kind", list(MINIMUM))
def test_minimum_device_drawn(build, kind):
    params = MINIMUM[kind]
    path = magic.device_gds(kind, build_dir=build, **params)
    name = magic.device_name(kind, **params)
    assert path == build / f"{name}.gds"
    layout, top = read_top(path)
    assert top.name == name
    assert not top.bbox().empty()
    if kind.endswith("fet_01v8"):
        diff = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("diff"))))
        poly = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("poly"))))
        gate = diff & poly
        assert gate.count() == 1
        box = gate.bbox()
        # w runs along y and l along x in the generator's drawing
        assert (box.width(), box.height()) == (150, 420)


def test_finger_width_is_per_finger(build):
    path = magic.device_gds("nfet_01v8", build_dir=build, w=0.5, l=0.15, nf=2)
    layout, top = read_top(path)
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("diff"))))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("poly"))))
    gates = (diff & poly).merged()
    assert gates.count() == 2
    assert all(polygon.bbox().height() == 500 for polygon in gates.each())


def test_cached_file_reused(build):
    params = MINIMUM["nfet_01v8"]
    first = magic.device_gds("nfet_01v8", build_dir=build, **params)
    stamp = first.stat().st_mtime_ns
    # A missing executable would raise if Magic were started again
    again = magic.device_gds("nfet_01v8", build_dir=build, magic=NO_MAGIC, **params)
    assert again == first
    assert again.stat().st_mtime_ns == stamp


def test_load_device_reads_once(build):
    layout = kdb.Layout()
    params = MINIMUM["pfet_01v8"]
    magic.device_gds("pfet_01v8", build_dir=build, **params)
    first = magic.load_device(layout, "pfet_01v8", build_dir=build, magic=NO_MAGIC, **params)
    second = magic.load_device(layout, "pfet_01v8", build_dir=build, magic=NO_MAGIC, **params)
    assert first.cell_index() == second.cell_index()
    assert first.name == magic.device_name("pfet_01v8", **params)
    assert layout.cells() == 1
    assert not first.bbox().empty()


def test_command_line(build, capsys):
    params = MINIMUM["nfet_01v8"]
    magic.device_gds("nfet_01v8", build_dir=build, **params)
    assert magic.main(["nfet_01v8", "w=0.42", "l=0.15", "nf=1", "--build-dir", str(build)]) == 0
    out = capsys.readouterr().out.strip()
    assert out == str(build / "nfet_01v8_w0p42_l0p15_nf1.gds")
    assert magic.main(["nfet_01v8", "w=0.4", "l=0.15", "--build-dir", str(build)]) == 1
    assert "minimum" in capsys.readouterr().err


# FAILING RUNS

def launcher(tmp_path, program):
    path = tmp_path / "fake-magic"
    path.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / program}" "$@"\n')
    path.chmod(0o755)
    return str(path)


def test_magic_without_kit_fails(tmp_path, monkeypatch):
    rc = tmp_path / "empty.magicrc"
    rc.write_text("")
    monkeypatch.setenv("PESTLE_MAGICRC", str(rc))
    build = tmp_path / "devices"
    with pytest.raises(MagicError):
        magic.device_gds("nfet_01v8", build_dir=build, w=0.42, l=0.15)
    assert not build.exists() or not any(build.iterdir())


def test_missing_executable(tmp_path):
    build = tmp_path / "devices"
    with pytest.raises(MagicError, match="not found"):
        magic.device_gds("nfet_01v8", build_dir=build, magic=NO_MAGIC, w=0.42, l=0.15)
    assert not build.exists()


def test_nonzero_exit(tmp_path):
    build = tmp_path / "devices"
    with pytest.raises(MagicError, match="exited"):
        magic.device_gds("nfet_01v8", build_dir=build, magic="false", w=0.42, l=0.15)
    assert not build.exists()


def test_timeout(tmp_path):
    build = tmp_path / "devices"
    start = time.monotonic()
    with pytest.raises(MagicError, match="took over"):
        magic.device_gds("nfet_01v8", build_dir=build, magic=launcher(tmp_path, "hang.py"),
                         timeout=1, w=0.42, l=0.15)
    assert time.monotonic() - start < 30
    assert not build.exists()


def test_empty_top_cell(tmp_path):
    build = tmp_path / "devices"
    with pytest.raises(MagicError, match="empty top cell"):
        magic.device_gds("nfet_01v8", build_dir=build, magic=launcher(tmp_path, "empty_cell.py"),
                         w=0.42, l=0.15)
    assert not build.exists() or not any(build.iterdir())


def test_min_allc_is_a_named_draw_option():
    assert magic.device_name("nfet_01v8", w=1, l=0.15, nf=2, min_allc=0).endswith("_min_allc0")
    assert magic.device_name("nfet_01v8", w=1, l=0.15, nf=2, min_allc=0.26) == \
        magic.device_name("nfet_01v8", w=1, l=0.15, nf=2)
