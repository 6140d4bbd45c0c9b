"""Tests of the short, overload and limit measurements."""

import numpy as np
import pytest

from measure import overload
from measure.wavefile import MeasureError
from synthetic import write_raw, write_table

ON, OFF, END = 30e-6, 40e-6, 70e-6
BASE_LOAD = 2e-3
OWN_DRAW = 0.15e-3


def case_waves(current, peak, settle, final=1.2, on=ON, off=OFF, end=END):
    """VOUT near 0 during the added load, a bump to peak after release and a settle to final.

    The bump decays so that VOUT enters 2% of final exactly settle after the release. VIN
    supplies the base load, the IP's own draw and the added load.
    """
    time = np.linspace(0, end, 14001)
    switch = np.where((time >= on) & ((off is None) | (time < (off or end))), 1.0, 0.0)
    added = np.where(switch > 0.5, current, 0.0)
    vout = np.full_like(time, final)
    held = switch > 0.5
    vout[held] = 0.005
    if off is not None:
        # Hold VOUT low on the first sample after the short, where the release is seen
        release = int(np.argmax(time >= off))
        vout[release] = 0.005
        after = np.arange(len(time)) > release
        band = 0.02 * final
        # Linear fall from peak to the band edge at off + settle, flat at final after
        slope = (peak - (final + band)) / settle
        top = time[release + 1]
        rising = after & (time < top + settle)
        vout[rising] = peak - slope * (time[rising] - top)
        vout[after & (time >= top + settle)] = final
    supply = -(BASE_LOAD + OWN_DRAW + added)
    return {"time": time, "v(vout)": vout, "i(vadd)": added, "v(nswitch)": switch,
            "i(vsupply)": supply}


def climb(columns, dips=(), length=8e-6, final=1.2):
    """VOUT climbing from the release at a steady slope to final, with sharp falls of known depth.

    Each dip is (time after the release, depth): VOUT falls by depth within 10 ns there and
    climbs on at the same slope. The times lie on the 5 ns grid, so the sampled falls are exact.
    """
    slope = final / length
    corners, levels = [OFF], [0.005]
    now, level = OFF, 0.005
    for at, depth in dips:
        level += slope * (OFF + at - now)
        now = OFF + at
        corners += [now, now + 10e-9]
        levels += [level, level - depth]
        now, level = now + 10e-9, level - depth
    corners.append(now + (final - level) / slope)
    levels.append(final)
    time = columns["time"]
    after = time >= OFF
    columns["v(vout)"][after] = np.interp(time[after], corners, levels)
    return columns


def held_waves(current, level, ripple, period=1e-6):
    columns = case_waves(current, 0, 1, off=None, end=60e-6)
    time = columns["time"]
    held = columns["v(nswitch)"] > 0.5
    columns["v(vout)"][held] = level + 0.5 * ripple * np.sin(2 * np.pi * time[held] / period)
    return columns


def ramp_waves(onset, base=2e-3, top=8e-3, level=1.2):
    """A load ramped from base to top over 30 to 130 us, with VOUT falling once the load passes onset."""
    time = np.linspace(0, 130e-6, 13001)
    switch = np.clip((time - 30e-6) / 100e-6, 0, 1)
    load = base + (top - base) * switch
    vout = np.where(load < onset, level, level - 10 * (load - onset))
    added = load - base
    return {"time": time, "v(vout)": vout, "i(vadd)": added, "v(nswitch)": switch,
            "i(vbase)": np.full_like(time, base)}


DECK = """synthetic overload deck
x1 vin vout 0 top
.control
tran 1n 70u
.endc
"""
CELLS = """* cells
.subckt top vin vout vss
xlimit vin vout gate nx vss lim
xpass vout gate nx pass
xmpass vout gate vin vin sg13_hv_pmos w=10u l=0.5u
.ends top
.subckt pass vq gate nx
xmsense nx gate vq vq sg13_hv_pmos w=1u l=0.5u
xmreplica nrep gate vq vq sg13_hv_pmos w=1u l=0.5u
.ends pass
.subckt lim vin vq gate nx vss
xmexcess nx nx vss vss sg13_hv_nmos w=1u l=2u
.ends lim
"""


def stress_nodes(time, gate_low=1.0, nx_high=0.6):
    """Nodes of the synthetic deck: the limit's gate dips to gate_low and nx rises to nx_high."""
    dip = np.exp(-((time - 31e-6) / 0.2e-6) ** 2)
    return {"time": time, "v(vin)": np.full_like(time, 3.3),
            "v(vout)": np.full_like(time, 2.0),
            "v(x1.gate)": 1.2 - (1.2 - gate_low) * dip,
            "v(x1.nx)": 0.05 + (nx_high - 0.05) * dip}


def write_folder(folder, cases, nodes=None):
    for tag, columns in cases.items():
        write_table(folder / f"overload_{tag}.txt", "time", columns)
    time = cases.get("short", case_waves(5e-3, 1.25, 6e-6))["time"]
    write_raw(folder / "overload_short_nodes.raw", nodes or stress_nodes(time))
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)


def good_cases(short=5e-3, light=4e-3, peaks=(1.25, 1.23, 1.30), settles=(6e-6, 8e-6, 4e-6),
               ripple=2e-3, onset=4.5e-3):
    return {"short": case_waves(short, peaks[0], settles[0]),
            "short_light": case_waves(light, peaks[1], settles[1]),
            "step": case_waves(20e-3, peaks[2], settles[2]),
            "limit": held_waves(4e-3, 0.4, ripple),
            "ramp": ramp_waves(onset)}


def figures(capsys):
    out = capsys.readouterr().out
    found = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


# Known answers

def test_known_figures(tmp_path, capsys):
    write_folder(tmp_path, good_cases())
    overload.overload(tmp_path)
    found = figures(capsys)
    assert found["short_ma"] == pytest.approx([5.0, 4.0], rel=1e-3)
    assert found["release_peak_v"] == pytest.approx([1.25, 1.23], abs=1e-4)
    assert found["release_settle_us"] == pytest.approx([6.0, 8.0, 4.0], abs=0.02)
    assert found["step_peak_v"] == pytest.approx([1.30], abs=1e-4)
    assert found["limit_pp_mv"] == pytest.approx([2.0], rel=0.01)
    assert found["limit_ma"] == pytest.approx([4.0], rel=1e-3)
    # 1% of 1.2 V at 10 ohm per mA of load past the onset
    assert found["onset_ma"] == pytest.approx([4.5 + 1.2], rel=2e-3)
    # xmsense: gate 1.0 V against vq 2.0 V, and against nx at 0.6 V; the pass device is not counted
    assert found["limit_vgs_max_v"] == pytest.approx([1.0], abs=1e-3)
    assert found["limit_vgd_max_v"] == pytest.approx([1.15], abs=1e-3)
    # VIN carries the base load and the IP's own draw besides the short
    assert found["short_input_ma"] == pytest.approx([7.15, 6.15], rel=1e-3)
    assert found["recovery_fall_mv"] == [0, 0]


@pytest.mark.parametrize("onset", [3.2e-3, 6.4e-3])
def test_onset_follows_the_knee(tmp_path, capsys, onset):
    write_folder(tmp_path, good_cases(onset=onset))
    overload.overload(tmp_path)
    assert figures(capsys)["onset_ma"] == pytest.approx([onset * 1e3 + 1.2], rel=2e-3)


def test_ramp_without_fall_fails(tmp_path):
    write_folder(tmp_path, good_cases(onset=20e-3))
    with pytest.raises(MeasureError, match="ramp"):
        overload.overload(tmp_path)


@pytest.mark.parametrize("order", [(5e-3, 4e-3), (4e-3, 5e-3)], ids=["heavy first", "light first"])
def test_each_load_keeps_its_current(tmp_path, capsys, order):
    write_folder(tmp_path, good_cases(short=order[0], light=order[1]))
    overload.overload(tmp_path)
    assert figures(capsys)["short_ma"] == pytest.approx([order[0] * 1e3, order[1] * 1e3],
                                                         rel=1e-3)


def test_first_microsecond_left_out(tmp_path, capsys):
    # A 100 mA spike in the first 0.5 us of the short must not reach the mean
    cases = good_cases()
    time = cases["short"]["time"]
    spike = (time >= ON) & (time < ON + 0.5e-6)
    cases["short"]["i(vadd)"][spike] = 0.1
    write_folder(tmp_path, cases)
    overload.overload(tmp_path)
    assert figures(capsys)["short_ma"][0] == pytest.approx(5.0, rel=1e-3)


def test_undershoot_is_no_peak(tmp_path, capsys):
    # VOUT that comes back from below never peaks above its final value
    cases = good_cases()
    columns = cases["short"]
    after = columns["time"] >= OFF
    columns["v(vout)"][after] = 1.2 - 1.195 * np.exp(-(columns["time"][after] - OFF) / 1e-6)
    write_folder(tmp_path, cases)
    overload.overload(tmp_path)
    assert figures(capsys)["release_peak_v"][0] == pytest.approx(1.2, abs=1e-4)


# Inputs that must fail

def test_missing_case_fails(tmp_path):
    cases = good_cases()
    del cases["step"]
    write_folder(tmp_path, cases)
    with pytest.raises(MeasureError, match="step"):
        overload.overload(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_folder(tmp_path, good_cases())
    path = tmp_path / "overload_short.txt"
    path.write_text(path.read_text().replace("e-0", "e-x", 5))
    with pytest.raises(MeasureError):
        overload.overload(tmp_path)


def test_never_released_fails(tmp_path):
    cases = good_cases()
    cases["short"] = case_waves(5e-3, 1.25, 6e-6, off=None)
    write_folder(tmp_path, cases)
    with pytest.raises(MeasureError, match="short"):
        overload.overload(tmp_path)


def test_released_limit_fails(tmp_path):
    cases = good_cases()
    cases["limit"] = case_waves(4e-3, 1.2, 4e-6, end=60e-6)
    write_folder(tmp_path, cases)
    with pytest.raises(MeasureError, match="limit"):
        overload.overload(tmp_path)


def test_switch_starting_high_fails(tmp_path):
    cases = good_cases()
    cases["short"]["v(nswitch)"] = 1.0 - cases["short"]["v(nswitch)"]
    write_folder(tmp_path, cases)
    with pytest.raises(MeasureError, match="short"):
        overload.overload(tmp_path)


def test_not_settled_fails(tmp_path):
    cases = good_cases()
    columns = cases["step"]
    columns["v(vout)"] = columns["v(vout)"] + 0.05 * np.sin(2 * np.pi * columns["time"] / 2e-6)
    write_folder(tmp_path, cases)
    with pytest.raises(MeasureError, match="step"):
        overload.overload(tmp_path)


def test_reversed_current_fails(tmp_path):
    cases = good_cases()
    cases["short_light"]["i(vadd)"] = -cases["short_light"]["i(vadd)"]
    write_folder(tmp_path, cases)
    with pytest.raises(MeasureError, match="short_light"):
        overload.overload(tmp_path)


@pytest.mark.parametrize("gate_low, nx_high, vgs, vgd", [(0.2, 0.6, 1.8, 1.15), (1.0, 1.9, 1.9, 1.15)],
                         ids=["replica worst", "diode worst"])
def test_stress_picks_the_worst_device(tmp_path, capsys, gate_low, nx_high, vgs, vgd):
    cases = good_cases()
    nodes = stress_nodes(cases["short"]["time"], gate_low, nx_high)
    write_folder(tmp_path, cases, nodes)
    overload.overload(tmp_path)
    found = figures(capsys)
    assert found["limit_vgs_max_v"] == pytest.approx([vgs], abs=1e-3)
    assert found["limit_vgd_max_v"] == pytest.approx([max(vgd, abs(gate_low - nx_high))], abs=1e-3)


def test_sense_replica_found_by_its_net(tmp_path, capsys):
    # Extraction renames the replica and may give its drain as its source
    cases = good_cases()
    write_folder(tmp_path, cases, stress_nodes(cases["short"]["time"], gate_low=0.2))
    cells = CELLS.replace("xmsense nx gate vq vq", "x7 vq gate nx vq")
    (tmp_path / "cells.spice").write_text(cells)
    overload.overload(tmp_path)
    assert "on x1.xpass.x7" in capsys.readouterr().out


def test_stress_without_limit_devices_fails(tmp_path):
    write_folder(tmp_path, good_cases())
    cells = CELLS.replace("xlimit", "xother").replace("xmsense nx", "xmother nsense")
    (tmp_path / "cells.spice").write_text(cells)
    with pytest.raises(MeasureError, match="stress"):
        overload.overload(tmp_path)


def test_stress_node_missing_fails(tmp_path):
    cases = good_cases()
    nodes = stress_nodes(cases["short"]["time"])
    del nodes["v(x1.nx)"]
    write_folder(tmp_path, cases, nodes)
    with pytest.raises(MeasureError, match="stress"):
        overload.overload(tmp_path)


# Windows of each figure

def test_limit_entry_left_out(tmp_path, capsys):
    # A ring in the first 5 us after the load is added counts neither in the swing nor the current
    cases = good_cases(ripple=0.0)
    columns = cases["limit"]
    entry = (columns["time"] >= ON) & (columns["time"] < ON + 4e-6)
    columns["v(vout)"][entry] += 0.2 * np.sin(2 * np.pi * columns["time"][entry] / 1e-6)
    columns["i(vadd)"][entry] = 20e-3
    write_folder(tmp_path, cases)
    overload.overload(tmp_path)
    found = figures(capsys)
    assert found["limit_pp_mv"] == pytest.approx([0.0], abs=1e-6)
    assert found["limit_ma"] == pytest.approx([4.0], rel=1e-3)


def test_peak_only_after_the_release(tmp_path, capsys):
    # VOUT higher before the short than anywhere after its release does not count
    cases = good_cases()
    columns = cases["short"]
    columns["v(vout)"][columns["time"] < ON] = 1.28
    write_folder(tmp_path, cases)
    overload.overload(tmp_path)
    assert figures(capsys)["release_peak_v"][0] == pytest.approx(1.25, abs=1e-4)


def test_final_value_over_the_last_window(tmp_path, capsys):
    # A step inside the band on the last sample alone moves neither the final value nor the
    # settling, as it would if the last sample were taken as the final value
    cases = good_cases()
    cases["short"]["v(vout)"][-1] = 1.22
    write_folder(tmp_path, cases)
    overload.overload(tmp_path)
    assert figures(capsys)["release_settle_us"][0] == pytest.approx(6.0, abs=0.02)


# Input current during the short

@pytest.mark.parametrize("order", [(5e-3, 4e-3), (4e-3, 5e-3)], ids=["heavy first", "light first"])
def test_each_short_keeps_its_input_current(tmp_path, capsys, order):
    write_folder(tmp_path, good_cases(short=order[0], light=order[1]))
    overload.overload(tmp_path)
    expected = [(current + BASE_LOAD + OWN_DRAW) * 1e3 for current in order]
    assert figures(capsys)["short_input_ma"] == pytest.approx(expected, rel=1e-3)


def test_input_current_has_its_sign(tmp_path, capsys):
    # vsupply's branch current is negative while it delivers, so a sign slip halves nothing but
    # flips the figure
    write_folder(tmp_path, good_cases())
    overload.overload(tmp_path)
    assert all(value > 0 for value in figures(capsys)["short_input_ma"])


def test_input_current_after_the_first_microsecond(tmp_path, capsys):
    cases = good_cases()
    columns = cases["short"]
    entry = (columns["time"] >= ON) & (columns["time"] < ON + 0.5e-6)
    columns["i(vsupply)"][entry] = -0.1
    write_folder(tmp_path, cases)
    overload.overload(tmp_path)
    assert figures(capsys)["short_input_ma"][0] == pytest.approx(7.15, rel=1e-3)


# Largest fall in the climb after the release

def test_smooth_climb_has_no_fall(tmp_path, capsys):
    cases = good_cases()
    climb(cases["short"])
    climb(cases["short_light"], length=12e-6)
    write_folder(tmp_path, cases)
    overload.overload(tmp_path)
    assert figures(capsys)["recovery_fall_mv"] == [0, 0]


def test_known_staircase(tmp_path, capsys):
    # Four falls in the climb, as the bypass toggling gives at light load; the deepest counts
    cases = good_cases()
    climb(cases["short_light"], dips=[(4e-6, 0.012), (5e-6, 0.020), (6e-6, 0.035), (7e-6, 0.015)])
    write_folder(tmp_path, cases)
    overload.overload(tmp_path)
    assert figures(capsys)["recovery_fall_mv"] == [0, pytest.approx(35.0, abs=1e-6)]


@pytest.mark.parametrize("first, second", [(0.020, 0.035), (0.035, 0.020)])
def test_deepest_fall_either_order(tmp_path, capsys, first, second):
    cases = good_cases()
    climb(cases["short"], dips=[(5e-6, first), (7e-6, second)])
    write_folder(tmp_path, cases)
    overload.overload(tmp_path)
    found = figures(capsys)["recovery_fall_mv"]
    assert found == [pytest.approx(35.0, abs=1e-6), 0]


@pytest.mark.parametrize("order", [(0.030, 0.010), (0.010, 0.030)], ids=["short worse", "light worse"])
def test_each_short_keeps_its_fall(tmp_path, capsys, order):
    cases = good_cases()
    climb(cases["short"], dips=[(6e-6, order[0])])
    climb(cases["short_light"], dips=[(6e-6, order[1])])
    write_folder(tmp_path, cases)
    overload.overload(tmp_path)
    assert figures(capsys)["recovery_fall_mv"] == [pytest.approx(1e3 * depth, abs=1e-6)
                                                   for depth in order]


def test_falls_outside_the_climb_not_counted(tmp_path, capsys):
    # A fall below half of the final value and one after 98% of it lie outside the window
    cases = good_cases()
    columns = climb(cases["short"], dips=[(2e-6, 0.050)])
    late = columns["time"] > OFF + 12e-6
    columns["v(vout)"][late] -= 0.015 * np.exp(-((columns["time"][late] - OFF - 14e-6) / 0.2e-6) ** 2)
    write_folder(tmp_path, cases)
    overload.overload(tmp_path)
    assert figures(capsys)["recovery_fall_mv"][0] == 0


def test_climb_that_never_reaches_98_percent_fails():
    time = np.linspace(0, 20e-6, 4001)
    vout = np.clip((time - 2e-6) / 8e-6, 0, 1) * 1.15
    with pytest.raises(MeasureError, match="never reaches"):
        overload.recovery_fall_mv(time, vout, 2e-6, 1.2)


def test_short_that_never_recovers_fails(tmp_path):
    cases = good_cases()
    columns = cases["short_light"]
    columns["v(vout)"][columns["time"] >= OFF] = 0.005
    write_folder(tmp_path, cases)
    with pytest.raises(MeasureError, match="short_light"):
        overload.overload(tmp_path)


def test_output_high_at_the_release_fails(tmp_path):
    # A short that never pulled VOUT down leaves no climb to judge
    cases = good_cases()
    columns = cases["short"]
    columns["v(vout)"][columns["time"] >= ON] = 1.2
    write_folder(tmp_path, cases)
    with pytest.raises(MeasureError, match="short"):
        overload.overload(tmp_path)


@pytest.mark.parametrize("column", ["i(vsupply)", "v(vout)"])
def test_garbled_short_fails(tmp_path, column):
    write_folder(tmp_path, good_cases())
    path = tmp_path / "overload_short_light.txt"
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    fields = lines[9000].split()
    fields[index] = "1.2.3e-0x"
    lines[9000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="short_light"):
        overload.overload(tmp_path)


def test_missing_input_current_fails(tmp_path):
    cases = good_cases()
    del cases["short"]["i(vsupply)"]
    write_folder(tmp_path, cases)
    with pytest.raises(MeasureError, match="short"):
        overload.overload(tmp_path)


# Short deck of the mismatch samples

def mismatch_folder(folder, short=5e-3, onset=4.5e-3, level=1.2):
    """The short and the ramp of the mismatch deck, from 5 us, with VOUT at level before them."""
    columns = case_waves(short, 1.25, 0.5e-6, on=5e-6, off=15e-6, end=16e-6)
    columns["v(vout)"][columns["time"] < 5e-6] = level
    write_table(folder / "limit_mismatch_short.txt", "time", columns)
    ramp = ramp_waves(onset, top=20e-3, level=level)
    time = ramp["time"] - 25e-6
    keep = (time >= 0) & (time <= 61e-6)
    write_table(folder / "limit_mismatch_ramp.txt", "time",
                {name: (time if name == "time" else values)[keep] for name, values in ramp.items()})
    return folder


@pytest.mark.parametrize("short, onset", [(5e-3, 3.2e-3), (4e-3, 6.4e-3)])
def test_mismatch_figures(tmp_path, script, short, onset):
    result = script(overload, "mismatch", mismatch_folder(tmp_path, short, onset))
    assert result.code == 0, result.err
    assert result.values("short_ma") == [pytest.approx(short * 1e3, rel=1e-3)]
    assert result.values("onset_ma") == [pytest.approx(onset * 1e3 + 1.2, rel=2e-3)]


def test_mismatch_start_off_regulation_fails(tmp_path, script):
    # A fallback that ended inside the soft-start leaves VOUT low before the short
    result = script(overload, "mismatch", mismatch_folder(tmp_path, level=1.1))
    assert result.code != 0 and result.figures == []
    assert "before the added load" in result.err


@pytest.mark.parametrize("name", ["limit_mismatch_short.txt", "limit_mismatch_ramp.txt"])
def test_mismatch_missing_case_fails(tmp_path, script, name):
    mismatch_folder(tmp_path)
    (tmp_path / name).unlink()
    result = script(overload, "mismatch", tmp_path)
    assert result.code != 0 and result.figures == []
    assert "is missing" in result.err


def test_mismatch_garbled_fails(tmp_path, script):
    mismatch_folder(tmp_path)
    path = tmp_path / "limit_mismatch_short.txt"
    path.write_text(path.read_text().replace("e-0", "e-x", 5))
    result = script(overload, "mismatch", tmp_path)
    assert result.code != 0 and result.figures == []


@pytest.mark.parametrize("arguments", [[], ["other", "folder"], ["mismatch", "a", "b"]])
def test_usage(script, arguments):
    result = script(overload, *arguments)
    assert result.code != 0 and result.figures == []
    assert "usage" in result.err
