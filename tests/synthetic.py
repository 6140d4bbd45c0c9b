"""Synthetic testbench outputs with known figures."""

import numpy as np

GOOD_OP = {"vout": 1.2003, "vref": 0.6, "ss": 1.52, "iin": 2.16e-3, "iout": 2.0e-3,
           "iload": 2.0e-3}
LIGHT_OP = {**GOOD_OP, "iin": 1.6e-4, "iout": 5.0e-5, "iload": 5.0e-5}


def write_table(path, scale, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale]
    data = [columns[scale]]
    for name, values in columns.items():
        if name == scale:
            continue
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    for row in np.array(data).T:
        lines.append(" " + "".join(f"{value:15.8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_values(path, values):
    pairs = values.items() if isinstance(values, dict) else values
    path.write_text("".join(f"{name} = {value:e}\n" for name, value in pairs))


def write_log(folder, tags, fallen=()):
    """Write an ngspice log with the deck's marker before each state, and a fallback where asked."""
    lines = ["Circuit: synthetic", "sweep res", "Note: Transient op started"]
    for tag in tags:
        lines += [f"state {tag}", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
        if tag in fallen:
            lines += ["Warning: source stepping failed", "Note: Transient op started",
                      "Note: Transient op finished successfully"]
        lines.append("No. of Data Rows : 1")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def tian_runs(frequency, gain, ratio):
    """Both probe runs of a loop whose controlled source of gain -gain drives fb_div
    through rout and senses fb, loaded by rin, with ratio = rout / rin and rin = 1.
    The loop gain is gain / (1 + ratio).
    """
    rin, rout = 1.0, ratio
    vb = 1 / (1 + gain + ratio)
    va = vb - 1
    run_v = {"frequency": frequency, "v(fb_div)": va, "v(fb)": vb, "i(vtian)": -vb / rin}
    node = 1 / ((1 + gain) / rout + 1 / rin)
    run_i = {"frequency": frequency, "v(fb_div)": node + 0j, "v(fb)": node + 0j,
             "i(vtian)": -node / rin + 0j}
    return run_v, run_i


def one_pole_gain(frequency, dc_gain, pole):
    return dc_gain / (1 + 1j * frequency / pole)


def stability_folder(folder, tags=("2m",), dc_gain=1000.0, pole=1e3, ratio=0.5):
    frequency = np.logspace(0, 9, 181)
    for tag in tags:
        run_v, run_i = tian_runs(frequency, one_pole_gain(frequency, dc_gain, pole), ratio)
        write_table(folder / f"tian_{tag}_v.txt", "frequency", run_v)
        write_table(folder / f"tian_{tag}_i.txt", "frequency", run_i)
        write_values(folder / f"op_{tag}.txt", GOOD_OP)
    present = sorted(path.stem[3:] for path in folder.glob("op_*.txt"))
    write_values(folder / "loads.txt", {"loads": len(present)})
    write_log(folder, present)
    return folder


def noise_folder(folder, density=1e-7, light_density=2e-7):
    frequency = np.logspace(3, 7, 41)
    for suffix, level, op in (("", density, GOOD_OP), ("_light", light_density, LIGHT_OP)):
        write_table(folder / f"noise_spectrum{suffix}.txt", "frequency",
                    {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, level)})
        write_values(folder / f"noise_contrib{suffix}.txt", [
            ("inoise_total", 1e-3), ("onoise_total", 1e-4), ("onoise_total_r1", 8e-5),
            ("onoise_total_r1_thermal", 8e-5), ("onoise_total_r2", 6e-5),
            ("onoise_total_r2_thermal", 6e-5)])
        write_values(folder / f"op_noise{suffix}.txt", op)
    return folder


def edge_time(length=40e-6, points=4001):
    return np.linspace(0, length, points)


def rc_rise(time, start, final, tau):
    return final * (1 - np.exp(-np.maximum(time - start, 0) / tau))


def enable_wave(time, edge=1e-6, high=3.3):
    return np.clip((time - edge) / 1e-9, 0, 1) * high


def write_raw(path, columns):
    """Write real vectors as ngspice's binary raw file, time first."""
    names = list(columns)
    points = len(columns[names[0]])
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    body = np.array([columns[name] for name in names], dtype="<f8").T.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


STARTUP_DECK = """synthetic start-up deck
x1 a b dut
.control
tran 1n 10u
.endc
"""
STARTUP_CELLS = """* cells
.subckt dut a b
xm1 b a b 0 sg13_hv_nmos w=1u l=1u
xm2 a b 0 0 sg13_hv_pmos w=1u
+ l=1u
.ends dut
"""


def startup_folder(folder):
    time = edge_time()
    vout = rc_rise(time, 1e-6, 1.2, 1e-6)
    enable = enable_wave(time)
    write_table(folder / "startup.txt", "time", {"time": time, "v(vout)": vout, "v(en)": enable})
    write_raw(folder / "startup_nodes.raw", {"time": time, "v(a)": enable, "v(b)": vout})
    (folder / "run.sp").write_text(STARTUP_DECK)
    (folder / "cells.spice").write_text(STARTUP_CELLS)
    return folder


REGULATION_LOADS = (50.0, 200.0, 1000.0, 2000.0)
REGULATION_RESISTANCE = 10.0


def regulation_folder(folder, loads=REGULATION_LOADS, gates=(0.03, 0.03, 0.03, 0.03)):
    """Each load window ends with the bypass gate at its value of gates; the gate also jumps
    to 2 V early in the first window, which lies outside every averaging window."""
    time = np.linspace(0, 40e-6, 4001)
    ends = [10e-6, 20e-6, 30e-6, 40e-6]
    load = np.select([time <= end for end in ends], [ua * 1e-6 for ua in loads])
    vout = 1.2 - REGULATION_RESISTANCE * load
    bypass = np.select([time <= end for end in ends], list(gates))
    bypass = np.where(time < 2e-6, 2.0, bypass)
    write_table(folder / "regulation.txt", "time",
                {"time": time, "v(vout)": vout, "i(vload)": load, "v(x1.xloop.byp)": bypass})
    pairs = []
    for ua, end in zip(loads, ends):
        pairs += [("load_ua", ua), ("t_end_us", end * 1e6)]
    write_values(folder / "steps.txt", pairs)
    return folder


def dip(time, centre, width, depth):
    return depth * np.exp(-(((time - centre) / width) ** 2))


def load_step_folder(folder, rise=10e-6, fall=30e-6, under=0.05, over=0.02):
    """vout dips by under after the rise and bumps by over after the fall, with 1 us edges."""
    time = np.linspace(0, 50e-6, 5001)
    rising = np.clip((time - rise) / 1e-6, 0, 1)
    falling = np.clip((time - fall) / 1e-6, 0, 1)
    load = 2e-4 + 1.8e-3 * (rising - falling + (0 if rise < fall else 1))
    vout = 1.2 - dip(time, rise + 1.5e-6, 0.3e-6, under) + dip(time, fall + 1.5e-6, 0.3e-6, over)
    write_table(folder / "load_step.txt", "time", {"time": time, "v(vout)": vout, "i(vload)": load})
    write_values(folder / "steps.txt", {"t_rise_us": rise * 1e6, "t_fall_us": fall * 1e6})
    return folder


def quiescent_folder(folder, ground=120e-6, load=50e-6):
    time = np.linspace(0, 20e-6, 2001)
    supply = load + ground + 30e-6 * np.exp(-time / 1e-6)
    write_table(folder / "quiescent.txt", "time",
                {"time": time, "i(vin_meas)": supply, "i(vload)": np.full_like(time, load)})
    write_values(folder / "window.txt", {"t_start_us": 10.0, "t_stop_us": 20.0})
    return folder


def bias_folder(folder, final=10e-6, tau=0.5e-6):
    time = np.linspace(0, 10e-6, 10001)
    write_table(folder / "bias.txt", "time",
                {"time": time, "v(en)": enable_wave(time),
                 "i(vbias_meas)": rc_rise(time, 1e-6, final, tau)})
    return folder


VIN_RAMP_PEAKS = {"ramp20u": 1.25, "ramp1m": 1.21, "dip": 1.3, "dip1v0": 1.22, "dip1v5": 1.26,
                  "dip2v0": 1.28, "dip2v5": 1.24, "fast2v5": 1.31, "fast2v0": 1.29,
                  "fast1v5": 1.23, "fast1v0": 1.27, "fast0": 1.215, "enpulse": 1.27}
TRIANGLE_TOP = 3.3
TRIANGLE_BOTTOM = 1.0
TRIANGLE_HALF = 300e-6


FOLLOWER_STRESS = {tag: (1.3 + 0.01 * k, 0.2 + 0.02 * k)
                   for k, tag in enumerate([*VIN_RAMP_PEAKS, "triangle"])}
FOLLOWER_STRESS["fast0"] = (1.4, -0.9)
SHALLOW_DIP_LOWEST = 1.14


def follower_nodes(time, vin, tag):
    """vf and vq with a known |VGS| (vf - vq) and VGD (vf - vin) bump of the follower."""
    vgs, vgd = FOLLOWER_STRESS[tag]
    vf = vin + dip(time, 15e-6, 0.3e-6, vgd)
    vq = vf - 1.25 - dip(time, 18e-6, 0.3e-6, vgs - 1.25)
    return {"v(x1.xloop.xpass.vf)": vf, "v(x1.xloop.vq)": vq}


def vin_ramp_folder(folder, tau=1e-6, rise=2.3, fall=2.1):
    """VIN (or EN) reaches its level at 10 us, then vout rises from 0 with a bump of a known peak.

    The triangle case turns ok on at VIN = rise and off at VIN = fall. In the shallow fast
    dip, VIN falls to 2.5 V from 25 us to 35 us and vout dips to SHALLOW_DIP_LOWEST.
    """
    time = np.linspace(0, 40e-6, 4001)
    for tag, peak in VIN_RAMP_PEAKS.items():
        vout = rc_rise(time, 10e-6, 1.2, tau) + dip(time, 20e-6, 0.5e-6, peak - 1.2)
        if tag == "enpulse":
            vin = np.full_like(time, 3.3)
            enable = 3.3 * (1 - np.clip((time - 8.95e-6) / 0.1e-6, 0, 1)
                            + np.clip((time - 9.95e-6) / 0.1e-6, 0, 1))
            write_table(folder / f"vin_ramp_{tag}.txt", "time",
                        {"time": time, "v(vin)": vin, "v(vout)": vout, "v(en)": enable,
                         "v(x1.xloop.ok)": vin, **follower_nodes(time, vin, tag)})
            write_values(folder / f"ten_{tag}.txt", {"t_us": 10.0})
            continue
        vin = np.clip(time / 11e-6 * 3.3, 0, 3.3)
        if tag == "fast2v5":
            vin = vin - 0.8 * (np.clip((time - 25e-6) / 0.1e-6, 0, 1)
                               - np.clip((time - 35e-6) / 0.1e-6, 0, 1))
            vout = vout + dip(time, 30e-6, 0.5e-6, SHALLOW_DIP_LOWEST - 1.2)
        write_table(folder / f"vin_ramp_{tag}.txt", "time",
                    {"time": time, "v(vin)": vin, "v(vout)": vout,
                     **follower_nodes(time, vin, tag)})
        write_values(folder / f"t3v0_{tag}.txt", {"t_us": 10.0})
    write_table(folder / "vin_ramp_triangle.txt", "time", triangle(rise, fall))
    return folder


def triangle_time(level, falling=False):
    """Time at which the triangle passes level, on its way up or down."""
    if falling:
        return TRIANGLE_HALF * (2 - (level - TRIANGLE_BOTTOM) / (TRIANGLE_TOP - TRIANGLE_BOTTOM))
    return TRIANGLE_HALF * level / TRIANGLE_TOP


def triangle(rise, fall, points=6001, width=0.2e-6):
    """VIN from 0 to 3.3 V and down to 1.0 V, ok high from VIN = rise to VIN = fall.

    vout is 1.2 V less 0.1 V for every volt of VIN below 3.3 V, so its value
    at any instant is known.
    """
    time = np.linspace(0, 2 * TRIANGLE_HALF, points)
    vin = np.where(time <= TRIANGLE_HALF, TRIANGLE_TOP * time / TRIANGLE_HALF,
                   TRIANGLE_TOP - (TRIANGLE_TOP - TRIANGLE_BOTTOM) * (time / TRIANGLE_HALF - 1))
    on = 0.5 + 0.5 * np.tanh((time - triangle_time(rise)) / width)
    off = 0.5 + 0.5 * np.tanh((time - triangle_time(fall, falling=True)) / width)
    return {"time": time, "v(vin)": vin, "v(vout)": 1.2 - 0.1 * (TRIANGLE_TOP - vin),
            "v(x1.xloop.ok)": vin * (on - off), **follower_nodes(time, vin, "triangle")}
