"""Low-pass figures from an ngspice .ac sweep.

The file holds the response as one complex vector (`let h = v(out)/v(src)`),
or the source and then the output, whose ratio is taken.
"""

import math

import numpy as np

from measure import MeasureError, wrdata
from measure.cli import Parser, run

REFERENCE_HZ = 1e3
STOPBAND_HZ = 100e3
HALF_POWER_DB = 10 * math.log10(2)
POINTS_PER_DECADE = 50
FIGURES = ("f0_hz", "f3db_hz", "fl_hz", "stop_db", "q")


class Response:
    def __init__(self, freq, h):
        freq = np.asarray(freq, dtype=float)
        h = np.asarray(h, dtype=complex)
        if freq[0] <= 0:
            raise MeasureError(f"the sweep starts at {freq[0]:g} Hz, and a log scale needs f > 0")
        if not freq[0] <= REFERENCE_HZ <= freq[-1]:
            raise MeasureError(f"the sweep from {freq[0]:g} to {freq[-1]:g} Hz does not contain 1 kHz")
        # Linear interpolation of the gain misses a peak between points, so a
        # coarse sweep is rejected. At 20 points per decade a Q of 2 reads 2% low.
        widest = float(np.max(np.diff(np.log10(freq))))
        if widest > 1 / POINTS_PER_DECADE + 1e-9:
            raise MeasureError(f"the sweep has a step of {widest:.3g} decades, and at least "
                               f"{POINTS_PER_DECADE} points per decade are needed")
        if np.any(h == 0):
            raise MeasureError(f"the response is zero at {freq[np.argmax(h == 0)]:g} Hz")
        self.freq = freq
        self.log_freq = np.log(freq)

        gain_db = 20 * np.log10(np.abs(h))
        self.gain_db = gain_db - self._at(REFERENCE_HZ, gain_db)

        # Anchor the unwrapped phase at 1 kHz, because below the AC-coupling
        # corner it can start a whole turn away from the pass band.
        phase = np.degrees(np.unwrap(np.angle(h)))
        turns = round(self._at(REFERENCE_HZ, phase) / 360)
        self.phase = phase - 360 * turns
        self.reference_phase = self._at(REFERENCE_HZ, self.phase)

    def f0_hz(self):
        if abs(self.reference_phase) >= 90:
            raise MeasureError(f"the phase at 1 kHz is {self.reference_phase:.1f} deg, "
                               "which is no non-inverting low-pass")
        log_freq, phase = self._upward(self.phase)
        return self._crossing(log_freq, phase, -90.0, "the phase does not reach -90 deg")

    def f3db_hz(self):
        log_freq, gain_db = self._upward(self.gain_db)
        return self._crossing(log_freq, gain_db, -HALF_POWER_DB, "the gain does not fall by 3 dB")

    def fl_hz(self):
        below = self.freq < REFERENCE_HZ
        log_freq = np.append(self.log_freq[below], math.log(REFERENCE_HZ))[::-1]
        gain_db = np.append(self.gain_db[below], 0.0)[::-1]
        return self._crossing(log_freq, gain_db, -HALF_POWER_DB, "the gain does not fall by 3 dB")

    def stop_db(self):
        if self.freq[-1] < STOPBAND_HZ:
            raise MeasureError(f"the sweep ends at {self.freq[-1]:g} Hz, below 100 kHz")
        band = np.append(self.gain_db[self.freq > STOPBAND_HZ], self._at(STOPBAND_HZ, self.gain_db))
        return float(band.max())

    def q(self):
        return 10 ** (self._at(self.f0_hz(), self.gain_db) / 20)

    def _at(self, freq, values):
        return float(np.interp(math.log(freq), self.log_freq, values))

    def _upward(self, values):
        above = self.freq > REFERENCE_HZ
        log_freq = np.insert(self.log_freq[above], 0, math.log(REFERENCE_HZ))
        return log_freq, np.insert(values[above], 0, self._at(REFERENCE_HZ, values))

    def _crossing(self, log_freq, values, level, failure):
        falls = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
        if falls.size == 0:
            low, high = sorted(np.exp(log_freq[[0, -1]]))
            raise MeasureError(f"{failure} between {low:g} and {high:g} Hz")
        i = falls[0]
        fraction = (values[i] - level) / (values[i] - values[i + 1])
        return float(np.exp(log_freq[i] + fraction * (log_freq[i + 1] - log_freq[i])))


def load(path):
    data = wrdata.read(path, "ac")
    if len(data.vectors) == 1:
        return Response(data.scale, data.vectors[0])
    if len(data.vectors) == 2:
        source, output = data.vectors
        if np.any(source == 0):
            raise MeasureError(f"{path}: the source {data.names[0]} is zero at "
                               f"{data.scale[np.argmax(source == 0)]:g} Hz")
        return Response(data.scale, output / source)
    raise MeasureError(f"{path}: {len(data.vectors)} vectors, where the response "
                       "or the source and the output are expected")


def main(argv=None):
    parser = Parser(prog="python3 -m measure.acresp",
                    description="Low-pass figures from an ngspice .ac wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--figures", default=",".join(FIGURES),
                        help=f"comma-separated, from {','.join(FIGURES)}")
    args = parser.parse_args(argv)

    names = [name.strip() for name in args.figures.split(",")]
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        parser.error(f"unknown figure {unknown[0]!r}, choose from {','.join(FIGURES)}")

    response = load(args.file)
    values = {name: getattr(response, name)() for name in names}
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main)
