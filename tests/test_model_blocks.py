"""Loop parameters from block results of known values"""

import math

import numpy as np
import pytest

import synthetic
from conftest import ROOT
from synthetic import write_values
from measure.wavefile import MeasureError
from model import bench, blocks

FREQUENCY = 10 ** (np.arange(60, 181) / 20)      # 1 kHz to 1 GHz, 20 points a decade
NOISE_FREQUENCY = 10 ** (np.arange(160, 241) / 40)  # 10 kHz to 1 MHz

KNOWN = {"beta": 0.49, "r_divider": 24e3, "r_fb": 5.9e3, "c_fb_divider": 40e-15,
         "gm2": 16e-3, "g_q": 20e-3, "c_q": 2.5e-12, "g_out": 90e-6, "c_out": 3e-12, "cgd": 0.55e-12,
         "cc": 14.5e-12,
         "rz": 1.1e3, "cz": 0.4e-12, "c_null": 0.15e-12, "gm1": 0.6e-3, "r1": 1.3e6, "c1": 2.1e-12,
         "p_ota": 9.4e7, "c_in": 0.2e-12}


PASS_STATE = {"cc": KNOWN["cc"], "cgd": KNOWN["cgd"], "rz": KNOWN["rz"], "cz": KNOWN["cz"],
              "c_null": KNOWN["c_null"], "gate_load": 1.24, "vq": 2.07, "pass_current": 2.05e-3,
              "ibias": 4e-6}

# Pass stage around vq: the follower holds vq a little harder than the gate drive shows, since
# the replicas draw along with the pass device; the drain's well couples vq to VOUT, and the
# replicas' mirror returns a little of vq's current into VOUT.
FOLLOWER = 21e-3
DRAIN_WELL = 0.3e-12
REPLICA_RETURN = 50e-6


def write_table(path, columns):
    """Write a wrdata file on the AC grid, or on the noise grid for a noise density."""
    length = len(next(iter(columns.values())))
    grid = FREQUENCY if length == len(FREQUENCY) else NOISE_FREQUENCY
    synthetic.write_table(path, "frequency", {"frequency": grid, **columns})


def write_transfer(path, balance_fb, balance_gate, gain=500.0, gate_load=1.24):
    """Write a gate sweep whose gate meets a flat mirror voltage at balance_gate."""
    target = np.arange(-300, 301) * 2e-3
    gate = gate_load + target
    fb = balance_fb + (gate - balance_gate) / gain
    mirror = np.full(len(target), balance_gate)
    rows = [f"{a:.12e} {b:.12e} {c:.12e} {d:.12e} {0.6:.12e}" for a, b, c, d in zip(target, gate, fb, mirror)]
    path.write_text("v-sweep v(gate) v(fb) v(xota.nmir) v(vref)\n" + "\n".join(rows) + "\n")


def noise(path, column, level):
    write_table(path, {column: np.full(len(NOISE_FREQUENCY), level)})


@pytest.fixture
def divider_run(tmp_path):
    k = KNOWN
    s = 2j * math.pi * FREQUENCY
    write_values(tmp_path / "divider_op.txt", {"vfb": 1.2 * k["beta"], "idiv": 1.2 / k["r_divider"]})
    write_table(tmp_path / "divider_tap.txt", {"v(fb)": 1 / (1 / k["r_fb"] + s * k["c_fb_divider"])})
    noise(tmp_path / "divider_noise.txt", "onoise_spectrum", 1e-8)
    return tmp_path


def write_pass_gate(path, swapped=False):
    """Write the gate drive: vq follows the gate as the model's own node does."""
    k = KNOWN
    s = 2j * math.pi * FREQUENCY
    vq = k["gm2"] / (k["g_q"] + k["gm2"] + s * k["c_q"])
    through = k["gm2"] + s * DRAIN_WELL
    drain = through * vq - k["gm2"] + s * k["cgd"]
    held = drain + REPLICA_RETURN * vq + s * k["cc"]
    if swapped:
        drain, held = held, drain
    write_table(path, {"i(vmeas)": drain, "i(vhold)": held,
                       "v(gate)": np.ones(len(FREQUENCY), dtype=complex), "v(vq)": vq})


@pytest.fixture
def pass_run(tmp_path):
    k = KNOWN
    s = 2j * math.pi * FREQUENCY
    ones = np.ones(len(FREQUENCY), dtype=complex)
    write_values(tmp_path / "pass_op.txt", {"ipass": 2.05e-3, "vgate": 1.24, "vin": 3.3, "vq": 2.07,
                                             "vzg": 0.2, "vbyp": 1.19, "ibias": 4e-6})
    write_pass_gate(tmp_path / "pass_gate.txt")
    through = k["gm2"] + s * DRAIN_WELL
    vq = 1 / (FOLLOWER + through + s * k["c_q"])
    write_table(tmp_path / "pass_source.txt", {"v(vq)": vq, "i(vmeas)": through * vq,
                                                "i(vhold)": (through + REPLICA_RETURN) * vq})
    pass_out = -(k["g_out"] + s * (k["cgd"] + k["c_out"]))
    write_table(tmp_path / "pass_output.txt",
                {"i(vmeas)": pass_out, "i(vhold)": pass_out - s * (k["cc"] + k["cz"]), "v(vout)": ones})
    nz = 1 / (1 / k["rz"] + s * (k["cc"] + k["cz"] + k["c_null"]))
    write_table(tmp_path / "pass_null.txt", {"v(xcomp.nz)": nz, "i(vmeas)": 0 * nz,
                                              "i(vhold)": nz * (1 / k["rz"] + s * k["c_null"])})
    noise(tmp_path / "pass_noise.txt", "onoise_spectrum", 2e-11)
    return tmp_path


@pytest.fixture
def ota_run(tmp_path):
    k = KNOWN
    s = 2j * math.pi * FREQUENCY
    write_values(tmp_path / "ota_op.txt", {"vfb": 0.6001, "vref": 0.6, "vgate": 1.24, "vmirror": 1.14,
                                            "vq": 2.07, "ipass": 2.05e-3, "vss": 1.5, "ibias": 4e-6})
    write_transfer(tmp_path / "ota_transfer.txt", balance_fb=0.6002, balance_gate=1.13)
    impedance = 1 / (1 / k["r1"] + s * (k["c1"] + k["cgd"]) + blocks.miller_branch(PASS_STATE, s))
    zeros = np.zeros(len(FREQUENCY), dtype=complex)
    write_table(tmp_path / "ota_output.txt", {"v(gate)": impedance, "v(fb)": zeros})
    gm = k["gm1"] / (1 + s / k["p_ota"])
    write_table(tmp_path / "ota_drive.txt", {"v(gate)": gm * impedance, "v(fb)": zeros + 1,
                                              "i(vdrive)": -s * k["c_in"]})
    noise(tmp_path / "ota_noise.txt", "inoise_spectrum", 1.5e-8)
    return tmp_path


def test_divider_known_values(divider_run):
    figures, (frequency, density) = blocks.divider(divider_run)
    for name in ("beta", "r_divider", "r_fb", "c_fb_divider"):
        print(f"divider {name}: {figures[name]:.6g}")
        assert figures[name] == pytest.approx(KNOWN[name], rel=1e-6)
    assert density[0] == pytest.approx(1e-8)


def test_pass_known_values(pass_run):
    figures, _ = blocks.pass_device(pass_run, 2.05e-3)
    for name in ("gm2", "g_q", "c_q", "g_out", "c_out", "cgd", "cc", "rz", "cz", "c_null"):
        print(f"pass {name}: {figures[name]:.6g}")
        assert figures[name] == pytest.approx(KNOWN[name], rel=1e-4)
    assert figures["gate_load"] == pytest.approx(1.24)
    assert figures["vq"] == pytest.approx(2.07)


def test_ota_known_values(ota_run):
    figures, _ = blocks.amplifier(ota_run, PASS_STATE)
    for name in ("gm1", "r1", "c1", "c_in"):
        print(f"ota {name}: {figures[name]:.6g}")
        assert figures[name] == pytest.approx(KNOWN[name], rel=1e-3)
    assert figures["p_ota"] == pytest.approx(KNOWN["p_ota"], rel=1e-2)
    assert figures["offset"] == pytest.approx(0.2e-3, abs=1e-12)
    assert figures["gate_balance"] == pytest.approx(1.13)


def test_swapped_pass_currents_fail(pass_run):
    write_pass_gate(pass_run / "pass_gate.txt", swapped=True)
    with pytest.raises(MeasureError, match="Cc"):
        blocks.pass_device(pass_run, 2.05e-3)


def test_stiff_source_fails(pass_run):
    """A deck with vq tied to a source leaves vq still, so the follower's conductance is infinite."""
    path = pass_run / "pass_gate.txt"
    lines = path.read_text().splitlines()
    rows = [" ".join(line.split()[:-2] + ["0.0", "0.0"]) for line in lines[1:]]
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    with pytest.raises(MeasureError, match="follows the gate"):
        blocks.pass_device(pass_run, 2.05e-3)


@pytest.mark.parametrize("vq", [-0.1, 3.4])
def test_vq_off_the_rail_fails(pass_run, vq):
    write_values(pass_run / "pass_op.txt", {"ipass": 2.05e-3, "vgate": 1.24, "vin": 3.3, "vq": vq,
                                             "vzg": 0.2, "vbyp": 1.19, "ibias": 4e-6})
    with pytest.raises(MeasureError, match="vq sits"):
        blocks.pass_device(pass_run, 2.05e-3)


def test_reversed_ota_drive_fails(ota_run):
    path = ota_run / "ota_drive.txt"
    lines = path.read_text().splitlines()
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[1], fields[2] = (f"{-float(fields[1]):.12e}", f"{-float(fields[2]):.12e}")
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    with pytest.raises(MeasureError, match="gm1"):
        blocks.amplifier(ota_run, PASS_STATE)


def test_balance_on_either_side(ota_run):
    for gate in (0.97, 1.47):
        write_transfer(ota_run / "ota_transfer.txt", balance_fb=0.5995, balance_gate=gate)
        figures, _ = blocks.amplifier(ota_run, PASS_STATE)
        print(f"balance at {gate} V: offset {figures['offset'] * 1e3:.4f} mV")
        assert figures["gate_balance"] == pytest.approx(gate, abs=1e-9)
        assert figures["offset"] == pytest.approx(-0.5e-3, abs=1e-9)


def test_no_balance_in_sweep_fails(ota_run):
    write_transfer(ota_run / "ota_transfer.txt", balance_fb=0.6002, balance_gate=2.3)
    with pytest.raises(MeasureError, match="0 times"):
        blocks.amplifier(ota_run, PASS_STATE)


def test_gate_off_target_everywhere_fails(ota_run):
    path = ota_run / "ota_transfer.txt"
    lines = path.read_text().splitlines()
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[1] = f"{float(fields[1]) + 0.01:.12e}"
        fields[3] = f"{float(fields[3]) + 0.01:.12e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    with pytest.raises(MeasureError, match="no point"):
        blocks.amplifier(ota_run, PASS_STATE)


def test_unconverged_points_left_out(ota_run):
    path = ota_run / "ota_transfer.txt"
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[1], fields[2], fields[3] = "3.25", "262.6", "1.14"
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    figures, _ = blocks.amplifier(ota_run, PASS_STATE)
    assert figures["gate_balance"] == pytest.approx(1.13, abs=1e-9)


@pytest.mark.parametrize("name,value,words", [("vgate", 1.17, "gate sits"), ("vq", 2.06, "vq sits"),
                                              ("ipass", 1.0e-3, "carries"), ("vss", 0.7, "ss is"),
                                              ("ibias", 2e-6, "bias block draws"), ("vfb", -50.0, "fb lies")])
def test_wrong_ota_state_fails(ota_run, name, value, words):
    state = {"vfb": 0.6001, "vref": 0.6, "vgate": 1.24, "vmirror": 1.14, "vq": 2.07, "ipass": 2.05e-3,
             "vss": 1.5, "ibias": 4e-6}
    state[name] = value
    write_values(ota_run / "ota_op.txt", state)
    with pytest.raises(MeasureError, match=words):
        blocks.amplifier(ota_run, PASS_STATE)


def test_pass_servo_miss_fails(pass_run):
    with pytest.raises(MeasureError, match="servo"):
        blocks.pass_device(pass_run, 1.0e-3)


BLOCK_FILES = {
    "divider": ["divider_op.txt", "divider_tap.txt", "divider_noise.txt"],
    "pass": ["pass_op.txt", "pass_gate.txt", "pass_source.txt", "pass_output.txt", "pass_null.txt",
             "pass_noise.txt"],
    "ota": ["ota_op.txt", "ota_transfer.txt", "ota_output.txt", "ota_drive.txt", "ota_noise.txt"],
}


def read_block(block, folder):
    if block == "divider":
        return blocks.divider(folder)
    if block == "pass":
        return blocks.pass_device(folder, 2.05e-3)
    return blocks.amplifier(folder, PASS_STATE)


@pytest.mark.parametrize("block,name", [(block, name) for block, names in BLOCK_FILES.items()
                                        for name in names])
def test_missing_block_file_fails(request, block, name):
    folder = request.getfixturevalue(f"{block}_run")
    (folder / name).unlink()
    with pytest.raises(MeasureError, match="missing"):
        read_block(block, folder)


@pytest.mark.parametrize("block,name", [(block, name) for block, names in BLOCK_FILES.items()
                                        for name in names])
def test_garbled_block_file_fails(request, block, name):
    folder = request.getfixturevalue(f"{block}_run")
    path = folder / name
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].replace("e", "x", 1) if "=" not in lines[-1] else lines[-1].split("=")[0] + "= bad"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_block(block, folder)


def test_short_noise_band_fails(divider_run):
    path = divider_run / "divider_noise.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40]) + "\n")
    with pytest.raises(MeasureError, match="short of"):
        blocks.divider(divider_run)


def test_wire_loads_of_the_top_level():
    loads = blocks.wire_loads(ROOT / "spice" / "loudless_rail.spice")
    assert loads["cwgate"] == pytest.approx(150e-15)
    assert loads["cwvout"] == pytest.approx(200e-15)


def test_wire_loads_missing_fail(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt ldo_loop a b\nr1 a b 1k\n.ends ldo_loop\n")
    with pytest.raises(MeasureError):
        blocks.wire_loads(path)


@pytest.mark.parametrize("text,value", [("150f", 150e-15), ("1meg", 1e6), ("2.5", 2.5), ("3u", 3e-6)])
def test_spice_number(text, value):
    assert blocks.spice_number(text, "test") == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "", "5x"])
def test_spice_number_garbled(text):
    with pytest.raises(MeasureError):
        blocks.spice_number(text, "test")


def test_failed_simulation_raises(tmp_path):
    deck = "failing deck\nx1 a 0 no_such_cell\n.end\n"
    with pytest.raises(MeasureError):
        bench.simulate("failing", tmp_path / "failing", deck)


def test_clean_simulation_passes(tmp_path):
    deck = "clean deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a) > out.txt\n.endc\n.end\n"
    folder = bench.simulate("clean", tmp_path / "clean", deck)
    assert (folder / "out.txt").is_file()


def test_command_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        bench.main([])
