"""Tests of the layout rule check."""

import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(CASES))
import rule_layouts  # noqa: E402

SCRIPT = ROOT / "layout" / "rulecheck.py"
SUMMARY = re.compile(r"^(\S+)  (pass|fail|n/a)  (.*)$")


class Check:
    def __init__(self, completed):
        self.code = completed.returncode
        self.out, self.err = completed.stdout, completed.stderr
        self.rules = {}
        for line in self.out.splitlines():
            match = SUMMARY.match(line)
            if match:
                self.rules[match.group(1)] = (match.group(2), match.group(3))

    def failed(self):
        return {rule for rule, (state, _) in self.rules.items() if state == "fail"}

    def worst(self, rule):
        state, text = self.rules[rule]
        match = re.search(r"worst (\S+) um", text)
        assert state == "fail" and match, text
        return float(match.group(1))


def check(gds, top=rule_layouts.TOP):
    completed = subprocess.run([sys.executable, str(SCRIPT), str(gds), top],
                               capture_output=True, text=True, timeout=300)
    print(completed.stdout + completed.stderr)
    return Check(completed)


def drawn(tmp_path, name):
    return rule_layouts.draw(name, tmp_path / f"{name}.gds")


# Layouts that pass
@pytest.mark.parametrize("name", [
    "tie_19_5", "tie_diagonal_19_9", "tie_ring_19_5", "tie_in_well",
    "metal1_031_space_023", "metal1_029_space_021", "metal1_run_09", "metal1_run_10",
    "metal1_10um_space_061", "metal1_10um_run_99",
    "metal2_040_space_025", "metal2_039_space_023",
    "topmetal2_space_50", "topmetal2_run_49", "topmetal2_width_50", "topmetal2_in_inductor",
])
def test_clean_layout_passes(tmp_path, name):
    result = check(drawn(tmp_path, name))
    assert result.code == 0, result.out + result.err
    assert result.failed() == set()
    assert result.out.rstrip().endswith("rulecheck: PASS")


# Layouts with one violation and its size
@pytest.mark.parametrize("name, rule, worst", [
    ("tie_20_5", "LU.b", 20.5),
    ("tie_diagonal_20_5", "LU.b", 20.506),
    ("tie_ring_22_5", "LU.b", 22.5),
    ("tie_uncontacted", "LU.b", 28.0),
    ("metal1_031_space_021", "M1.e", 0.21),
    ("metal1_10um_space_050", "M1.f", 0.5),
    ("metal2_040_space_023", "M2.e", 0.23),
    ("metal5_040_space_023", "M5.e", 0.23),
    ("metal3_10um_space_055", "M3.f", 0.55),
    ("topmetal2_space_49", "TM2.bR", 4.9),
])
def test_violation_found(tmp_path, name, rule, worst):
    result = check(drawn(tmp_path, name))
    assert result.code == 1, result.out + result.err
    assert result.failed() == {rule}
    assert result.worst(rule) == pytest.approx(worst, abs=0.0015)
    assert "violation" in result.out


# The worst of two violations, whichever comes first
@pytest.mark.parametrize("name, rule, worst", [
    ("tie_22_then_25", "LU.b", 25.0),
    ("tie_25_then_22", "LU.b", 25.0),
    ("tie_22_then_25_drawn_backwards", "LU.b", 25.0),
    ("metal1_gaps_020_then_019", "M1.e", 0.19),
    ("metal1_gaps_019_then_020", "M1.e", 0.19),
    ("metal1_gaps_020_then_019_drawn_backwards", "M1.e", 0.19),
])
def test_worst_of_two(tmp_path, name, rule, worst):
    result = check(drawn(tmp_path, name))
    assert result.code == 1, result.out + result.err
    assert result.rules[rule][1].startswith("2 violations")
    assert result.worst(rule) == pytest.approx(worst, abs=0.0015)


def test_no_contacted_tie(tmp_path):
    result = check(drawn(tmp_path, "tie_missing"))
    assert result.code == 1
    assert "worst no tie" in result.rules["LU.b"][1]


# Inputs the check cannot run on
@pytest.mark.parametrize("name, layer", [("no_activ", "Activ"), ("no_psd", "pSD"), ("no_metal1", "Metal1")])
def test_missing_layer_fails(tmp_path, name, layer):
    result = check(drawn(tmp_path, name))
    assert result.code == 2
    assert f"needs {layer}" in result.err
    assert "PASS" not in result.out


def test_missing_file_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.code == 2
    assert "is missing" in result.err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB\n")
    result = check(path)
    assert result.code == 2
    assert "cannot be read" in result.err


def test_truncated_file_fails(tmp_path):
    path = drawn(tmp_path, "tie_19_5")
    path.write_bytes(path.read_bytes()[:200])
    result = check(path)
    assert result.code == 2
    assert "cannot be read" in result.err


def test_missing_top_cell_fails(tmp_path):
    result = check(drawn(tmp_path, "tie_19_5"), "nocell")
    assert result.code == 2
    assert "no cell nocell" in result.err
