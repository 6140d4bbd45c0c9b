"""Tests of the parallel finger merge of extracted netlists."""

import math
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
    """Every MOS instance as (nets, parameters), with the parameters as numbers."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5] in MODELS:
            values = {key: merge_fingers.number(value) for key, value in
                      (word.split("=") for word in words[6:])}
            found.append((tuple(words[1:5]), values))
    return found


def test_identical_fingers_merge_with_m():
    text, before, after = merge(CASE.read_text(), MODELS)
    print(text)
    assert (before, after) == (10, 8)
    inner = [values for nets, values in devices(text)
             if nets == ("vout", "gate", "vq", "vq") and values["l"] == 0.5e-6
             and math.isclose(values["w"], 5e-6) and math.isclose(values["as"], 0.95e-12)
             and math.isclose(values["ad"], 0.95e-12)]
    assert len(inner) == 1
    assert inner[0]["m"] == 2
    assert math.isclose(inner[0]["ad"], 0.95e-12)
    assert inner[0]["w"] == pytest.approx(5e-6)


def test_swapped_ends_join_the_matching_finger():
    # X0 is extracted from vq to vout with its wide end on vq, so it is the same finger as one
    # extracted from vout to vq with the wide end on the source side
    found = devices(merge(CASE.read_text(), MODELS)[0])
    wide = [values for nets, values in found if nets == ("vout", "gate", "vq", "vq")
            and math.isclose(values["as"], 1.1e-12)]
    assert len(wide) == 1
    assert wide[0]["m"] == 2
    assert math.isclose(wide[0]["ad"], 0.95e-12)
    assert math.isclose(wide[0]["ps"], 6e-6)
    assert math.isclose(wide[0]["pd"], 5.38e-6)


def test_different_junctions_width_or_length_stay_apart():
    found = devices(merge(CASE.read_text(), MODELS)[0])
    pass_fingers = [values for nets, values in found if nets == ("vout", "gate", "vq", "vq")]
    print(pass_fingers)
    assert sum(values["m"] * values["w"] for values in pass_fingers) == pytest.approx(40e-6)
    assert sorted(values["l"] for values in pass_fingers) == [0.5e-6] * 4 + [1e-6]
    assert [values["m"] for nets, values in found if nets[0] == "out2"] == [1]
    follower = sorted((values["m"], values["w"]) for nets, values in found
                      if nets == ("vin", "vf", "vq", "vss"))
    assert follower == [(1, pytest.approx(20e-6)), (1, pytest.approx(30e-6))]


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
    assert done.returncode == 0 and "10 fingers into 8 devices" in done.stdout
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", out, *MODELS],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "missing" in missing.stderr
    other = subprocess.run([sys.executable, script, CASE, out, "nokit_pmos"],
                           capture_output=True, text=True)
    assert other.returncode == 1 and "no device" in other.stderr
