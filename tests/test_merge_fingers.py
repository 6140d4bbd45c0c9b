"""Tests of the parallel finger merge of extracted netlists."""

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402
from merge_fingers import MergeError, merge  # noqa: E402

MODELS = {"sg13_hv_pmos", "sg13_hv_nmos"}
CASE = CASES / "merge_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5] in MODELS:
            values = {key: merge_fingers.number(value) for key, value in
                      (word.split("=") for word in words[6:]) if key != "pre_layout"}
            found.setdefault(tuple(words[1:5]), []).append(values)
    return found


def test_fingers_of_one_device_merge():
    text, before, after = merge(CASE.read_text(), MODELS)
    print(text)
    found = devices(text)
    assert (before, after) == (9, 6)
    pass_device = next(device for device in found[("vout", "gate", "vq", "vq")]
                       if device["l"] == 0.5e-6 and device["ng"] > 1)
    assert pass_device["ng"] == 3
    assert pass_device["w"] == pytest.approx(15e-6)
    # X0 and X2 are extracted with drain and source the other way round from X1. The vq end
    # of X0 and the vout end of X1 are the wide ones.
    assert pass_device["ad"] == pytest.approx((0.95 + 1.7 + 0.95) * 1e-12)
    assert pass_device["as"] == pytest.approx((1.1 + 0.95 + 0.95) * 1e-12)
    assert pass_device["pd"] == pytest.approx((5.38 + 10.68 + 5.38) * 1e-6)
    assert pass_device["ps"] == pytest.approx((6 + 5.38 + 5.38) * 1e-6)


def test_other_nets_width_or_length_stay_apart():
    found = devices(merge(CASE.read_text(), MODELS)[0])
    assert [device["w"] for device in found[("out2", "gate", "vq", "vq")]] == [pytest.approx(5e-6)]
    follower = sorted((device["ng"], device["w"]) for device in found[("vin", "vf", "vq", "vss")])
    assert follower == [(1, pytest.approx(20e-6)), (2, pytest.approx(30e-6))]
    assert len(found[("vout", "gate", "vq", "vq")]) == 3


def test_wide_finger_and_long_device_kept():
    text = merge(CASE.read_text(), MODELS)[0]
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert any("w=1e-05" in line and "ng=1" in line for line in lines)
    assert any("l=1u" in line for line in lines)
    assert any(line.startswith("X6 ") and "ng=2" in line and "w=3e-05" in line for line in lines)


def test_other_lines_kept_in_place():
    text = merge(CASE.read_text(), MODELS)[0]
    assert "X8 vf vss cap_cmim l=57u w=57u" in text
    assert "C0 vout vss 1.5f" in text
    assert text.splitlines()[1].startswith(".subckt cell")
    assert text.splitlines()[-1] == ".ends cell"


@pytest.mark.parametrize("garbled, message", [
    ("X9 vq gate vout vq sg13_hv_pmos w=5u", "no l"),
    ("X9 vq gate vout vq sg13_hv_pmos w=5x l=0.5u", "not a number"),
    ("X9 vq gate vout vq sg13_hv_pmos w= l=0.5u", "not a parameter"),
    ("+ w=5u", "continuation"),
])
def test_garbled_line_fails(garbled, message):
    text = CASE.read_text().replace("C0 vout vss 1.5f", garbled)
    with pytest.raises(MergeError, match=message):
        merge(text, MODELS)


def test_missing_subcircuit_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines()
                     if not line.startswith(".subckt"))
    with pytest.raises(MergeError):
        merge(text, MODELS)


def test_command_line(tmp_path):
    out = tmp_path / "merged.spice"
    script = ROOT / "layout" / "merge_fingers.py"
    done = subprocess.run([sys.executable, script, CASE, out, *MODELS],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0 and "9 fingers into 6 devices" in done.stdout
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", out, *MODELS],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "missing" in missing.stderr
    other = subprocess.run([sys.executable, script, CASE, out, "nokit_pmos"],
                           capture_output=True, text=True)
    assert other.returncode == 1 and "no device" in other.stderr
