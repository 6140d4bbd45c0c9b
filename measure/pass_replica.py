"""Replica currents against the pass device's."""

import sys
from pathlib import Path

from measure.report import emit, eng, folder_argument, run, say
from measure.wavefile import MeasureError, read_values

PASS_CURRENT = 2e-3
CURRENT_TOLERANCE = 0.01
SOURCE_TOLERANCE = 0.01

# Replica drain current, the pass width over the replica's, and its name in the schematic
REPLICAS = (("irep", 250, "xmr"), ("isense", 125, "xmr2"), ("ibyp", 125, "xmr3"), ("inx", 250, "xmsense"))
OP_NAMES = ("ipass", "vgate", "vq", "inrep3") + tuple(name for name, _, _ in REPLICAS)


def check_op(path):
    """Print the operating point and raise unless it is the one the bench sets up."""
    op = read_values(path, OP_NAMES)
    say(f"op: ipass {eng(op['ipass'], 'A')}, gate {op['vgate']:.4f} V, vq {op['vq']:.4f} V")
    faults = []
    if abs(op["ipass"] - PASS_CURRENT) > CURRENT_TOLERANCE * PASS_CURRENT:
        faults.append(f"ipass {eng(op['ipass'], 'A')} is not within {CURRENT_TOLERANCE:.0%} "
                      f"of {eng(PASS_CURRENT, 'A')}")
    for name, _, device in REPLICAS:
        if op[name] <= 0:
            faults.append(f"{device} carries {eng(op[name], 'A')}, so it is off or its source is reversed")

    # Check that xmr3's source current comes back at its drain
    if abs(op["inrep3"] - op["ibyp"]) > SOURCE_TOLERANCE * abs(op["ibyp"]):
        faults.append(f"xmr3 takes {eng(op['inrep3'], 'A')} at its source and gives "
                      f"{eng(op['ibyp'], 'A')} at its drain")
    for fault in faults:
        say(f"op {fault}")
    if faults:
        raise MeasureError(f"the operating point in {path} is not the one the bench sets up")
    return op


def main(argv):
    folder = Path(folder_argument(argv, "python3 -m measure.pass_replica FOLDER"))
    op = check_op(folder / "op_replica.txt")

    # Each replica's current scaled to the pass width
    ratios = []
    for name, scale, device in REPLICAS:
        ratio = op[name] * scale / op["ipass"]
        say(f"pass_replica {device}: {eng(op[name], 'A')} times {scale}, ratio {ratio:.4f}")
        ratios.append(ratio)
    for ratio in ratios:
        emit("replica_ratio", ratio)
    return 0


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
