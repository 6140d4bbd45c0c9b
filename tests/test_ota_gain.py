"""Tests of the error amplifier gain measurement."""

import math

import numpy as np
import pytest

from measure import ota_gain
from synthetic import GOOD_OP, one_pole_gain, write_table, write_values

DECK_GAIN = 1000.0
DECK_POLE = 1 / (2 * math.pi * 1e6 * 15.9155e-12)


def unity(dc_gain, pole):
    return pole * math.sqrt(dc_gain ** 2 - 1)


def amplifier_folder(folder, gain, frequency=None):
    if frequency is None:
        frequency = np.logspace(0, 9, 361)
    response = gain(frequency) if callable(gain) else gain
    write_table(folder / "ota_gain.txt", "frequency",
                {"frequency": frequency, "v(gate)": response * (0.5 + 0j),
                 "v(fb)": np.full(len(frequency), 0.5 + 0j)})
    write_values(folder / "op_ota.txt", GOOD_OP)
    return folder


def test_one_pole_from_ngspice(simulate, script):
    folder = simulate("ota_one_pole.sp")
    write_values(folder / "op_ota.txt", GOOD_OP)
    result = script(ota_gain, folder)
    print(result.out)
    assert result.code == 0, result.err
    assert result.values("dc_gain_db") == [pytest.approx(60.0, abs=0.01)]
    assert result.values("ugf_mhz") == [pytest.approx(unity(DECK_GAIN, DECK_POLE) / 1e6, rel=0.002)]


@pytest.mark.parametrize("dc_gain, pole", [(1000.0, 5e3), (2000.0, 5e3), (1000.0, 1e4)])
def test_known_pole_and_factor_of_two(tmp_path, script, dc_gain, pole):
    folder = amplifier_folder(tmp_path, lambda f: one_pole_gain(f, dc_gain, pole))
    result = script(ota_gain, folder)
    assert result.code == 0, result.err
    assert result.values("dc_gain_db") == [pytest.approx(20 * math.log10(dc_gain), abs=0.01)]
    assert result.values("ugf_mhz") == [pytest.approx(unity(dc_gain, pole) / 1e6, rel=0.002)]


def test_inverted_gain_refused(tmp_path, script):
    folder = amplifier_folder(tmp_path, lambda f: -one_pole_gain(f, 1000.0, 1e4))
    result = script(ota_gain, folder)
    assert result.code != 0 and result.figures == []
    assert "inverting side" in result.err


def test_swapped_columns_refused(tmp_path, script):
    folder = amplifier_folder(tmp_path, lambda f: 1 / one_pole_gain(f, 1000.0, 1e4))
    result = script(ota_gain, folder)
    assert result.code != 0 and result.figures == []


def test_sweep_starting_near_pole_refused(tmp_path, script):
    frequency = np.logspace(3.5, 9, 221)
    folder = amplifier_folder(tmp_path, lambda f: one_pole_gain(f, 1000.0, 1e4), frequency)
    result = script(ota_gain, folder)
    assert result.code != 0 and result.figures == []
    assert "within a decade" in result.err


def test_gain_that_never_falls_through_one_refused(tmp_path, script):
    frequency = np.logspace(0, 6, 241)
    folder = amplifier_folder(tmp_path, lambda f: one_pole_gain(f, 1000.0, 1e4), frequency)
    result = script(ota_gain, folder)
    assert result.code != 0 and result.figures == []
    assert "never falls through 1" in result.err


def test_bad_operating_point_refused(tmp_path, script):
    folder = amplifier_folder(tmp_path, lambda f: one_pole_gain(f, 1000.0, 1e4))
    write_values(folder / "op_ota.txt", {**GOOD_OP, "vout": 0.9})
    result = script(ota_gain, folder)
    assert result.code != 0 and result.figures == []


@pytest.mark.parametrize("name", ["ota_gain.txt", "op_ota.txt"])
def test_missing_file_refused(tmp_path, script, name):
    folder = amplifier_folder(tmp_path, lambda f: one_pole_gain(f, 1000.0, 1e4))
    (folder / name).unlink()
    result = script(ota_gain, folder)
    assert result.code != 0 and result.figures == []
    assert "is missing" in result.err


@pytest.mark.parametrize("name, old, new", [
    ("ota_gain.txt", "v(gate)", "v(out)"),
    ("ota_gain.txt", "e+00", "e+0x"),
    ("op_ota.txt", "iin = ", "iin: "),
    ("op_ota.txt", "e-03", "e-0x"),
])
def test_garbled_file_refused(tmp_path, script, name, old, new):
    folder = amplifier_folder(tmp_path, lambda f: one_pole_gain(f, 1000.0, 1e4))
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    result = script(ota_gain, folder)
    assert result.code != 0 and result.figures == []
    assert result.err.startswith("no figure: ")
