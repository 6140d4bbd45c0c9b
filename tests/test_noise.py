"""Tests of the integrated noise measurement."""

import math
import re

import numpy as np
import pytest

from measure import noise
from measure.noise import band_power, noise_sources
from measure.wavefile import MeasureError
from synthetic import noise_folder, write_values

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def rc_noise(resistance, pole, low=10e3, high=1e6):
    return math.sqrt(4 * BOLTZMANN * KELVIN * resistance * pole
                     * (math.atan(high / pole) - math.atan(low / pole)))


@pytest.mark.parametrize("exponent", [0, -1, -2, 1, -0.5])
def test_power_law_is_exact(exponent):
    frequency = np.logspace(3, 7, 9)
    density = 1e-14 * (frequency / 1e3) ** exponent
    if exponent == -1:
        exact = 1e-14 * 1e3 * math.log(1e6 / 1e4)
    else:
        exact = 1e-14 * 1e3 / (exponent + 1) * ((1e3) ** (exponent + 1) - 10 ** (exponent + 1))
    assert band_power(frequency, density) == pytest.approx(exact, rel=1e-9)


def test_band_ends_are_interpolated():
    # White noise from 1 kHz to 10 MHz with points that miss both band edges
    frequency = np.array([1e3, 7e3, 13e3, 5e5, 1.3e6, 1e7])
    assert band_power(frequency, np.full(6, 4e-16)) == pytest.approx(4e-16 * 990e3, rel=1e-12)


def test_two_levels_in_both_orders():
    frequency = np.array([10e3, 100e3, 100.0001e3, 1e6])
    rising = band_power(frequency, np.array([1e-16, 1e-16, 4e-16, 4e-16]))
    falling = band_power(frequency, np.array([4e-16, 4e-16, 1e-16, 1e-16]))
    assert rising == pytest.approx(1e-16 * 90e3 + 4e-16 * 900e3, rel=1e-5)
    assert falling == pytest.approx(4e-16 * 90e3 + 1e-16 * 900e3, rel=1e-5)


def test_zero_density_segment():
    frequency = np.array([10e3, 100e3, 1e6])
    assert band_power(frequency, np.array([0.0, 0.0, 2e-16])) == pytest.approx(1e-16 * 900e3)


@pytest.mark.parametrize("frequency", [np.array([20e3, 2e6]), np.array([1e3, 999e3])],
                         ids=["late start", "early stop"])
def test_short_span_refused(frequency):
    with pytest.raises(MeasureError, match="does not cover"):
        band_power(frequency, np.ones(2))


@pytest.mark.parametrize("deck, tolerance", [("noise_rc_wide.sp", 0.005),
                                             ("noise_rc_band.sp", 0.01)])
def test_rc_thermal_noise(simulate, script, deck, tolerance):
    result = script(noise, simulate(deck))
    assert result.code == 0, result.err
    expected = rc_noise(10e3, 100e3) * 1e6
    assert result.values("noise_uvrms") == [pytest.approx(expected, rel=tolerance)]
    light = rc_noise(40e3, 25e3) * 1e6
    assert result.values("noise_light_uvrms") == [pytest.approx(light, rel=tolerance)]
    assert "1. r1_thermal" in result.out and "100.0% of the total power" in result.out


def test_agrees_with_ngspice_summary(simulate):
    # Over exactly the band, ngspice's own onoise_total integrates the same spectrum
    folder = simulate("noise_rc_band.sp")
    total, _ = noise_sources(folder / "noise_contrib.txt")
    spectrum = np.loadtxt(folder / "noise_spectrum.txt", skiprows=1)
    assert math.sqrt(band_power(spectrum[:, 0], spectrum[:, 1] ** 2)) == pytest.approx(
        total, rel=1e-4)


def test_short_spectrum_refused(simulate, script):
    result = script(noise, simulate("noise_rc_short.sp"))
    assert result.code != 0 and result.figures == []
    assert "does not cover" in result.err


@pytest.mark.parametrize("full, light", [(1e-7, 3e-7), (3e-7, 1e-7)])
def test_loads_are_not_swapped(tmp_path, script, full, light):
    result = script(noise, noise_folder(tmp_path, full, light))
    band = math.sqrt(990e3) * 1e6
    assert result.values("noise_uvrms") == [pytest.approx(full * band, rel=1e-5)]
    assert result.values("noise_light_uvrms") == [pytest.approx(light * band, rel=1e-5)]


def test_white_noise_folder(tmp_path, script):
    result = script(noise, noise_folder(tmp_path))
    assert result.code == 0, result.err
    assert result.values("noise_uvrms") == [pytest.approx(0.1 * math.sqrt(990e3), rel=1e-5)]
    assert result.values("noise_light_uvrms") == [pytest.approx(0.2 * math.sqrt(990e3), rel=1e-5)]
    assert result.out.index("r1_thermal: 80 uVrms, 64.0%") < result.out.index("r2_thermal")


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_sources_ranked_in_either_order(tmp_path, script, order):
    noise_folder(tmp_path)
    sources = [(f"onoise_total_m{k}", 1e-6 * k) for k in range(1, 13)]
    if order == "descending":
        sources.reverse()
    write_values(tmp_path / "noise_contrib.txt", [("onoise_total", 3e-5)] + sources)
    result = script(noise, tmp_path)
    assert result.code == 0, result.err
    listed = re.findall(r"^ +\d+\. (\S+):", result.out, re.MULTILINE)
    assert listed[:10] == [f"m{k}" for k in range(12, 2, -1)]


def test_osdi_summary(tmp_path):
    # Device totals of OSDI devices are wrong in ngspice, so only their parts count
    path = tmp_path / "noise_contrib.txt"
    write_values(path, [
        ("inoise_total", 5.6e-05), ("onoise_total", 7.716392e-06),
        ("onoise_total_n.x1.xm1.nsg13_hv_nmos", 1.217470e-05),
        ("onoise_total_n.x1.xm1.nsg13_hv_nmos_flicker", 0.0),
        ("onoise_total_n.x1.xm1.nsg13_hv_nmos_flicker", 5.885234e-06),
        ("onoise_total_n.x1.xm1.nsg13_hv_nmos_idid", 1.445107e-06),
        ("onoise_total_n.x1.xr1.nr1", 3.369034e-05),
        ("onoise_total_n.x1.xr1.nr1_body thermal noise", 4.579238e-06)])
    total, power = noise_sources(path)
    assert total == pytest.approx(7.716392e-06)
    assert set(power) == {"n.x1.xm1.nsg13_hv_nmos_flicker", "n.x1.xm1.nsg13_hv_nmos_idid",
                          "n.x1.xr1.nr1_body thermal noise"}
    assert power["n.x1.xm1.nsg13_hv_nmos_flicker"] == pytest.approx(5.885234e-06 ** 2)


@pytest.mark.parametrize("pairs, message", [
    ([("onoise_total", 1e-5)], "lists no noise source"),
    ([("onoise_total_r1", 1e-5)], "no value for onoise_total"),
    ([("onoise_total", 1e-5), ("onoise_total", 1e-5), ("onoise_total_r1", 1e-5)],
     "more than once"),
    ([("onoise_total", 1e-5), ("onoise_total_r1", -1e-5)], "negative"),
], ids=["no source", "no total", "two totals", "negative"])
def test_summary_faults(tmp_path, pairs, message):
    path = tmp_path / "noise_contrib.txt"
    write_values(path, pairs)
    with pytest.raises(MeasureError, match=message):
        noise_sources(path)


@pytest.mark.parametrize("suffix", ["", "_light"])
def test_failed_op_refused(tmp_path, script, suffix):
    noise_folder(tmp_path)
    path = tmp_path / f"op_noise{suffix}.txt"
    path.write_text(path.read_text().replace("1.520000e+00", "7.000000e-01"))
    result = script(noise, tmp_path)
    assert result.code != 0 and result.figures == []
