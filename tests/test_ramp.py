"""Tests of the soft-start ramp measurements."""

import numpy as np
import pytest

from measure import stability, transient
from measure.opcheck import check_op
from measure.stability import loop_gain, margin
from measure.transient import largest_fall_mv, ramp_fall_mv
from measure.wavefile import MeasureError
from synthetic import (GOOD_OP, dip, rc_rise, startup_folder, stability_folder, tian_runs,
                       write_log, write_table, write_values)

TAU = 1e-6


def ramp(points=20001, length=20e-6):
    time = np.linspace(0, length, points)
    return time, rc_rise(time, 1e-6, 1.2, TAU)


def staircase(points=20001, length=20e-6):
    """Rise from 1 us, with flat steps at 0.6 V (2 to 4 us) and 0.9 V (5 to 7 us), 1.2 V from 8 us."""
    time = np.linspace(0, length, points)
    corners = [0, 1e-6, 2e-6, 4e-6, 5e-6, 7e-6, 8e-6, length]
    levels = [0, 0, 0.6, 0.6, 0.9, 0.9, 1.2, 1.2]
    return time, np.interp(time, corners, levels)


# Largest fall

def test_monotonic_ramp_has_no_fall():
    time, vout = ramp()
    fall, _, reach = ramp_fall_mv(time, vout, 1e-6, 1.2)
    assert fall == 0
    assert reach == pytest.approx(-TAU * np.log(0.02), rel=1e-4)


def test_dip_of_known_depth():
    time, vout = staircase()
    vout = vout - dip(time, 3e-6, 0.1e-6, 0.030)
    fall, at, _ = ramp_fall_mv(time, vout, 1e-6, 1.2)
    assert at == pytest.approx(3e-6, abs=0.002e-6)
    assert fall == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.012, 0.025), (0.025, 0.012)])
def test_deepest_of_two_dips(first, second):
    time, vout = staircase()
    vout = vout - dip(time, 3e-6, 0.1e-6, first) - dip(time, 6e-6, 0.1e-6, second)
    fall, at, _ = ramp_fall_mv(time, vout, 1e-6, 1.2)
    assert fall == pytest.approx(1e3 * max(first, second), rel=1e-3)
    assert at == pytest.approx(3e-6 if first > second else 6e-6, abs=0.002e-6)


def test_fall_after_reaching_98_percent_not_counted():
    time, vout = ramp()
    vout = vout - dip(time, 15e-6, 0.1e-6, 0.05)
    assert ramp_fall_mv(time, vout, 1e-6, 1.2)[0] == 0


def test_rising_signal_has_no_fall_and_falling_one_has():
    time = np.linspace(0, 1, 11)
    assert largest_fall_mv(time, time, 0, 1)[0] == 0
    assert largest_fall_mv(time, 1 - time, 0, 1)[0] == pytest.approx(1000)


def test_ramp_that_never_arrives_refused():
    time, vout = ramp()
    with pytest.raises(MeasureError, match="never reaches"):
        ramp_fall_mv(time, 0.5 * vout, 1e-6, 1.2)


def test_startup_prints_ramp_fall(tmp_path, script):
    folder = startup_folder(tmp_path)
    result = script(transient, "startup", folder)
    assert result.code == 0, result.err
    assert result.values("ramp_fall_mv") == [0]


def test_startup_with_dip(tmp_path, script):
    folder = startup_folder(tmp_path)
    table = (folder / "startup.txt").read_text().splitlines()
    time = np.array([float(line.split()[0]) for line in table[1:]])
    vout = np.interp(time, [0, 1e-6, 2e-6, 4e-6, 5e-6, time[-1]], [0, 0, 0.6, 0.6, 1.2, 1.2])
    vout = vout - dip(time, 3e-6, 0.1e-6, 0.02)
    enable = np.clip((time - 1e-6) / 1e-9, 0, 1) * 3.3
    write_table(folder / "startup.txt", "time", {"time": time, "v(vout)": vout, "v(en)": enable})
    result = script(transient, "startup", folder)
    assert result.code == 0, result.err
    assert result.values("ramp_fall_mv") == [pytest.approx(20.0, rel=1e-3)]


def test_startup_garbled_refused(tmp_path, script):
    folder = startup_folder(tmp_path)
    (folder / "startup.txt").write_text("time v(vout) v(en)\n1 2 x\n")
    result = script(transient, "startup", folder)
    assert result.code != 0 and result.figures == []


def test_startup_missing_refused(tmp_path, script):
    folder = startup_folder(tmp_path)
    (folder / "startup.txt").unlink()
    result = script(transient, "startup", folder)
    assert result.code != 0 and result.figures == []


# Operating point of a ramp state

def ramp_op(tmp_path, **changes):
    values = {**GOOD_OP, "vout": 0.4008, "vref": 0.2, **changes}
    path = tmp_path / "op_res_0400.txt"
    write_values(path, values)
    return path


def test_ramp_state_held_to_twice_vref(tmp_path):
    assert check_op(ramp_op(tmp_path), "res_0400", ramp=True)["vout"] == pytest.approx(0.4008)
    with pytest.raises(MeasureError, match="not the regulating state"):
        check_op(ramp_op(tmp_path), "res_0400")


@pytest.mark.parametrize("vout", [0.3915, 0.4085])
def test_ramp_state_outside_two_percent_refused(tmp_path, vout):
    with pytest.raises(MeasureError, match="not the regulating state"):
        check_op(ramp_op(tmp_path, vout=vout), "res_0400", ramp=True)


def test_ramp_state_in_hand_over_refused(tmp_path, capsys):
    with pytest.raises(MeasureError):
        check_op(ramp_op(tmp_path, ss=0.44), "res_0400", ramp=True)
    assert "soft-start device still shares" in capsys.readouterr().out


def test_ramp_state_unbalanced_refused(tmp_path):
    with pytest.raises(MeasureError):
        check_op(ramp_op(tmp_path, iout=1.95e-3), "res_0400", ramp=True)


# Loop gain of ramp states

def open_loop_pole_gain(frequency, dc_gain, pole, second):
    """A loop of its own right-half-plane pole, dc_gain / (s / pole - 1), with a second pole."""
    s = 1j * frequency
    return dc_gain / (s / pole - 1) / (1 + s / second)


def test_right_half_plane_pole_keeps_its_margin():
    frequency = np.logspace(-1, 9, 4001)
    gain = open_loop_pole_gain(frequency, 1e4, 10.0, 1e6)
    crossover, phase_margin = margin(frequency, loop_gain(*tian_runs(frequency, gain, 0.5))[1],
                                     inner_pole=True)
    loop = gain / 1.5
    expected_fc = np.sqrt((1e4 / 1.5 * 10.0) ** 2 / (1 + (1e5 / 1e6) ** 2))
    assert crossover == pytest.approx(expected_fc, rel=0.01)
    expected = 180 + np.degrees(np.angle(loop[np.argmin(abs(frequency - crossover))]))
    assert phase_margin == pytest.approx(expected, abs=0.5)
    assert phase_margin == pytest.approx(180 - 90 - np.degrees(np.arctan(crossover / 1e6)),
                                         abs=0.5)


def test_right_half_plane_pole_refused_outside_ramp_mode():
    frequency = np.logspace(-1, 9, 4001)
    gain = open_loop_pole_gain(frequency, 1e4, 10.0, 1e6)
    with pytest.raises(MeasureError, match="not negative feedback"):
        margin(frequency, loop_gain(*tian_runs(frequency, gain, 0.5))[1])


def test_reversed_loop_gives_negative_margin_in_ramp_mode():
    frequency = np.logspace(-1, 9, 4001)
    gain = -1e3 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 1e7)
    phase_margin = margin(frequency, loop_gain(*tian_runs(frequency, gain, 0.5))[1],
                          inner_pole=True)[1]
    assert phase_margin < 0


def ramp_folder(folder, tags, dc_gain=1000.0):
    stability_folder(folder, tags=tags, dc_gain=dc_gain)
    for tag in tags:
        millivolts = int(tag.split("_")[1])
        write_values(folder / f"op_{tag}.txt",
                     {**GOOD_OP, "vout": millivolts / 1000, "vref": millivolts / 2000})
    (folder / "loads.txt").unlink()
    write_values(folder / "states.txt", {"states": len(tags)})
    return folder


def test_ramp_states_sorted(tmp_path, script):
    tags = ["cur_0100", "res_1150", "res_0100", "cur_1150"]
    ramp_folder(tmp_path, tags)
    result = script(stability, "ramp", tmp_path)
    assert result.code == 0, result.err
    assert "ramp states res_0100, res_1150, cur_0100, cur_1150" in result.out
    assert len(result.values("pm_deg")) == 4


@pytest.mark.parametrize("low_first", [True, False])
def test_each_ramp_state_keeps_its_margin(tmp_path, script, low_first):
    frequency = np.logspace(0, 9, 181)
    seconds = (3e5, 3e7) if low_first else (3e7, 3e5)
    for tag, second in zip(["res_0100", "res_0150"], seconds):
        gain = 1e3 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / second)
        run_v, run_i = tian_runs(frequency, gain, 0.5)
        write_table(tmp_path / f"tian_{tag}_v.txt", "frequency", run_v)
        write_table(tmp_path / f"tian_{tag}_i.txt", "frequency", run_i)
        millivolts = int(tag.split("_")[1])
        write_values(tmp_path / f"op_{tag}.txt",
                     {**GOOD_OP, "vout": millivolts / 1000, "vref": millivolts / 2000})
    write_values(tmp_path / "states.txt", {"states": 2})
    write_log(tmp_path, ["res_0100", "res_0150"])
    result = script(stability, "ramp", tmp_path)
    assert result.code == 0, result.err
    expected = []
    for second in seconds:
        fine = np.logspace(0, 9, 90001)
        loop = 1e3 / 1.5 / (1 + 1j * fine / 1e3) / (1 + 1j * fine / second)
        k = np.flatnonzero(abs(loop) < 1)[0]
        expected.append(180 + np.degrees(np.angle(loop[k])))
    assert result.values("pm_deg") == [pytest.approx(value, abs=0.3) for value in expected]
    assert abs(expected[0] - expected[1]) > 30


def test_ramp_state_off_target_refused(tmp_path, script):
    ramp_folder(tmp_path, ["res_0100", "res_0400"])
    write_values(tmp_path / "op_res_0400.txt", {**GOOD_OP, "vout": 0.42, "vref": 0.2})
    result = script(stability, "ramp", tmp_path)
    assert result.code != 0
    assert "no phase margin for res_0400" in result.err


def test_ramp_count_checked(tmp_path, script):
    ramp_folder(tmp_path, ["res_0100", "res_0150"])
    write_values(tmp_path / "states.txt", {"states": 44})
    result = script(stability, "ramp", tmp_path)
    assert result.code != 0 and result.figures == []
    assert "ran 44 states and 2 have files" in result.err


@pytest.mark.parametrize("tag", ["res_100", "volt_0100", "res_01000"])
def test_bad_ramp_tag_refused(tmp_path, script, tag):
    ramp_folder(tmp_path, ["res_0100"])
    stability_folder(tmp_path, tags=[tag])
    write_values(tmp_path / "states.txt", {"states": 2})
    result = script(stability, "ramp", tmp_path)
    assert result.code != 0 and result.figures == []


def test_ramp_mode_needs_a_folder(script):
    result = script(stability, "ramp")
    assert result.code != 0 and result.figures == []


# States that came through the transient fallback

def ramp_states_with_log(folder, tags, fallen, state=None):
    ramp_folder(folder, tags)
    for tag in tags:
        millivolts = int(tag.split("_")[1])
        write_values(folder / f"op_{tag}.txt",
                     {**GOOD_OP, "vout": millivolts / 1000, "vref": millivolts / 2000,
                      "run": 3.3, "ok": 3.3, "bias": 2.3, **(state or {}).get(tag, {})})
    write_log(folder, tags, fallen)
    return folder


def test_fallback_count_printed(tmp_path, script):
    tags = ["res_0100", "res_0150", "res_0200", "cur_0100"]
    ramp_states_with_log(tmp_path, tags, [])
    result = script(stability, "ramp", tmp_path)
    assert result.code == 0, result.err
    assert "0 of 4 states came through ngspice's transient fallback" in result.out


def test_fallback_state_beside_its_neighbours(tmp_path, script):
    tags = ["res_0100", "res_0150", "res_0200", "cur_0100", "cur_0150"]
    ramp_states_with_log(tmp_path, tags, ["res_0200", "cur_0100"],
                         {"res_0200": {"bias": 2.25}})
    result = script(stability, "ramp", tmp_path)
    assert result.code == 0, result.err
    assert "2 of 5 states came through ngspice's transient fallback: res_0200, cur_0100" in result.out
    lines = result.out.splitlines()
    first = lines.index("fallback res_0200 beside its neighbours:")
    # Only neighbours of the same load stand beside a state
    assert [line.split(":")[0].strip() for line in lines[first + 1:first + 3]] == \
        ["res_0150", "res_0200 (fallback)"]
    assert "pbias 2.2500 V" in lines[first + 2]
    second = lines.index("fallback cur_0100 beside its neighbours:")
    assert [line.split(":")[0].strip() for line in lines[second + 1:second + 3]] == \
        ["cur_0100 (fallback)", "cur_0150"]


def test_fallback_state_without_its_run_state_refused(tmp_path, script):
    tags = ["res_0100", "res_0150"]
    ramp_states_with_log(tmp_path, tags, ["res_0150"])
    write_values(tmp_path / "op_res_0100.txt", {**GOOD_OP, "vout": 0.1, "vref": 0.05})
    result = script(stability, "ramp", tmp_path)
    assert result.code != 0 and result.figures == []
    assert "no value for run" in result.err


def test_missing_log_refused(tmp_path, script):
    ramp_folder(tmp_path, ["res_0100", "res_0150"])
    (tmp_path / "run.log").unlink()
    result = script(stability, "ramp", tmp_path)
    assert result.code != 0 and result.figures == []
    assert "run.log is missing" in result.err
