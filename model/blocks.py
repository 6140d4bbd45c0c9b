"""Loop parameters from block runs"""

import math
import re
from pathlib import Path

import numpy as np

from measure.netlist import read_subcircuits
from measure.wavefile import MeasureError, read_table, read_values, real_column

HELD_OUTPUT = 1.2
LOW_FREQUENCY = 1e3
OTA_POLE_FREQUENCY = 5e6
GATE_FREQUENCY = 2e6
SOURCE_FREQUENCY = 1e6
SOURCE_HIGH_FREQUENCY = 100e6
SHARE_RANGE = (0.02, 0.98)
LOAD_CAPACITANCE = 200e-12
BAND = (10e3, 1e6)
CURRENT_TOLERANCE = 0.01
GATE_TOLERANCE = 2e-3
SS_ABOVE_VREF = 0.25
OFFSET_LIMIT = 0.05


def value_at(frequency, values, point, label):
    """Return values at point, interpolated in log frequency."""
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{label}: the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz "
                           f"does not reach {point:g} Hz")
    log_frequency = np.log10(frequency)
    where = math.log10(point)
    return (np.interp(where, log_frequency, values.real)
            + 1j * np.interp(where, log_frequency, values.imag))


def positive(name, value, label):
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{label}: {name} comes out as {value:g}, which is not positive")
    return value


def finite(name, value, label):
    if not math.isfinite(value):
        raise MeasureError(f"{label}: {name} comes out as {value:g}")
    return value


def complex_column(table, name, path):
    values = table[name]
    if not np.iscomplexobj(values):
        raise MeasureError(f"{path} holds {name} as a real column where an AC result is needed")
    return values


def noise_spectrum(path, column):
    table = read_table(path, "frequency", [column])
    frequency, density = table["frequency"], table[column]
    if np.iscomplexobj(density) or np.any(density < 0):
        raise MeasureError(f"{path} must hold {column} as a real, non-negative density")
    if frequency[0] > BAND[0] * (1 + 1e-6) or frequency[-1] < BAND[1] * (1 - 1e-6):
        raise MeasureError(f"{path} spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           "short of 10 kHz to 1 MHz")
    return frequency, density


def divider(folder):
    """Return ratio, total resistance, tap resistance and tap capacitance, and the tap noise."""
    folder = Path(folder)
    op = read_values(folder / "divider_op.txt", ["vfb", "idiv"])
    beta = positive("the divider ratio", op["vfb"] / HELD_OUTPUT, "divider")
    resistance = positive("the divider resistance", HELD_OUTPUT / op["idiv"], "divider")
    if not 0.3 < beta < 0.7:
        raise MeasureError(f"divider: the ratio is {beta:.4f}, far from one half")

    # Tap impedance under a unit current
    path = folder / "divider_tap.txt"
    table = read_table(path, "frequency", ["v(fb)"])
    frequency, impedance = table["frequency"], complex_column(table, "v(fb)", path)
    r_fb = positive("the tap resistance", value_at(frequency, impedance, LOW_FREQUENCY, "divider").real,
                    "divider")
    high = 1e6
    admittance = 1 / value_at(frequency, impedance, high, "divider")
    c_fb = positive("the tap capacitance", admittance.imag / (2 * math.pi * high), "divider")

    noise = noise_spectrum(folder / "divider_noise.txt", "onoise_spectrum")
    return {"beta": beta, "r_divider": resistance, "r_fb": r_fb, "c_fb_divider": c_fb}, noise


def pass_device(folder, pass_current):
    """Return gm2, vq's conductance and capacitance, the output resistance and capacitance, Cgd, Cc,
    Rz and Cz, and the drain noise."""
    folder = Path(folder)
    op = read_values(folder / "pass_op.txt", ["ipass", "vgate", "vin", "vq", "vzg", "vbyp", "ibias"])
    if abs(op["ipass"] / pass_current - 1) > CURRENT_TOLERANCE:
        raise MeasureError(f"pass: the servo left {op['ipass'] * 1e6:.2f} uA in the pass device "
                           f"against {pass_current * 1e6:.2f} uA")
    positive("the bias block's supply current", op["ibias"], "pass")
    if not 0 < op["vq"] < op["vin"]:
        raise MeasureError(f"pass: vq sits at {op['vq']:.4f} V, outside 0 to VIN at {op['vin']:.4f} V")
    omega = 2 * math.pi * LOW_FREQUENCY

    # Source drive with gate and output held: the currents that vq's move brings into VOUT
    path = folder / "pass_source.txt"
    table = read_table(path, "frequency", ["v(vq)", "i(vmeas)", "i(vhold)"])
    source_frequency = table["frequency"]
    vq = complex_column(table, "v(vq)", path)
    through = complex_column(table, "i(vmeas)", path) / vq
    through_held = complex_column(table, "i(vhold)", path) / vq

    # vq's capacitance, read high because the follower's gate filter makes vq look inductive below 30 MHz
    holding = value_at(source_frequency, 1 / vq - through, SOURCE_HIGH_FREQUENCY, "pass")
    c_q = positive("the capacitance at vq", holding.imag / (2 * math.pi * SOURCE_HIGH_FREQUENCY), "pass")

    # Gate drive with the output held, less the currents that vq's move brings
    # Below about 30 kHz vq lags the gate, and the replicas' current would read as -10 pF in Cc.
    path = folder / "pass_gate.txt"
    table = read_table(path, "frequency", ["i(vmeas)", "i(vhold)", "v(gate)", "v(vq)"])
    frequency = table["frequency"]
    if len(frequency) != len(source_frequency) or not np.allclose(frequency, source_frequency):
        raise MeasureError("pass: the gate and source runs have different frequency points")
    gate = complex_column(table, "v(gate)", path)
    follow = complex_column(table, "v(vq)", path) / gate
    drain = complex_column(table, "i(vmeas)", path) / gate - through * follow
    held = complex_column(table, "i(vhold)", path) / gate - through_held * follow
    gm2 = positive("gm2", -value_at(frequency, drain, LOW_FREQUENCY, "pass").real, "pass")
    high = 1e6

    # Cgd seen from the drain holds the channel's transcapacitance as well as the overlap. With
    # the pass device on 5 um fingers it reads -0.46 to -0.69 pF, so it only needs to be finite.
    cgd = finite("Cgd", value_at(frequency, drain, high, "pass").imag / (2 * math.pi * high), "pass")

    # Conductance holding vq, from how far vq follows the gate above the filter's corner
    # The replicas on vq draw along with the pass device, so it comes out a little below the
    # follower's gm + gmb, and the degenerated gm2 matches the block's.
    share = value_at(frequency, follow, SOURCE_FREQUENCY, "pass")
    if not SHARE_RANGE[0] < share.real < SHARE_RANGE[1]:
        raise MeasureError(f"pass: vq follows the gate by {share.real:.4f} at {SOURCE_FREQUENCY:g} Hz, "
                           "so it is not held by a working follower")
    g_q = positive("the conductance at vq", (gm2 / share).real - gm2, "pass")

    # Miller branch: what reaches the held output from the gate other than the drain current
    branch = value_at(frequency, held - drain, LOW_FREQUENCY, "pass")
    cc = positive("Cc", branch.imag / omega, "pass")

    # Output drive with the gate held
    path = folder / "pass_output.txt"
    table = read_table(path, "frequency", ["i(vmeas)", "i(vhold)", "v(vout)"])
    frequency = table["frequency"]
    total = -complex_column(table, "i(vhold)", path) / complex_column(table, "v(vout)", path)
    output = value_at(frequency, total, LOW_FREQUENCY, "pass")
    g_out = positive("the output conductance", output.real, "pass")

    # Nulling node with gate and output held: what reaches VOUT is the path across Mz
    path = folder / "pass_null.txt"
    table = read_table(path, "frequency", ["v(xcomp.nz)", "i(vmeas)", "i(vhold)"])
    frequency = table["frequency"]
    nz = complex_column(table, "v(xcomp.nz)", path)
    node = 1 / value_at(frequency, nz, LOW_FREQUENCY, "pass")
    across = value_at(frequency, (complex_column(table, "i(vhold)", path)
                                  - complex_column(table, "i(vmeas)", path)) / nz, LOW_FREQUENCY, "pass")
    rz = positive("Rz", 1 / node.real, "pass")
    c_null = positive("the capacitance across Mz", across.imag / omega, "pass")
    cz = positive("Cz", node.imag / omega - cc - c_null, "pass")

    # Output capacitance less the Miller branch and Cgd, which the loop holds apart
    c_out = output.imag / omega - cc - cz - cgd

    noise = noise_spectrum(folder / "pass_noise.txt", "onoise_spectrum")
    return {"gm2": gm2, "g_q": g_q, "c_q": c_q, "g_out": g_out, "c_out": c_out, "cgd": cgd, "cc": cc,
            "rz": rz, "cz": cz, "c_null": c_null, "gate_load": op["vgate"], "vq": op["vq"],
            "pass_current": op["ipass"], "ibias": op["ibias"]}, noise


def amplifier(folder, pass_device):
    """Return gm1, r1, C1, the OTA's pole, its input capacitance and offsets, and its input noise.

    Both operating points are checked against the pass device's run, since a
    failed one falls back to a transient from rest.
    """
    folder = Path(folder)
    cc, cgd = pass_device["cc"], pass_device["cgd"]
    op = read_values(folder / "ota_op.txt", ["vfb", "vref", "vgate", "vmirror", "vq", "ipass", "vss",
                                              "ibias"])
    balance = mirror_balance(folder / "ota_transfer.txt", pass_device["gate_load"])
    faults = []
    if abs(op["vgate"] - pass_device["gate_load"]) > GATE_TOLERANCE:
        faults.append(f"the gate sits at {op['vgate']:.4f} V, not at the pass device's "
                      f"{pass_device['gate_load']:.4f} V")
    if abs(op["vq"] - pass_device["vq"]) > GATE_TOLERANCE:
        faults.append(f"vq sits at {op['vq']:.4f} V, not at the pass device's {pass_device['vq']:.4f} V")
    if abs(op["ipass"] / pass_device["pass_current"] - 1) > 2 * CURRENT_TOLERANCE:
        faults.append(f"the pass device carries {op['ipass'] * 1e6:.2f} uA, not "
                      f"{pass_device['pass_current'] * 1e6:.2f} uA")
    if op["vss"] - op["vref"] < SS_ABOVE_VREF:
        faults.append(f"ss is only {op['vss'] - op['vref']:.3f} V above vref")
    if abs(op["ibias"] / pass_device["ibias"] - 1) > CURRENT_TOLERANCE:
        faults.append(f"the bias block draws {op['ibias'] * 1e6:.3f} uA, against "
                      f"{pass_device['ibias'] * 1e6:.3f} uA in the pass run")
    for label, state in (("load", op), ("balance", balance)):
        if abs(state["vfb"] - state["vref"]) > OFFSET_LIMIT:
            faults.append(f"fb lies {(state['vfb'] - state['vref']) * 1e3:.1f} mV from vref at the "
                          f"{label} point")
    if faults:
        raise MeasureError("ota: " + "; ".join(faults))

    # Gate impedance with the input held
    path = folder / "ota_output.txt"
    table = read_table(path, "frequency", ["v(gate)"])
    frequency = table["frequency"]
    impedance = complex_column(table, "v(gate)", path)

    # Transfer to the gate under an input drive, over the same impedance
    path = folder / "ota_drive.txt"
    drive = read_table(path, "frequency", ["v(gate)", "v(fb)", "i(vdrive)"])
    if len(drive["frequency"]) != len(frequency) or not np.allclose(drive["frequency"], frequency):
        raise MeasureError("ota: the drive and impedance runs have different frequency points")
    fb = complex_column(drive, "v(fb)", path)
    transconductance = complex_column(drive, "v(gate)", path) / fb / impedance
    admittance_in = -complex_column(drive, "i(vdrive)", path) / fb

    gm1 = positive("gm1", value_at(frequency, transconductance, LOW_FREQUENCY, "ota").real, "ota")
    r1 = positive("r1", 1 / (1 / value_at(frequency, impedance, LOW_FREQUENCY, "ota")).real, "ota")

    # C1 near the lowest crossover: the gate clamp's diodes carry so little current at light load
    # that their capacitance fades above a few hundred kilohertz
    s = 2j * math.pi * GATE_FREQUENCY
    gate = 1 / value_at(frequency, impedance, GATE_FREQUENCY, "ota") - miller_branch(pass_device, s)
    c1 = positive("C1", gate.imag / GATE_FREQUENCY / (2 * math.pi) - cgd, "ota")

    # One pole standing for the mirror and load nodes, from the phase at a typical crossover
    phase = np.angle(value_at(frequency, transconductance, OTA_POLE_FREQUENCY, "ota"))
    if not -math.pi / 2 < phase < 0:
        raise MeasureError(f"ota: the transconductance has a phase of {math.degrees(phase):.1f} deg "
                           f"at {OTA_POLE_FREQUENCY:g} Hz, not a lag below 90 deg")
    p_ota = 2 * math.pi * OTA_POLE_FREQUENCY / math.tan(-phase)
    high = 1e6
    c_in = positive("the input capacitance",
                    value_at(frequency, admittance_in, high, "ota").imag / (2 * math.pi * high), "ota")

    noise = noise_spectrum(folder / "ota_noise.txt", "inoise_spectrum")
    return {"gm1": gm1, "r1": r1, "c1": c1, "p_ota": p_ota, "c_in": c_in,
            "vref": op["vref"], "offset": balance["vfb"] - balance["vref"],
            "gate_balance": balance["vgate"], "fb_load": op["vfb"], "gate_ota": op["vgate"]}, noise


def miller_branch(pass_device, s):
    """Return the admittance of Cc and Mz seen from the gate with VOUT held."""
    null = s * (pass_device["cz"] + pass_device["c_null"]) + 1 / pass_device["rz"]
    return s * pass_device["cc"] * null / (s * pass_device["cc"] + null)


def mirror_balance(path, gate_load):
    """Return fb, vref and the gate where a gate sweep crosses the mirror's own voltage.

    The sweep moves the servo's gate target by v-sweep from the pass
    device's voltage. A point where the gate misses its target, such as a
    first point that did not converge, is left out.
    """
    table = read_table(path, "v-sweep", ["v(gate)", "v(fb)", "v(xota.nmir)", "v(vref)"])
    columns = {name: real_column(table, name, path)
               for name in ("v-sweep", "v(gate)", "v(fb)", "v(xota.nmir)", "v(vref)")}
    # Keep the points where the servo holds the gate on its target
    tracking = np.abs(columns["v(gate)"] - gate_load - columns["v-sweep"]) <= GATE_TOLERANCE
    if not np.any(tracking):
        raise MeasureError(f"{path}: the gate follows the servo's target at no point of the sweep")
    difference = columns["v(gate)"] - columns["v(xota.nmir)"]
    exact = np.flatnonzero((difference == 0) & tracking)
    changes = np.flatnonzero((difference[:-1] * difference[1:] < 0) & tracking[:-1] & tracking[1:])
    if len(exact) + len(changes) != 1:
        raise MeasureError(f"{path}: the gate crosses the mirror's voltage "
                           f"{len(exact) + len(changes)} times in the sweep, not once")
    if len(exact):
        k = min(exact[0], len(difference) - 2)
        fraction = float(exact[0] - k)
    else:
        k = changes[0]
        fraction = difference[k] / (difference[k] - difference[k + 1])
    state = {name: float(columns[column][k] + fraction * (columns[column][k + 1] - columns[column][k]))
             for name, column in (("vfb", "v(fb)"), ("vref", "v(vref)"), ("vgate", "v(gate)"),
                                  ("target", "v-sweep"))}
    return state


def wire_loads(path):
    """Return the estimated wire capacitors of ldo_loop, by instance name, in farads."""
    _, subcircuits = read_subcircuits([path])
    if "ldo_loop" not in subcircuits:
        raise MeasureError(f"{path} holds no subcircuit ldo_loop")
    loads = {}
    for words in subcircuits["ldo_loop"][1]:
        if words[0].startswith("cw"):
            if len(words) != 4:
                raise MeasureError(f"{path}: wire load line '{' '.join(words)}' is not 'name a b value'")
            loads[words[0]] = spice_number(words[3], f"{path}: {words[0]}")
    if not loads:
        raise MeasureError(f"{path} holds no wire loads in ldo_loop")
    return loads


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text, where):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MeasureError(f"{where} holds '{text}', which is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)
