"""Tests of the undervoltage thresholds and the EN pulse case of vin_ramp."""

import numpy as np
import pytest

from measure import transient
from measure.transient import undervoltage_thresholds
from measure.wavefile import MeasureError
from measure.transient import dip_minimum
from synthetic import (FOLLOWER_STRESS, SHALLOW_DIP_LOWEST, VIN_RAMP_PEAKS, follower_nodes,
                       triangle, triangle_time, vin_ramp_folder, write_table, write_values)


def thresholds(columns):
    return undervoltage_thresholds(columns["time"], columns["v(vin)"], columns["v(x1.xloop.ok)"])


# Thresholds from a synthetic triangle

@pytest.mark.parametrize("rise, fall", [(2.3, 2.1), (2.45, 1.95), (2.1, 2.3)],
                         ids=["usual", "wide", "reversed"])
def test_both_edges_in_place(rise, fall):
    rise_found, fall_found, fall_at = thresholds(triangle(rise, fall))
    assert rise_found == pytest.approx(rise, abs=1e-4)
    assert fall_found == pytest.approx(fall, abs=1e-4)
    assert fall_at == pytest.approx(triangle_time(fall, falling=True), abs=1e-9)


def test_low_supply_glitch_ignored():
    # Logic at VIN below 1 V may copy VIN; only the edges at 1 V and above count
    columns = triangle(2.3, 2.1)
    low = columns["v(vin)"] < 0.8
    columns["v(x1.xloop.ok)"] = np.where(low, columns["v(vin)"], columns["v(x1.xloop.ok)"])
    rise, fall, _ = thresholds(columns)
    assert (rise, fall) == (pytest.approx(2.3, abs=1e-4), pytest.approx(2.1, abs=1e-4))


def test_ok_never_rises():
    columns = triangle(2.3, 2.1)
    columns["v(x1.xloop.ok)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="rises 0 and falls 0 times"):
        thresholds(columns)


def test_ok_stays_high():
    # The triangle ends at 1.0 V, above a falling threshold of 0.9 V
    with pytest.raises(MeasureError, match="rises 1 and falls 0 times"):
        thresholds(triangle(2.3, 0.9))


def test_ok_chatters():
    columns = triangle(2.3, 2.1)
    time = columns["time"]
    gap = (time > 250e-6) & (time < 251e-6)
    columns["v(x1.xloop.ok)"] = np.where(gap, 0.0, columns["v(x1.xloop.ok)"])
    with pytest.raises(MeasureError, match="rises 2 and falls 2 times"):
        thresholds(columns)


def test_ok_high_only_on_the_way_down():
    # ok rises and falls while VIN falls, so neither edge is a threshold of the ramp up
    columns = triangle(2.3, 2.1)
    time = columns["time"]
    window = (time > triangle_time(2.8, falling=True)) & (time < triangle_time(2.2, falling=True))
    columns["v(x1.xloop.ok)"] = np.where(window, columns["v(vin)"], 0.0)
    with pytest.raises(MeasureError, match="does not lie between them"):
        thresholds(columns)


# Testbench script

def test_vin_ramp_figures(tmp_path, script):
    result = script(transient, "vin_ramp", vin_ramp_folder(tmp_path, rise=2.35, fall=2.05))
    assert result.code == 0, result.err
    assert result.values("vout_peak_v") == [pytest.approx(peak, abs=1e-4)
                                            for tag, peak in VIN_RAMP_PEAKS.items()
                                            if not tag.startswith("fast")]
    assert result.values("fast_peak_v") == [pytest.approx(peak, abs=1e-4)
                                            for tag, peak in VIN_RAMP_PEAKS.items()
                                            if tag.startswith("fast")]
    assert len(result.values("settle_us")) == len(VIN_RAMP_PEAKS)
    assert result.values("uvlo_rise_v") == [pytest.approx(2.35, abs=1e-4)]
    assert result.values("uvlo_fall_v") == [pytest.approx(2.05, abs=1e-4)]

    assert result.values("fast_dip_min_v") == [pytest.approx(SHALLOW_DIP_LOWEST, abs=1e-4)]
    cases = [tag for tag in VIN_RAMP_PEAKS if tag != "enpulse"] + ["enpulse", "triangle"]
    assert result.values("follower_vgs_max_v") == [
        pytest.approx(FOLLOWER_STRESS[tag][0], abs=1e-4) for tag in cases]
    assert result.values("follower_vgd_max_v") == [
        pytest.approx(abs(FOLLOWER_STRESS[tag][1]), abs=1e-4) for tag in cases]

    # vout falls by 0.1 V for each volt of VIN below 3.3 V, taken 1 us before the fall
    before = 2.05 + 2.3 / 300
    assert result.values("uvlo_fall_vout_v") == [pytest.approx(1.2 - 0.1 * (3.3 - before),
                                                               abs=1e-5)]


@pytest.mark.parametrize("name", ["vin_ramp_triangle.txt", "vin_ramp_enpulse.txt",
                                  "ten_enpulse.txt", "vin_ramp_dip2v5.txt", "t3v0_dip1v0.txt",
                                  "vin_ramp_fast0.txt", "t3v0_fast2v5.txt"])
def test_missing_case_gives_no_figure(tmp_path, script, name):
    vin_ramp_folder(tmp_path)
    (tmp_path / name).unlink()
    result = script(transient, "vin_ramp", tmp_path)
    assert result.code != 0 and result.figures == []
    assert "is missing" in result.out


def test_garbled_triangle(tmp_path, script):
    vin_ramp_folder(tmp_path)
    path = tmp_path / "vin_ramp_triangle.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = script(transient, "vin_ramp", tmp_path)
    assert result.code != 0 and result.figures == []
    assert "not a number" in result.out


def test_triangle_without_ok(tmp_path, script):
    vin_ramp_folder(tmp_path)
    columns = triangle(2.3, 2.1)
    del columns["v(x1.xloop.ok)"]
    write_table(tmp_path / "vin_ramp_triangle.txt", "time", columns)
    result = script(transient, "vin_ramp", tmp_path)
    assert result.code != 0 and result.figures == []
    assert "no column v(x1.xloop.ok)" in result.out


@pytest.mark.parametrize("edge_us", [5.0, 9.5, 30.0], ids=["before", "while low", "after"])
def test_pulse_time_off_the_edge(tmp_path, script, edge_us):
    vin_ramp_folder(tmp_path)
    write_values(tmp_path / "ten_enpulse.txt", {"t_us": edge_us})
    result = script(transient, "vin_ramp", tmp_path)
    assert result.code != 0 and result.figures == []
    assert "not its rising edge" in result.out


def test_pulse_settling_from_edge(tmp_path, script):
    # With no bump, settling counts from the EN edge at 10 us: 1 us ln(50) for 2%
    vin_ramp_folder(tmp_path)
    path = tmp_path / "vin_ramp_enpulse.txt"
    time = np.linspace(0, 40e-6, 4001)
    enable = 3.3 * (1 - np.clip((time - 8.95e-6) / 0.1e-6, 0, 1)
                    + np.clip((time - 9.95e-6) / 0.1e-6, 0, 1))
    vout = 1.2 * (1 - np.exp(-np.maximum(time - 10e-6, 0) / 1e-6))
    vin = np.full_like(time, 3.3)
    write_table(path, "time", {"time": time, "v(vin)": vin, "v(vout)": vout, "v(en)": enable,
                               **follower_nodes(time, vin, "enpulse")})
    result = script(transient, "vin_ramp", tmp_path)
    assert result.code == 0, result.err
    assert result.values("settle_us")[-1] == pytest.approx(np.log(50), rel=1e-3)
    assert result.values("vout_peak_v")[-1] == pytest.approx(1.2, abs=1e-4)


# Lowest output in the shallow dip

@pytest.mark.parametrize("before, during", [(1.10, 1.15), (1.15, 1.10)],
                         ids=["lower before", "lower during"])
def test_dip_minimum_counts_from_the_dip(before, during):
    time = np.linspace(0, 40e-6, 4001)
    vin = 3.3 - 0.8 * ((time >= 20e-6) & (time < 30e-6))
    vout = 1.2 - (1.2 - before) * (np.abs(time - 5e-6) < 0.1e-6) \
        - (1.2 - during) * (np.abs(time - 25e-6) < 0.1e-6)
    lowest, start, at = dip_minimum(time, vin, vout)
    assert lowest == pytest.approx(during)
    assert start == pytest.approx(20e-6, abs=1e-8)
    assert at == pytest.approx(25e-6, abs=0.2e-6)


def test_dip_minimum_needs_a_dip():
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(MeasureError, match="never falls"):
        dip_minimum(time, np.full_like(time, 3.3), np.full_like(time, 1.2))


@pytest.mark.parametrize("column", ["v(x1.xloop.xpass.vf)", "v(x1.xloop.vq)"])
def test_missing_follower_node_gives_no_figure(tmp_path, script, column):
    vin_ramp_folder(tmp_path)
    path = tmp_path / "vin_ramp_dip2v0.txt"
    time = np.linspace(0, 40e-6, 401)
    columns = {"time": time, "v(vin)": np.full_like(time, 3.3), "v(vout)": np.full_like(time, 1.2),
               "v(x1.xloop.xpass.vf)": np.full_like(time, 3.3),
               "v(x1.xloop.vq)": np.full_like(time, 2.0)}
    del columns[column]
    write_table(path, "time", columns)
    result = script(transient, "vin_ramp", tmp_path)
    assert result.code != 0 and result.figures == []
    assert f"no column {column}" in result.out
