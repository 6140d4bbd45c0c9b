"""Tests of the loop-gain measurement."""

import re

import numpy as np
import pytest

from conftest import CASES
from measure import stability
from measure.stability import loop_gain, margin
from synthetic import one_pole_gain, stability_folder, tian_runs, write_log


def deck_parameters(deck):
    text = (CASES / deck).read_text()
    line = re.search(r"^\.param (.*)$", text, re.MULTILINE).group(1)
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def analytic_margin(deck):
    """Crossover and phase margin of a0 rin/(rin + rout) over the three poles of the deck."""
    p = deck_parameters(deck)
    dc_gain = p["a0"] * p["rin"] / (p["rin"] + p["rout"])
    poles = [p["f1"], p["f2"], p["f3"]]

    def magnitude(frequency):
        return dc_gain / np.prod([np.hypot(1, frequency / pole) for pole in poles])

    # Bisect |T| = 1 in log frequency
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = np.sqrt(low * high)
    return crossover, 180 - sum(np.degrees(np.arctan(crossover / pole)) for pole in poles)


@pytest.mark.parametrize("deck", ["tian_one_pole.sp", "tian_two_pole.sp", "tian_three_pole.sp"])
def test_known_loop(simulate, script, deck):
    folder = simulate(deck)
    result = script(stability, folder)
    assert result.code == 0, result.err
    crossover, phase_margin = analytic_margin(deck)
    assert result.values("fc_hz") == [pytest.approx(crossover, rel=0.01)]
    assert result.values("pm_deg") == [pytest.approx(phase_margin, abs=0.5)]


def test_one_pole_gives_ninety_degrees(simulate, script):
    result = script(stability, simulate("tian_one_pole.sp"))
    assert result.values("pm_deg")[0] == pytest.approx(90, abs=0.2)


def test_reversed_current_gives_wrong_margin(simulate, script):
    result = script(stability, simulate("tian_current_reversed.sp"))
    crossover, phase_margin = analytic_margin("tian_current_reversed.sp")
    if result.code == 0:
        assert abs(result.values("pm_deg")[0] - phase_margin) > 10
        assert abs(result.values("fc_hz")[0] / crossover - 1) > 0.1
    else:
        assert result.figures == []


def test_reversed_voltage_refused(simulate, script):
    result = script(stability, simulate("tian_voltage_reversed.sp"))
    assert result.code != 0
    assert result.figures == []
    assert "vtian is reversed" in result.out + result.err


def test_gain_below_one_refused(simulate, script):
    result = script(stability, simulate("tian_low_gain.sp"))
    assert result.code != 0
    assert result.figures == []
    assert "never falls through 1" in result.out


def test_swapped_runs_refused(simulate, script):
    folder = simulate("tian_two_pole.sp")
    (folder / "tian_2m_v.txt").rename(folder / "swap.txt")
    (folder / "tian_2m_i.txt").rename(folder / "tian_2m_v.txt")
    (folder / "swap.txt").rename(folder / "tian_2m_i.txt")
    result = script(stability, folder)
    assert result.code != 0 and result.figures == []


def test_factor_of_two_in_gain_is_seen():
    frequency = np.logspace(0, 9, 181)
    base = margin(frequency, loop_gain(*tian_runs(frequency, one_pole_gain(frequency, 1e3, 1e3),
                                                   0.5))[1])
    double = margin(frequency, loop_gain(*tian_runs(frequency, one_pole_gain(frequency, 2e3, 1e3),
                                                     0.5))[1])
    assert base[0] == pytest.approx(1e3 * np.sqrt((1e3 / 1.5) ** 2 - 1), rel=1e-3)
    assert double[0] / base[0] == pytest.approx(2, rel=0.01)


def test_ideal_gate_at_fb():
    # A gate at fb draws no current, so i(vtian) is 0 in the current run
    frequency = np.logspace(0, 9, 181)
    gain = one_pole_gain(frequency, 1e3, 1e3)
    run_v = {"frequency": frequency, "v(fb_div)": -gain / (1 + gain), "v(fb)": 1 / (1 + gain)}
    run_i = {"frequency": frequency, "v(fb_div)": frequency * 0j, "v(fb)": frequency * 0j,
             "i(vtian)": frequency * 0j}
    measured = loop_gain(run_v, run_i)[1]
    assert np.allclose(measured, gain, rtol=1e-9)


def test_loads_sorted_by_current(tmp_path, script):
    tags = ["2m", "50u", "1m", "100u", "500u", "200u"]
    for tag, dc_gain in zip(tags, [1500, 200, 1200, 400, 800, 600]):
        stability_folder(tmp_path, tags=[tag], dc_gain=dc_gain)
    result = script(stability, tmp_path)
    assert result.code == 0, result.err
    assert "loads 50u, 100u, 200u, 500u, 1m, 2m" in result.out
    crossovers = result.values("fc_hz")
    assert [name for name, _ in result.figures] == ["pm_deg", "fc_hz"] * 6
    assert crossovers == sorted(crossovers)


def test_failed_load_keeps_others(tmp_path, script):
    stability_folder(tmp_path, tags=["50u", "2m"])
    (tmp_path / "op_50u.txt").write_text((tmp_path / "op_50u.txt").read_text()
                                         .replace("1.200300e+00", "1.150000e+00"))
    result = script(stability, tmp_path)
    assert result.code != 0
    assert len(result.values("pm_deg")) == 1
    assert "load 50u: no figure" in result.out


def test_partial_tag_refused(tmp_path, script):
    stability_folder(tmp_path, tags=["50u", "2m"])
    (tmp_path / "tian_2m_i.txt").unlink()
    result = script(stability, tmp_path)
    assert result.code != 0 and result.figures == []
    assert "lacks tian_2m_i.txt" in result.err


def test_no_tags_refused(tmp_path, script):
    result = script(stability, tmp_path)
    assert result.code != 0 and result.figures == []


def test_bad_tag_refused(tmp_path, script):
    stability_folder(tmp_path, tags=["2m", "full"])
    result = script(stability, tmp_path)
    assert result.code != 0 and result.figures == []


def test_missing_load_refused(tmp_path, script):
    stability_folder(tmp_path, tags=["50u", "2m"])
    (tmp_path / "loads.txt").write_text("loads = 3\n")
    result = script(stability, tmp_path)
    assert result.code != 0 and result.figures == []
    assert "ran 3 loads and 2 have files" in result.err


def test_fallback_load_beside_its_neighbours(tmp_path, script):
    stability_folder(tmp_path, tags=("50u", "100u", "200u"))
    for tag in ("50u", "100u", "200u"):
        path = tmp_path / f"op_{tag}.txt"
        path.write_text(path.read_text() + "run = 3.3\nok = 3.3\nbias = 2.3\n")
    write_log(tmp_path, ["50u", "100u", "200u"], fallen=["100u"])
    result = script(stability, tmp_path)
    assert result.code == 0, result.err
    assert "1 of 3 loads came through ngspice's transient fallback: 100u" in result.out
    lines = result.out.splitlines()
    first = lines.index("fallback 100u beside its neighbours:")
    assert [line.split(":")[0].strip() for line in lines[first + 1:first + 4]] == \
        ["50u", "100u (fallback)", "200u"]
