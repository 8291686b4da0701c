#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each.

    python3 scripts/merge_fingers.py build/extracted/CELL.spice build/merged/CELL.spice

Magic writes every finger of a drawn MOS as its own transistor, about 500 in a
transconductor unit, and the whole-filter transient slows six-fold on them. Fingers that
share all four nets, model and length are one device with ng fingers, as in the schematic,
so they become one line with the widths and junction areas summed. Dummies with every
terminal on one net carry no current and only a junction to that same net, so they are
dropped. Wiring capacitors and every other line pass unchanged.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def merge(lines):
    out, groups, order = [], {}, []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(word.split("=", 1) for word in rest.split())
        if "l" not in params or "w" not in params:
            raise MergeError(f"a device without w or l: {line.strip()}")
        if drain == gate == source == bulk:
            continue
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model.lower(), params["l"])
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, bulk), "model": model, "params": params,
                           "sum": {name: 0.0 for name in SUMMED}, "count": 0}
            order.append(key)
        group = groups[key]
        for name in SUMMED:
            group["sum"][name] += number(params.get(name, "0"))
        group["count"] += int(params.get("ng", "1"))

    devices = []
    for index, key in enumerate(order):
        group = groups[key]
        params = dict(group["params"])
        for name in SUMMED:
            params[name] = f"{group['sum'][name]:.6g}"
        params["ng"] = str(group["count"])
        text = " ".join(f"{name}={value}" for name, value in params.items())
        devices.append(f"XM{index} {' '.join(group['nets'])} {group['model']} {text}\n")

    ends = [i for i, line in enumerate(out) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise MergeError(f"{len(ends)} .ends lines, where one subcircuit is expected")
    return out[:ends[0]] + devices + out[ends[0]:]


def main(argv):
    if len(argv) != 2:
        raise MergeError("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    source, target = map(Path, argv)
    if not source.is_file():
        raise MergeError(f"{source} does not exist")
    lines = source.read_text().splitlines(keepends=True)
    if not any(MOS.match(line) for line in lines):
        raise MergeError(f"{source} holds no kit MOS device")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("".join(merge(lines)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
