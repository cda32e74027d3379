import argparse
import os
import pathlib
import shutil
import sys
import tempfile
import tomllib

from pestle import magic, tech

TIMEOUT_S = 120
DONE_MARK = "PESTLE_LEF_DONE"
ERROR_MARK = "PESTLE_LEF_ERROR"

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}

# Magic's -pinonly keeps a pin to its labelled shape and turns the rest of the net into
# obstruction. -nomaster leaves out the wells, because Magic grows a pwell 0.13 um round
# every tap and the guard ring's would stick out of the cell by 5 nm.
LEF_OPTIONS = "-pinonly -nomaster"


class LefError(ValueError):
    pass


# INPUTS

def configured_ports(config, cell):
    """Port names of one [[cell]] of a signoff configuration, in the order given."""
    try:
        data = tomllib.loads(pathlib.Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LefError(f"cannot read {config}: {error}") from None
    for entry in data.get("cell", []):
        if entry.get("name") == cell:
            ports = entry.get("ports", "").split()
            if not ports:
                raise LefError(f"{config} gives no ports for {cell}")
            return ports
    raise LefError(f"{config} has no [[cell]] named {cell}")


def pin_directions(netlist, cell):
    """Port directions from xschem's *.PININFO lines under the cell's .subckt."""
    try:
        lines = pathlib.Path(netlist).read_text().splitlines()
    except OSError as error:
        raise LefError(f"cannot read {netlist}: {error.strerror}") from None
    directions = {}
    inside = False
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        # xschem continues a long *.PININFO on lines that begin with *+
        if inside and (line.startswith("*.PININFO") or line.startswith("*+")):
            for item in words[1:]:
                name, _, kind = item.rpartition(":")
                if kind not in DIRECTIONS:
                    raise LefError(f"{netlist}: unknown pin direction {item!r}")
                directions[name] = DIRECTIONS[kind]
        elif inside and not line.startswith("+"):
            inside = False
    if not directions:
        raise LefError(f"{netlist} has no *.PININFO for {cell}")
    return directions


def drawn_pins(gds, cell):
    """The cell's outline in um and the metal of every pin-purpose label in its top level."""
    import klayout.db as kdb

    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(cell):
        raise LefError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)

    pins = {}
    for metal in tech.METALS:
        index = layout.find_layer(kdb.LayerInfo(*tech.pin_layer(metal)))
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                pins.setdefault(shape.text.string, set()).add(metal)
    box = top.dbbox()
    return (box.left, box.bottom, box.right, box.top), pins


# MAGIC RUN

def _script(gds, cell, outline, ports, directions, power, ground):
    box = " ".join(f"{value:.3f}um" for value in outline)
    names = " ".join(ports)
    settings = []
    for number, name in enumerate(ports, start=1):
        use = "power" if name in power else "ground" if name in ground else "signal"
        settings.append(f"    port {name} index {number}")
        settings.append(f"    port {name} use {use}")
        if name in directions:
            settings.append(f"    port {name} class {directions[name]}")
    settings = "\n".join(settings)
    # FIXED_BBOX takes its values in the current units, so they are set to internal first.
    # Ports are moved out of the way before numbering, because two ports on one index
    # are written as one pin.
    return f"""\
if {{[catch {{
    gds read {{{gds}}}
    load {cell}
    select top cell
    units internal
    box values {box}
    property FIXED_BBOX "[box values]"
    foreach name {{{names}}} {{
        if {{![port $name exists]}} {{
            error "Magic finds no port $name in {cell}"
        }}
    }}
    set spare 100000
    foreach name {{{names}}} {{
        port $name index [incr spare]
    }}
{settings}
    lef write {{{cell}.lef}} {LEF_OPTIONS}
}} message]}} {{
    puts stderr "{ERROR_MARK}: $message"
    exit 3
}}
puts stdout "{DONE_MARK}"
quit -noprompt
"""


def magic_lef(gds, cell, outline, ports, directions, power, ground, timeout=TIMEOUT_S):
    """LEF text of the cell as Magic writes it."""
    program = os.environ.get("PESTLE_MAGIC") or "magic"
    if shutil.which(program) is None:
        raise LefError(f"Magic executable {program!r} not found")
    magicrc = magic._magicrc(tech.KIT)
    if not magicrc.is_file():
        raise LefError(f"magicrc {magicrc} not found")

    with tempfile.TemporaryDirectory(prefix=f"pestle-lef-{cell}-") as workdir:
        script = pathlib.Path(workdir) / "lef.tcl"
        script.write_text(_script(pathlib.Path(gds).resolve(), cell, outline, ports, directions, power, ground))
        try:
            _, _, tail = magic.run_batch(script, workdir, program, magicrc, timeout, f"writing the LEF of {cell}",
                                         done_mark=DONE_MARK, error_mark=ERROR_MARK)
        except magic.MagicError as error:
            raise LefError(str(error)) from None
        written = pathlib.Path(workdir) / f"{cell}.lef"
        if not written.is_file():
            raise LefError(f"Magic wrote no LEF for {cell}:\n{tail}")
        return written.read_text()


# READING LEF

def pins(text):
    """Every PIN of a LEF text as (name, use, set of port layers), in file order."""
    found = []
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "PIN" and len(words) > 1:
            current = [words[1], None, set()]
            found.append(current)
        elif current is None:
            continue
        elif words[0] == "END" and words[1:2] == [current[0]]:
            current = None
        elif words[0] == "USE" and len(words) > 1:
            current[1] = words[1]
        elif words[0] == "LAYER" and len(words) > 1:
            current[2].add(words[1])
    return [tuple(pin) for pin in found]


def check_pins(text, ports, layers=None, power=("VDD",), ground=("VSS",)):
    """Raise LefError unless every port is exactly one PIN, with no other PIN beside them."""
    found = pins(text)
    names = [name for name, _, _ in found]
    problems = []
    missing = [port for port in ports if port not in names]
    if missing:
        problems.append(f"no PIN {', '.join(missing)}")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        problems.append(f"more than one PIN {', '.join(twice)}")
    extra = [name for name in names if name not in ports]
    if extra:
        problems.append(f"PIN {', '.join(extra)} is not a port")
    for name, use, pin_layers in found:
        wanted = "POWER" if name in power else "GROUND" if name in ground else "SIGNAL"
        if name in ports and use != wanted:
            problems.append(f"PIN {name} has USE {use or 'missing'}, not {wanted}")
        if layers and name in layers and pin_layers != layers[name]:
            problems.append(f"PIN {name} is on {', '.join(sorted(pin_layers))}, "
                            f"but labelled on {', '.join(sorted(layers[name]))}")
    if problems:
        raise LefError("; ".join(problems))


# WRITING

def write(gds, cell, output, ports, directions=None, power=("VDD",), ground=("VSS",)):
    outline, layers = drawn_pins(gds, cell)
    unlabelled = [port for port in ports if port not in layers]
    if unlabelled:
        raise LefError(f"{gds}: no pin label {', '.join(unlabelled)} in the top cell {cell}")
    text = magic_lef(gds, cell, outline, ports, directions or {}, power, ground)
    check_pins(text, ports, layers, power, ground)

    # The header names paths as given, so the file is the same in every worktree.
    header = f"# Generated from {gds} by python3 -m pestle.lef, run by make build. Do not edit.\n"
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    staging = output.with_name(f".{output.name}.part")
    staging.write_text(header + text)
    os.replace(staging, output)
    return output


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pestle.lef",
                                     description="Write the LEF view of a block from its GDS with Magic.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--config", required=True, help="signoff configuration whose [[cell]] lists the ports")
    parser.add_argument("--netlist", help="xschem netlist whose *.PININFO gives the directions")
    parser.add_argument("--power", nargs="+", default=["VDD"])
    parser.add_argument("--ground", nargs="+", default=["VSS"])
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        ports = configured_ports(args.config, args.cell)
        directions = pin_directions(args.netlist, args.cell) if args.netlist else {}
        undirected = [port for port in ports if directions and port not in directions]
        if undirected:
            raise LefError(f"{args.netlist} gives no direction for {', '.join(undirected)}")
        path = write(args.gds, args.cell, args.output, ports, directions, args.power, args.ground)
    except LefError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {len(ports)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
