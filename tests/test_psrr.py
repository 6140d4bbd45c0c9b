"""Supply rejection measurement."""

import math

import numpy as np
import pytest

from measure import psrr
from synthetic import GOOD_OP, LIGHT_OP, write_table, write_values

POLE = 1 / (2 * math.pi * 900.0 * 1e-9)
FULL_100K = 20.0 + 10 * math.log10(1 + (1e5 / POLE) ** 2)
LIGHT_10M = 10 * math.log10(1 + (100e6 / 10e6) ** 2)


def write_sweeps(folder, full, light, frequency=None):
    """Write both loads' sweeps with v(vout) = gain * v(vin), gain given per frequency."""
    if frequency is None:
        frequency = np.logspace(3, 8, 201)
    vin = np.ones_like(frequency) + 0j
    for load, gain in (("full", full), ("light", light)):
        gain = np.broadcast_to(np.asarray(gain, dtype=complex), frequency.shape)
        write_table(folder / f"psrr_{load}.txt", "frequency",
                    {"frequency": frequency, "v(vout)": gain * vin, "v(vin)": vin})
    write_values(folder / "op_psrr_full.txt", GOOD_OP)
    write_values(folder / "op_psrr_light.txt", LIGHT_OP)
    return frequency


def test_rc_networks_from_ngspice(simulate, script):
    folder = simulate("psrr_rc.sp")
    write_values(folder / "op_psrr_full.txt", GOOD_OP)
    write_values(folder / "op_psrr_light.txt", LIGHT_OP)
    result = script(psrr, folder)
    print(result.out)
    assert result.code == 0, result.err
    assert result.values("psrr_100k_db") == [pytest.approx(FULL_100K, abs=0.05)]
    assert result.values("psrr_band_db") == [pytest.approx(FULL_100K, abs=0.05),
                                             pytest.approx(LIGHT_10M, abs=0.05)]


@pytest.mark.parametrize("gain", [0.1, 0.01])
def test_flat_gain_both_ways(tmp_path, script, gain):
    write_sweeps(tmp_path, gain, gain)
    result = script(psrr, tmp_path)
    expected = -20 * math.log10(gain)
    assert result.values("psrr_100k_db") == [pytest.approx(expected, abs=1e-6)]
    assert result.values("psrr_band_db") == [pytest.approx(expected, abs=1e-6)] * 2


def test_ratio_is_not_inverted(tmp_path, script):
    frequency = np.logspace(3, 8, 101)
    vin = np.full_like(frequency, 2.0) + 0j
    for load in ("full", "light"):
        write_table(tmp_path / f"psrr_{load}.txt", "frequency",
                    {"frequency": frequency, "v(vout)": 0.2 * np.ones_like(frequency) + 0j,
                     "v(vin)": vin})
    write_values(tmp_path / "op_psrr_full.txt", GOOD_OP)
    write_values(tmp_path / "op_psrr_light.txt", LIGHT_OP)
    result = script(psrr, tmp_path)
    assert result.values("psrr_100k_db") == [pytest.approx(20.0, abs=1e-6)]
    assert result.values("psrr_band_db") == [pytest.approx(20.0, abs=1e-6)] * 2


def peak_gain(frequency, at, height_db, floor_db=-40.0):
    """A gain of floor_db with a narrow bump of height_db above it at the frequency at."""
    width = 0.02
    bump = height_db * np.exp(-((np.log10(frequency) - math.log10(at)) / width) ** 2)
    return 10 ** ((floor_db + bump) / 20)


@pytest.mark.parametrize("full_at, light_at", [(2e6, 5e6), (5e6, 2e6)])
def test_band_finds_the_peak_at_each_load(tmp_path, script, full_at, light_at):
    frequency = np.logspace(3, 8, 2001)
    write_sweeps(tmp_path, peak_gain(frequency, full_at, 15.0),
                 peak_gain(frequency, light_at, 5.0), frequency)
    result = script(psrr, tmp_path)
    print(result.out)
    assert result.values("psrr_band_db") == [pytest.approx(25.0, abs=0.05),
                                             pytest.approx(35.0, abs=0.05)]
    assert result.values("psrr_100k_db") == [pytest.approx(40.0, abs=0.01)]


@pytest.mark.parametrize("outside", [30e3, 30e6])
def test_band_ignores_a_peak_outside(tmp_path, script, outside):
    frequency = np.logspace(3, 8, 2001)
    write_sweeps(tmp_path, peak_gain(frequency, outside, 30.0), 0.01, frequency)
    result = script(psrr, tmp_path)
    assert result.values("psrr_band_db")[0] == pytest.approx(40.0, abs=0.05)


def test_sweep_must_cover_the_band(tmp_path, script):
    write_sweeps(tmp_path, 0.1, 0.1, np.logspace(3, 6.5, 71))
    result = script(psrr, tmp_path)
    assert result.code != 0 and not result.figures


def test_sweep_must_reach_100k(tmp_path, script):
    write_sweeps(tmp_path, 0.1, 0.1, np.logspace(3, 4.5, 31))
    result = script(psrr, tmp_path)
    assert result.code != 0 and not result.figures


@pytest.mark.parametrize("load", ["full", "light"])
def test_bad_operating_point_refuses(tmp_path, script, load):
    write_sweeps(tmp_path, 0.1, 0.1)
    op = GOOD_OP if load == "full" else LIGHT_OP
    write_values(tmp_path / f"op_psrr_{load}.txt", {**op, "ss": 0.7})
    result = script(psrr, tmp_path)
    assert result.code != 0 and not result.figures


@pytest.mark.parametrize("load", ["full", "light"])
@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "no_column"])
def test_bad_input_fails(tmp_path, script, damage, load):
    write_sweeps(tmp_path, 0.1, 0.1, np.logspace(3, 8, 11))
    path = tmp_path / f"psrr_{load}.txt"
    if damage == "missing":
        path.unlink()
    if damage == "empty":
        path.write_text("")
    if damage == "garbled":
        text = path.read_text().splitlines()
        text[3] = text[3].replace("e", "x", 1)
        path.write_text("\n".join(text) + "\n")
    if damage == "no_column":
        frequency = np.logspace(3, 8, 11)
        write_table(path, "frequency", {"frequency": frequency,
                                        "v(vout)": 0.1 * np.ones_like(frequency) + 0j})
    result = script(psrr, tmp_path)
    assert result.code != 0 and not result.figures
