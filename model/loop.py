"""Small-signal loop model"""

import math
from dataclasses import dataclass, fields, replace

import numpy as np

from measure.noise import band_power
from measure.stability import margin
from measure.wavefile import MeasureError

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Loop:
    """Two-stage Miller loop: OTA into the pass gate, pass device into VOUT.

    Each figure is in SI units. The OTA's transconductance rolls off at its
    own pole p_ota (mirror and load nodes), and the divider's tap is its
    Thevenin source beta vout behind r_fb, loaded by c_fb.
    """
    gm1: float      # OTA transconductance, fb to gate
    r1: float       # resistance at the pass gate
    c1: float       # capacitance from the pass gate to ground
    p_ota: float    # OTA's own pole, rad/s
    gm2: float      # pass device transconductance
    r2: float       # resistance at VOUT, divider included
    c2: float       # capacitance at VOUT, the 200 pF load included
    cc: float       # Miller capacitor
    rz: float       # nulling resistance of Mz
    c_null: float   # capacitance across Mz, nulling node to VOUT
    cz: float       # capacitance from the nulling node to ground
    cgd: float      # pass device gate to drain
    beta: float     # divider ratio
    r_fb: float     # divider's Thevenin resistance at the tap
    c_fb: float     # tap and OTA input capacitance

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"loop parameter {field.name} is {value}, it must be positive")


# Node order of the admittance matrix
GATE, NULL, OUT, TAP = range(4)


def admittance(loop, s):
    """Return the nodal admittance matrix at complex frequency s, with the loop open at the OTA input.

    Row k holds the currents leaving node k. The pass device's current
    into VOUT is -gm2 v(gate), so gm2 sits in row OUT, column GATE.
    """
    y = np.zeros((4, 4), dtype=complex)

    # Pass gate: OTA output, C1, Cc and Cgd
    y[GATE, GATE] = 1 / loop.r1 + s * (loop.c1 + loop.cc + loop.cgd)
    y[GATE, NULL] = -s * loop.cc
    y[GATE, OUT] = -s * loop.cgd

    # Nulling node between Cc and Mz
    y[NULL, GATE] = -s * loop.cc
    y[NULL, NULL] = s * (loop.cc + loop.cz) + 1 / loop.rz + s * loop.c_null
    y[NULL, OUT] = -1 / loop.rz - s * loop.c_null

    # Output: pass device, load, Mz and Cgd
    y[OUT, GATE] = loop.gm2 - s * loop.cgd
    y[OUT, NULL] = -1 / loop.rz - s * loop.c_null
    y[OUT, OUT] = 1 / loop.r2 + s * (loop.c2 + loop.cgd + loop.c_null) + 1 / loop.rz

    # Divider tap: beta vout behind r_fb
    y[TAP, OUT] = -loop.beta / loop.r_fb
    y[TAP, TAP] = 1 / loop.r_fb + s * loop.c_fb
    return y


def poles_and_zero(loop):
    """Return the textbook estimates of the loop's gain, poles and zero, in rad/s.

    They assume that Cc splits the poles, so they serve as a reading of the
    figures. The loop gain and margin come from the nodal solution.
    """
    c_series = loop.c1 * loop.cc / (loop.c1 + loop.cc)
    miller = loop.cc + loop.cgd
    return {
        "dc_gain": loop.beta * loop.gm1 * loop.r1 * loop.gm2 * loop.r2,
        "dominant_pole": 1 / (loop.r1 * (loop.c1 + miller * (1 + loop.gm2 * loop.r2))
                              + loop.r2 * (loop.c2 + miller)),
        "crossover": loop.beta * loop.gm1 / miller,
        "output_pole": loop.gm2 * miller / (loop.c1 * loop.c2 + miller * (loop.c1 + loop.c2)),
        "zero": 1 / (loop.cc * (loop.rz - 1 / loop.gm2)),
        "nulling_pole": 1 / (loop.rz * c_series),
    }


def ota_gm(loop, s):
    return loop.gm1 / (1 + s / loop.p_ota)


def loop_gain(loop, frequency):
    """Return the return ratio T at each frequency, broken at the OTA input.

    A unit voltage drives the OTA input, so gm1 pushes its current into
    the gate, and T is minus the voltage that comes back at the tap.
    """
    gain = np.empty(len(frequency), dtype=complex)
    for k, f in enumerate(frequency):
        s = 2j * math.pi * f
        drive = np.zeros(4, dtype=complex)
        drive[GATE] = ota_gm(loop, s)
        nodes = np.linalg.solve(admittance(loop, s), drive)
        gain[k] = -nodes[TAP]
    return gain


def closed_admittance(loop, s):
    """Return the admittance matrix with the loop closed: the OTA follows the tap."""
    y = admittance(loop, s)
    y[GATE, TAP] -= ota_gm(loop, s)
    return y


def phase_margin(loop, low=1.0, high=1e9, points_per_decade=200):
    frequency = np.logspace(math.log10(low), math.log10(high),
                            int(points_per_decade * math.log10(high / low)) + 1)
    return margin(frequency, loop_gain(loop, frequency), "model")


def output_noise_density(loop, frequency, ota_input, divider_tap, pass_drain):
    """Return the output noise power density (V^2/Hz) at each frequency.

    ota_input is the OTA's input-referred density (V/rtHz), divider_tap
    the divider's own density at its tap (V/rtHz) and pass_drain the pass
    device's drain current density (A/rtHz), each sampled at frequency.
    The three are uncorrelated, so their powers add at the output.
    """
    power = np.empty(len(frequency))
    for k, f in enumerate(frequency):
        s = 2j * math.pi * f
        y = closed_admittance(loop, s)

        # OTA input noise enters as a current gm1 e into the gate
        ota = np.zeros(4, dtype=complex)
        ota[GATE] = ota_gm(loop, s)

        # Divider noise enters behind r_fb
        divider = np.zeros(4, dtype=complex)
        divider[TAP] = 1 / loop.r_fb

        # Pass noise is a current into VOUT
        drain = np.zeros(4, dtype=complex)
        drain[OUT] = 1.0

        responses = np.linalg.solve(y, np.stack([ota, divider, drain], axis=1))[OUT]
        densities = np.array([ota_input[k], divider_tap[k], pass_drain[k]])
        power[k] = float(np.sum(np.abs(responses) ** 2 * densities ** 2))
    return power


def integrated_noise(loop, frequency, ota_input, divider_tap, pass_drain, low=10e3, high=1e6):
    """Return the output noise in Vrms from low to high."""
    density = output_noise_density(loop, frequency, ota_input, divider_tap, pass_drain)
    return math.sqrt(band_power(np.asarray(frequency, dtype=float), density, low, high))


def dc_output(vref, offset, gate_balance, gate_load, gm1, r1, beta):
    """Return VOUT from the OTA's systematic offset, its finite gain and the divider ratio.

    The OTA input needs its systematic offset at the mirror's balance, plus
    the move of the gate from balance to the load's gate voltage divided by
    the first stage's gain gm1 r1, because a rising fb lifts the gate.
    """
    feedback = vref + offset + (gate_load - gate_balance) / (gm1 * r1)
    return feedback / beta


def thermal_current(resistance, temperature_c):
    """Return the thermal noise current density of a resistor, A/rtHz."""
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / resistance)


def scaled(loop, name, factor):
    """Return a copy of the loop with one parameter scaled."""
    return replace(loop, **{name: getattr(loop, name) * factor})
