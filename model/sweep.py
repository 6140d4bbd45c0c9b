"""Loop model against the transistors over load, one corner"""

import csv
import sys

from measure.report import emit, run, say
from measure.wavefile import MeasureError
from model.bench import Corner, compare

LOADS = {"50u": 50e-6, "100u": 100e-6, "200u": 200e-6, "350u": 350e-6, "500u": 500e-6,
         "700u": 700e-6, "1m": 1e-3, "1.4m": 1.4e-3, "2m": 2e-3}
COLUMNS = ["load_a", "pm_model_deg", "pm_transistor_deg", "crossover_model_hz",
           "crossover_transistor_hz", "noise_model_uvrms", "noise_transistor_uvrms",
           "vout_model_v", "vout_transistor_v"]


def main(argv):
    if argv:
        raise MeasureError("usage: python3 -m model.sweep (from signoff's model_sweep bench)")
    corner = Corner()
    rows = []
    for tag, load in LOADS.items():
        say(f"sweep: load {tag}")
        model = corner.model(load, tag)
        transistors = corner.transistors(load, tag)
        errors = compare(tag, model, transistors)
        rows.append([load, model["pm"], transistors["pm"], model["crossover"], transistors["crossover"],
                     model["noise"] * 1e6, transistors["noise"] * 1e6, model["vout"],
                     transistors["vout"]])
        emit("pm_model_deg", model["pm"])
        emit("pm_error_deg", errors["pm_error"])
        emit("noise_model_uvrms", model["noise"] * 1e6)

    # Table for the record
    path = corner.folder / "sweep.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows([[f"{value:.6g}" for value in row] for row in rows])
    say(f"sweep: {len(rows)} loads written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
