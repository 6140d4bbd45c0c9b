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
from model.loop import Loop, dc_output, integrated_noise, pass_gm, phase_margin, poles_and_zero

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVELS = ROOT / "spice" / "loudless_rail.spice"
DECKS = {name: ROOT / "bench" / f"model_{name}.sp" for name in ("divider", "pass", "ota", "loop")}
LOAD = 2e-3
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
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    if match := FAILURES.search(log):
        line = log[log.rfind("\n", 0, match.start()) + 1:].splitlines()[0].strip()
        raise MeasureError(f"{name}: ngspice printed '{line[:160]}'; see {folder / name}.log")
    if "transient op" in log.lower():
        say(f"model: the operating point of {name} fell back to a transient, so its state is checked")
    return folder


def transistor_figures(folder, label):
    """Return the Tian phase margin, the output noise and VOUT of the whole loop."""
    op = check_op(folder / "op_load.txt", label)
    run_v = read_table(folder / "tian_load_v.txt", "frequency", COLUMNS)
    run_i = read_table(folder / "tian_load_i.txt", "frequency", COLUMNS)
    frequency, gain = tian_gain(run_v, run_i, label)
    crossover, pm = margin(frequency, gain, label)
    frequency, density = blocks.noise_spectrum(folder / "loop_noise.txt", "onoise_spectrum")
    noise = math.sqrt(band_power(frequency, density ** 2))
    return {"pm": pm, "crossover": crossover, "noise": noise, "vout": op["vout"]}


def build_loop(divider, pass_device, amplifier, wires):
    """Assemble the model's parameters from the block figures.

    The OTA's run already carries the gate's and fb's wire loads, the pass
    device's run vq's and the divider's run the tap's, so only VOUT's is
    added here.
    """
    return Loop(gm1=amplifier["gm1"], r1=amplifier["r1"], c1=amplifier["c1"],
                p_ota=amplifier["p_ota"], gm2=pass_device["gm2"], g_q=pass_device["g_q"],
                c_q=pass_device["c_q"],
                r2=1 / (pass_device["g_out"] + 1 / divider["r_divider"]),
                c2=blocks.LOAD_CAPACITANCE + wires["cwvout"] + pass_device["c_out"],
                cc=pass_device["cc"], rz=pass_device["rz"], c_null=pass_device["c_null"],
                cz=pass_device["cz"],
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


class Corner:
    """The block runs and the model at one corner, one load at a time."""

    def __init__(self):
        self.header = environment_path("SIGNOFF_HEADER")
        self.netlist = environment_path("SIGNOFF_NETLIST")
        self.folder = environment_path("SIGNOFF_DIR")
        self.wires = blocks.wire_loads(TOP_LEVELS)
        for name in ("cwgate", "cwvout", "cwvq", "cwfb", "cwfbdiv", "cwpbias", "cwss", "cwvref"):
            if name not in self.wires:
                raise MeasureError(f"{TOP_LEVELS} has no wire load {name} in ldo_loop")
        say(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}")

        # Divider ratio, resistance and noise, the same at every load
        deck = compose(DECKS["divider"], self.header, self.netlist, {"cw_fbdiv": self.wires["cwfbdiv"]})
        self.divider, self.divider_noise = blocks.divider(simulate("divider", self.folder / "divider",
                                                                   deck))

    def model(self, load, tag):
        """Run the pass device and OTA at one load and return the model's figures."""
        pass_current = load + blocks.HELD_OUTPUT / self.divider["r_divider"]
        deck = compose(DECKS["pass"], self.header, self.netlist,
                       {"pass_current": pass_current, "cw_vq": self.wires["cwvq"]})
        pass_device, pass_noise = blocks.pass_device(simulate("pass", self.folder / f"pass_{tag}", deck),
                                                     pass_current)

        # OTA into its real load, gate at the pass device's voltage
        wires = self.wires
        parameters = {"gate_voltage": pass_device["gate_load"], "cw_gate": wires["cwgate"],
                      "cw_vq": wires["cwvq"], "cw_fb": wires["cwfb"], "cw_pbias": wires["cwpbias"],
                      "cw_ss": wires["cwss"], "cw_vref": wires["cwvref"]}
        deck = compose(DECKS["ota"], self.header, self.netlist, parameters)
        amplifier, ota_noise = blocks.amplifier(simulate("ota", self.folder / f"ota_{tag}", deck),
                                                pass_device)

        # Loop figures
        loop = build_loop(self.divider, pass_device, amplifier, wires)
        for name, value in vars(loop).items():
            say(f"model {tag}: {name} {value:.5g}")
        say(f"model {tag}: vq at {pass_device['vq']:.4f} V, gm2 {eng(loop.gm2, 'S')} degenerated to "
            f"{eng(pass_gm(loop), 'S')} by {eng(loop.g_q, 'S')} at vq")
        estimates = poles_and_zero(loop)
        say(f"model {tag}: loop gain {20 * math.log10(estimates['dc_gain']):.1f} dB, poles at "
            + ", ".join(f"{name.replace('_', ' ')} {eng(estimates[name] / (2 * math.pi), 'Hz')}"
                        for name in ("dominant_pole", "output_pole", "nulling_pole"))
            + f", zero at {eng(estimates['zero'] / (2 * math.pi), 'Hz')}, gm1/Cc crossover "
            f"{eng(estimates['crossover'] / (2 * math.pi), 'Hz')}")
        crossover, pm = phase_margin(loop)
        frequency, densities = common_grid(ota_noise, self.divider_noise, pass_noise)
        noise = integrated_noise(loop, frequency, *densities)
        vout = dc_output(amplifier["vref"], amplifier["offset"], amplifier["gate_balance"],
                         pass_device["gate_load"], loop.gm1, loop.r1, loop.beta)
        say(f"model {tag}: OTA offset {amplifier['offset'] * 1e3:.3f} mV, gate "
            f"{amplifier['gate_balance']:.4f} V at balance and {pass_device['gate_load']:.4f} V at load")
        return {"pm": pm, "crossover": crossover, "noise": noise, "vout": vout}

    def transistors(self, load, tag):
        """Run the whole loop at one load for the comparison."""
        deck = compose(DECKS["loop"], self.header, self.netlist, {"load_current": load}, [TOP_LEVELS])
        return transistor_figures(simulate("loop", self.folder / f"loop_{tag}", deck), f"loop {tag}")


def compare(tag, model, transistors):
    say(f"model {tag}: crossover {eng(model['crossover'], 'Hz')} against "
        f"{eng(transistors['crossover'], 'Hz')}")
    say(f"model {tag}: phase margin {model['pm']:.2f} deg against {transistors['pm']:.2f} deg")
    say(f"model {tag}: noise {eng(model['noise'], 'Vrms')} against {eng(transistors['noise'], 'Vrms')}")
    say(f"model {tag}: VOUT {model['vout']:.5f} V against {transistors['vout']:.5f} V")
    return {"pm_error": abs(model["pm"] - transistors["pm"]),
            "noise_error": abs(model["noise"] / transistors["noise"] - 1) * 100,
            "dc_error": abs(model["vout"] - transistors["vout"]) * 1e3}


def main(argv):
    if argv:
        raise MeasureError("usage: python3 -m model.bench (from signoff's model bench)")
    corner = Corner()
    model = corner.model(LOAD, "2m")
    transistors = corner.transistors(LOAD, "2m")
    errors = compare("2m", model, transistors)
    emit("pm_model_deg", model["pm"])
    emit("pm_transistor_deg", transistors["pm"])
    emit("pm_error_deg", errors["pm_error"])
    emit("noise_model_uvrms", model["noise"] * 1e6)
    emit("noise_error_pct", errors["noise_error"])
    emit("dc_model_v", model["vout"])
    emit("dc_error_mv", errors["dc_error"])
    return 0


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
