"""Synthetic divider files in the format that the lock deck writes with wrdata."""

import numpy as np

EDGE = 20e-12
STEP = 5e-12


def _trapezoid(time, rises, falls, low, high):
    points = [(0.0, low)]
    for rise, fall in sorted(zip(rises, falls)):
        points += [(rise, low), (rise + EDGE, high), (fall, high), (fall + EDGE, low)]
    points.append((time[-1] + 1.0, low))
    t, v = zip(*sorted(points))
    return np.interp(time, t, v)


def write(path, period=2e-9, periods=4, vdd=1.8, highs=None, skipped=(), doubled=(), delay=300e-12, kick=0.0,
          header="time v(vdd) v(tap0) v(pllclk) v(divq)"):
    """TAP0 rises at k T and falls at k T + T/2, PLLCLK rises 50 ps after each fall to
    highs[k] (vdd by default) and carries a kick of that height just before it falls,
    and Q changes state delay after each PLLCLK rise, but for the periods in skipped,
    and twice in the periods in doubled."""
    time = np.arange(0.0, periods * period + STEP / 2, STEP)
    starts = [k * period for k in range(periods)]
    tap0 = _trapezoid(time, starts, [s + period / 2 for s in starts], 0.0, vdd)

    highs = list(highs) if highs is not None else [vdd] * periods
    pllclk = np.zeros_like(time)
    for k, start in enumerate(starts):
        rise = start + period / 2 + 50e-12
        fall = rise + period / 2 - 100e-12
        pllclk = np.maximum(pllclk, _trapezoid(time, [rise], [fall], 0.0, highs[k]))
        if kick:
            pllclk = pllclk + _trapezoid(time, [fall - 60e-12], [fall - 40e-12], 0.0, kick)

    changes = []
    for k, start in enumerate(starts):
        when = start + period / 2 + 50e-12 + delay
        if k in skipped:
            continue
        changes.append(when)
        if k in doubled:
            changes.append(when + 200e-12)
    q = np.zeros_like(time)
    state = 0.0
    points = [(0.0, 0.0)]
    for when in changes:
        points += [(when, state), (when + EDGE, vdd - state)]
        state = vdd - state
    points.append((time[-1] + 1.0, state))
    t, v = zip(*points)
    q = np.interp(time, t, v)

    table = np.column_stack([time, np.full_like(time, vdd), tap0, pllclk, q])
    with open(path, "w") as file:
        file.write(f" {header}\n")
        for row in table:
            file.write(" " + " ".join(f"{value:.8e}" for value in row) + "\n")
    return path
