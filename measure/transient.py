"""Transient measurements and their testbench scripts."""

import math
import sys
from pathlib import Path

import numpy as np

from measure.netlist import mos_devices
from measure.rawfile import read_raw
from measure.report import eng, emit, run, say
from measure.wavefile import MeasureError, read_table, read_values, real_column

MICRO = 1e-6
FINAL_WINDOW = 2e-6
SETTLE_BAND = 0.02
RAMP_FRACTION = 0.98
BIAS_FRACTION = 0.9
ENABLE_SWING = 1.0
GROUND_NODES = ("0", "gnd")
VIN_RAMP_CASES = ("ramp20u", "ramp1m", "dip", "dip1v0", "dip1v5", "dip2v0", "dip2v5",
                  "fast2v5", "fast2v0", "fast1v5", "fast1v0", "fast0")
VIN_RAMP_LEVEL = 3.0
VIN_RAMP_FAST = "fast"
VIN_RAMP_PULSE = "enpulse"
VIN_RAMP_PULSE_LOW = 1e-6
VIN_RAMP_SHALLOW = "fast2v5"
DIP_START_DROP = 0.05
UNDERVOLTAGE_FLOOR = 1.0
UNDERVOLTAGE_LEAD = 1e-6


# Waveform functions

def value_at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def check_span(time, start, stop, what):
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"{what} from {eng(start, 's')} to {eng(stop, 's')} does not lie "
                           f"within the record ({eng(time[0], 's')} to {eng(time[-1], 's')})")
    return max(start, time[0]), min(stop, time[-1])


def window_mean(time, signal, start, stop, what="the window"):
    """Time-weighted mean over [start, stop], so that uneven time steps carry no weight."""
    start, stop = check_span(time, start, stop, what)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, signal, start)], signal[inside],
                             [value_at(time, signal, stop)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def final_value(time, signal, window=FINAL_WINDOW):
    return window_mean(time, signal, time[-1] - window, time[-1], "the final window")


def settling_time(time, signal, start, final, band=SETTLE_BAND, hold=0.0):
    """Return the time after start from which the signal stays within band * |final| of final.

    The signal must then stay inside for at least hold before the end of
    the record, or it is taken as not settled.
    """
    check_span(time, start, time[-1], "the settling window")
    tolerance = band * abs(final)
    excess = abs(signal - final) - tolerance
    outside = np.flatnonzero((time >= start) & (excess > 0))
    if len(outside) == 0:
        settled = start
    else:
        k = outside[-1]
        if k == len(time) - 1:
            raise MeasureError(f"the signal is still outside {band:.0%} of its final value "
                               f"{final:.5g} at the end of the record")
        settled = time[k] + excess[k] / (excess[k] - excess[k + 1]) * (time[k + 1] - time[k])
    if time[-1] - settled < hold:
        raise MeasureError(f"the signal enters {band:.0%} of its final value only at "
                           f"{eng(settled, 's')}, less than {eng(hold, 's')} before the end")
    return settled - start


def crossing_time(time, signal, start, level, stay=False):
    """Return the time after start at which a rising signal reaches level.

    With stay set, this is the last upward crossing, after which the signal
    stays at or above level to the end of the record. A signal already at
    level at start has not risen and gives an error.
    """
    after = np.flatnonzero(time >= start)
    if start < time[0] or len(after) == 0:
        raise MeasureError(f"{eng(start, 's')} lies outside the record")
    if value_at(time, signal, start) >= level:
        raise MeasureError(f"the signal is already at {level:.5g} at {eng(start, 's')}")
    below = after[signal[after] < level]
    above = after[signal[after] >= level]

    # Pick the sample before the crossing
    if stay:
        if len(below) and below[-1] == len(time) - 1:
            raise MeasureError(f"the signal does not stay at {level:.5g} or above by the end "
                               "of the record")
        k = below[-1] if len(below) else after[0] - 1
    else:
        if len(above) == 0:
            raise MeasureError(f"the signal never reaches {level:.5g}")
        k = above[0] - 1

    # Interpolate, from start where the crossing comes before the first later sample
    if time[k] < start:
        return crossing_from(start, value_at(time, signal, start), time[k + 1],
                             signal[k + 1], level) - start
    return crossing_from(time[k], signal[k], time[k + 1], signal[k + 1], level) - start


def crossing_from(t1, y1, t2, y2, level):
    return t1 + (level - y1) / (y2 - y1) * (t2 - t1)


def time_to_fraction(time, signal, start, fraction, final, stay=False):
    if final <= 0:
        raise MeasureError(f"the final value {final:.5g} is not positive")
    return crossing_time(time, signal, start, fraction * final, stay)


def step_deviation(time, signal, edge, stop, sign):
    """Largest excursion (sign -1 for a drop, +1 for a rise) after edge, in mV.

    The reference is the value at the edge, which is the value just before
    the step. Returns the excursion and the time at which it peaks.
    """
    edge, stop = check_span(time, edge, stop, "the step window")
    reference = value_at(time, signal, edge)
    inside = (time >= edge) & (time <= stop)
    times = np.concatenate(([edge], time[inside]))
    excursion = sign * (np.concatenate(([reference], signal[inside])) - reference)
    k = int(np.argmax(excursion))
    return 1e3 * float(excursion[k]), float(times[k])


def largest_fall_mv(time, signal, start, stop):
    """Largest fall of the signal below its running maximum over [start, stop], in mV.

    Returns the fall and the time at which it is deepest. A signal that
    never falls gives 0.
    """
    start, stop = check_span(time, start, stop, "the fall window")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, signal, start)], signal[inside],
                             [value_at(time, signal, stop)]))
    fall = np.maximum.accumulate(values) - values
    k = int(np.argmax(fall))
    return 1e3 * float(fall[k]), float(times[k])


def ramp_fall_mv(time, signal, edge, final):
    """Largest fall from edge until the signal first reaches RAMP_FRACTION of final, in mV."""
    reach = time_to_fraction(time, signal, edge, RAMP_FRACTION, final)
    fall, at = largest_fall_mv(time, signal, edge, edge + reach)
    return fall, at, reach


def undershoot_mv(time, signal, edge, stop):
    return step_deviation(time, signal, edge, stop, -1)


def overshoot_mv(time, signal, edge, stop):
    return step_deviation(time, signal, edge, stop, +1)


def enable_edge(time, enable):
    """Time of the first sample at which EN exceeds half of its highest value."""
    high = float(np.max(enable))
    if high - float(np.min(enable)) < ENABLE_SWING:
        raise MeasureError(f"v(en) swings by less than {ENABLE_SWING} V, so there is no EN edge")
    if enable[0] > 0.5 * high:
        raise MeasureError("v(en) is already high at the start of the record")
    return float(time[np.argmax(enable > 0.5 * high)])


def node_voltage(nodes, node, path):
    if node in GROUND_NODES:
        return np.zeros_like(nodes["time"])
    name = f"v({node})"
    if name not in nodes:
        raise MeasureError(f"{path} has no column {name}")
    return real_column(nodes, name, path)


def largest_vgs(nodes, devices, path="the node file"):
    """Return the largest |v(g) - v(s)| over all devices and times, with its device and time."""
    best = (-1.0, "", 0.0)
    for device, _, gate, source, _ in devices:
        vgs = abs(node_voltage(nodes, gate, path) - node_voltage(nodes, source, path))
        k = int(np.argmax(vgs))
        if vgs[k] > best[0]:
            best = (float(vgs[k]), device, float(nodes["time"][k]))
    return best


# Testbench scripts

def read_waves(path, columns):
    table = read_table(path, "time", columns)
    return table["time"], [real_column(table, name, path) for name in columns]


def read_seconds(path, names):
    """Read times given in us and return them in seconds."""
    values = read_values(path, names)
    return [values[name] * MICRO for name in names]


def startup(folder):
    time, (vout, enable) = read_waves(folder / "startup.txt", ["v(vout)", "v(en)"])
    edge = enable_edge(time, enable)
    final = final_value(time, vout)
    settle = settling_time(time, vout, edge, final, hold=FINAL_WINDOW)
    say(f"startup: EN edge at {eng(edge, 's')}, vout settles to {final:.5f} V "
        f"{eng(settle, 's')} after it")
    fall, fall_at, reach = ramp_fall_mv(time, vout, edge, final)
    say(f"startup: vout reaches {RAMP_FRACTION:.0%} of final {eng(reach, 's')} after EN, "
        f"largest fall before that {fall:.3f} mV at {eng(fall_at, 's')}")

    # Find the largest gate-source voltage over the flattened deck
    nodes_path = folder / "startup_nodes.raw"
    nodes = read_raw(nodes_path)
    devices = mos_devices([folder / "run.sp", folder / "cells.spice"])
    vgs, device, at = largest_vgs(nodes, devices, nodes_path)
    say(f"startup: largest |VGS| {vgs:.4f} V on {device} at {eng(at, 's')}, "
        f"{len(devices)} devices")

    emit("vout_final", final)
    emit("settle_us", settle / MICRO)
    emit("ramp_fall_mv", fall)
    emit("vgs_max_v", vgs)


def read_load_steps(path):
    """Read load_ua and t_end_us pairs, one pair for each load in time order."""
    pairs = read_values(path, repeats=True)
    if len(pairs) == 0 or len(pairs) % 2:
        raise MeasureError(f"{path} must hold load_ua and t_end_us lines in pairs")
    steps = []
    for (load_name, load), (end_name, end) in zip(pairs[0::2], pairs[1::2]):
        if load_name != "load_ua" or end_name != "t_end_us":
            raise MeasureError(f"{path} has {load_name} and {end_name} where load_ua and "
                               "t_end_us are expected")
        steps.append((load, end * MICRO))
    return steps


def regulation(folder):
    time, (vout, load, bypass) = read_waves(folder / "regulation.txt",
                                            ["v(vout)", "i(vload)", "v(x1.xloop.byp)"])
    steps = read_load_steps(folder / "steps.txt")

    # Average vout, and take the highest gate of the bypass switch, over the end of each load window
    results = []
    gates = []
    previous_end = time[0]
    for load_ua, end in steps:
        if end - FINAL_WINDOW < previous_end:
            raise MeasureError(f"the {load_ua:g} uA window ends at {eng(end, 's')}, less than "
                               f"{eng(FINAL_WINDOW, 's')} after the previous one")
        start = end - FINAL_WINDOW
        level = window_mean(time, vout, start, end, f"the {load_ua:g} uA window")
        current = window_mean(time, load, start, end, f"the {load_ua:g} uA window")
        inside = (time >= start) & (time <= end)
        gate = float(np.max(bypass[inside]))
        say(f"regulation: {load_ua:g} uA up to {eng(end, 's')}, vout {level:.5f} V, "
            f"i(vload) {eng(current, 'A')}, bypass gate at most {gate:.4f} V")
        results.append((load_ua, level))
        gates.append(gate)
        previous_end = end

    # Pick the lightest and full loads
    named = {}
    for name, target in (("vout_light", 50.0), ("vout_full", 2000.0)):
        matches = [level for load_ua, level in results if math.isclose(load_ua, target)]
        if len(matches) != 1:
            raise MeasureError(f"steps.txt needs exactly one {target:g} uA load for {name}")
        named[name] = matches[0]

    for _, level in results:
        emit("vout", level)
    for name, level in named.items():
        emit(name, level)
    emit("bypass_gate_v", max(gates))


def load_step(folder):
    time, (vout, load) = read_waves(folder / "load_step.txt", ["v(vout)", "i(vload)"])
    rise, fall = read_seconds(folder / "steps.txt", ["t_rise_us", "t_fall_us"])

    # Check the load goes up at the rise and down at the fall
    check_span(time, min(rise, fall), max(rise, fall), "the load step")
    light, heavy = value_at(time, load, rise), value_at(time, load, fall)
    if heavy <= light:
        raise MeasureError(f"i(vload) is {eng(light, 'A')} before t_rise and {eng(heavy, 'A')} "
                           "before t_fall, so the step does not go up at t_rise")

    # Measure each edge up to the other edge or the end of the record
    rise_stop = fall if fall > rise else time[-1]
    fall_stop = rise if rise > fall else time[-1]
    under, under_at = undershoot_mv(time, vout, rise, rise_stop)
    over, over_at = overshoot_mv(time, vout, fall, fall_stop)
    say(f"load_step: {eng(light, 'A')} to {eng(heavy, 'A')} at {eng(rise, 's')}, "
        f"undershoot {under:.3f} mV at {eng(under_at, 's')}")
    say(f"load_step: back at {eng(fall, 's')}, overshoot {over:.3f} mV at {eng(over_at, 's')}")
    emit("undershoot_mv", under)
    emit("overshoot_mv", over)


def quiescent(folder):
    time, (supply, load) = read_waves(folder / "quiescent.txt", ["i(vin_meas)", "i(vload)"])
    start, stop = read_seconds(folder / "window.txt", ["t_start_us", "t_stop_us"])
    supply_mean = window_mean(time, supply, start, stop)
    load_mean = window_mean(time, load, start, stop)
    if supply_mean <= 0 or load_mean <= 0:
        raise MeasureError(f"i(vin_meas) {eng(supply_mean, 'A')} and i(vload) "
                           f"{eng(load_mean, 'A')} must both be positive (current drawn)")
    ground = supply_mean - load_mean
    if ground < 0:
        raise MeasureError("the input current is below the load current")
    say(f"quiescent: from {eng(start, 's')} to {eng(stop, 's')}, input {eng(supply_mean, 'A')}, "
        f"load {eng(load_mean, 'A')}")
    emit("iq_ua", ground / MICRO)


def bias(folder):
    time, (enable, current) = read_waves(folder / "bias.txt", ["v(en)", "i(vbias_meas)"])
    edge = enable_edge(time, enable)
    final = final_value(time, current)
    start = time_to_fraction(time, current, edge, BIAS_FRACTION, final, stay=True)
    say(f"bias: EN edge at {eng(edge, 's')}, final {eng(final, 'A')}, "
        f"{BIAS_FRACTION:.0%} reached for good {eng(start, 's')} later")
    emit("start_us", start / MICRO)


def peak_and_settle(time, vout, start):
    """Peak of vout over the record, its final value, and its settling time from start."""
    final = final_value(time, vout)
    return float(np.max(vout)), final, settling_time(time, vout, start, final, hold=FINAL_WINDOW)


def vin_ramp_case(folder, tag):
    path = folder / f"vin_ramp_{tag}.txt"
    time, (vin, vout) = read_waves(path, ["v(vin)", "v(vout)"])
    (level_time,) = read_seconds(folder / f"t3v0_{tag}.txt", ["t_us"])

    # Check the deck's VIN time against the waveform, since a failed meas keeps an old value
    check_span(time, level_time, time[-1], f"t3v0 of {tag}")
    vin_there = value_at(time, vin, level_time)
    if abs(vin_there - VIN_RAMP_LEVEL) > 0.05:
        raise MeasureError(f"v(vin) is {vin_there:.3f} V at t3v0 of {tag}, not {VIN_RAMP_LEVEL} V")

    peak, final, settle = peak_and_settle(time, vout, level_time)
    say(f"vin_ramp {tag}: VIN at 3.0 V at {eng(level_time, 's')}, vout peak {peak:.4f} V, "
        f"settles to {final:.5f} V {eng(settle, 's')} later")
    return peak, settle


def enable_pulse_case(folder, tag=VIN_RAMP_PULSE):
    path = folder / f"vin_ramp_{tag}.txt"
    time, (vin, vout, enable) = read_waves(path, ["v(vin)", "v(vout)", "v(en)"])
    (edge,) = read_seconds(folder / f"ten_{tag}.txt", ["t_us"])

    # Check that EN is halfway up at the deck's time and was low just before
    check_span(time, edge - VIN_RAMP_PULSE_LOW, time[-1], f"ten of {tag}")
    share = value_at(time, enable, edge) / value_at(time, vin, edge)
    before = (time >= edge - VIN_RAMP_PULSE_LOW) & (time <= edge)
    low = float(np.min(enable[before] / vin[before]))
    if abs(share - 0.5) > 0.1 or low > 0.1:
        raise MeasureError(f"v(en) is {share:.0%} of v(vin) at ten of {tag} and {low:.0%} at "
                           "least in the microsecond before, so ten is not its rising edge")

    peak, final, settle = peak_and_settle(time, vout, edge)
    say(f"vin_ramp {tag}: EN rises at {eng(edge, 's')}, vout peak {peak:.4f} V, "
        f"settles to {final:.5f} V {eng(settle, 's')} later")
    return peak, settle


def undervoltage_thresholds(time, vin, ok, floor=UNDERVOLTAGE_FLOOR):
    """Return VIN where ok rises, VIN where it falls, and the time it falls, on a VIN triangle.

    ok counts as high above half of VIN. Only samples with VIN at floor or
    above are judged, and ok must rise once while VIN rises and fall once
    while it falls.
    """
    high = ok > 0.5 * vin
    margin = ok - 0.5 * vin
    judged = (vin[:-1] >= floor) & (vin[1:] >= floor)
    edges = np.flatnonzero(judged & (high[:-1] != high[1:]))
    rises = [k for k in edges if high[k + 1]]
    falls = [k for k in edges if not high[k + 1]]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"ok rises {len(rises)} and falls {len(falls)} times with VIN at "
                           f"{floor} V or above, where once each is expected")

    # Interpolate VIN and time where ok passes half of VIN
    crossings = []
    for k in (rises[0], falls[0]):
        fraction = margin[k] / (margin[k] - margin[k + 1])
        crossings.append((vin[k] + fraction * (vin[k + 1] - vin[k]),
                          time[k] + fraction * (time[k + 1] - time[k])))
    (rise, rise_at), (fall, fall_at) = crossings

    peak_at = time[int(np.argmax(vin))]
    if not rise_at < peak_at < fall_at:
        raise MeasureError(f"ok rises at {eng(rise_at, 's')} and falls at {eng(fall_at, 's')}, "
                           f"so the VIN peak at {eng(peak_at, 's')} does not lie between them")
    return float(rise), float(fall), float(fall_at)


def undervoltage(folder, tag="triangle"):
    path = folder / f"vin_ramp_{tag}.txt"
    time, (vin, vout, ok) = read_waves(path, ["v(vin)", "v(vout)", "v(x1.xloop.ok)"])
    rise, fall, fall_at = undervoltage_thresholds(time, vin, ok)

    # Take vout just before the lock-out trips
    check_span(time, fall_at - UNDERVOLTAGE_LEAD, fall_at, "the lock-out")
    vout_there = value_at(time, vout, fall_at - UNDERVOLTAGE_LEAD)
    say(f"vin_ramp {tag}: ok rises at VIN {rise:.4f} V and falls at VIN {fall:.4f} V, "
        f"vout {vout_there:.5f} V {eng(UNDERVOLTAGE_LEAD, 's')} before the fall")
    return rise, fall, vout_there


def dip_minimum(time, vin, vout, drop=DIP_START_DROP):
    """Lowest vout from the start of the VIN dip, where VIN first falls drop below its peak."""
    top = int(np.argmax(vin))
    below = np.flatnonzero(vin[top:] < vin[top] - drop)
    if len(below) == 0:
        raise MeasureError(f"v(vin) never falls {drop} V below its peak of {vin[top]:.3f} V")
    start = top + int(below[0])
    k = start + int(np.argmin(vout[start:]))
    return float(vout[k]), float(time[start]), float(time[k])


def shallow_dip(folder, tag=VIN_RAMP_SHALLOW):
    path = folder / f"vin_ramp_{tag}.txt"
    time, (vin, vout) = read_waves(path, ["v(vin)", "v(vout)"])
    lowest, start, at = dip_minimum(time, vin, vout)
    say(f"vin_ramp {tag}: VIN falls from {eng(start, 's')}, lowest vout {lowest:.4f} V "
        f"at {eng(at, 's')}")
    return lowest


def follower_stress(folder, tag):
    """Largest |VGS| and |VGD| of the follower xmfollow (gate vf, source vq, drain VIN).

    The brown-out diode xmdump has vf on its gate and drain and VIN on its source, so its
    VGS is the follower's VGD.
    """
    path = folder / f"vin_ramp_{tag}.txt"
    time, (vin, vf, vq) = read_waves(path, ["v(vin)", "v(x1.xloop.xpass.vf)", "v(x1.xloop.vq)"])
    vgs, vgd = np.abs(vf - vq), np.abs(vf - vin)
    k, j = int(np.argmax(vgs)), int(np.argmax(vgd))
    say(f"vin_ramp {tag}: follower |VGS| at most {vgs[k]:.4f} V at {eng(time[k], 's')}, "
        f"|VGD| at most {vgd[j]:.4f} V at {eng(time[j], 's')}")
    return float(vgs[k]), float(vgd[j])


def vin_ramp(folder):
    cases = [(tag, vin_ramp_case) for tag in VIN_RAMP_CASES]
    cases.append((VIN_RAMP_PULSE, enable_pulse_case))
    results = []
    stress = []
    failed = []
    for tag, measure in cases:
        try:
            results.append(measure(folder, tag))
        except MeasureError as error:
            say(f"vin_ramp {tag}: {error}")
            failed.append(tag)
    try:
        thresholds = undervoltage(folder)
    except MeasureError as error:
        say(f"vin_ramp triangle: {error}")
        failed.append("triangle")
    try:
        lowest = shallow_dip(folder)
    except MeasureError as error:
        say(f"vin_ramp {VIN_RAMP_SHALLOW}: {error}")
        failed.append(f"{VIN_RAMP_SHALLOW} lowest")
    for tag in [tag for tag, _ in cases] + ["triangle"]:
        try:
            stress.append(follower_stress(folder, tag))
        except MeasureError as error:
            say(f"vin_ramp {tag}: {error}")
            failed.append(f"{tag} stress")
    if failed:
        raise MeasureError(f"no figures, since vin_ramp case {', '.join(failed)} failed")
    for (tag, _), (peak, settle) in zip(cases, results):
        emit("fast_peak_v" if tag.startswith(VIN_RAMP_FAST) else "vout_peak_v", peak)
        emit("settle_us", settle / MICRO)
    emit("fast_dip_min_v", lowest)
    for vgs, vgd in stress:
        emit("follower_vgs_max_v", vgs)
        emit("follower_vgd_max_v", vgd)
    rise, fall, vout_there = thresholds
    emit("uvlo_rise_v", rise)
    emit("uvlo_fall_v", fall)
    emit("uvlo_fall_vout_v", vout_there)


BENCHES = {"startup": startup, "regulation": regulation, "load_step": load_step,
           "quiescent": quiescent, "bias": bias, "vin_ramp": vin_ramp}


def main(argv):
    if len(argv) != 2 or argv[0] not in BENCHES:
        raise MeasureError(f"usage: python3 -m measure.transient {{{','.join(BENCHES)}}} FOLDER")
    bench, folder = argv[0], Path(argv[1])
    say(f"{bench}: reading {folder}")
    BENCHES[bench](folder)
    return 0


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
