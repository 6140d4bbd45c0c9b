"""Tests of the pass replica measurement."""

import pytest

from measure import pass_replica
from synthetic import write_values

GOOD_OP = {"ipass": 2.0000056e-3, "irep": 8.0e-6, "isense": 1.6e-5, "ibyp": 1.6e-5, "inrep3": 1.6e-5,
           "inx": 8.0e-6, "vgate": 1.2556, "vq": 2.0787}


def replica_folder(folder, **changes):
    write_values(folder / "op_replica.txt", {**GOOD_OP, **changes})
    return folder


def test_known_answer_from_ngspice(simulate, script):
    folder = simulate("pass_replica_ideal.sp")
    result = script(pass_replica, folder)
    print(result.out)
    assert result.code == 0, result.err
    assert result.values("replica_ratio") == [pytest.approx(value, rel=1e-4)
                                              for value in (1.0, 0.975, 1.025, 0.9875)]


@pytest.mark.parametrize("changes, ratios", [
    ({}, (1.0, 1.0, 1.0, 1.0)),
    ({"irep": 4.0e-6}, (0.5, 1.0, 1.0, 1.0)),
    ({"isense": 3.2e-5}, (1.0, 2.0, 1.0, 1.0)),
    ({"ibyp": 8.0e-6, "inrep3": 8.0e-6}, (1.0, 1.0, 0.5, 1.0)),
    ({"inx": 1.6e-5}, (1.0, 1.0, 1.0, 2.0)),
    ({"irep": 1.6e-5, "isense": 8.0e-6}, (2.0, 0.5, 1.0, 1.0)),
])
def test_known_ratios_and_factor_of_two(tmp_path, script, changes, ratios):
    result = script(pass_replica, replica_folder(tmp_path, **changes))
    assert result.code == 0, result.err
    assert result.values("replica_ratio") == [pytest.approx(value, rel=1e-5) for value in ratios]


def test_ratio_follows_the_pass_current(tmp_path, script):
    result = script(pass_replica, replica_folder(tmp_path, ipass=1.99e-3))
    assert result.code == 0, result.err
    assert result.values("replica_ratio")[0] == pytest.approx(2.0 / 1.99, rel=1e-5)


@pytest.mark.parametrize("changes, message", [
    ({"ipass": 1.0e-3}, "ipass"),
    ({"ipass": 4.0e-3}, "ipass"),
    ({"inx": -8.0e-6}, "xmsense carries"),
    ({"irep": 0.0}, "xmr carries"),
    ({"inrep3": 8.0e-6}, "xmr3 takes"),
    ({"inrep3": -1.6e-5}, "xmr3 takes"),
])
def test_wrong_operating_point_refused(tmp_path, script, changes, message):
    result = script(pass_replica, replica_folder(tmp_path, **changes))
    assert result.code != 0 and result.figures == []
    assert "not the one the bench sets up" in result.err
    assert message in result.out


def test_missing_file_refused(tmp_path, script):
    result = script(pass_replica, tmp_path)
    assert result.code != 0 and result.figures == []
    assert "is missing" in result.err


@pytest.mark.parametrize("old, new", [
    ("isense = ", "isense: "),
    ("inx = ", "inz = "),
    ("e-05", "e-0x"),
])
def test_garbled_file_refused(tmp_path, script, old, new):
    path = replica_folder(tmp_path) / "op_replica.txt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    result = script(pass_replica, tmp_path)
    assert result.code != 0 and result.figures == []
    assert result.err.startswith("no figure: ")


def test_empty_file_refused(tmp_path, script):
    (tmp_path / "op_replica.txt").write_text("")
    result = script(pass_replica, tmp_path)
    assert result.code != 0 and result.figures == []
    assert "is empty" in result.err
