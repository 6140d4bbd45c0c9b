"""Tests of the transient measurements."""

import math

import numpy as np
import pytest

from measure import transient
from measure.transient import (crossing_time, enable_edge, final_value, largest_vgs,
                               overshoot_mv, settling_time, time_to_fraction, undershoot_mv,
                               window_mean)
from measure.wavefile import MeasureError
from synthetic import (REGULATION_LOADS, REGULATION_RESISTANCE, SHALLOW_DIP_LOWEST,
                       VIN_RAMP_PEAKS, bias_folder, dip,
                       load_step_folder, quiescent_folder, rc_rise, regulation_folder,
                       startup_folder, vin_ramp_folder, write_values)

TAU = 1e-6


def rc_step(points=20001, length=20e-6):
    time = np.linspace(0, length, points)
    return time, rc_rise(time, 1e-6, 1.2, TAU)


# Waveform functions

def test_window_mean_weights_time():
    # Dense samples in the first tenth must not outweigh the rest
    time = np.concatenate((np.linspace(0, 1, 1001)[:-1], np.linspace(1, 10, 10)))
    signal = np.where(time < 1, 5.0, 1.0)
    assert window_mean(time, signal, 1, 10) == pytest.approx(1.0)
    assert window_mean(time, time, 0, 10) == pytest.approx(5.0)
    assert window_mean(time, time, 2.5, 7.5) == pytest.approx(5.0)


def test_window_outside_record():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="does not lie within the record"):
        window_mean(time, time, 0.5, 1.5)


@pytest.mark.parametrize("band", [0.02, 0.01, 0.1])
def test_rc_settling(band):
    time, vout = rc_step()
    final = final_value(time, vout)
    assert final == pytest.approx(1.2, rel=1e-6)
    assert settling_time(time, vout, 1e-6, final, band) == pytest.approx(-TAU * math.log(band),
                                                                         rel=1e-4)


@pytest.mark.parametrize("late_depth", [0.05, 0.2], ids=["small late", "large late"])
def test_settling_takes_last_excursion(late_depth):
    # Two excursions beyond a 2% band: whichever is larger, the later one counts
    time = np.linspace(0, 20e-6, 20001)
    early_depth = 0.25 - late_depth
    signal = 1.2 - dip(time, 3e-6, 0.2e-6, early_depth) - dip(time, 8e-6, 0.2e-6, late_depth)
    leave = 8e-6 + 0.2e-6 * math.sqrt(math.log(late_depth / 0.024))
    assert settling_time(time, signal, 1e-6, 1.2, 0.02) == pytest.approx(leave - 1e-6, rel=1e-4)


def test_never_settles():
    time, vout = rc_step(length=4e-6)
    with pytest.raises(MeasureError, match="still outside"):
        settling_time(time, vout, 1e-6, 1.2, 0.02)


def test_settling_needs_hold():
    time, vout = rc_step(length=6e-6)
    with pytest.raises(MeasureError, match="before the end"):
        settling_time(time, vout, 1e-6, 1.2, 0.02, hold=2e-6)


def test_time_to_fraction():
    time, vout = rc_step()
    assert time_to_fraction(time, vout, 1e-6, 0.9, 1.2) == pytest.approx(TAU * math.log(10),
                                                                         rel=1e-4)


@pytest.mark.parametrize("first, second", [(0.3, 0.15), (0.15, 0.3)])
def test_stays_above_after_dips(first, second):
    # The signal passes 0.9 at 1.9 us and dips below it at 4 us and 6 us, deeper in either one
    time = np.linspace(0, 10e-6, 10001)
    signal = np.clip((time - 1e-6) / 1e-6, 0, 1) - dip(time, 4e-6, 0.2e-6, first) \
        - dip(time, 6e-6, 0.2e-6, second)
    assert crossing_time(time, signal, 0.0, 0.9) == pytest.approx(1.9e-6, rel=1e-6)
    stay = 6e-6 + 0.2e-6 * math.sqrt(math.log(second / 0.1))
    assert crossing_time(time, signal, 0.0, 0.9, stay=True) == pytest.approx(stay, abs=2e-10)


def test_crossing_faults():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError, match="never reaches"):
        crossing_time(time, time / 10e-6 * 0.5, 0.0, 0.9)
    with pytest.raises(MeasureError, match="already"):
        crossing_time(time, np.ones_like(time), 1e-6, 0.9)
    with pytest.raises(MeasureError, match="does not stay"):
        crossing_time(time, np.clip(time / 1e-6, 0, 1) - dip(time, 10e-6, 1e-6, 0.5), 0.0, 0.9,
                      stay=True)
    with pytest.raises(MeasureError, match="not positive"):
        time_to_fraction(time, time, 0.0, 0.9, -1.0)


@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)])
def test_undershoot_picks_deepest(first, second):
    time = np.linspace(0, 20e-6, 20001)
    vout = 1.2 - dip(time, 5e-6, 0.3e-6, first) - dip(time, 12e-6, 0.3e-6, second) \
        + dip(time, 8e-6, 0.3e-6, 0.07)
    under, at = undershoot_mv(time, vout, 2e-6, 20e-6)
    over, _ = overshoot_mv(time, vout, 2e-6, 20e-6)
    assert under == pytest.approx(50, rel=1e-6)
    assert at == pytest.approx(5e-6 if first > second else 12e-6, abs=2e-9)
    assert over == pytest.approx(70, rel=1e-6)


def test_step_reference_is_value_before_edge():
    time = np.linspace(0, 10e-6, 10001)
    vout = 1.2 - 0.1 * np.clip((time - 5e-6) / 1e-6, 0, 1) - dip(time, 7e-6, 0.3e-6, 0.04)
    assert undershoot_mv(time, vout, 5e-6, 10e-6)[0] == pytest.approx(140, rel=1e-6)
    assert overshoot_mv(time, vout, 5e-6, 10e-6)[0] == pytest.approx(0.0, abs=1e-9)


def test_enable_edge():
    time = np.linspace(0, 10e-6, 101)
    enable = np.where(time >= 3e-6, 3.3, 0.0)
    assert enable_edge(time, enable) == pytest.approx(3e-6)
    with pytest.raises(MeasureError, match="already high"):
        enable_edge(time, 3.3 - enable)
    with pytest.raises(MeasureError, match="no EN edge"):
        enable_edge(time, enable * 0.1)


@pytest.mark.parametrize("order", ["first larger", "second larger"])
def test_largest_vgs_either_device(order):
    # m1 peaks at 3.1 V (NMOS) and m2 at -3.4 V (PMOS), in either order in the list
    time = np.linspace(0, 10e-6, 1001)
    nodes = {"time": time, "v(x1.a)": 3.1 * np.exp(-((time - 2e-6) / 1e-6) ** 2),
             "v(x1.b)": np.full_like(time, 3.4), "v(x1.c)": 3.4 - 3.4 * dip(time, 7e-6, 1e-6, 1)}
    devices = [("x1.m1", "x1.b", "x1.a", "0", "0"), ("x1.m2", "x1.c", "x1.c", "x1.b", "x1.b")]
    if order == "second larger":
        devices.reverse()
    assert largest_vgs(nodes, devices) == (pytest.approx(3.4), "x1.m2", pytest.approx(7e-6))
    nodes["v(x1.c)"] = 3.4 - 2.0 * dip(time, 7e-6, 1e-6, 1)
    assert largest_vgs(nodes, devices) == (pytest.approx(3.1), "x1.m1", pytest.approx(2e-6))


# Testbench scripts on ngspice runs

def test_rc_startup(simulate, script):
    folder = simulate("rc_startup.sp")
    (folder / "rc_startup.sp").rename(folder / "run.sp")
    (folder / "cells.spice").write_text("* no cells\n")
    result = script(transient, "startup", folder)
    assert result.code == 0, result.err
    assert result.values("vout_final") == [pytest.approx(1.2, rel=1e-5)]
    assert result.values("settle_us") == [pytest.approx(math.log(50), rel=2e-3)]
    assert result.values("vgs_max_v") == [pytest.approx(3.3, abs=0.005)]
    assert "on x1.xmgate" in result.out


def test_rc_load_step(simulate, script):
    result = script(transient, "load_step", simulate("rc_load_step.sp"))
    assert result.code == 0, result.err
    assert result.values("undershoot_mv") == [pytest.approx(20 * 1.8, rel=2e-3)]
    assert result.values("overshoot_mv") == [pytest.approx(20 * 1.5, rel=2e-3)]


# Testbench scripts on synthetic records

def test_startup_folder(tmp_path, script):
    # The first sample above half of EN comes 10 ns after vout starts to rise
    result = script(transient, "startup", startup_folder(tmp_path))
    assert result.code == 0, result.err
    assert result.values("settle_us") == [pytest.approx(math.log(50) - 0.01, rel=1e-4)]
    assert result.values("vgs_max_v") == [pytest.approx(3.3 - 1.2 * (1 - math.exp(-0.01)))]


@pytest.mark.parametrize("loads", [REGULATION_LOADS, REGULATION_LOADS[::-1]],
                         ids=["rising loads", "falling loads"])
def test_regulation(tmp_path, script, loads):
    result = script(transient, "regulation", regulation_folder(tmp_path, loads))
    assert result.code == 0, result.err
    expected = {ua: 1.2 - REGULATION_RESISTANCE * ua * 1e-6 for ua in loads}
    assert [name for name, _ in result.figures] == (["vout"] * 4 + ["vout_light", "vout_full",
                                                                     "bypass_gate_v"])
    assert result.values("vout") == [pytest.approx(expected[ua], abs=1e-6) for ua in loads]
    assert result.values("vout_light") == [pytest.approx(expected[50.0], abs=1e-6)]
    assert result.values("vout_full") == [pytest.approx(expected[2000.0], abs=1e-6)]
    assert result.values("bypass_gate_v") == [pytest.approx(0.03, abs=1e-9)]


@pytest.mark.parametrize("gates", [(1.9, 0.03, 0.04, 0.05), (0.05, 0.04, 0.03, 1.9)],
                         ids=["closed at 50 uA", "closed at 2 mA"])
def test_regulation_bypass_gate_is_the_highest(tmp_path, script, gates):
    result = script(transient, "regulation", regulation_folder(tmp_path, gates=gates))
    assert result.code == 0, result.err
    assert result.values("bypass_gate_v") == [pytest.approx(1.9, abs=1e-9)]


@pytest.mark.parametrize("old, new, reason", [
    ("2.000000e+01", "1.100000e+01", "after the previous one"),
    ("2.000000e+03", "1.500000e+03", "2000 uA")], ids=["short window", "no full load"])
def test_regulation_bad_steps_refused(tmp_path, script, old, new, reason):
    regulation_folder(tmp_path)
    text = (tmp_path / "steps.txt").read_text().replace(old, new)
    (tmp_path / "steps.txt").write_text(text)
    result = script(transient, "regulation", tmp_path)
    assert result.code != 0 and result.figures == []
    assert reason in result.err


@pytest.mark.parametrize("rise, fall", [(10e-6, 30e-6), (30e-6, 10e-6)],
                         ids=["rise first", "fall first"])
@pytest.mark.parametrize("under, over", [(0.05, 0.02), (0.02, 0.05)])
def test_load_step_either_edge_first(tmp_path, script, rise, fall, under, over):
    result = script(transient, "load_step", load_step_folder(tmp_path, rise, fall, under, over))
    assert result.code == 0, result.err
    assert result.values("undershoot_mv") == [pytest.approx(under * 1e3, rel=1e-4)]
    assert result.values("overshoot_mv") == [pytest.approx(over * 1e3, rel=1e-4)]


def test_load_step_swapped_edges_refused(tmp_path, script):
    load_step_folder(tmp_path)
    write_values(tmp_path / "steps.txt", {"t_rise_us": 30.0, "t_fall_us": 10.0})
    result = script(transient, "load_step", tmp_path)
    assert result.code != 0 and result.figures == []


def test_quiescent(tmp_path, script):
    result = script(transient, "quiescent", quiescent_folder(tmp_path))
    assert result.code == 0, result.err
    tail = 30e-6 * 1e-6 * (math.exp(-10) - math.exp(-20)) / 10e-6
    assert result.values("iq_ua") == [pytest.approx(120 + tail * 1e6, rel=1e-5)]


def test_quiescent_reversed_load_refused(tmp_path, script):
    quiescent_folder(tmp_path, load=-50e-6)
    result = script(transient, "quiescent", tmp_path)
    assert result.code != 0 and result.figures == []


@pytest.mark.parametrize("tau", [0.5e-6, 1e-6])
def test_bias(tmp_path, script, tau):
    # Final is the mean of the last 2 us, and the EN edge is the sample 1 ns after 1 us
    result = script(transient, "bias", bias_folder(tmp_path, tau=tau))
    assert result.code == 0, result.err
    final = 1 - tau / 2e-6 * (math.exp(-7e-6 / tau) - math.exp(-9e-6 / tau))
    expected = -tau * math.log(1 - 0.9 * final) - 1e-9
    assert result.values("start_us") == [pytest.approx(expected * 1e6, abs=1e-4)]


def test_bias_never_starts(tmp_path, script):
    result = script(transient, "bias", bias_folder(tmp_path, final=0.0))
    assert result.code != 0 and result.figures == []
    assert "not positive" in result.err


def test_bias_running_before_enable(tmp_path, script):
    result = script(transient, "bias", bias_folder(tmp_path, tau=1e-12))
    assert result.code != 0 and result.figures == []
    assert "already" in result.err


def test_vin_ramp(tmp_path, script):
    result = script(transient, "vin_ramp", vin_ramp_folder(tmp_path))
    assert result.code == 0, result.err
    assert result.values("vout_peak_v") == [pytest.approx(peak, abs=1e-4)
                                            for tag, peak in VIN_RAMP_PEAKS.items()
                                            if not tag.startswith("fast")]
    assert result.values("fast_peak_v") == [pytest.approx(peak, abs=1e-4)
                                            for tag, peak in VIN_RAMP_PEAKS.items()
                                            if tag.startswith("fast")]
    bump_end = [20e-6 + 0.5e-6 * math.sqrt(math.log((peak - 1.2) / 0.024)) - 10e-6
                if peak - 1.2 > 0.024 else TAU * math.log(50)
                for peak in VIN_RAMP_PEAKS.values()]

    # The shallow fast dip settles after its own dip at 30 us
    depth = 1.2 - SHALLOW_DIP_LOWEST
    bump_end[list(VIN_RAMP_PEAKS).index("fast2v5")] = \
        30e-6 + 0.5e-6 * math.sqrt(math.log(depth / 0.024)) - 10e-6
    assert result.values("settle_us") == [pytest.approx(value * 1e6, rel=1e-3)
                                          for value in bump_end]


def test_vin_ramp_stale_time_refused(tmp_path, script):
    vin_ramp_folder(tmp_path)
    write_values(tmp_path / "t3v0_dip.txt", {"t_us": 5.0})
    result = script(transient, "vin_ramp", tmp_path)
    assert result.code != 0 and result.figures == []
    assert "not 3.0 V" in result.out


def test_vin_ramp_never_settles(tmp_path, script):
    vin_ramp_folder(tmp_path, tau=30e-6)
    result = script(transient, "vin_ramp", tmp_path)
    assert result.code != 0 and result.figures == []


def test_unknown_bench(tmp_path, script):
    result = script(transient, "psrr", tmp_path)
    assert result.code != 0 and "usage" in result.err
