# Parallel finger merge of an extracted netlist
# Magic extracts every finger of a multi-finger device as a device of its own, which for the
# pass array of ldo_pass is 250 instances of the PSP model. Fingers that share their four
# nets, model, L and finger width are one transistor, so they are written back as one
# instance with ng fingers and the summed W and junction areas and perimeters. Every other
# line, the capacitors among them, is kept as it is.

import re
import sys
from pathlib import Path

SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")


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
    return words[1:5], words[5], parameters


def merge(text, models):
    """Return the netlist text with parallel fingers merged, and the counts before and after."""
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
        fingers = int(number(parameters.get("ng", "1")))
        junction = {name: number(parameters.get(name, "0")) for name in JUNCTION}

        # Order drain and source, since either end of a finger may be extracted first
        if drain > source:
            drain, source = source, drain
            junction = {"ad": junction["as"], "as": junction["ad"],
                        "pd": junction["ps"], "ps": junction["pd"]}
        width = number(parameters["w"])
        others = tuple(sorted((name, value) for name, value in parameters.items()
                              if name not in ("w", "ng") + JUNCTION))
        key = (drain, gate, source, body, model, others, round(width / fingers * 1e12))
        if key not in groups:
            groups[key] = {"name": words[0], "w": 0.0, "ng": 0, **{name: 0.0 for name in JUNCTION}}
            order.append(key)
        group = groups[key]
        group["w"] += width
        group["ng"] += fingers
        for name in JUNCTION:
            group[name] += junction[name]
    if insert is None:
        raise MergeError("no .subckt line")

    devices = []
    for key in order:
        drain, gate, source, body, model, others, _ = key
        group = groups[key]
        fields = [f"w={group['w']:.6g}", *(f"{name}={value}" for name, value in others),
                  f"ng={group['ng']}", *(f"{name}={group[name]:.6g}" for name in JUNCTION)]
        devices.append(" ".join([group["name"], drain, gate, source, body, model] + fields))
    before = sum(group["ng"] for group in groups.values())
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
