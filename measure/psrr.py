"""Supply rejection at 100 kHz and across the PLL's band."""

import sys
from pathlib import Path

import numpy as np

from measure.opcheck import check_op
from measure.report import eng, emit, folder_argument, run, say
from measure.wavefile import MeasureError, read_table

FREQUENCY = 100e3
BAND_LOW = 100e3
BAND_HIGH = 10e6
LOADS = ("full", "light")


def gain_db(frequency, vout, vin):
    """Return 20 log10 |vout / vin| over the sweep."""
    if np.any(vin == 0):
        raise MeasureError("v(vin) is zero at some frequency, so the supply carries no ripple")
    return 20 * np.log10(np.abs(vout / vin))


def check_reach(frequency, low, high):
    if not frequency[0] <= low <= high <= frequency[-1]:
        raise MeasureError(f"the sweep spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not {low:g} to {high:g} Hz")


def rejection_db(frequency, vout, vin, at=FREQUENCY):
    """Return 20 log10 |vin / vout| at the frequency at, interpolated in log frequency."""
    check_reach(frequency, at, at)
    return -float(np.interp(np.log10(at), np.log10(frequency), gain_db(frequency, vout, vin)))


def lowest_rejection_db(frequency, vout, vin, low=BAND_LOW, high=BAND_HIGH):
    """Return the lowest rejection from low to high, ends included, and its frequency."""
    check_reach(frequency, low, high)
    gain = gain_db(frequency, vout, vin)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    gains = np.interp(np.log10(points), np.log10(frequency), gain)
    k = int(np.argmax(gains))
    return -float(gains[k]), float(points[k])


def main(argv):
    folder = Path(folder_argument(argv, "python3 -m measure.psrr FOLDER"))

    # Check both operating points before any figure
    for load in LOADS:
        check_op(folder / f"op_psrr_{load}.txt", f"psrr {load} load")

    # Take the ratio of output to supply ripple at each load
    lowest = {}
    for load in LOADS:
        path = folder / f"psrr_{load}.txt"
        table = read_table(path, "frequency", ("v(vout)", "v(vin)"))
        frequency, vout, vin = table["frequency"], table["v(vout)"], table["v(vin)"]
        lowest[load], where = lowest_rejection_db(frequency, vout, vin)
        say(f"psrr {load} load: lowest {lowest[load]:.2f} dB at {eng(where, 'Hz')} from "
            f"{eng(BAND_LOW, 'Hz')} to {eng(BAND_HIGH, 'Hz')}")
        if load == "full":
            value = rejection_db(frequency, vout, vin)
            say(f"psrr full load: {value:.2f} dB at {FREQUENCY / 1e3:g} kHz")

    # Report once every load has a figure
    emit("psrr_100k_db", value)
    for load in LOADS:
        emit("psrr_band_db", lowest[load])
    return 0


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
