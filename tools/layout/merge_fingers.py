"""Parallel fingers of an extracted netlist merged into multi-finger devices."""

import re
import sys
from pathlib import Path

MOS = re.compile(r"(?i)^sg13_(lv|hv)_[np]mos$")
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUMMED = ("ad", "as", "pd", "ps")


def number(text):
    """A SPICE value in SI units, from '0.34u' or '1.2e-07'."""
    found = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not found or found[2].lower() not in UNITS:
        raise ValueError(f"cannot read the value {text!r}")
    return float(found[1]) * UNITS[found[2].lower()]


def device(words):
    """(name, drain, gate, source, bulk, model, {parameter: value}) of a MOS line."""
    name, drain, gate, source, bulk, model, *rest = words
    parameters = {}
    for word in rest:
        key, _, value = word.partition("=")
        if not value:
            raise ValueError(f"{name}: cannot read the parameter {word!r}")
        parameters[key.lower()] = value
    return name, drain, gate, source, bulk, model, parameters


def merge(text):
    """The netlist with every group of like fingers on the same nets as one device; shorted dummies go."""
    kept, groups, order = [], {}, []
    for line in text.replace("\r", "").split("\n"):
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 7 or not MOS.match(words[5]):
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device(words)
        for needed in ("w", "l", *SUMMED):
            if needed not in parameters:
                raise ValueError(f"{name} has no {needed}")
        if parameters.get("ng", "1") not in ("1", "1.0") or "m" in parameters:
            raise ValueError(f"{name} is already a multi-finger or multiplied device")

        # drop a device whose four terminals are one net
        if drain == gate == source == bulk:
            continue

        # a finger drawn the other way round is the same finger
        ends = tuple(sorted((drain, source)))
        key = (model.lower(), ends, gate, bulk, number(parameters["w"]), number(parameters["l"]),
               tuple(sorted((k, v) for k, v in parameters.items() if k not in ("w", *SUMMED))))
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(key)
        groups[key].append((name, drain, source, parameters))

    lines = []
    for item in kept:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        fingers = groups[item]
        name, drain, source, parameters = fingers[0]
        count = len(fingers)
        merged = dict(parameters)
        merged["w"] = f"{number(parameters['w']) * count:.6g}"
        for key in SUMMED:
            swapped = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
            total = sum(number(finger[3][key if finger[1] == drain else swapped]) for finger in fingers)
            merged[key] = f"{total:.6g}"
        if count > 1:
            merged["ng"] = str(count)
        words = [name, drain, item[2], source, item[3], item[0]]
        lines.append(" ".join(words + [f"{key}={value}" for key, value in merged.items()]))
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"{source} does not exist; extract the cell first")
    try:
        text = merge(source.read_text())
    except ValueError as error:
        sys.exit(f"{source}: {error}")
    target.write_text(text)
    before = sum(1 for line in source.read_text().split("\n") if line[:1] in "Xx")
    after = sum(1 for line in text.split("\n") if line[:1] in "Xx")
    print(f"wrote {target}: {after} devices from {before}")


if __name__ == "__main__":
    main()
