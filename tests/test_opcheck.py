"""Tests of the regulating-state check and the fallback count."""

import pytest

from measure.opcheck import DRAW_WINDOW, check_op, fallback_states
from measure.wavefile import MeasureError
from synthetic import GOOD_OP, LIGHT_OP, write_log, write_values


def op_file(tmp_path, base=GOOD_OP, **changes):
    path = tmp_path / "op_2m.txt"
    write_values(path, {**base, **changes})
    return path


def test_good_op_passes(tmp_path, capsys):
    assert check_op(op_file(tmp_path), "2m")["vout"] == pytest.approx(1.2003)
    out = capsys.readouterr().out
    assert "op 2m: vout 1.20030 V" in out and "regulating" in out
    assert "own draw 160 uA" in out
    assert " = " not in out


def test_light_load_passes(tmp_path):
    check_op(op_file(tmp_path, LIGHT_OP), "50u")


# Each kind of wrong state, with the reason that the check prints

@pytest.mark.parametrize("changes, reason", [
    ({"vout": 1.1755}, "lies outside"),
    ({"vout": 1.2245}, "lies outside"),
    ({"ss": 0.849}, "soft-start device still shares"),
    ({"iout": 2.03e-3, "iin": 2.19e-3}, "differ by"),
    ({"iload": 1.97e-3}, "differ by"),
    ({"iout": -2e-3, "iin": -1.84e-3}, "differ by"),
    ({"iload": 0.0}, "not a current drawn"),
    ({"iin": 2.04e-3}, "of its own"),
    ({"iin": 2.45e-3}, "of its own"),
    ({"iin": 1.9e-3}, "of its own"),
], ids=["vout low", "vout high", "ss near vref", "iout above iload", "iload above iout",
        "iout reversed", "no load", "draw low", "draw high", "draw negative"])
def test_each_wrong_state_refused(tmp_path, capsys, changes, reason):
    with pytest.raises(MeasureError, match="not the regulating state"):
        check_op(op_file(tmp_path, **changes), "2m")
    out = capsys.readouterr().out
    assert "op 2m: vout" in out
    assert reason in out
    assert " = " not in out


@pytest.mark.parametrize("changes", [
    {"vout": 1.1765}, {"vout": 1.2235}, {"ss": 0.851}, {"iout": 2.019e-3, "iin": 2.179e-3},
    {"iin": 2.0e-3 + DRAW_WINDOW[0] + 1e-7}, {"iin": 2.0e-3 + DRAW_WINDOW[1] - 1e-7},
], ids=["vout just low", "vout just high", "ss just above", "iout just within",
        "draw just above the floor", "draw just under the top"])
def test_conditions_just_inside_pass(tmp_path, changes):
    check_op(op_file(tmp_path, **changes), "2m")


def test_draw_window_holds_the_light_and_heavy_states():
    # The window's own reason: 67 uA at the lightest ramp state and 297 uA at 2 mA, fast and hot
    low, high = DRAW_WINDOW
    assert low < 67e-6 < 297e-6 < high


def test_fallback_state_refused(tmp_path, capsys):
    # ss inside the hand-over with vout only 1% low and 200 pF still charging, as after a
    # fallback transient from rest
    path = op_file(tmp_path, vout=1.188, ss=0.70, iout=2.07e-3, iin=2.2e-3)
    with pytest.raises(MeasureError):
        check_op(path, "noise")
    out = capsys.readouterr().out
    assert "soft-start device still shares" in out and "differ by" in out


@pytest.mark.parametrize("name", ["vout", "vref", "ss", "iin", "iout", "iload"])
def test_missing_value_refused(tmp_path, name):
    values = {key: value for key, value in GOOD_OP.items() if key != name}
    path = tmp_path / "op_2m.txt"
    write_values(path, values)
    with pytest.raises(MeasureError, match=f"no value for {name}"):
        check_op(path, "2m")


def test_garbled_value_refused(tmp_path):
    path = op_file(tmp_path)
    path.write_text(path.read_text().replace("iin = 2.16", "iin = 2.1.6"))
    with pytest.raises(MeasureError, match="not a number"):
        check_op(path, "2m")


# Fallback count from the log

TAGS = ["res_0100", "res_0150", "res_0200"]


def test_no_fallback(tmp_path):
    write_log(tmp_path, TAGS)
    assert fallback_states(tmp_path / "run.log", TAGS) == []


def test_fallbacks_laid_to_their_states(tmp_path):
    # The sweep's own fallback, before the first state, counts for no state
    write_log(tmp_path, TAGS, fallen=["res_0150"])
    assert fallback_states(tmp_path / "run.log", TAGS) == ["res_0150"]
    write_log(tmp_path, TAGS, fallen=["res_0100", "res_0200"])
    assert fallback_states(tmp_path / "run.log", TAGS) == ["res_0100", "res_0200"]


def test_missing_log_refused(tmp_path):
    with pytest.raises(MeasureError, match="is missing"):
        fallback_states(tmp_path / "run.log", TAGS)


@pytest.mark.parametrize("tags, match", [
    (TAGS + ["res_0250"], "marks state res_0250 0 times"),
    (TAGS[:2], "which have no files"),
], ids=["state without marker", "marker without state"])
def test_markers_must_match_the_states(tmp_path, tags, match):
    write_log(tmp_path, TAGS)
    with pytest.raises(MeasureError, match=match):
        fallback_states(tmp_path / "run.log", tags)


def test_repeated_marker_refused(tmp_path):
    write_log(tmp_path, TAGS + ["res_0150"])
    with pytest.raises(MeasureError, match="marks state res_0150 2 times"):
        fallback_states(tmp_path / "run.log", TAGS)
