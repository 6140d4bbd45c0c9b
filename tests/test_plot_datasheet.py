"""Datasheet plots."""

import math
import struct
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure.wavefile import MeasureError
from synthetic import GOOD_OP, tian_runs, write_table, write_values

sys.path.insert(0, str(ROOT / "doc"))

import plot_datasheet  # noqa: E402

CORNERS = ("tt", "ff_3v6_105")
BENCHES = ("stability", "noise", "psrr", "startup", "load_step", "vin_ramp", "overload",
           "climb")
PLOTS = ("loop_gain", "phase_margin", "noise", "psrr", "startup", "load_step", "vin_edges",
         "short", "light_climb")
DC_GAIN = 1500.0
POLES = (1e3, 2e6)
WHITE = 100e-9
FLAT_GAINS = {"full": 0.01, "light": 0.03}
EDGE_AT = 50e-6
SHORT_AT = 30e-6


def two_pole_gain(frequency, dc_gain):
    return dc_gain / ((1 + 1j * frequency / POLES[0]) * (1 + 1j * frequency / POLES[1]))


def analytic_margin(dc_gain):
    """Crossover and phase margin of the two-pole loop with ratio 0.5 (loop gain dc_gain / 1.5)."""
    gain = dc_gain / 1.5
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.prod(math.hypot(1, middle / pole) for pole in POLES)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    return crossover, 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in POLES)


def write_stability(folder, dc_gain=DC_GAIN):
    frequency = np.logspace(0, 9, 361)
    tags = ("50u", "2m")
    for tag in tags:
        run_v, run_i = tian_runs(frequency, two_pole_gain(frequency, dc_gain), 0.5)
        write_table(folder / f"tian_{tag}_v.txt", "frequency", run_v)
        write_table(folder / f"tian_{tag}_i.txt", "frequency", run_i)
        write_values(folder / f"op_{tag}.txt", GOOD_OP)
    write_values(folder / "loads.txt", {"loads": len(tags)})


def write_noise(folder):
    frequency = np.logspace(4, 6, 41)
    write_table(folder / "noise_spectrum.txt", "frequency",
                {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, WHITE)})
    write_values(folder / "op_noise.txt", GOOD_OP)


def write_psrr(folder):
    frequency = np.logspace(3, 8, 101)
    vin = np.ones_like(frequency) + 0j
    for load, gain in FLAT_GAINS.items():
        write_table(folder / f"psrr_{load}.txt", "frequency",
                    {"frequency": frequency, "v(vout)": gain * vin, "v(vin)": vin})
        write_values(folder / f"op_psrr_{load}.txt", GOOD_OP)


def write_startup(folder):
    time = np.linspace(0, 40e-6, 401)
    enable = np.where(time > 2e-6, 3.3, 0.0)
    vout = np.clip((time - 4e-6) / 6e-6, 0, 1) * 1.2
    write_table(folder / "startup.txt", "time", {"time": time, "v(vout)": vout, "v(en)": enable})


def write_load_step(folder):
    time = np.linspace(0, 60e-6, 601)
    load = np.interp(time, [0, 30e-6, 31e-6, 45e-6, 46e-6, 60e-6], [0, 0, 1.8e-3, 1.8e-3, 0, 0])
    vout = 1.2 - 10 * load
    write_table(folder / "load_step.txt", "time",
                {"time": time, "v(vout)": vout, "i(vload)": load})
    write_values(folder / "steps.txt", {"t_rise_us": 30, "t_fall_us": 45})


def write_vin_ramp(folder, edge=EDGE_AT):
    time = np.linspace(0, 75e-6, 1501)
    vin = np.interp(time, [0, 1e-6, 2e-6, edge, edge + 1e-7, edge + 10.1e-6, edge + 10.2e-6, 75e-6],
                    [0, 0, 3.3, 3.3, 2.5, 2.5, 3.3, 3.3])
    vout = 1.2 + 0.01 * (vin - 3.3)
    write_table(folder / "vin_ramp_fast2v5.txt", "time",
                {"time": time, "v(vin)": vin, "v(vout)": vout})


def write_overload(folder, short=SHORT_AT):
    time = np.linspace(0, 70e-6, 3501)
    switch = np.where((time >= short) & (time < short + 10e-6), 1.0, 0.0)
    current = 5e-3 * switch
    vout = np.where(switch > 0.5, 0.005, 1.2)
    write_table(folder / "overload_short.txt", "time",
                {"time": time, "v(vout)": vout, "i(vadd)": current, "v(nswitch)": switch})
    write_table(folder / "overload_short_light.txt", "time",
                {"time": time, "v(vout)": vout, "i(vadd)": current, "v(nswitch)": switch})


def write_climb(folder, enable_at=2e-6):
    time = np.linspace(0, 40e-6, 4001)
    enable = np.where(time >= enable_at, 3.3, 0.0)
    vout = np.clip((time - enable_at - 4e-6) * 0.2e6, 0, 1.2)
    write_table(folder / "climb_start.txt", "time",
                {"time": time, "v(vout)": vout, "v(en)": enable})


WRITERS = {"stability": write_stability, "noise": write_noise, "psrr": write_psrr,
           "startup": write_startup, "load_step": write_load_step, "vin_ramp": write_vin_ramp,
           "overload": write_overload, "climb": write_climb}


def whole_run(root):
    """Write every bench at each corner as `signoff run` lays them out."""
    for bench in BENCHES:
        for corner in CORNERS:
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True)
            WRITERS[bench](folder)
    return root


@pytest.fixture
def run_root(tmp_path):
    out = tmp_path / "plots"
    out.mkdir()
    return whole_run(tmp_path / "ldo"), out


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_known_loop_gives_known_margin(tmp_path):
    write_stability(tmp_path)
    crossover, phase_margin = analytic_margin(DC_GAIN)
    print(f"analytic: {crossover:.1f} Hz, {phase_margin:.2f} deg")
    _, _, found_crossover, found_margin = plot_datasheet.loop_curve(tmp_path, "2m")
    assert found_crossover == pytest.approx(crossover, rel=0.01)
    assert found_margin == pytest.approx(phase_margin, abs=0.5)


def test_margin_follows_the_loop(tmp_path):
    write_stability(tmp_path, dc_gain=4 * DC_GAIN)
    _, phase_margin = analytic_margin(4 * DC_GAIN)
    assert phase_margin < analytic_margin(DC_GAIN)[1] - 10
    assert plot_datasheet.loop_curve(tmp_path, "50u")[3] == pytest.approx(phase_margin, abs=0.5)


@pytest.mark.parametrize("order", [(61.0, 72.0), (72.0, 61.0)])
def test_worst_corner_in_both_orders(order):
    curve = {"tt": order[0], "ff_3v6_105": order[1]}
    stability = {corner: {"50u": (None, None, 1e6, value), "2m": (None, None, 3e6, 80.0)}
                 for corner, value in curve.items()}
    expected = "tt" if order[0] < order[1] else "ff_3v6_105"
    assert plot_datasheet.worst_margin_corner(stability) == expected


def test_white_noise_integral():
    frequency = np.logspace(3, 7, 81)
    band, running = plot_datasheet.running_noise(frequency, np.full_like(frequency, WHITE))
    assert band[0] == pytest.approx(10e3) and band[-1] == pytest.approx(1e6)
    assert running[0] == 0
    assert running[-1] == pytest.approx(WHITE * math.sqrt(990e3), rel=1e-6)
    middle = np.searchsorted(band, 1e5)
    assert running[middle] == pytest.approx(WHITE * math.sqrt(90e3), rel=1e-6)


def test_narrow_spectrum_refused():
    frequency = np.logspace(4.5, 6, 21)
    with pytest.raises(MeasureError, match="does not cover"):
        plot_datasheet.running_noise(frequency, np.full_like(frequency, WHITE))


def test_flat_rejection_at_each_load(run_root):
    root, _ = run_root
    rejection = plot_datasheet.read_psrr(root)
    for load, gain in FLAT_GAINS.items():
        for corner in CORNERS:
            assert np.allclose(rejection[load][corner][1], -20 * math.log10(gain))


def tt_folder(tmp_path, bench):
    """An empty tt folder of one bench in a run laid out as `signoff run` does."""
    folder = tmp_path / "ldo" / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    return folder


@pytest.mark.parametrize("edge", [30e-6, 50e-6])
def test_edge_window_starts_at_the_fall(tmp_path, edge):
    folder = tt_folder(tmp_path, "vin_ramp")
    write_vin_ramp(folder, edge)
    time, vin, vout = plot_datasheet.read_vin_edges(tmp_path / "ldo")["tt"]
    assert time[0] == pytest.approx(-plot_datasheet.EDGE_BEFORE, abs=0.1e-6)
    assert time[-1] == pytest.approx(plot_datasheet.EDGE_AFTER, abs=0.1e-6)
    assert vin[0] == pytest.approx(3.3) and np.min(vin) == pytest.approx(2.5)
    assert vin[np.searchsorted(time, 1e-6)] == pytest.approx(2.5)
    assert np.min(vout) == pytest.approx(1.192)


def test_edge_without_fall_fails(tmp_path):
    folder = tt_folder(tmp_path, "vin_ramp")
    time = np.linspace(0, 75e-6, 101)
    write_table(folder / "vin_ramp_fast2v5.txt", "time",
                {"time": time, "v(vin)": np.full_like(time, 3.3), "v(vout)": np.full_like(time, 1.2)})
    with pytest.raises(MeasureError, match="no fall"):
        plot_datasheet.read_vin_edges(tmp_path / "ldo")


@pytest.mark.parametrize("short", [20e-6, 35e-6])
def test_short_window_starts_at_the_short(tmp_path, short):
    folder = tt_folder(tmp_path, "overload")
    write_overload(folder, short)
    time, vout, current = plot_datasheet.read_short(tmp_path / "ldo")["tt"]
    assert time[0] == pytest.approx(-plot_datasheet.SHORT_BEFORE, abs=0.05e-6)
    assert time[-1] == pytest.approx(plot_datasheet.SHORT_AFTER, abs=0.05e-6)
    assert np.all(current[time < 0] == 0)
    assert current[np.argmin(np.abs(time - 5e-6))] == pytest.approx(5e-3)
    assert vout[np.argmin(np.abs(time - 15e-6))] == pytest.approx(1.2)


def test_short_past_the_record_fails(tmp_path):
    folder = tt_folder(tmp_path, "overload")
    write_overload(folder, 60e-6)
    with pytest.raises(MeasureError, match="after the short"):
        plot_datasheet.read_short(tmp_path / "ldo")


@pytest.mark.parametrize("enable_at", [2e-6, 5e-6])
def test_climb_window_starts_at_enable(tmp_path, enable_at):
    folder = tt_folder(tmp_path, "climb")
    write_climb(folder, enable_at)
    folder = tt_folder(tmp_path, "overload")
    write_overload(folder)
    starts, releases = plot_datasheet.read_light_climb(tmp_path / "ldo")
    time, vout = starts["tt"]
    assert time[0] == pytest.approx(-plot_datasheet.CLIMB_BEFORE, abs=1e-8)
    assert np.interp(4e-6, time, vout) == pytest.approx(0, abs=1e-6)
    assert np.interp(6e-6, time, vout) == pytest.approx(0.4, rel=1e-3)
    time, vout = releases["tt"]
    assert np.interp(-1e-6, time, vout) == pytest.approx(0.005)
    assert np.interp(1e-6, time, vout) == pytest.approx(1.2)


def test_release_past_the_record_fails(tmp_path):
    tt_folder(tmp_path, "climb")
    write_climb(tmp_path / "ldo" / "spec" / "climb" / "tt")
    folder = tt_folder(tmp_path, "overload")
    write_overload(folder, 50e-6)
    with pytest.raises(MeasureError, match="release"):
        plot_datasheet.read_light_climb(tmp_path / "ldo")


def test_whole_run_writes_every_plot(run_root, capsys):
    root, out = run_root
    assert plot_datasheet.main([str(root), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    for bench in BENCHES:
        assert str(root / "spec" / bench) in printed
    for name in PLOTS:
        path = out / f"datasheet_{name}.png"
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 80_000


def test_one_bench_runs_beside_the_root(tmp_path, capsys):
    out = tmp_path / "plots"
    out.mkdir()
    for bench in BENCHES:
        folder = tmp_path / f"ldo.sim.{bench}" / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        WRITERS[bench](folder)
    assert plot_datasheet.main([str(tmp_path / "ldo"), "--out", str(out)]) == 0
    assert str(tmp_path / "ldo.sim.noise" / "spec" / "noise") in capsys.readouterr().out
    assert len(list(out.glob("*.png"))) == len(PLOTS)


def test_samples_are_not_corners(run_root):
    root, _ = run_root
    (root / "spec" / "noise" / "tt_sample_1").mkdir()
    assert list(plot_datasheet.read_noise(root)) == list(CORNERS)


def test_model_curve_shares_the_axes(run_root):
    root, out = run_root
    stability = plot_datasheet.read_stability(root)
    model = ("model, tt", [50e-6, 2e-3], [66.0, 75.0], {"linestyle": "--", "color": "grey"})
    plot_datasheet.plot_phase_margin(stability, out / "margin.png", extra_curves=[model])
    assert png_size(out / "margin.png") == (600, 400)
    with pytest.raises(MeasureError):
        plot_datasheet.plot_phase_margin(stability, out / "bad.png",
                                         extra_curves=[("model", [50e-6], [66.0, 75.0], {})])


@pytest.mark.parametrize("bench, name", [("stability", "tian_2m_i.txt"),
                                         ("noise", "noise_spectrum.txt"),
                                         ("psrr", "op_psrr_light.txt"),
                                         ("psrr", "psrr_full.txt"),
                                         ("vin_ramp", "vin_ramp_fast2v5.txt"),
                                         ("overload", "overload_short.txt"),
                                         ("overload", "overload_short_light.txt"),
                                         ("climb", "climb_start.txt"),
                                         ("startup", "startup.txt"),
                                         ("load_step", "steps.txt")])
def test_missing_file_fails(run_root, capsys, bench, name):
    root, out = run_root
    (root / "spec" / bench / "ff_3v6_105" / name).unlink()
    assert plot_datasheet.main([str(root), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert name in error
    assert list(out.iterdir()) == []


def test_missing_bench_fails(run_root, capsys):
    root, out = run_root
    for corner in CORNERS:
        for path in (root / "spec" / "psrr" / corner).iterdir():
            path.unlink()
        (root / "spec" / "psrr" / corner).rmdir()
    assert plot_datasheet.main([str(root), "--out", str(out)]) == 1
    assert "holds no corner folder" in capsys.readouterr().err
    (root / "spec" / "psrr").rmdir()
    assert plot_datasheet.main([str(root), "--out", str(out)]) == 1
    assert "no run of the psrr bench" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_garbled_file_fails(run_root, capsys):
    root, out = run_root
    path = root / "spec" / "noise" / "tt" / "noise_spectrum.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert plot_datasheet.main([str(root), "--out", str(out)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_refused_operating_point_fails(run_root, capsys):
    root, out = run_root
    write_values(root / "spec" / "stability" / "tt" / "op_50u.txt", {**GOOD_OP, "vout": 1.10})
    assert plot_datasheet.main([str(root), "--out", str(out)]) == 1
    assert "not the regulating state" in capsys.readouterr().err


def write_model_sweep(root, corners=plot_datasheet.CORNERS, text=None):
    for corner in corners:
        folder = root / "spec" / "model_sweep" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sweep.csv").write_text(text or "load_a,pm_model_deg\n5e-05,60.5\n0.002,72.0\n")


def test_model_sweep_read(tmp_path):
    write_model_sweep(tmp_path)
    curves = plot_datasheet.read_model_sweep(tmp_path)
    assert curves["tt"] == ([5e-05, 0.002], [60.5, 72.0])


def test_model_sweep_missing_corner_fails(tmp_path):
    write_model_sweep(tmp_path, corners=plot_datasheet.CORNERS[:-1])
    with pytest.raises(MeasureError, match="make records"):
        plot_datasheet.read_model_sweep(tmp_path)


def test_model_sweep_garbled_fails(tmp_path):
    write_model_sweep(tmp_path, text="load_a,pm_model_deg\n5e-05,sixty\n")
    with pytest.raises(MeasureError, match="not a table"):
        plot_datasheet.read_model_sweep(tmp_path)
