"""Short, overload and current-limit measurements of the overload bench."""

import sys
from pathlib import Path

import numpy as np

from measure.netlist import mos_devices
from measure.rawfile import read_raw
from measure.report import emit, eng, run, say
from measure.transient import (FINAL_WINDOW, MICRO, check_span, final_value, largest_vgs,
                               read_waves, settling_time, window_mean)
from measure.wavefile import MeasureError

SWITCH_LEVEL = 0.5
SHORT_SKIP = 1e-6
ENTRY_START = 50e-9
LIMIT_PATH = ".xlimit."
STRESS_CASE = "short"
LIMIT_SKIP = 5e-6
COLUMNS = ["v(vout)", "i(vadd)", "v(nswitch)"]
RELEASED = ("short", "short_light", "step")
HELD = "limit"
RAMP = "ramp"
ONSET_DROP = 0.01
RAMP_START = 1e-3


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


def read_case(folder, tag):
    path = folder / f"overload_{tag}.txt"
    time, (vout, added, switch) = read_waves(path, COLUMNS)
    on, off = switch_edges(time, switch, path)
    return path, time, vout, added, on, off


def released_case(folder, tag):
    """Mean current into the added load, and the peak and settling of VOUT after its release."""
    path, time, vout, added, on, off = read_case(folder, tag)
    if off is None:
        raise MeasureError(f"{path}: the added load is never released")
    current = window_mean(time, added, on + SHORT_SKIP, off, "the overload")
    if current <= 0:
        raise MeasureError(f"{path}: i(vadd) averages {eng(current, 'A')}, so no current "
                           "flows into the added load")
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
    return current, peak, settle


def held_case(folder, tag=HELD):
    """Peak-to-peak VOUT and the mean load current while the limit holds the added load."""
    path, time, vout, added, on, off = read_case(folder, tag)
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


def onset_case(folder, tag=RAMP):
    """Whole load current at which VOUT has first fallen ONSET_DROP below its level before the ramp."""
    path = folder / f"overload_{tag}.txt"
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
    say(f"overload {tag}: vout {level:.4f} V before the ramp, {ONSET_DROP:.0%} lower at "
        f"{eng(time[k], 's')} with {eng(load, 'A')} of load")
    return load


def limit_stress(folder, tag=STRESS_CASE):
    """Largest |VGS| and |VGD| of the limit's devices over the whole case."""
    nodes_path = folder / f"overload_{tag}_nodes.raw"
    nodes = read_raw(nodes_path)
    devices = [device for device in mos_devices([folder / "run.sp", folder / "cells.spice"])
               if LIMIT_PATH in device[0]]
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
    results = {}
    failed = []
    steps = [(tag, released_case, (folder, tag)) for tag in RELEASED]
    steps += [(HELD, held_case, (folder,)), (RAMP, onset_case, (folder,)),
              (f"{STRESS_CASE} stress", limit_stress, (folder,))]
    for tag, measure, arguments in steps:
        try:
            results[tag] = measure(*arguments)
        except MeasureError as error:
            say(f"overload {tag}: {error}")
            failed.append(tag)
    if failed:
        raise MeasureError(f"no figures, since overload case {', '.join(failed)} failed")

    for tag in ("short", "short_light"):
        current, peak, settle = results[tag]
        emit("short_ma", current * 1e3)
        emit("release_peak_v", peak)
        emit("release_settle_us", settle / MICRO)
    _, step_peak, step_settle = results["step"]
    emit("step_peak_v", step_peak)
    emit("release_settle_us", step_settle / MICRO)
    swing, held = results[HELD]
    emit("limit_pp_mv", swing * 1e3)
    emit("limit_ma", held * 1e3)
    emit("onset_ma", results[RAMP] * 1e3)
    vgs, vgd = results[f"{STRESS_CASE} stress"]
    emit("limit_vgs_max_v", vgs)
    emit("limit_vgd_max_v", vgd)


def main(argv):
    if len(argv) != 1:
        raise MeasureError("usage: python3 -m measure.overload FOLDER")
    folder = Path(argv[0])
    say(f"overload: reading {folder}")
    overload(folder)
    return 0


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
