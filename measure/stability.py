"""Loop gain and phase margin from the Tian probe."""

import re
import sys
from pathlib import Path

import numpy as np

from measure.opcheck import check_op, fallback_states
from measure.report import emit, eng, folder_argument, run, say
from measure.wavefile import MeasureError, read_table, read_values

COLUMNS = ("v(fb_div)", "v(fb)", "i(vtian)")
SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}
TAG_FILES = (re.compile(r"tian_(.+)_v\.txt"), re.compile(r"tian_(.+)_i\.txt"),
             re.compile(r"op_(.+)\.txt"))
RAMP_KINDS = ("res", "cur")
STATE_NAMES = ("run", "ok", "bias")


def load_current(tag):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([mun]?)", tag)
    if not match:
        raise MeasureError(f"tag {tag} does not name a load current (such as 50u or 2m)")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def ramp_state(tag):
    """Return the load kind and the target VOUT in volts of a ramp tag such as res_0450."""
    match = re.fullmatch(r"(res|cur)_(\d{4})", tag)
    if not match:
        raise MeasureError(f"tag {tag} does not name a ramp state (such as res_0450 or cur_1150)")
    return RAMP_KINDS.index(match.group(1)), int(match.group(2)) / 1000


def find_tags(folder, order=load_current):
    """Return the tags in folder, sorted by order, each with all three files."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")
    names = sorted(path.name for path in folder.iterdir())
    tags = {match.group(1) for name in names for pattern in TAG_FILES
            if (match := pattern.fullmatch(name))}
    if not tags:
        raise MeasureError(f"{folder} holds no tian_TAG_v.txt, tian_TAG_i.txt or op_TAG.txt")

    # Require the full set of files for each tag
    for tag in sorted(tags):
        missing = [name for name in (f"tian_{tag}_v.txt", f"tian_{tag}_i.txt", f"op_{tag}.txt")
                   if name not in names]
        if missing:
            raise MeasureError(f"load {tag} lacks {', '.join(missing)} in {folder}")
    return sorted(tags, key=order)


def loop_gain(run_v, run_i, label="probe"):
    """Return frequency and loop gain T from the voltage run and the current run.

    The probe is vtian from fb (+) to fb_div (-) and itian from ground into
    fb_div. In the voltage run vtian injects 1 V and itian is 0, in the
    current run itian injects 1 A and vtian is 0. With va = v(fb_div) and
    vb = v(fb) of the voltage run and iv = i(vtian) of the current run,
    Middlebrook's voltage and current ratios are
        Tv = -va / vb,   Ti = -(1 + iv) / iv,
    and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2). Multiplied through
    by -iv vb this reads
        T = (iv vb - va (1 + iv)) / (va iv + vb (1 - iv)),
    which stays finite for a gate at fb that draws no current (iv = 0, T = Tv).
    """
    frequency = run_v["frequency"]
    if (len(frequency) != len(run_i["frequency"])
            or not np.allclose(frequency, run_i["frequency"], rtol=1e-6, atol=0)):
        raise MeasureError(f"{label}: the voltage and current runs have different frequency points")
    va, vb = run_v["v(fb_div)"], run_v["v(fb)"]
    iv = run_i["i(vtian)"]

    # Check that each run injects what this formula assumes
    scale = np.maximum(1.0, np.maximum(abs(va), abs(vb)))
    if np.max(abs(vb - va - 1) / scale) > 1e-5:
        raise MeasureError(f"{label}: v(fb) - v(fb_div) is not 1 V in the voltage run, so "
                           "vtian is reversed, off or the runs are swapped")
    across = run_i["v(fb)"] - run_i["v(fb_div)"]
    scale = np.maximum(1.0, np.maximum(abs(run_i["v(fb)"]), abs(run_i["v(fb_div)"])))
    if np.max(abs(across) / scale) > 1e-5:
        raise MeasureError(f"{label}: vtian is not 0 V in the current run")

    # Combine both injections
    numerator = iv * vb - va * (1 + iv)
    denominator = va * iv + vb * (1 - iv)
    if np.any(denominator == 0):
        raise MeasureError(f"{label}: the loop gain has a zero denominator")
    gain = numerator / denominator
    if not np.all(np.isfinite(gain)):
        raise MeasureError(f"{label}: the loop gain is not finite")
    return frequency, gain


def margin(frequency, gain, label="probe", inner_pole=False):
    """Return crossover frequency and phase margin in degrees.

    fc is the first frequency at which |T| falls through 1, interpolated
    linearly in dB against log frequency. The phase is unwrapped from the
    first point, where T of a negative-feedback loop is near the positive
    real axis, and the margin is 180 deg plus the phase at fc.
    """
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{label}: frequencies must be positive and rising")
    magnitude_db = 20 * np.log10(np.maximum(abs(gain), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # Check the low end of the sweep
    if magnitude_db[0] <= 0:
        raise MeasureError(f"{label}: |T| is {magnitude_db[0]:.1f} dB at "
                           f"{eng(frequency[0], 'Hz')}, so it never falls through 1")
    if inner_pole and abs(phase[0]) >= 90:
        # Start the phase at -180 deg. A loop with one right-half-plane pole of its own then
        # rises toward -90 deg and keeps its margin, while a reversed probe falls below -180 deg
        # and gives a negative one.
        phase = phase - 360.0 * np.round((phase[0] + 180.0) / 360.0)
        say(f"{label}: T is negative at {eng(frequency[0], 'Hz')}, taken as a loop with an "
            "open-loop pole in the right half-plane")
    elif abs(phase[0]) >= 90:
        raise MeasureError(f"{label}: T has a phase of {phase[0]:.1f} deg at "
                           f"{eng(frequency[0], 'Hz')}, which is not negative feedback "
                           "(probe sign or loop sign)")

    # Find the first fall through 0 dB
    falls = np.flatnonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))
    if len(falls) == 0:
        raise MeasureError(f"{label}: |T| never falls through 1 up to {eng(frequency[-1], 'Hz')}")
    k = falls[0]
    fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])

    # Interpolate in log frequency
    log_frequency = np.log10(frequency)
    crossover = 10 ** (log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k]))
    phase_at_crossover = phase[k] + fraction * (phase[k + 1] - phase[k])
    return crossover, 180.0 + phase_at_crossover


def measure_load(folder, tag, ramp=False):
    check_op(folder / f"op_{tag}.txt", tag, ramp)
    run_v = read_table(folder / f"tian_{tag}_v.txt", "frequency", COLUMNS)
    run_i = read_table(folder / f"tian_{tag}_i.txt", "frequency", COLUMNS)
    frequency, gain = loop_gain(run_v, run_i, f"load {tag}")
    crossover, phase_margin = margin(frequency, gain, f"load {tag}", inner_pole=ramp)
    say(f"load {tag}: T {20 * np.log10(abs(gain[0])):.1f} dB at {eng(frequency[0], 'Hz')}, "
        f"crossover {eng(crossover, 'Hz')}, phase margin {phase_margin:.2f} deg")
    return crossover, phase_margin


def load_kind(tag):
    """The load of a ramp state (res or cur), and the same for every load of the plain bench."""
    return tag.split("_")[0] if "_" in tag else ""


def beside_neighbours(folder, tags, tag):
    """Print a state that came through the fallback between its neighbours of the same load.

    run is run_h, ok the bias block's ok and bias its pbias, so a fallback
    that landed with the loop stopped or the bias in another state stands out.
    """
    k = tags.index(tag)
    rows = [other for other in tags[max(k - 1, 0):k + 2] if load_kind(other) == load_kind(tag)]
    say(f"fallback {tag} beside its neighbours:")
    for row in rows:
        op = read_values(folder / f"op_{row}.txt", ("vout", "iin", "iout") + STATE_NAMES)
        mark = " (fallback)" if row == tag else ""
        say(f"  {row}{mark}: vout {op['vout']:.5f} V, run_h {op['run']:.4f} V, ok {op['ok']:.4f} V, "
            f"pbias {op['bias']:.4f} V, own draw {eng(op['iin'] - op['iout'], 'A')}")


def main(argv):
    ramp = len(argv) == 2 and argv[0] == "ramp"
    folder = Path(folder_argument(argv[1:] if ramp else argv,
                                  "python3 -m measure.stability [ramp] FOLDER"))
    tags = find_tags(folder, ramp_state if ramp else load_current)
    say(f"stability: {'ramp states' if ramp else 'loads'} {', '.join(tags)} in {folder}")

    # Check the count against the deck's own, since a state that wrote nothing leaves no trace
    count_file, count_name = ("states.txt", "states") if ramp else ("loads.txt", "loads")
    expected = read_values(folder / count_file, [count_name])[count_name]
    if expected != len(tags):
        raise MeasureError(f"the deck ran {expected:g} {count_name} and {len(tags)} have files")

    # Name the states whose operating point came through the transient fallback
    fallen = fallback_states(folder / "run.log", tags)
    say(f"stability: {len(fallen)} of {len(tags)} {count_name} came through ngspice's transient "
        "fallback" + (f": {', '.join(fallen)}" if fallen else ""))
    for tag in fallen:
        beside_neighbours(folder, tags, tag)

    # Measure each state, keeping on after a failed one
    failed = []
    for tag in tags:
        try:
            crossover, phase_margin = measure_load(folder, tag, ramp)
        except MeasureError as error:
            say(f"load {tag}: no figure, {error}")
            failed.append(tag)
            continue
        emit("pm_deg", phase_margin)
        emit("fc_hz", crossover)
    if failed:
        raise MeasureError(f"no phase margin for {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
