"""Figure and progress output."""

import math
import sys

from measure.wavefile import MeasureError

PREFIXES = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"),
            (1e-9, "n"), (1e-12, "p"), (1e-15, "f")]


def eng(value, unit, digits=4):
    """Format a value with an SI prefix, such as 2.104 mA."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}"
    for scale, prefix in PREFIXES:
        if abs(value) >= scale * 0.9995:
            break
    return f"{value / scale:.{digits}g} {prefix}{unit}"


def say(text):
    # Keep ' = ' out of readable lines, since signoff takes every such line as a figure
    print(text.replace(" = ", " is "), flush=True)


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value}")
    print(f"{name} = {value:.6g}", flush=True)


def run(main, argv):
    """Run a script's main and return its exit code, with a failure as a plain sentence."""
    try:
        return main(argv)
    except MeasureError as error:
        sys.stdout.flush()
        message = str(error).replace(" = ", " is ")
        print(f"no figure: {message}", file=sys.stderr, flush=True)
        return 1


def run_cases(label, steps):
    """Run every (tag, measure, arguments) step and return their results by tag.

    A failed step is reported and the others still run, so that one log names
    every failure, and then no result is returned at all.
    """
    results, failed = {}, []
    for tag, measure, arguments in steps:
        try:
            results[tag] = measure(*arguments)
        except MeasureError as error:
            say(f"{label} {tag}: {error}")
            failed.append(tag)
    if failed:
        raise MeasureError(f"no figures, since {label} case {', '.join(failed)} failed")
    return results


def folder_argument(argv, usage):
    if len(argv) != 1:
        raise MeasureError(f"usage: {usage}")
    return argv[0]
