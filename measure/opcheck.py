"""Regulating-state check of an operating point."""

import re
from pathlib import Path

from measure.report import eng, say
from measure.wavefile import MeasureError, read_values

VOUT_NOMINAL = 1.2
VOUT_TOLERANCE = 0.02
SS_ABOVE_VREF = 0.25
LOAD_TOLERANCE = 0.01
# The IP's own draw, VIN's current less the load's, lies between 67 and 297 uA in every
# regulating state of the .ac and .noise benches at the five corners. It is least at the ramp
# state of 0.1 V with 600 ohm at ss_3v0_m40 and most at 2 mA at ff_3v6_105. The window leaves a
# quarter below and a third above for extraction and the block benches, and its top is the
# 400 uA ground-current limit.
DRAW_WINDOW = (50e-6, 400e-6)
NAMES = ("vout", "vref", "ss", "iin", "iout", "iload")
MARKER = re.compile(r"^(state|sweep) (\S+)\s*$")
FALLBACK = "transient op started"


def check_op(path, label, ramp=False):
    """Print the operating point in path and raise unless it is the regulating state.

    ngspice falls back to a short transient from rest when the operating
    point fails, and that state can pass a guard on vout alone, so the
    soft-start node, the load current and the IP's own draw are checked as
    well. Only port quantities are read, since extraction renumbers the
    devices. A ramp state, with VREF lowered, is held to twice its own vref
    instead of the nominal output.
    """
    op = read_values(path, NAMES)
    vout, vref, ss = op["vout"], op["vref"], op["ss"]
    iin, iout, iload = op["iin"], op["iout"], op["iload"]
    draw = iin - iout
    say(f"op {label}: vout {vout:.5f} V, vref {vref:.5f} V, ss {ss:.4f} V, "
        f"iin {eng(iin, 'A')}, iout {eng(iout, 'A')}, iload {eng(iload, 'A')}, "
        f"own draw {eng(draw, 'A')}")

    # Test each condition of the regulating state
    faults = []
    target = 2 * vref if ramp else VOUT_NOMINAL
    low = target * (1 - VOUT_TOLERANCE)
    high = target * (1 + VOUT_TOLERANCE)
    if not low <= vout <= high:
        faults.append(f"vout {vout:.5f} V lies outside {low:.3f} to {high:.3f} V")
    if ss - vref < SS_ABOVE_VREF:
        faults.append(f"ss is {ss - vref:.4f} V above vref, less than {SS_ABOVE_VREF} V, "
                      "so the soft-start device still shares the reference side")
    if iload <= 0:
        faults.append(f"the set load iload is {eng(iload, 'A')}, not a current drawn")
    elif abs(iout - iload) > LOAD_TOLERANCE * iload:
        faults.append(f"iout and iload differ by {eng(abs(iout - iload), 'A')}, more than "
                      f"{LOAD_TOLERANCE:.0%} of iload")
    draw_low, draw_high = DRAW_WINDOW
    if not draw_low <= draw <= draw_high:
        faults.append(f"the IP draws {eng(draw, 'A')} of its own, outside "
                      f"{eng(draw_low, 'A')} to {eng(draw_high, 'A')}")

    # Report the verdict
    for fault in faults:
        say(f"op {label}: {fault}")
    if faults:
        raise MeasureError(f"the operating point {label} in {path} is not the regulating state")
    say(f"op {label}: regulating")
    return op


def fallback_states(path, tags):
    """Return the tags whose operating point came through ngspice's transient fallback.

    The deck echoes 'state TAG' before the analyses of each state, and
    'sweep NAME' before any other analysis, so that a fallback in the log is
    laid to the state whose marker last preceded it.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the fallbacks can not be counted")
    seen = []
    fallen = set()
    current = None
    for line in path.read_text(errors="replace").splitlines():
        match = MARKER.match(line.strip())
        if match:
            current = match.group(2) if match.group(1) == "state" else None
            if current is not None:
                seen.append(current)
        elif FALLBACK in line.lower() and current is not None:
            fallen.add(current)

    # Require one marker for each state, and no other
    for tag in tags:
        if seen.count(tag) != 1:
            raise MeasureError(f"{path} marks state {tag} {seen.count(tag)} times, not once")
    strays = sorted(set(seen) - set(tags))
    if strays:
        raise MeasureError(f"{path} marks states {', '.join(strays)}, which have no files")
    return [tag for tag in tags if tag in fallen]
