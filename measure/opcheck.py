"""Regulating-state check of an operating point."""

from measure.report import eng, say
from measure.wavefile import MeasureError, read_values

VOUT_NOMINAL = 1.2
VOUT_TOLERANCE = 0.02
SS_ABOVE_VREF = 0.25
CURRENT_TOLERANCE = 0.01
NAMES = ("vout", "vref", "ss", "ipass", "iout", "iload", "ibias")


def check_op(path, label, ramp=False):
    """Print the operating point in path and raise unless it is the regulating state.

    ngspice falls back to a short transient from rest when the operating
    point fails, and that state can pass a guard on vout alone, so the
    soft-start node and the current balance are checked as well. A ramp
    state, with VREF lowered, is held to twice its own vref instead of the
    nominal output.
    """
    op = read_values(path, NAMES)
    vout, vref, ss = op["vout"], op["vref"], op["ss"]
    ipass, iout, iload = op["ipass"], op["iout"], op["iload"]
    say(f"op {label}: vout {vout:.5f} V, vref {vref:.5f} V, ss {ss:.4f} V, "
        f"ipass {eng(ipass, 'A')}, iout {eng(iout, 'A')}, iload {eng(iload, 'A')}, "
        f"ibias {eng(op['ibias'], 'A')}")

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
    mismatch = abs(iout - iload)
    if mismatch > CURRENT_TOLERANCE * abs(ipass):
        faults.append(f"iout and iload differ by {eng(mismatch, 'A')}, more than "
                      f"{CURRENT_TOLERANCE:.0%} of ipass")

    # Report the verdict
    for fault in faults:
        say(f"op {label}: {fault}")
    if faults:
        raise MeasureError(f"the operating point {label} in {path} is not the regulating state")
    say(f"op {label}: regulating")
    return op
