"""Transient of the extracted ring13 at a fixed VCTRL, and the figures read from its wave."""

import os
from pathlib import Path

import numpy as np

from pestle import ngspice, taps, tech

LINES = [f"TAP{i}" for i in range(13)] + [f"TAPB{i}" for i in range(13)]
TAP_LOAD = "24f"
PLLCLK_LOAD = "11.794f"     # one dfxtp_1 clock pin and 10 fF of wiring
STEP = "5p"

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

DECK = """* ring13 at a fixed VCTRL
.lib {lib} {corner}
.temp {temp}
.include {netlist}
.param vdd=1.8
xdut VCTRL {lines} PLLCLK VDD 0 ring13
VDD VDD 0 1.8
VCTRL VCTRL 0 {vctrl}
CPL PLLCLK 0 {pllclk}
.ic v(xdut.na0)=0 v(xdut.nb0)=1.8
{loads}
.options noinit klu
.control
optran 1 1 1 0 10u 0
tran {step} {stop} 0 {step}
wrdata wave.txt {vectors} i(vdd) v(xdut.vbp)
rusage time
.endc
.end
"""


class TransientError(RuntimeError):
    pass


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TransientError("PDK_ROOT is not set, so the kit's SPICE library can't be found")
    path = Path(root) / tech.KIT / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise TransientError(f"{path}: no such SPICE library (check PDK_ROOT)")
    return path


def deck(netlist, corner, temp, vctrl, stop="8n"):
    loads = "\n".join(f"C{line} {line} 0 {TAP_LOAD}" for line in LINES)
    vectors = " ".join(f"v({line.lower()})" for line in LINES)
    return DECK.format(lib=library(), corner=corner, temp=temp, netlist=Path(netlist).resolve(),
                       lines=" ".join(LINES), vctrl=vctrl, pllclk=PLLCLK_LOAD, loads=loads, step=STEP, stop=stop,
                       vectors=vectors)


def measure(wave):
    """Frequency, signed worst spacing error and mean supply current of the last whole TAP0 periods."""
    data = np.loadtxt(wave)
    time, columns = data[:, 0], data[:, 1::2]
    rises = [taps.crossings(time, columns[:, k], 0.9) for k in range(len(LINES))]
    tap0 = rises[0]
    periods = max(len(tap0) - 1, 0)
    if len(tap0) < 3:
        return {"f_mhz": 0.0, "spacing_ps": float("nan"), "idd_ma": float("nan"), "periods": periods}
    period = tap0[-1] - tap0[-2]
    edges = taps.edges_in_window(rises, tap0[-2] - period / 52, period)
    spacing = taps.worst_spacing(taps.spacing_errors(edges, period))
    idd = -taps.mean_over_periods(time, columns[:, len(LINES)], tap0[-3], tap0[-1])
    return {"f_mhz": 1e-6 / period, "spacing_ps": spacing * 1e12, "idd_ma": idd * 1e3, "periods": periods}


def simulate(netlist, folder, corner, temp, vctrl, stop="8n"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck(netlist, corner, temp, vctrl, stop))
    ngspice.run(folder, "wave.txt", log="log")
    result = measure(folder / "wave.txt")
    result.update(corner=corner, temp=temp, vctrl=float(vctrl))
    return result
