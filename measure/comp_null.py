"""Nulling resistance against the pass device's transconductance."""

import sys
from pathlib import Path

import numpy as np

from measure.report import emit, eng, folder_argument, run, say
from measure.wavefile import MeasureError, read_table, read_values

VOUT_HELD = 1.2
CURRENTS = {"hi": 2e-3, "lo": 100e-6}
CURRENT_TOLERANCE = 0.02
NZ_TOLERANCE = 0.01
BYPASS_OPEN_MAX = 0.6
PHASE_LIMIT = 5.0
OP_NAMES = tuple(f"{name}_{tag}" for tag in CURRENTS
                 for name in ("ipass", "vgate", "vzg", "vbyp", "vnz"))


def check_op(path):
    """Print the operating point and raise unless both copies sit where the bench means them to."""
    op = read_values(path, OP_NAMES)
    faults = []
    for tag, target in CURRENTS.items():
        ipass, vbyp, vnz = op[f"ipass_{tag}"], op[f"vbyp_{tag}"], op[f"vnz_{tag}"]
        say(f"op {tag}: ipass {eng(ipass, 'A')}, gate {op[f'vgate_{tag}']:.4f} V, "
            f"zg {op[f'vzg_{tag}']:.4f} V, byp {vbyp:.4f} V, nz {vnz:.5f} V")
        if abs(ipass - target) > CURRENT_TOLERANCE * target:
            faults.append(f"{tag}: ipass {eng(ipass, 'A')} is not within {CURRENT_TOLERANCE:.0%} "
                          f"of {eng(target, 'A')}")
        if vbyp > BYPASS_OPEN_MAX:
            faults.append(f"{tag}: byp at {vbyp:.3f} V may close the bypass switch, "
                          "which would read in parallel with Mz")
        if abs(vnz - VOUT_HELD) > NZ_TOLERANCE:
            faults.append(f"{tag}: nz at {vnz:.4f} V, so Mz carries DC current")
    for fault in faults:
        say(f"op {fault}")
    if faults:
        raise MeasureError(f"the operating point in {path} is not the one the bench sets up")
    return op


def low_frequency_ratio(table, numerator, denominator, path):
    """Return numerator/denominator at the first frequency, which must stand for DC."""
    ratio = table[numerator][0] / table[denominator][0] if denominator else table[numerator][0]
    phase = abs(float(np.degrees(np.angle(ratio))))
    if min(phase, 180 - phase) >= PHASE_LIMIT:
        raise MeasureError(f"{path}: {numerator} has a phase of {phase:.1f} deg, neither near 0 nor 180, at the first "
                           "frequency, so that point is not in the flat part of the response")
    return ratio


def transconductance(table, tag, path):
    """Return gm2 from the pass current per volt on the gate; the current must fall as the gate rises."""
    ratio = low_frequency_ratio(table, f"i(vmeas_{tag})", f"v(gate_{tag})", path)
    gm = -ratio.real
    if gm <= 0:
        raise MeasureError(f"{path}: the pass current rises with the gate voltage at {tag}, "
                           "so the sign or the columns are wrong")
    return gm


def resistance(table, tag, path):
    """Return Rz from the real part of the admittance at nz, which drops Cc's own current."""
    admittance = 1 / low_frequency_ratio(table, f"v(xcomp_{tag}.nz)", None, path)
    if admittance.real <= 0:
        raise MeasureError(f"{path}: nz shows a conductance of {admittance.real:.3g} S at {tag}")
    return 1 / admittance.real


def main(argv):
    folder = Path(folder_argument(argv, "python3 -m measure.comp_null FOLDER"))
    check_op(folder / "op_null.txt")

    # Read both sweeps
    gm_columns = [f"{kind}_{tag})" for tag in CURRENTS for kind in ("i(vmeas", "v(gate")]
    gm_table = read_table(folder / "null_gm.txt", "frequency", gm_columns)
    rz_columns = [f"v(xcomp_{tag}.nz)" for tag in CURRENTS]
    rz_table = read_table(folder / "null_rz.txt", "frequency", rz_columns)
    for table, path in ((gm_table, "null_gm.txt"), (rz_table, "null_rz.txt")):
        for name, values in table.items():
            if name != "frequency" and not np.iscomplexobj(values):
                raise MeasureError(f"{path} holds {name} as a real column, not an .ac result")

    # Product at each current, printed only once both are known
    products = []
    for tag, target in CURRENTS.items():
        gm = transconductance(gm_table, tag, "null_gm.txt")
        rz = resistance(rz_table, tag, "null_rz.txt")
        say(f"comp_null {tag}: gm2 {eng(gm, 'S')} at {eng(target, 'A')}, Rz {eng(rz, 'ohm')}, "
            f"product {gm * rz:.3f}")
        products.append(gm * rz)
    for product in products:
        emit("rz_gm2", product)
    return 0


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
