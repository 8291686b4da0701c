"""Reader for the binary raw file that ngspice writes after one transient."""

import re
from dataclasses import dataclass

import numpy as np

from measure import MeasureError


class RawError(MeasureError):
    """A raw file that is missing, cut short or not one real transient."""


@dataclass
class Raw:
    path: str
    time: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise RawError(f"{self.path} holds no vector {name!r}") from None

    def at(self, name, time):
        """The vector interpolated at a time inside the run."""
        if not self.time[0] <= time <= self.time[-1]:
            raise RawError(f"{self.path}: {time:g} s is outside the run "
                           f"({self.time[0]:g} to {self.time[-1]:g} s)")
        return float(np.interp(time, self.time, self[name]))

    def window(self, name, start, stop):
        """The points of a vector from start to stop, both inside the run."""
        if not (self.time[0] <= start < stop <= self.time[-1]):
            raise RawError(f"{self.path}: the window {start:g} to {stop:g} s is not inside the run "
                           f"({self.time[0]:g} to {self.time[-1]:g} s)")
        inside = (self.time >= start) & (self.time <= stop)
        if np.count_nonzero(inside) < 2:
            raise RawError(f"{self.path}: fewer than two points from {start:g} to {stop:g} s")
        return self.time[inside], self[name][inside]

    def worst_difference(self, name, reference, start, stop):
        """The difference name - reference of largest size from start to stop, with its sign."""
        _, wave = self.window(name, start, stop)
        _, base = self.window(reference, start, stop)
        difference = wave - base
        return float(difference[np.argmax(np.abs(difference))])


def read(path):
    """Every vector of the file, a node voltage under its node alone (v(xcore.z1) as xcore.z1)."""
    path = str(path)
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    if b"Binary:\n" not in blob:
        raise RawError(f"{path} is no binary ngspice raw file")
    header, data = blob.split(b"Binary:\n", 1)
    header = header.decode("ascii", "replace")

    if len(re.findall(r"(?m)^Plotname:", header)) != 1:
        raise RawError(f"{path} must hold exactly one plot")
    flags = re.search(r"(?m)^Flags:\s*(\S+)", header)
    if not flags or flags[1] != "real":
        raise RawError(f"{path} holds no real data")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", header)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", header)
    if not count or not points:
        raise RawError(f"{path} gives no variable or point count")
    count, points = int(count[1]), int(points[1])

    listing = header.split("Variables:\n")[-1]
    names = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+\S+", listing)
    if len(names) != count or count < 2:
        raise RawError(f"{path} lists {len(names)} variables where its header counts {count}")
    if names[0] != "time":
        raise RawError(f"{path} is not a transient: its scale is {names[0]!r}")

    if points < 2:
        raise RawError(f"{path} holds {points} points, and at least 2 are needed")
    size = count * points * 8
    if len(data) < size:
        raise RawError(f"{path} holds {len(data)} bytes of data where its header asks for {size}, "
                       "so it is cut short")
    if len(data) > size:
        raise RawError(f"{path} holds {len(data) - size} bytes after its {points} points, "
                       "so it holds more than one plot or is garbled")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path} holds a non-finite value")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RawError(f"{path}: time does not rise at every point")

    vectors = {}
    for column, name in enumerate(names[1:], start=1):
        node = re.fullmatch(r"v\((.*)\)", name)
        vectors[(node[1] if node else name).lower()] = table[:, column]
    return Raw(path, time, vectors)
