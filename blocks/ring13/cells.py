import argparse
import json
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as kdb

from pestle import delay, magic, tech

# DEVICE SIZES
# W (total), L in um and finger count, exactly as in csinv.sch, delay_cell.sch, clock_dummy.sch and bias_branch.sch
SIZES = {
    "MPS": (60.0, 0.15, 5),    # stage sources
    "MNS": (40.0, 0.2, 4),
    "MPW": (5.0, 0.15, 2),    # stage switches
    "MNW": (2.5, 0.15, 2),
    "MPX": (0.42, 0.15, 1),  # cross-coupling
    "MNX": (0.42, 0.2, 1),
    "MPT": (2.25, 0.15, 1),   # tap buffers
    "MNT": (0.42, 0.15, 1),
    "MPC": (0.42, 0.15, 1),  # clock inverters
    "MNC": (0.42, 0.15, 1),
    "MPK1": (1.26, 0.15, 1),  # PLLCLK driver, input stage
    "MNK1": (0.64, 0.15, 1),
    "MPK2": (4.0, 0.15, 2),   # PLLCLK driver, output stage
    "MNK2": (2.0, 0.15, 2),
    "MPB": (7.5, 0.15, 2),    # bias branch, 1/8 of MPS and MNS
    "MNB": (5.0, 0.2, 2),
    "MPD": (8.0, 4.0, 4),    # decoupling of VBP and VCTRL
    "MND": (8.0, 4.0, 4),
}

CELLS = (
    ("csinv", delay.csinv, delay.CSINV_DEVICES),
    ("delay_cell", delay.delay_cell, delay.DELAY_DEVICES),
    ("bias_branch", delay.bias_branch, delay.BIAS_DEVICES),
    ("delay_dummy", delay.delay_dummy, delay.DELAY_DEVICES),
    ("clock_dummy", delay.clock_dummy, delay.DELAY_DEVICES + delay.CLOCK_DEVICES),
)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    return layout


def write(cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    cell.layout().write(str(path), options)


def rounding_notes(sizes):
    """One line for each device that the generator draws larger than the table asks."""
    notes = []
    for name, size in delay.check_sizes(sizes, sorted(set(sizes))).items():
        shown = delay.drawn_size(size)
        if shown != size:
            notes.append(
                f"{name} is drawn with W/nf = {shown.finger:g} um and L = {shown.l:g} um, where the table has "
                f"{size.finger:g} um and {size.l:g} um (the generator centres each finger on the 5 nm grid)"
            )
    return notes


def build(sizes, gds_dir, device_dir):
    """Check the whole table first, then write one GDS per cell."""
    for _, _, names in CELLS:
        delay.check_sizes(sizes, names)

    written = []
    for name, draw, _ in CELLS:
        layout = new_layout()
        cell, _ = draw(layout, sizes, name=name, build_dir=str(device_dir))
        path = pathlib.Path(gds_dir) / f"{name}.gds"
        write(cell, path)
        written.append((path, cell.dbbox()))
    return written


def read_sizes(path):
    """A JSON object of [W, L, nf] lists by device name, over the committed table."""
    try:
        table = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise delay.SizeError(f"{path}: {error}") from None
    if not isinstance(table, dict):
        raise delay.SizeError(f"{path}: expected an object of device sizes")
    sizes = dict(SIZES)
    sizes.update(table)
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS of the ring13 leaf cells.")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--device-dir", default="build/devices")
    parser.add_argument("--sizes", metavar="JSON", help="sizes that replace entries of SIZES, for trial layouts")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        sizes = read_sizes(args.sizes) if args.sizes else SIZES
        written = build(sizes, args.gds_dir, args.device_dir)
    except (delay.SizeError, delay.LayoutError, magic.DeviceError, magic.MagicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, box in written:
        print(f"{path}: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.1f} um2")
    for note in rounding_notes(sizes):
        print(f"note: {note}")
    print(f"done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
