"""Strict reader for ngspice wrdata files.

We require the layout that ngspice writes when both `set wr_singlescale` and
`set wr_vecnames` are in effect. The first line names the columns, the scale
(time, frequency, or v-sweep for a DC sweep of a voltage source) comes once as
the first column, and every following line holds one number per name. An .ac
file writes every vector as a complex pair, real part then imaginary part under
the same name, and its frequency as one real column. A transient or DC file has
one column per vector. For example, after
`wrdata ac.txt v(in) v(out)`:

     frequency         v(in)             v(in)             v(out)            v(out)
     1.0000000000e+01  1.0000000000e+00  0.0000000000e+00  9.9606768241e-01 -6.2584778271e-02

Without wr_singlescale ngspice repeats the scale before every vector, and
without wr_vecnames a complex pair cannot be told from two real vectors, so
such files are rejected, as are blank lines (several sweeps in one file).
Numbers must be in the exponent format that ngspice prints, and the file must
end with a newline, so that a file cut while being written is caught.
"""

import math
import re
from dataclasses import dataclass

import numpy as np

from measure import MeasureError

MIN_ROWS = 2
SCALES = {"ac": "frequency", "tran": "time", "dc": "v-sweep"}
NUMBER = re.compile(r"[-+]?\d\.\d+e[-+]\d{2,3}")
NON_FINITE = re.compile(r"[-+]?(nan|inf|infinity)", re.IGNORECASE)


class WrdataError(MeasureError):
    """A wrdata file that is missing, garbled or not in the required layout."""


@dataclass
class Wrdata:
    path: str
    scale_name: str
    scale: np.ndarray
    names: list
    vectors: list


def read(path, kind):
    if kind not in SCALES:
        raise ValueError(f"kind must be one of {sorted(SCALES)}, not {kind!r}")
    path = str(path)
    lines = _lines(path)
    names = _columns(path, lines[0], kind)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WrdataError(f"{path}: line {number} has {len(fields)} values "
                              f"where the header names {len(names)} columns")
        rows.append([_number(path, number, field) for field in fields])
    if len(rows) < MIN_ROWS:
        raise WrdataError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} are needed")
    data = np.array(rows)

    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WrdataError(f"{path}: {names[0]} is not strictly increasing at line {row + 2} "
                          f"({scale[row]:.10g} after {scale[row - 1]:.10g}), "
                          "so rows are out of order")

    if kind == "ac":
        vectors = [data[:, column] + 1j * data[:, column + 1] for column in range(1, len(names), 2)]
        vector_names = names[1::2]
    else:
        vectors = [data[:, column] for column in range(1, len(names))]
        vector_names = names[1:]
    return Wrdata(path, names[0], scale, vector_names, vectors)


def _lines(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(f"cannot read {path}: {error}") from None
    if not text.strip():
        raise WrdataError(f"{path}: the file is empty")
    if not text.endswith("\n"):
        raise WrdataError(f"{path}: the last line has no newline, so the file looks cut short")
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            raise WrdataError(f"{path}: line {number} is blank "
                              "(one sweep per file is read)")
    return lines


def _columns(path, header, kind):
    names = header.split()
    scale = SCALES[kind]
    if NUMBER.fullmatch(names[0]):
        raise WrdataError(f"{path}: the first line holds numbers, not column names "
                          "(write with wr_vecnames set)")
    if names[0] != scale:
        raise WrdataError(f"{path}: the scale is {names[0]!r}, but an {kind} file "
                          f"must start with {scale!r}")
    if len(names) < 2:
        raise WrdataError(f"{path}: no vector follows the scale")
    if scale in names[1:]:
        raise WrdataError(f"{path}: the scale {scale!r} appears again in column "
                          f"{names.index(scale, 1) + 1} (write with wr_singlescale set)")

    if kind == "ac":
        real, imaginary = names[1::2], names[2::2]
        if len(names) % 2 == 0 or real != imaginary:
            raise WrdataError(f"{path}: the .ac columns are not pairs of real and imaginary "
                              "parts under one name (every vector must be complex)")
        vector_names = real
    else:
        vector_names = names[1:]
    repeated = sorted({name for name in vector_names if vector_names.count(name) > 1})
    if repeated:
        raise WrdataError(f"{path}: the vector {repeated[0]!r} is written more than once")
    return names


def _number(path, line, field):
    if NON_FINITE.fullmatch(field):
        raise WrdataError(f"{path}: line {line} holds the non-finite value {field!r}")
    if not NUMBER.fullmatch(field):
        raise WrdataError(f"{path}: line {line} holds {field!r}, which is not a number "
                          "in ngspice's format")
    value = float(field)
    if not math.isfinite(value):
        raise WrdataError(f"{path}: line {line} holds {field!r}, which overflows")
    return value
