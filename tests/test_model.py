"""Loop model against a two-stage loop of ideal parts"""

import dataclasses
import math
import re

import numpy as np
import pytest

from conftest import CASES
from measure.noise import band_power
from measure.wavefile import MeasureError, read_table
from model import loop as model
from model.blocks import spice_number

PHASE_TOLERANCE_DEG = 0.5
GAIN_TOLERANCE = 0.02
TEMPERATURE_C = 27.0


def case_parameters():
    """Read the .param lines of the ideal loop."""
    values = {}
    for line in (CASES / "two_stage.inc").read_text().splitlines():
        if line.startswith(".param"):
            for name, text in re.findall(r"(\w+)=(\S+)", line):
                values[name] = spice_number(text, name)
    return values


def case_loop():
    values = case_parameters()
    names = [field.name for field in dataclasses.fields(model.Loop)]
    return model.Loop(**{name: values[name] for name in names})


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """Loop gain and output noise of the ideal loop, from ngspice."""
    import shutil
    import subprocess
    folder = tmp_path_factory.mktemp("two_stage")
    for name in ("two_stage.inc", "two_stage_open.sp", "two_stage_noise.sp"):
        shutil.copy(CASES / name, folder / name)
    for deck in ("two_stage_open.sp", "two_stage_noise.sp"):
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        assert done.returncode == 0 and "error" not in log.lower(), log
    print(f"ideal loop simulated in {folder}")
    open_run = read_table(folder / "two_stage_open.txt", "frequency", ["v(tap)", "v(inp)"])
    noise_run = read_table(folder / "two_stage_noise.txt", "frequency", ["onoise_spectrum"])
    return {"frequency": open_run["frequency"], "gain": -open_run["v(tap)"] / open_run["v(inp)"],
            "noise_frequency": noise_run["frequency"], "noise": noise_run["onoise_spectrum"]}


def noise_inputs(loop, frequency):
    """Densities of the ideal loop's four noisy resistors, as the model takes them.

    The pass stage's density is the current into a held output with the gate
    held: r2's own, and rq's share of its noise that reaches the output
    through the pass device.
    """
    rn = case_parameters()["rn"]
    points = np.ones(len(frequency))
    ota = points * model.thermal_current(1 / rn, TEMPERATURE_C)
    divider = points * model.thermal_current(1 / loop.r_fb, TEMPERATURE_C)
    s = 2j * math.pi * np.asarray(frequency)
    share = loop.gm2 / (loop.g_q + loop.gm2 + s * loop.c_q)
    drain = np.sqrt(model.thermal_current(loop.r2, TEMPERATURE_C) ** 2
                    + (model.thermal_current(1 / loop.g_q, TEMPERATURE_C) * np.abs(share)) ** 2)
    return ota, divider, drain


def worst_gain_error(loop, reference):
    """Return the largest relative magnitude error and phase error of T over the sweep."""
    gain = model.loop_gain(loop, reference["frequency"])
    ratio = gain / reference["gain"]
    return float(np.max(abs(abs(ratio) - 1))), float(np.max(abs(np.degrees(np.angle(ratio)))))


def noise_error(loop, reference):
    """Return the error of the integrated noise, 10 kHz to 1 MHz, and the worst density error."""
    frequency = reference["noise_frequency"]
    inputs = noise_inputs(loop, frequency)
    total = model.integrated_noise(loop, frequency, *inputs)
    expected = math.sqrt(band_power(frequency, reference["noise"] ** 2))
    density = np.sqrt(model.output_noise_density(loop, frequency, *inputs))
    return abs(total / expected - 1), float(np.max(abs(density / reference["noise"] - 1)))


def misses(loop, reference):
    """Tell whether a model's loop gain or noise misses the ideal loop's."""
    magnitude, phase = worst_gain_error(loop, reference)
    return magnitude > GAIN_TOLERANCE or phase > PHASE_TOLERANCE_DEG or \
        max(noise_error(loop, reference)) > GAIN_TOLERANCE


def test_loop_gain_matches_ideal_loop(reference):
    loop = case_loop()
    magnitude, phase = worst_gain_error(loop, reference)
    print(f"loop gain: worst magnitude error {magnitude:.2e}, worst phase error {phase:.2e} deg")
    assert magnitude < GAIN_TOLERANCE and phase < PHASE_TOLERANCE_DEG


def test_phase_margin_matches_ideal_loop(reference):
    from measure.stability import margin
    crossover, expected = margin(reference["frequency"], reference["gain"], "ideal loop")
    model_crossover, pm = model.phase_margin(case_loop())
    print(f"phase margin: model {pm:.3f} deg at {model_crossover:.4g} Hz, "
          f"ngspice {expected:.3f} deg at {crossover:.4g} Hz")
    assert abs(pm - expected) < PHASE_TOLERANCE_DEG
    assert abs(model_crossover / crossover - 1) < GAIN_TOLERANCE
    assert 40 < expected < 85


def test_noise_matches_ideal_loop(reference):
    total, density = noise_error(case_loop(), reference)
    print(f"noise: integral {total:.2e} and worst density {density:.2e} off ngspice, 10 kHz to 100 MHz")
    assert total < GAIN_TOLERANCE and density < GAIN_TOLERANCE


@pytest.mark.parametrize("name", [field.name for field in dataclasses.fields(model.Loop)])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_misses(reference, name, factor):
    assert misses(model.scaled(case_loop(), name, factor), reference)


def test_reversed_pass_device_misses(reference, monkeypatch):
    original = model.admittance

    def reversed_pass(loop, s):
        y = original(loop, s)
        y[model.OUT, model.GATE] = -loop.gm2 - s * loop.cgd
        y[model.OUT, model.VQ] = loop.gm2
        return y
    monkeypatch.setattr(model, "admittance", reversed_pass)
    with pytest.raises(MeasureError):
        model.phase_margin(case_loop())
    assert worst_gain_error(case_loop(), reference)[0] > GAIN_TOLERANCE or \
        worst_gain_error(case_loop(), reference)[1] > PHASE_TOLERANCE_DEG


def test_reversed_degeneration_misses(reference, monkeypatch):
    original = model.admittance

    def current_into_source(loop, s):
        y = original(loop, s)
        y[model.VQ, model.GATE] = loop.gm2
        y[model.VQ, model.VQ] = loop.g_q + s * loop.c_q - loop.gm2
        return y
    monkeypatch.setattr(model, "admittance", current_into_source)
    assert misses(case_loop(), reference)


def test_stiff_source_misses(reference):
    assert misses(dataclasses.replace(case_loop(), g_q=1e6), reference)


def test_degenerated_transconductance_known_answer():
    loop = dataclasses.replace(case_loop(), gm2=16e-3, g_q=20e-3)
    share = loop.gm2 / model.admittance(loop, 0.0)[model.VQ, model.VQ].real
    print(f"degenerated gm2: {model.pass_gm(loop) * 1e3:.4f} mS, vq follows the gate by {share:.4f}")
    assert model.pass_gm(loop) == pytest.approx(16e-3 / 1.8, rel=1e-12)
    assert loop.gm2 * (1 - share) == pytest.approx(model.pass_gm(loop), rel=1e-12)


def test_reversed_miller_feedforward_misses(reference, monkeypatch):
    original = model.admittance

    def reversed_feedforward(loop, s):
        y = original(loop, s)
        y[model.NULL, model.GATE] = s * loop.cc
        return y
    monkeypatch.setattr(model, "admittance", reversed_feedforward)
    assert misses(case_loop(), reference)


def test_positive_feedback_noise_misses(reference, monkeypatch):
    original = model.closed_admittance

    def wrong_sign(loop, s):
        y = original(loop, s)
        y[model.GATE, model.TAP] += 2 * model.ota_gm(loop, s)
        return y
    monkeypatch.setattr(model, "closed_admittance", wrong_sign)
    assert noise_error(case_loop(), reference)[1] > GAIN_TOLERANCE


def test_dc_output_known_answer():
    vout = model.dc_output(vref=0.6, offset=1e-3, gate_balance=2.3, gate_load=2.4, gm1=1e-3,
                           r1=1e6, beta=0.5)
    assert vout == pytest.approx(1.2022, abs=1e-9)


def test_dc_output_gate_move_sign():
    lower = model.dc_output(0.6, 0.0, gate_balance=2.4, gate_load=2.3, gm1=1e-3, r1=1e6, beta=0.5)
    higher = model.dc_output(0.6, 0.0, gate_balance=2.3, gate_load=2.4, gm1=1e-3, r1=1e6, beta=0.5)
    assert lower == pytest.approx(1.1998, abs=1e-9)
    assert higher == pytest.approx(1.2002, abs=1e-9)


@pytest.mark.parametrize("value", [0.0, -1e-3, float("nan"), float("inf")])
def test_parameter_must_be_positive(value):
    with pytest.raises(MeasureError):
        dataclasses.replace(case_loop(), gm2=value)


def test_drain_side_cgd_may_be_negative():
    positive = model.phase_margin(case_loop())
    negative = model.phase_margin(dataclasses.replace(case_loop(), cgd=-0.5e-12))
    print(f"margin with Cgd of +{case_loop().cgd * 1e12:g} pF {positive}, -0.5 pF {negative}")
    assert negative != positive
    for value in (float("nan"), float("inf")):
        with pytest.raises(MeasureError):
            dataclasses.replace(case_loop(), cgd=value)


def test_estimates_read_the_loop():
    loop = case_loop()
    estimates = model.poles_and_zero(loop)
    frequency = np.array([estimates["dominant_pole"] / (2 * math.pi)])
    corner = abs(model.loop_gain(loop, frequency)[0]) / abs(model.loop_gain(loop, np.array([1e-3]))[0])
    crossover, _ = model.phase_margin(loop)
    print(f"estimates: dominant pole gain ratio {corner:.3f}, crossover {crossover:.4g} Hz against "
          f"{estimates['crossover'] / (2 * math.pi):.4g} Hz")
    assert corner == pytest.approx(1 / math.sqrt(2), rel=0.02)
    assert estimates["dc_gain"] == pytest.approx(abs(model.loop_gain(loop, np.array([1e-3]))[0]), rel=1e-3)
    assert crossover / (estimates["crossover"] / (2 * math.pi)) == pytest.approx(1, abs=0.1)


def test_zero_moves_to_the_left_half_plane():
    loop = case_loop()
    assert model.poles_and_zero(dataclasses.replace(loop, rz=0.5 / loop.gm2))["zero"] < 0
    assert model.poles_and_zero(loop)["zero"] > 0
