"""Climb of VOUT at light load: start-up, EN pulse and VIN dip."""

import sys
from pathlib import Path

import numpy as np

from measure.report import emit, eng, run, run_cases, say
from measure.transient import (RAMP_FRACTION, enable_edge, final_value, largest_fall_mv,
                               ramp_fall_mv, read_waves, time_to_fraction, value_at)
from measure.wavefile import MeasureError

COLUMNS = ["v(vout)", "v(en)", "v(vin)"]
CASES = ("start", "pulse", "dip")
HALF = 0.5
CLIMB_LOW = 0.1
CLIMB_HIGH = 0.9
DIP_DROP = 0.1


def next_edge(time, signal, start, what, rising):
    """First time after start at which signal rises (or falls) through half of its swing."""
    middle = 0.5 * (float(np.max(signal)) + float(np.min(signal)))
    past = signal > middle if rising else signal < middle
    found = np.flatnonzero((time > start) & past)
    if len(found) == 0:
        raise MeasureError(f"{what} never {'rises' if rising else 'falls'} after {eng(start, 's')}")
    return float(time[found[0]])


def check_in_climb(time, vout, instant, final, what):
    """Refuse an event that does not land while VOUT is on its way up."""
    level = value_at(time, vout, instant) / final
    if not CLIMB_LOW <= level <= CLIMB_HIGH:
        raise MeasureError(f"{what} at {eng(instant, 's')} finds vout at {level:.0%} of its "
                           f"final value, outside the climb ({CLIMB_LOW:.0%} to {CLIMB_HIGH:.0%})")
    return level


def fall_from_half(time, vout, event, final):
    """Largest fall after event, from where VOUT first rises through half of final on its way
    up, or from its lowest point if that lies above half, until it first reaches 98% of final."""
    reach = event + time_to_fraction(time, vout, event, RAMP_FRACTION, final)
    inside = (time >= event) & (time <= reach)
    lowest = float(time[inside][np.argmin(vout[inside])])
    if value_at(time, vout, lowest) < HALF * final:
        start = lowest + time_to_fraction(time, vout, lowest, HALF, final)
    else:
        start = lowest
    fall, at = largest_fall_mv(time, vout, start, reach)
    return fall, at, start, reach


def read_case(folder, case):
    """Waves of one case, with the time of EN's first rise and VOUT's final value."""
    time, (vout, enable, vin) = read_waves(folder / f"climb_{case}.txt", COLUMNS)
    return time, vout, enable, vin, enable_edge(time, enable), final_value(time, vout)


def start_case(folder):
    time, vout, enable, _, edge, final = read_case(folder, "start")
    fall, at, reach = ramp_fall_mv(time, vout, edge, final)
    say(f"climb start: vout {final:.5f} V final, {RAMP_FRACTION:.0%} {eng(reach, 's')} after EN, "
        f"largest fall {fall:.3f} mV at {eng(at, 's')}")
    return fall


def pulse_case(folder):
    time, vout, enable, _, edge, final = read_case(folder, "pulse")
    low = next_edge(time, enable, edge, "v(en)", rising=False)
    level = check_in_climb(time, vout, low, final, "the EN pulse")
    again = next_edge(time, enable, low, "v(en)", rising=True)
    fall, at, start, reach = fall_from_half(time, vout, again, final)
    say(f"climb pulse: EN low at {eng(low, 's')} with vout at {level:.0%}, high again at "
        f"{eng(again, 's')}, climb from {eng(start, 's')} to {eng(reach, 's')}, "
        f"largest fall {fall:.3f} mV at {eng(at, 's')}")
    return fall


def dip_case(folder):
    time, vout, _, vin, edge, final = read_case(folder, "dip")
    drop = np.flatnonzero((time > edge) & (vin < vin[0] - DIP_DROP))
    if len(drop) == 0:
        raise MeasureError(f"v(vin) never dips by {DIP_DROP} V after EN")
    start = float(time[drop[0]])
    level = check_in_climb(time, vout, start, final, "the VIN dip")
    fall, at, reach = ramp_fall_mv(time, vout, edge, final)
    say(f"climb dip: VIN dips at {eng(start, 's')} with vout at {level:.0%}, lowest VIN "
        f"{float(np.min(vin)):.3f} V, largest fall {fall:.3f} mV at {eng(at, 's')} before "
        f"{RAMP_FRACTION:.0%} at {eng(edge + reach, 's')}")
    return fall


def climb(folder):
    measures = {"start": start_case, "pulse": pulse_case, "dip": dip_case}
    falls = run_cases("climb", [(case, measures[case], (folder,)) for case in CASES])
    for case in CASES:
        emit("fall_mv", falls[case])
    worst = max(CASES, key=lambda case: falls[case])
    say(f"climb: largest fall {falls[worst]:.3f} mV in case {worst}")


def main(argv):
    if len(argv) != 1:
        raise MeasureError("usage: python3 -m measure.climb FOLDER")
    folder = Path(argv[0])
    say(f"climb: reading {folder}")
    climb(folder)
    return 0


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
