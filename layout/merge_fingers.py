# Parallel finger merge of an extracted netlist
# Magic extracts every finger of a multi-finger device as a device of its own, which for the
# pass array of ldo_pass is 250 instances of the PSP model. Fingers that share their four
# nets, model and every parameter are written back as one instance with m set to their count.
# Every other line, the capacitors among them, is kept as it is.
#
# The fingers are not folded into one device with ng fingers and summed junctions. In a scratch
# run of 230 pass fingers at 1 MHz that form gave the drain current a quadrature part of the
# other sign, while m gave the same current as the separate fingers to ten digits. The kit's
# threshold and mobility draws scale with 1/sqrt(m l w), so m fingers keep the spread of their
# parallel sum. Its W and L draws ignore m, so a merged group gets one L draw where separate
# fingers would average theirs, and its spread comes out wider, never narrower.

import re
import sys
from pathlib import Path

SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)$", re.IGNORECASE)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def parse_device(words, models):
    """Return (nets, model, parameters) of a MOS line, or None for any other line."""
    if len(words) < 6 or words[0][0] not in "xX" or words[5] not in models:
        return None
    parameters = {}
    for word in words[6:]:
        name, equal, value = word.partition("=")
        if not equal or not value:
            raise MergeError(f"{words[0]}: '{word}' is not a parameter")
        parameters[name.lower()] = value
    for name in ("w", "l"):
        if name not in parameters:
            raise MergeError(f"{words[0]}: no {name}")
    for value in parameters.values():
        number(value)
    return words[1:5], words[5], parameters


def merge(text, models):
    """Return the netlist text with identical parallel fingers merged, and the counts before
    and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not read")
    kept, groups, order = [], {}, []
    insert = None
    for line in lines:
        words = line.split()
        device = parse_device(words, models) if words else None
        if device is None:
            kept.append(line)
            if words and words[0].lower() == ".subckt":
                if insert is not None:
                    raise MergeError("more than one subcircuit")
                insert = len(kept)
            continue
        if insert is None:
            raise MergeError(f"{words[0]} lies outside a subcircuit")
        (drain, gate, source, body), model, parameters = device
        count = number(parameters.pop("m", "1"))

        # Order drain and source, since either end of a finger may be extracted first
        if drain > source:
            drain, source = source, drain
            parameters = {SWAPPED.get(name, name): value for name, value in parameters.items()}
        values = tuple(sorted((name, number(value)) for name, value in parameters.items()))
        key = (drain, gate, source, body, model, values)
        if key not in groups:
            groups[key] = {"name": words[0], "parameters": parameters, "m": 0.0}
            order.append(key)
        groups[key]["m"] += count
    if insert is None:
        raise MergeError("no .subckt line")

    devices = []
    for key in order:
        drain, gate, source, body, model, _ = key
        group = groups[key]
        fields = [f"{name}={value}" for name, value in group["parameters"].items()]
        devices.append(" ".join([group["name"], drain, gate, source, body, model, *fields,
                                 f"m={group['m']:g}"]))
    before = round(sum(group["m"] for group in groups.values()))
    return "\n".join(kept[:insert] + devices + kept[insert:]) + "\n", before, len(devices)


def main(argv):
    if len(argv) < 3:
        print("usage: python3 layout/merge_fingers.py IN.spice OUT.spice MODEL [MODEL ...]",
              file=sys.stderr)
        return 2
    source, target, models = Path(argv[0]), Path(argv[1]), set(argv[2:])
    try:
        if not source.is_file():
            raise MergeError(f"{source} is missing")
        text, before, after = merge(source.read_text(), models)
    except MergeError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    if after == 0:
        print(f"merge_fingers: {source} holds no device of {', '.join(sorted(models))}",
              file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_fingers: {source}: {before} fingers into {after} devices, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
