"""Integrated output noise from the .noise run."""

import math
import sys
from pathlib import Path

import numpy as np

from measure.opcheck import check_op
from measure.report import eng, emit, folder_argument, run, say
from measure.wavefile import MeasureError, read_table, read_values

BAND_LOW = 10e3
BAND_HIGH = 1e6
LISTED_SOURCES = 10


def segment_areas(f1, f2, p1, p2):
    """Integrate each segment of a density as a power law p1 (f/f1)^a through both ends.

    The rule is exact for white, 1/f and 1/f^2 noise. A segment that
    touches a zero density is integrated as a trapezoid instead.
    """
    f1, f2, p1, p2 = (np.asarray(x, dtype=float) for x in (f1, f2, p1, p2))
    positive = (p1 > 0) & (p2 > 0)
    areas = 0.5 * (p1 + p2) * (f2 - f1)
    log_ratio = np.log(f2[positive] / f1[positive])
    exponent = np.log(p2[positive] / p1[positive]) / log_ratio + 1
    # Use expm1(x)/x, which tends to 1, so that a 1/f segment needs no special case
    x = exponent * log_ratio
    factor = np.ones_like(x)
    nonzero = x != 0
    factor[nonzero] = np.expm1(x[nonzero]) / x[nonzero]
    areas[positive] = p1[positive] * f1[positive] * log_ratio * factor
    return areas


def density_at(frequency, density, point):
    k = int(np.searchsorted(frequency, point, side="right")) - 1
    k = min(max(k, 0), len(frequency) - 2)
    f1, f2, p1, p2 = frequency[k], frequency[k + 1], density[k], density[k + 1]
    if p1 <= 0 or p2 <= 0:
        return p1 + (p2 - p1) * (point - f1) / (f2 - f1)
    return p1 * (p2 / p1) ** (math.log(point / f1) / math.log(f2 / f1))


def band_power(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """Integrate a power density (V^2/Hz) from exactly low to high.

    The ends are interpolated with the same power law as the segments.
    """
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise frequencies must be positive and rising")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the spectrum spans {eng(frequency[0], 'Hz')} to "
                           f"{eng(frequency[-1], 'Hz')}, which does not cover "
                           f"{eng(low, 'Hz')} to {eng(high, 'Hz')}")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([density_at(frequency, density, low)], density[inside],
                             [density_at(frequency, density, high)]))
    return float(np.sum(segment_areas(points[:-1], points[1:], values[:-1], values[1:])))


def noise_sources(path):
    """Return onoise_total and the finest output noise sources of a noise2 summary.

    ngspice lists a device total (onoise_total_DEVICE) and its parts
    (onoise_total_DEVICE_PART). The parts are taken, and a device total
    only where it has none, because ngspice 45 gives wrong device totals
    for OSDI devices (PSP MOS and rppd) while their parts integrate
    correctly. A repeated name is summed in power.
    """
    pairs = read_values(path, ["onoise_total"], repeats=True)
    totals = [value for name, value in pairs if name == "onoise_total"]
    if len(totals) > 1:
        raise MeasureError(f"{path} gives onoise_total more than once")
    prefix = "onoise_total_"
    names = [name for name, _ in pairs if name.startswith(prefix)]

    # Sum the parts in power
    power = {}
    for name, value in pairs:
        if not name.startswith(prefix):
            continue
        if value < 0:
            raise MeasureError(f"{path} gives a negative noise for {name}")
        if any(other.startswith(name + "_") for other in names):
            continue
        source = name[len(prefix):]
        power[source] = power.get(source, 0.0) + value ** 2
    if not power:
        raise MeasureError(f"{path} lists no noise source (run .noise with a points-per-summary "
                           "value and print the noise2 plot)")
    if totals[0] <= 0:
        raise MeasureError(f"{path} gives onoise_total of {totals[0]}")
    return totals[0], power


LOADS = (("", "noise_uvrms", "2 mA"), ("_light", "noise_light_uvrms", "50 uA"))


def integrate(folder, suffix, label):
    """Check one load's operating point and return its band noise and its ranked sources."""
    check_op(folder / f"op_noise{suffix}.txt", f"noise {label}")

    # Integrate the output spectrum
    path = folder / f"noise_spectrum{suffix}.txt"
    spectrum = read_table(path, "frequency", ["onoise_spectrum"])
    frequency, amplitude = spectrum["frequency"], spectrum["onoise_spectrum"]
    if np.iscomplexobj(amplitude) or np.any(amplitude < 0):
        raise MeasureError(f"{path} must hold onoise_spectrum as a real, non-negative density")
    try:
        total = math.sqrt(band_power(frequency, amplitude ** 2))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    say(f"noise {label}: {eng(total, 'Vrms')} from {eng(BAND_LOW, 'Hz')} to "
        f"{eng(BAND_HIGH, 'Hz')}, {len(frequency)} points from {eng(frequency[0], 'Hz')} to "
        f"{eng(frequency[-1], 'Hz')}")

    # Rank the sources
    onoise_total, power = noise_sources(folder / f"noise_contrib{suffix}.txt")
    ranked = sorted(power.items(), key=lambda item: item[1], reverse=True)
    listed_share = sum(power.values()) / onoise_total ** 2
    say(f"noise {label}: onoise_total of the deck's summary is {eng(onoise_total, 'Vrms')}, "
        f"and its {len(power)} sources add up to {listed_share:.1%} of its power")
    for rank, (source, value) in enumerate(ranked[:LISTED_SOURCES], start=1):
        say(f"  {rank:2d}. {source}: {eng(math.sqrt(value), 'Vrms')}, "
            f"{value / onoise_total ** 2:.1%} of the total power")
    return total


def main(argv):
    folder = Path(folder_argument(argv, "python3 -m measure.noise FOLDER"))
    say(f"noise: reading {folder}")

    # Measure both loads before giving any figure
    totals = [(name, integrate(folder, suffix, label)) for suffix, name, label in LOADS]
    for name, total in totals:
        emit(name, total * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
