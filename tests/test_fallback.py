"""A transient operating point from rest gives no noise figure."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNER = "ss_3v0_m40"

# ngspice's own fallback after a failed operating point, forced from the start: no Newton
# iteration, no gmin or source stepping, a transient of the given length from rest.
# The review's case is 10 us with the supplies on at once. A 1 us supply ramp and 12 us
# land inside the soft-start hand-over (ss near 0.69 V), where ngspice converges.
REVIEW_CASE = ("10u", "0")
HAND_OVER_CASE = ("12u", "1u")

# The ramp bench runs one load and its top states alone, all of which land in the hand-over,
# since each state's forced fallback takes seconds.
RAMP_STATES = "1000 1050 1100 1150"


def without_guesses(lines):
    """Drop the operating-point guesses, an included file or a .nodeset card with its continuations."""
    kept = []
    in_nodeset = False
    for line in lines:
        if line.startswith(".nodeset"):
            in_nodeset = True
            continue
        if in_nodeset and line.startswith("+"):
            continue
        in_nodeset = False
        if "rail_nodeset.inc" not in line:
            kept.append(line)
    assert len(kept) < len(lines), "the bench must hold its operating-point guesses"
    return kept


def fewer_states(lines):
    """Keep the 600 ohm load and the top states of the ramp bench."""
    kept = []
    for line in lines:
        if line.strip() == "foreach load 1 2":
            line = line.replace("foreach load 1 2", "foreach load 1")
        elif line.strip().startswith("foreach millivolts "):
            line = line[:line.index("foreach millivolts ")] + f"foreach millivolts {RAMP_STATES}"
        kept.append(line)
    assert sum(line.strip() == "foreach load 1" for line in kept) >= 1
    assert sum(line.strip().startswith("foreach millivolts") for line in kept) == 1
    return kept


def run_fallback(copy, final_time, ramp="0", bench="noise"):
    for folder in ("spice", "bench", "measure", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))

    # Bring the drawn blocks and their merged netlists, since the configuration simulates them
    layouts = ROOT / "build" / "gds"
    assert (layouts / "ldo_ota.gds").is_file() and (layouts / "ldo_comp.gds").is_file(), \
        "build/gds lacks the drawn core, so run make layout first"
    for folder in (ROOT / "build").iterdir():
        if folder.is_dir() and folder.name != "signoff":
            shutil.copytree(folder, copy / "build" / folder.name)

    # Force the fallback from rest in a copy of the bench, at every operating point it finds
    deck = copy / "bench" / f"{bench}.sp"
    lines = deck.read_text().splitlines()
    optran = [index for index, line in enumerate(lines) if line.strip().startswith("optran ")]
    assert optran, f"the {bench} bench holds no optran line"
    for index in optran:
        indent = lines[index][:len(lines[index]) - len(lines[index].lstrip())]
        lines[index] = f"{indent}optran 0 0 0 100n {final_time} {ramp}"
    if bench == "stability_ramp":
        lines = fewer_states(lines)
    deck.write_text("\n".join(without_guesses(lines)) + "\n")
    print(f"running the {bench} bench at {CORNER} from rest, fallback of {final_time}")

    completed = subprocess.run(
        ["signoff", "sim", "signoff/ldo.toml", bench, "--corner", CORNER, "--samples", "0"],
        cwd=copy, capture_output=True, text=True, timeout=900)
    folder = copy / "build" / "signoff" / f"ldo.sim.{bench}" / "spec" / bench / CORNER
    return completed, folder


@pytest.fixture(scope="module")
def signoff_tool():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the fallback case can not run")


def figure_given(completed, name="noise_uvrms"):
    return f"{name}=" in completed.stdout or f"{name} =" in completed.stdout


def test_review_case_gives_no_noise_figure(signoff_tool, tmp_path):
    completed, folder = run_fallback(tmp_path, *REVIEW_CASE)
    log = (folder / "run.log").read_text()
    assert re.search(r"transient op", log, re.IGNORECASE), log[-2000:]
    post = folder / "post.log"
    refused = post.is_file() and "not the regulating state" in post.read_text()
    failed = "operating point could not be simulated" in log
    print(f"op check refused: {refused}, ngspice failed the operating point: {failed}")
    assert not figure_given(completed)
    assert refused or failed


def test_hand_over_is_refused_by_the_op_check(signoff_tool, tmp_path):
    completed, folder = run_fallback(tmp_path, *HAND_OVER_CASE)
    post = (folder / "post.log").read_text()
    print(post)
    assert not figure_given(completed)
    assert "not the regulating state" in post
    assert "soft-start device still shares" in post


def test_ramp_hand_over_is_refused(signoff_tool, tmp_path):
    completed, folder = run_fallback(tmp_path, *HAND_OVER_CASE, bench="stability_ramp")
    post = (folder / "post.log").read_text()
    refused = [line for line in post.splitlines() if "soft-start device still shares" in line]
    print(f"{len(refused)} ramp states refused in the hand-over")
    assert not figure_given(completed, "pm_deg")
    assert len(refused) == len(RAMP_STATES.split())
