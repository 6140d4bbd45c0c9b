"""Short, overload and current-limit measurements of the overload bench."""

import sys
from pathlib import Path

import numpy as np

from measure.netlist import mos_devices
from measure.opcheck import VOUT_NOMINAL, VOUT_TOLERANCE
from measure.rawfile import read_raw
from measure.report import emit, eng, run, run_cases, say
from measure.transient import (FINAL_WINDOW, MICRO, RAMP_FRACTION, check_span, final_value,
                               largest_fall_mv, largest_vgs, read_waves, settling_time,
                               time_to_fraction, window_mean)
from measure.wavefile import MeasureError

SWITCH_LEVEL = 0.5
SHORT_SKIP = 1e-6
ENTRY_START = 50e-9
LIMIT_PATH = ".xlimit."
PASS_PATH = ".xpass."
SENSE_NET = ".nx"
STRESS_CASE = "short"
LIMIT_SKIP = 5e-6
COLUMNS = ["v(vout)", "i(vadd)", "v(nswitch)"]
SUPPLY = "i(vsupply)"
SHORTS = ("short", "short_light")
STEP = "step"
HELD = "limit"
RAMP = "ramp"
ONSET_DROP = 0.01
RAMP_START = 1e-3
RECOVERY_START = 0.5
BENCH = "overload"
MISMATCH = "limit_mismatch"


def switch_edges(time, switch, path):
    """Times at which the added load goes on and, if it does, off again."""
    high = switch > SWITCH_LEVEL
    rises = np.flatnonzero(~high[:-1] & high[1:])
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if high[0] or len(rises) != 1:
        raise MeasureError(f"{path}: v(nswitch) must start low and rise once, "
                           f"it rises {len(rises)} times")
    on = float(time[rises[0] + 1])
    if len(falls) > 1 or (len(falls) == 1 and falls[0] < rises[0]):
        raise MeasureError(f"{path}: v(nswitch) must fall at most once, after it rises")
    off = float(time[falls[0] + 1]) if len(falls) else None
    return on, off


def read_case(folder, tag, extra=(), bench=BENCH):
    path = folder / f"{bench}_{tag}.txt"
    time, waves = read_waves(path, COLUMNS + list(extra))
    on, off = switch_edges(time, waves[2], path)
    return path, time, waves, on, off


def short_current(path, time, added, on, off):
    """Mean current into the added load from SHORT_SKIP after it is added until its release."""
    if off is None:
        raise MeasureError(f"{path}: the added load is never released")
    current = window_mean(time, added, on + SHORT_SKIP, off, "the overload")
    if current <= 0:
        raise MeasureError(f"{path}: i(vadd) averages {eng(current, 'A')}, so no current "
                           "flows into the added load")
    return current


def released_case(folder, tag, extra=()):
    """Mean current into the added load, and the peak and settling of VOUT after its release."""
    path, time, waves, on, off = read_case(folder, tag, extra)
    vout, added = waves[0], waves[1]
    current = short_current(path, time, added, on, off)
    entry = window_mean(time, added, on + ENTRY_START, on + SHORT_SKIP, "the entry")
    say(f"overload {tag}: {eng(entry, 'A')} into the added load from {eng(ENTRY_START, 's')} "
        f"to {eng(SHORT_SKIP, 's')} after it is added")
    after = time >= off
    peak = float(np.max(vout[after]))
    final = final_value(time, vout)
    settle = settling_time(time, vout, off, final, hold=FINAL_WINDOW)
    say(f"overload {tag}: load added at {eng(on, 's')}, {eng(current, 'A')} into it, released at "
        f"{eng(off, 's')}, vout peaks at {peak:.4f} V and settles to {final:.5f} V "
        f"{eng(settle, 's')} later")
    return (current, peak, settle), (path, time, waves, on, off, final)


def recovery_fall_mv(time, vout, release, final):
    """Largest fall of VOUT below its running maximum in its climb after release, in mV.

    The climb runs from where VOUT first rises through half of final until
    it first reaches RAMP_FRACTION of final. Returns the fall, the time at
    which it is deepest, and both ends of the climb.
    """
    start = release + time_to_fraction(time, vout, release, RECOVERY_START, final)
    reach = start + time_to_fraction(time, vout, start, RAMP_FRACTION, final)
    fall, at = largest_fall_mv(time, vout, start, reach)
    return fall, at, start, reach


def short_case(folder, tag):
    """The released figures, the mean input current in the short and the largest fall after it."""
    figures, (path, time, waves, on, off, final) = released_case(folder, tag, [SUPPLY])
    vout, supply = waves[0], waves[3]

    # vsupply's branch current flows into its positive end, so the input current is its negative
    drawn = -window_mean(time, supply, on + SHORT_SKIP, off, "the short")
    try:
        fall, at, start, reach = recovery_fall_mv(time, vout, off, final)
    except MeasureError as error:
        raise MeasureError(f"{path}: the climb after the release: {error}") from None
    say(f"overload {tag}: {eng(drawn, 'A')} from VIN during the short; vout climbs through half "
        f"of final at {eng(start, 's')} and reaches {RAMP_FRACTION:.0%} at {eng(reach, 's')}, "
        f"largest fall {fall:.3f} mV at {eng(at, 's')}")
    return (*figures, drawn, fall)


def step_case(folder, tag=STEP):
    return released_case(folder, tag)[0]


def held_case(folder, tag=HELD):
    """Peak-to-peak VOUT and the mean load current while the limit holds the added load."""
    path, time, (vout, added, _), on, off = read_case(folder, tag)
    if off is not None:
        raise MeasureError(f"{path}: the added load is released, but this case holds it")
    start = on + LIMIT_SKIP
    check_span(time, start, time[-1], "the held limit")
    inside = time >= start
    swing = float(np.max(vout[inside]) - np.min(vout[inside]))
    current = window_mean(time, added, start, time[-1], "the held limit")
    level = window_mean(time, vout, start, time[-1], "the held limit")
    say(f"overload {tag}: from {eng(start, 's')}, vout {level:.4f} V with {swing * 1e3:.3f} mV "
        f"peak to peak, {eng(current, 'A')} into the added load")
    return swing, current


def onset_case(folder, tag=RAMP, bench=BENCH):
    """Whole load current at which VOUT has first fallen ONSET_DROP below its level before the
    ramp, and that level."""
    path = folder / f"{bench}_{tag}.txt"
    time, (vout, added, switch, base) = read_waves(path, COLUMNS + ["i(vbase)"])
    switch_edges(time, switch, path)
    on = float(time[np.argmax(switch > RAMP_START)])
    check_span(time, on - FINAL_WINDOW, on, "the level before the ramp")
    level = window_mean(time, vout, on - FINAL_WINDOW, on, "the level before the ramp")
    low = np.flatnonzero((time > on) & (vout < (1 - ONSET_DROP) * level))
    if len(low) == 0:
        raise MeasureError(f"{path}: vout never falls {ONSET_DROP:.0%} below {level:.4f} V "
                           "on the ramp of load")
    k = int(low[0])
    load = float(added[k] + base[k])
    if load <= 0:
        raise MeasureError(f"{path}: the load current is {eng(load, 'A')} where vout falls")
    say(f"{bench} {tag}: vout {level:.4f} V before the ramp, {ONSET_DROP:.0%} lower at "
        f"{eng(time[k], 's')} with {eng(load, 'A')} of load")
    return load, level


def limit_devices(devices):
    """The limit's own devices and its sense replica, which sits in the pass array.

    The replica is known by its drain on the limit's sense net nx, since
    extraction renames the devices of a drawn block and may swap a drain
    for a source.
    """
    def senses(path, drain, source):
        return PASS_PATH in path and (drain.endswith(SENSE_NET) or source.endswith(SENSE_NET))

    return [device for device in devices
            if LIMIT_PATH in device[0] or senses(device[0], device[1], device[3])]


def limit_stress(folder, tag=STRESS_CASE):
    """Largest |VGS| and |VGD| of the limit's devices over the whole case."""
    nodes_path = folder / f"overload_{tag}_nodes.raw"
    nodes = read_raw(nodes_path)
    devices = limit_devices(mos_devices([folder / "run.sp", folder / "cells.spice"]))
    if not devices:
        raise MeasureError(f"the deck in {folder} holds no device below {LIMIT_PATH.strip('.')}")
    vgs, worst_gs, at_gs = largest_vgs(nodes, devices, nodes_path)
    drains = [(path, drain, gate, drain, body) for path, drain, gate, _, body in devices]
    vgd, worst_gd, at_gd = largest_vgs(nodes, drains, nodes_path)
    say(f"overload {tag}: over {len(devices)} limit devices, largest |VGS| {vgs:.4f} V on "
        f"{worst_gs} at {eng(at_gs, 's')}, largest |VGD| {vgd:.4f} V on {worst_gd} at "
        f"{eng(at_gd, 's')}")
    return vgs, vgd


def overload(folder):
    steps = [(tag, short_case, (folder, tag)) for tag in SHORTS]
    steps += [(STEP, step_case, (folder,)), (HELD, held_case, (folder,)), (RAMP, onset_case, (folder,)),
              (f"{STRESS_CASE} stress", limit_stress, (folder,))]
    results = run_cases("overload", steps)

    for tag in SHORTS:
        current, peak, settle, drawn, fall = results[tag]
        emit("short_ma", current * 1e3)
        emit("release_peak_v", peak)
        emit("release_settle_us", settle / MICRO)
        emit("short_input_ma", drawn * 1e3)
        emit("recovery_fall_mv", fall)
    _, step_peak, step_settle = results[STEP]
    emit("step_peak_v", step_peak)
    emit("release_settle_us", step_settle / MICRO)
    swing, held = results[HELD]
    emit("limit_pp_mv", swing * 1e3)
    emit("limit_ma", held * 1e3)
    emit("onset_ma", results[RAMP][0] * 1e3)
    vgs, vgd = results[f"{STRESS_CASE} stress"]
    emit("limit_vgs_max_v", vgs)
    emit("limit_vgd_max_v", vgd)


def check_regulating(path, level):
    """Refuse a case whose VOUT before the added load is not the regulated output.

    The deck starts from its operating point, and a failed one falls back to
    a transient that may end before the soft-start does.
    """
    if abs(level / VOUT_NOMINAL - 1) > VOUT_TOLERANCE:
        raise MeasureError(f"{path}: vout is {level:.4f} V before the added load, outside "
                           f"{VOUT_TOLERANCE:.0%} of {VOUT_NOMINAL} V")


def limit_mismatch(folder):
    """Short current and onset of the limit from the short deck of one mismatch sample."""
    path, time, (vout, added, _), on, off = read_case(folder, "short", bench=MISMATCH)
    check_span(time, on - FINAL_WINDOW, on, "the level before the short")
    check_regulating(path, window_mean(time, vout, on - FINAL_WINDOW, on))
    current = short_current(path, time, added, on, off)
    say(f"{MISMATCH} short: load added at {eng(on, 's')}, {eng(current, 'A')} into it until "
        f"its release at {eng(off, 's')}")
    onset, level = onset_case(folder, RAMP, MISMATCH)
    check_regulating(folder / f"{MISMATCH}_{RAMP}.txt", level)
    emit("short_ma", current * 1e3)
    emit("onset_ma", onset * 1e3)


def main(argv):
    mismatch = len(argv) == 2 and argv[0] == "mismatch"
    if len(argv) != (2 if mismatch else 1):
        raise MeasureError("usage: python3 -m measure.overload [mismatch] FOLDER")
    folder = Path(argv[-1])
    say(f"{MISMATCH if mismatch else BENCH}: reading {folder}")
    (limit_mismatch if mismatch else overload)(folder)
    return 0


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
