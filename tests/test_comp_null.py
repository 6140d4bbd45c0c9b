"""Tests of the nulling resistance measurement."""

import math

import numpy as np
import pytest

from measure import comp_null
from synthetic import write_table, write_values

GOOD_NULL_OP = {"ipass_hi": 2.0008e-3, "vgate_hi": 2.4792, "vzg_hi": 0.3764, "vbyp_hi": 0.1627,
                "vnz_hi": 1.2, "ipass_lo": 1.0159e-4, "vgate_lo": 2.7089, "vzg_lo": 0.6011,
                "vbyp_lo": 0.0055, "vnz_lo": 1.2}
CC = 15e-12


def null_folder(folder, gm=(16e-3, 2e-3), rz=(1125.0, 7000.0), op=None):
    """Write both sweeps of ideal gm stages and Rz parallel to Cc, hi first."""
    frequency = np.logspace(1, 3, 21)
    gm_columns = {"frequency": frequency}
    rz_columns = {"frequency": frequency}
    for tag, conductance, resistor in zip(("hi", "lo"), gm, rz):
        gm_columns[f"i(vmeas_{tag})"] = np.full(len(frequency), -conductance + 0j)
        gm_columns[f"v(gate_{tag})"] = np.full(len(frequency), 1 + 0j)
        rz_columns[f"v(xcomp_{tag}.nz)"] = 1 / (1 / resistor + 2j * math.pi * frequency * CC)
    write_table(folder / "null_gm.txt", "frequency", gm_columns)
    write_table(folder / "null_rz.txt", "frequency", rz_columns)
    write_values(folder / "op_null.txt", GOOD_NULL_OP if op is None else op)
    return folder


def test_known_answer_from_ngspice(simulate, script):
    folder = simulate("comp_null_rc.sp")
    write_values(folder / "op_null.txt", GOOD_NULL_OP)
    result = script(comp_null, folder)
    print(result.out)
    assert result.code == 0, result.err
    assert result.values("rz_gm2") == [pytest.approx(18.0, rel=1e-3), pytest.approx(14.0, rel=1e-3)]


@pytest.mark.parametrize("gm, rz, products", [
    ((16e-3, 2e-3), (1125.0, 7000.0), (18.0, 14.0)),
    ((32e-3, 2e-3), (1125.0, 7000.0), (36.0, 14.0)),
    ((16e-3, 2e-3), (1125.0, 3500.0), (18.0, 7.0)),
])
def test_known_products_and_factor_of_two(tmp_path, script, gm, rz, products):
    result = script(comp_null, null_folder(tmp_path, gm, rz))
    assert result.code == 0, result.err
    assert result.values("rz_gm2") == [pytest.approx(value, rel=1e-3) for value in products]


def test_reversed_transconductance_refused(tmp_path, script):
    result = script(comp_null, null_folder(tmp_path, gm=(-16e-3, 2e-3)))
    assert result.code != 0 and result.figures == []
    assert "rises with the gate voltage" in result.err


def test_sweep_starting_above_the_flat_part_refused(tmp_path, script):
    folder = null_folder(tmp_path, rz=(1125.0, 1e9))
    result = script(comp_null, folder)
    assert result.code != 0 and result.figures == []
    assert "flat part" in result.err


@pytest.mark.parametrize("name, value", [
    ("ipass_hi", 1.5e-3), ("ipass_lo", 2e-4), ("vbyp_lo", 2.5), ("vnz_hi", 1.1)])
def test_wrong_operating_point_refused(tmp_path, script, name, value):
    result = script(comp_null, null_folder(tmp_path, op={**GOOD_NULL_OP, name: value}))
    assert result.code != 0 and result.figures == []
    assert "not the one the bench sets up" in result.err


@pytest.mark.parametrize("name", ["null_gm.txt", "null_rz.txt", "op_null.txt"])
def test_missing_file_refused(tmp_path, script, name):
    folder = null_folder(tmp_path)
    (folder / name).unlink()
    result = script(comp_null, folder)
    assert result.code != 0 and result.figures == []
    assert "is missing" in result.err


@pytest.mark.parametrize("name, old, new", [
    ("null_gm.txt", "v(gate_lo)", "v(gate)"),
    ("null_rz.txt", "e+03", "e+0x"),
    ("op_null.txt", "ipass_lo = ", "ipass_lo: "),
    ("op_null.txt", "e-04", "e-0x"),
])
def test_garbled_file_refused(tmp_path, script, name, old, new):
    folder = null_folder(tmp_path)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    result = script(comp_null, folder)
    assert result.code != 0 and result.figures == []
    assert result.err.startswith("no figure: ")
