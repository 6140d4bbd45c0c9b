"""Missing and garbled inputs must give no figure."""

import subprocess
import sys

import pytest

import synthetic
from conftest import ROOT, figures
from measure import noise, stability, transient

BENCHES = {
    "stability": (stability, [], synthetic.stability_folder, [
        ("tian_2m_v.txt", "table", "i(vtian)"), ("tian_2m_i.txt", "table", "v(fb)"),
        ("op_2m.txt", "values", "ss"), ("loads.txt", "values", "loads")]),
    "noise": (noise, [], synthetic.noise_folder, [
        ("noise_spectrum.txt", "table", "onoise_spectrum"),
        ("noise_contrib.txt", "values", "onoise_total"), ("op_noise.txt", "values", "iin"),
        ("noise_spectrum_light.txt", "table", "onoise_spectrum"),
        ("noise_contrib_light.txt", "values", "onoise_total"),
        ("op_noise_light.txt", "values", "iload")]),
    "startup": (transient, ["startup"], synthetic.startup_folder, [
        ("startup.txt", "table", "v(vout)"), ("startup_nodes.raw", "raw", None),
        ("cells.spice", "netlist", None)]),
    "regulation": (transient, ["regulation"], synthetic.regulation_folder, [
        ("regulation.txt", "table", "i(vload)"), ("regulation.txt", "table", "v(x1.xloop.byp)"),
        ("steps.txt", "values", "t_end_us")]),
    "load_step": (transient, ["load_step"], synthetic.load_step_folder, [
        ("load_step.txt", "table", "v(vout)"), ("steps.txt", "values", "t_fall_us")]),
    "quiescent": (transient, ["quiescent"], synthetic.quiescent_folder, [
        ("quiescent.txt", "table", "i(vin_meas)"), ("window.txt", "values", "t_stop_us")]),
    "bias": (transient, ["bias"], synthetic.bias_folder, [
        ("bias.txt", "table", "i(vbias_meas)")]),
    "vin_ramp": (transient, ["vin_ramp"], synthetic.vin_ramp_folder, [
        ("vin_ramp_ramp1m.txt", "table", "v(vout)"), ("t3v0_dip.txt", "values", "t_us"),
        ("vin_ramp_dip1v5.txt", "table", "v(vin)"), ("vin_ramp_enpulse.txt", "table", "v(en)"),
        ("ten_enpulse.txt", "values", "t_us"), ("vin_ramp_triangle.txt", "table", "v(x1.xloop.ok)")]),
}
FAULTS = {"missing": ("is missing", "lacks"), "empty": ("is empty", "not a binary", "no kit MOS",
                                                      "no sg13_hv"),
          "garbled": ("not a number", "not of the form", "point count", "is not closed"), "short row": ("values for",),
          "header only": ("too few",),
          "missing column": ("no column", "no value for", "t_end_us are expected")}


def cases():
    for bench, (_, _, _, files) in BENCHES.items():
        for name, kind, column in files:
            for fault in FAULTS:
                if kind != "table" and fault in ("short row", "header only"):
                    continue
                if kind in ("raw", "netlist") and fault in ("missing column",):
                    continue
                yield pytest.param(bench, name, kind, column, fault,
                                   id=f"{bench}-{name}-{fault}")


def spoil_binary(path, kind, fault):
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_bytes(b"")
    elif kind == "raw" and fault == "garbled":
        path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pints:"))
    elif kind == "netlist" and fault == "garbled":
        path.write_text(path.read_text().replace(".ends dut", ""))


def spoil(path, kind, column, fault):
    if kind in ("raw", "netlist"):
        spoil_binary(path, kind, fault)
        return
    lines = path.read_text().splitlines()
    if fault == "missing":
        path.unlink()
        return
    if fault == "empty":
        lines = []
    elif fault == "garbled":
        row = 2 if kind == "table" else 0
        fields = lines[row].split()
        fields[1 if kind == "table" else -1] = "1.2.3e-0x"
        lines[row] = " ".join(fields)
    elif fault == "short row":
        lines[2] = lines[2].rsplit(None, 1)[0]
    elif fault == "header only":
        lines = lines[:1]
    elif fault == "missing column" and kind == "table":
        lines[0] = lines[0].replace(column, "v(unused)")
    elif fault == "missing column":
        lines = [line.replace(column + " = ", "unused = ", 1) for line in lines]
    path.write_text("\n".join(lines) + ("\n" if lines else ""))


@pytest.mark.parametrize("bench", BENCHES)
def test_good_folder_passes(tmp_path, script, bench):
    module, args, build, _ = BENCHES[bench]
    result = script(module, *args, build(tmp_path))
    assert result.code == 0, result.err
    assert result.figures


@pytest.mark.parametrize("bench, name, kind, column, fault", list(cases()))
def test_bad_input_gives_no_figure(tmp_path, script, bench, name, kind, column, fault):
    module, args, build, _ = BENCHES[bench]
    build(tmp_path)
    spoil(tmp_path / name, kind, column, fault)
    result = script(module, *args, tmp_path)
    assert result.code != 0
    assert result.figures == []
    assert result.err.startswith("no figure: ")
    assert " = " not in result.err

    # Check that the reason names the fault
    assert any(phrase in result.out + result.err for phrase in FAULTS[fault]), result.err


@pytest.mark.parametrize("module, args, build", [
    ("measure.stability", [], synthetic.stability_folder),
    ("measure.noise", [], synthetic.noise_folder),
    ("measure.transient", ["startup"], synthetic.startup_folder),
], ids=["stability", "noise", "transient"])
def test_command_line(tmp_path, module, args, build):
    # Run as signoff does, from the project root with the folder as the last argument
    build(tmp_path)
    command = [sys.executable, "-m", module, *args, str(tmp_path)]
    good = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert good.returncode == 0, good.stderr
    assert figures(good.stdout)
    for path in tmp_path.iterdir():
        path.unlink()
    bad = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert bad.returncode != 0
    assert figures(bad.stdout) == [] and "no figure" in bad.stderr
