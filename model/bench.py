"""Loop model against the transistors, one corner"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.noise import band_power
from measure.opcheck import check_op
from measure.report import emit, eng, run, say
from measure.stability import COLUMNS, loop_gain as tian_gain, margin
from measure.wavefile import MeasureError, read_table
from model import blocks
from model.loop import Loop, dc_output, integrated_noise, phase_margin

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVELS = ROOT / "spice" / "loudless_rail.spice"
DECKS = {name: ROOT / "bench" / f"model_{name}.sp" for name in ("divider", "pass", "ota", "loop")}
LOAD = 2e-3
NGSPICE_MINUTES = 10
FAILURES = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|timestep too small|simulation\(s\) aborted|"
                      r"interrupted due to error|no such command|unable to open|undefined parameter|"
                      r"too (few|many) parameters|is not a valid|can't find|cannot open|could not find",
                      re.IGNORECASE | re.MULTILINE)


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set; run this through signoff's model bench")
    path = Path(value)
    if not path.exists():
        raise MeasureError(f"${name} names {path}, which does not exist")
    return path


def compose(deck, header, netlist, parameters, extra_includes=()):
    """Return a runnable deck: the bench's title, the corner's header and cells, then its body."""
    lines = deck.read_text().splitlines()
    title, body = lines[0], lines[1:]
    head = [title, f'.include "{header}"', f'.include "{netlist}"']
    head += [f'.include "{path}"' for path in extra_includes]
    head += [f".param {name} = {value:.9g}" for name, value in parameters.items()]
    return "\n".join(head + body) + "\n"


def simulate(name, folder, text):
    """Run one deck with ngspice in its own folder and raise on any failure."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    say(f"model: running {name} in {folder}")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    if match := FAILURES.search(log):
        line = log[log.rfind("\n", 0, match.start()) + 1:].splitlines()[0].strip()
        raise MeasureError(f"{name}: ngspice printed '{line[:160]}'; see {folder / name}.log")
    if "transient op" in log.lower() or "transient operating point" in log.lower():
        if name != "loop":
            raise MeasureError(f"{name}: the operating point fell back to a transient")
    return folder


def transistor_figures(folder):
    """Return the Tian phase margin, the output noise and VOUT of the whole loop at 2 mA."""
    op = check_op(folder / "op_2m.txt", "loop 2m")
    run_v = read_table(folder / "tian_2m_v.txt", "frequency", COLUMNS)
    run_i = read_table(folder / "tian_2m_i.txt", "frequency", COLUMNS)
    frequency, gain = tian_gain(run_v, run_i, "loop 2m")
    crossover, pm = margin(frequency, gain, "loop 2m")
    frequency, density = blocks.noise_spectrum(folder / "loop_noise.txt", "onoise_spectrum")
    noise = math.sqrt(band_power(frequency, density ** 2))
    return {"pm": pm, "crossover": crossover, "noise": noise, "vout": op["vout"]}


def build_loop(divider, pass_device, amplifier, wires):
    """Assemble the model's parameters from the block figures."""
    return Loop(gm1=amplifier["gm1"], r1=amplifier["r1"], c1=amplifier["c1"] + wires["cwgate"],
                p_ota=amplifier["p_ota"], gm2=pass_device["gm2"],
                r2=1 / (pass_device["g_out"] + 1 / divider["r_divider"]),
                c2=blocks.LOAD_CAPACITANCE + wires["cwvout"] + pass_device["c_out"],
                cc=pass_device["cc"], rz=pass_device["rz"], cz=pass_device["cz"],
                cgd=pass_device["cgd"], beta=divider["beta"], r_fb=divider["r_fb"],
                c_fb=divider["c_fb_divider"] + amplifier["c_in"])


def common_grid(*spectra):
    """Return one frequency grid from the first spectrum and every density on it."""
    frequency = spectra[0][0]
    densities = []
    for grid, density in spectra:
        if len(grid) != len(frequency) or not np.allclose(grid, frequency, rtol=1e-6):
            raise MeasureError("the block noise runs use different frequency points")
        densities.append(density)
    return frequency, densities


def main(argv):
    if argv:
        raise MeasureError("usage: python3 -m model.bench (from signoff's model bench)")
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    folder = environment_path("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    say(f"model: corner {corner}")
    wires = blocks.wire_loads(TOP_LEVELS)
    for name in ("cwgate", "cwvout", "cwfb", "cwfbdiv", "cwpbias", "cwss", "cwvref"):
        if name not in wires:
            raise MeasureError(f"{TOP_LEVELS} has no wire load {name} in ldo_loop")

    # Divider ratio, resistance and noise
    run_folder = simulate("divider", folder / "divider",
                          compose(DECKS["divider"], header, netlist, {"cw_fbdiv": wires["cwfbdiv"]}))
    divider, divider_noise = blocks.divider(run_folder)

    # Pass device, replica and Mz at the loop's pass current
    pass_current = LOAD + blocks.HELD_OUTPUT / divider["r_divider"]
    run_folder = simulate("pass", folder / "pass",
                          compose(DECKS["pass"], header, netlist, {"pass_current": pass_current}))
    pass_device, pass_noise = blocks.pass_device(run_folder)

    # OTA into its real load, gate at the pass device's voltage
    parameters = {"gate_voltage": pass_device["gate_load"], "cw_gate": wires["cwgate"],
                  "cw_fb": wires["cwfb"], "cw_pbias": wires["cwpbias"], "cw_ss": wires["cwss"],
                  "cw_vref": wires["cwvref"]}
    run_folder = simulate("ota", folder / "ota", compose(DECKS["ota"], header, netlist, parameters))
    amplifier, ota_noise = blocks.amplifier(run_folder, pass_device["cc"], pass_device["cgd"])

    # Whole loop at 2 mA for the comparison
    run_folder = simulate("loop", folder / "loop",
                          compose(DECKS["loop"], header, netlist, {}, [TOP_LEVELS]))
    transistors = transistor_figures(run_folder)

    # Model
    loop = build_loop(divider, pass_device, amplifier, wires)
    for name, value in vars(loop).items():
        say(f"model: {name} {value:.5g}")
    crossover, pm_model = phase_margin(loop)
    frequency, (ota_density, divider_density, pass_density) = common_grid(ota_noise, divider_noise,
                                                                           pass_noise)
    noise_model = integrated_noise(loop, frequency, ota_density, divider_density, pass_density)
    vout_model = dc_output(amplifier["vref"], amplifier["offset"], amplifier["gate_balance"],
                           pass_device["gate_load"], loop.gm1, loop.r1, loop.beta)

    # Compare
    say(f"model: crossover {eng(crossover, 'Hz')} against {eng(transistors['crossover'], 'Hz')}")
    say(f"model: phase margin {pm_model:.2f} deg against {transistors['pm']:.2f} deg")
    say(f"model: noise {eng(noise_model, 'Vrms')} against {eng(transistors['noise'], 'Vrms')}")
    say(f"model: VOUT {vout_model:.5f} V against {transistors['vout']:.5f} V, OTA offset "
        f"{amplifier['offset'] * 1e3:.3f} mV, gate {amplifier['gate_balance']:.4f} V at balance and "
        f"{pass_device['gate_load']:.4f} V at 2 mA")
    emit("pm_model_deg", pm_model)
    emit("pm_transistor_deg", transistors["pm"])
    emit("pm_error_deg", abs(pm_model - transistors["pm"]))
    emit("noise_model_uvrms", noise_model * 1e6)
    emit("noise_error_pct", abs(noise_model / transistors["noise"] - 1) * 100)
    emit("dc_model_v", vout_model)
    emit("dc_error_mv", abs(vout_model - transistors["vout"]) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
