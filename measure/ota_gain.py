"""Error amplifier gain and unity-gain frequency."""

import sys
from pathlib import Path

import numpy as np

from measure.opcheck import check_op
from measure.report import emit, eng, folder_argument, run, say
from measure.wavefile import MeasureError, read_table

COLUMNS = ("v(gate)", "v(fb)")
FLAT_DECADES = 1.0
PHASE_LIMIT = 45.0


def amplifier_gain(frequency, output, drive):
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if np.any(drive == 0):
        raise MeasureError("v(fb) is zero at some frequency, so the amplifier has no drive")
    return output / drive


def dc_gain_db(frequency, gain):
    """Return the gain at the lowest frequency in dB.

    The sweep must start at least a decade below the first corner, where
    the gain has fallen 3 dB from its low-frequency value, so that the
    first point stands for DC.
    """
    magnitude_db = 20 * np.log10(np.maximum(abs(gain), 1e-300))
    phase = float(np.degrees(np.angle(gain[0])))
    if abs(phase) >= PHASE_LIMIT:
        raise MeasureError(f"the gain has a phase of {phase:.1f} deg at {eng(frequency[0], 'Hz')}, "
                           "so fb drives the inverting side or the columns are swapped")
    below = np.flatnonzero(magnitude_db < magnitude_db[0] - 3)
    if len(below) == 0:
        raise MeasureError(f"the gain never falls 3 dB below its value at {eng(frequency[0], 'Hz')}")
    corner = frequency[below[0]]
    if corner < frequency[0] * 10 ** FLAT_DECADES:
        raise MeasureError(f"the first corner at {eng(corner, 'Hz')} lies within a decade of the "
                           f"sweep's start at {eng(frequency[0], 'Hz')}")
    return float(magnitude_db[0]), float(corner)


def unity_gain_frequency(frequency, gain):
    """Return the first frequency at which |gain| falls through 1, in log-log interpolation."""
    magnitude_db = 20 * np.log10(np.maximum(abs(gain), 1e-300))
    if magnitude_db[0] <= 0:
        raise MeasureError(f"the gain is {magnitude_db[0]:.1f} dB at {eng(frequency[0], 'Hz')}, "
                           "so it never falls through 1")
    falls = np.flatnonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))
    if len(falls) == 0:
        raise MeasureError(f"the gain never falls through 1 up to {eng(frequency[-1], 'Hz')}")
    k = falls[0]
    fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_frequency = np.log10(frequency[k]) + fraction * np.log10(frequency[k + 1] / frequency[k])
    return float(10 ** log_frequency)


def main(argv):
    folder = Path(folder_argument(argv, "python3 -m measure.ota_gain FOLDER"))
    check_op(folder / "op_ota.txt", "ota_gain")

    # Gain from fb to gate
    table = read_table(folder / "ota_gain.txt", "frequency", COLUMNS)
    frequency = table["frequency"]
    gain = amplifier_gain(frequency, table["v(gate)"], table["v(fb)"])
    gain_db, corner = dc_gain_db(frequency, gain)
    unity = unity_gain_frequency(frequency, gain)

    # Report both figures
    say(f"ota_gain: {gain_db:.2f} dB at {eng(frequency[0], 'Hz')}, first corner {eng(corner, 'Hz')}, "
        f"unity gain at {eng(unity, 'Hz')}")
    emit("dc_gain_db", gain_db)
    emit("ugf_mhz", unity / 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
