"""Tests of the light-load climb measurement."""

import numpy as np
import pytest

from measure import climb
from measure.wavefile import MeasureError
from synthetic import write_table

FINAL = 1.2
VIN = 3.3
STEP = 10e-9
LENGTH = 48e-6


def ramp(time, start, rate, top=FINAL):
    return np.clip((time - start) * rate, 0, top)


def pause(time, vout, at, depth):
    """Hold vout flat for 1 us from at, with a dip of depth for 0.2 us in the middle, and
    resume the climb from there."""
    level = float(np.interp(at, time, vout))
    later = np.interp(time - 1e-6, time, vout)
    held = np.where(time < at, vout, np.where(time < at + 1e-6, level, later))
    return held - depth * ((time > at + 0.4e-6) & (time < at + 0.6e-6))


def enable(time, edges):
    """EN as a train of levels that switch at the given times, starting low."""
    level = np.zeros_like(time)
    for edge in edges:
        level = np.where(time >= edge, VIN - level, level)
    return level


def write_case(folder, name, time, vout, en, vin=None):
    vin = np.full_like(time, VIN) if vin is None else vin
    write_table(folder / f"climb_{name}.txt", "time",
                {"time": time, "v(vout)": vout, "v(en)": en, "v(vin)": vin})


def good_folder(folder, start_step=0.0, pulse_step=0.0, dip_step=0.0):
    """Climbs at 0.2 V/us from 5 us, each with one step down of the given depth in V."""
    time = np.arange(0, LENGTH, STEP)
    up = ramp(time, 5e-6, 0.2e6)

    # Start-up: a fall of start_step at 7 us
    vout = pause(time, up, 7e-6, start_step)
    write_case(folder, "start", time, vout, enable(time, [2e-6]))

    # EN pulse at 8 us (vout 0.6 V): decay, restart at 15 us, fall at 19 us (0.8 V)
    decay = np.where(time < 8e-6, up, 0.6 * np.exp(-(time - 8e-6) / 2.4e-6))
    again = ramp(time, 15e-6, 0.2e6)
    vout = pause(time, np.maximum(decay, again), 19e-6, pulse_step)
    write_case(folder, "pulse", time, vout, enable(time, [2e-6, 8e-6, 9e-6]))

    # VIN dip at 8 us, fall at 9 us
    vin = np.where((time > 8e-6) & (time < 19e-6), 2.5, VIN)
    vout = pause(time, up, 9e-6, dip_step)
    write_case(folder, "dip", time, vout, enable(time, [2e-6]), vin)


def figures(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("fall_mv = ")]
    return [float(line.split("=")[1]) for line in lines]


def test_smooth_climbs(tmp_path, capsys):
    good_folder(tmp_path)
    climb.climb(tmp_path)
    assert figures(capsys) == pytest.approx([0, 0, 0], abs=1e-6)


@pytest.mark.parametrize("steps", [(0.005, 0.02, 0.012), (0.02, 0.012, 0.005),
                                   (0.012, 0.005, 0.02)])
def test_each_case_keeps_its_own_fall(tmp_path, capsys, steps):
    good_folder(tmp_path, *steps)
    climb.climb(tmp_path)
    assert figures(capsys) == pytest.approx([1e3 * step for step in steps], rel=1e-3)


def test_pulse_fall_before_half_is_left_out(tmp_path, capsys):
    # The decay after the pulse is 0.6 V deep, and the climb only starts at half of final
    good_folder(tmp_path)
    climb.climb(tmp_path)
    assert max(figures(capsys)) < 1


def test_fall_from_half_starts_at_lowest_point_above_half():
    time = np.arange(0, 20e-6, STEP)
    vout = np.where(time < 5e-6, 0.9, np.minimum(0.8 + (time - 5e-6) * 0.1e6, FINAL))
    vout = pause(time, vout, 7e-6, 0.01)
    fall, _, start, reach = climb.fall_from_half(time, vout, 1e-6, FINAL)
    assert fall == pytest.approx(10, rel=1e-3)
    assert start == pytest.approx(5e-6, abs=2 * STEP)
    assert reach == pytest.approx(6e-6 + (0.98 * FINAL - 0.8) / 0.1e6, rel=1e-3)


def test_pulse_outside_the_climb_refused(tmp_path):
    good_folder(tmp_path)
    time = np.arange(0, LENGTH, STEP)
    vout = ramp(time, 5e-6, 0.2e6)
    write_case(tmp_path, "pulse", time, vout, enable(time, [2e-6, 20e-6, 21e-6]))
    with pytest.raises(MeasureError, match="pulse"):
        climb.climb(tmp_path)


def test_dip_missing_refused(tmp_path):
    good_folder(tmp_path)
    time = np.arange(0, LENGTH, STEP)
    write_case(tmp_path, "dip", time, ramp(time, 5e-6, 0.2e6), enable(time, [2e-6]))
    with pytest.raises(MeasureError, match="dip"):
        climb.climb(tmp_path)


def test_output_up_before_enable_refused(tmp_path):
    good_folder(tmp_path)
    time = np.arange(0, LENGTH, STEP)
    write_case(tmp_path, "start", time, np.full_like(time, FINAL), enable(time, [2e-6]))
    with pytest.raises(MeasureError, match="start"):
        climb.climb(tmp_path)


def test_missing_and_garbled_files_refused(tmp_path):
    good_folder(tmp_path)
    (tmp_path / "climb_dip.txt").unlink()
    with pytest.raises(MeasureError, match="dip"):
        climb.climb(tmp_path)
    good_folder(tmp_path)
    (tmp_path / "climb_start.txt").write_text(" time v(vout) v(en) v(vin)\n 0 0.1 x 3\n")
    with pytest.raises(MeasureError, match="start"):
        climb.climb(tmp_path)
