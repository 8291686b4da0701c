"""THD and gain of a tone from an ngspice transient of the source and the output."""

import math

import numpy as np

from measure import MeasureError, wrdata
from measure.cli import Parser, run

POINTS_PER_PERIOD = 64
RAW_POINTS_PER_PERIOD = 16


def analyse(time, source, output, freq, start, harmonics=9):
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"the tone frequency must be positive, not {freq:g}")
    if not math.isfinite(start):
        raise MeasureError(f"the window start must be a time, not {start:g}")
    if harmonics < 2:
        raise MeasureError(f"at least 2 harmonics are needed for THD, not {harmonics}")
    if start < time[0]:
        raise MeasureError(f"the waveform starts at {time[0]:g} s, after the window start {start:g} s")

    # Whole periods only, so that every harmonic sits exactly on a bin
    period = 1 / freq
    periods = math.floor((time[-1] - start) / period + 1e-9)
    if periods < 2:
        raise MeasureError(f"the waveform ends at {time[-1]:g} s, which leaves "
                           f"{(time[-1] - start) / period:.2f} periods after {start:g} s, "
                           "and at least 2 are needed")
    stop = start + periods * period

    # Reject a coarse simulator step, because linear interpolation between its
    # points makes distortion of its own. Sixteen points per period of the
    # highest harmonic bound that error to (2 pi / 16 H)^2 / 8 of the
    # fundamental, -72 dBc at H = 9.
    inside = (time[1:] > start) & (time[:-1] < stop)
    largest_step = float(np.diff(time)[inside].max())
    if largest_step > period / (harmonics * RAW_POINTS_PER_PERIOD):
        raise MeasureError(f"the time step reaches {largest_step:.3g} s in the window, "
                           f"coarser than {period / (harmonics * RAW_POINTS_PER_PERIOD):.3g} s "
                           f"for {harmonics} harmonics (lower the transient's maximum step)")

    points = periods * harmonics * POINTS_PER_PERIOD
    grid = start + np.arange(points) * (stop - start) / points
    bins = periods * np.arange(1, harmonics + 1)
    source_amplitude = _amplitudes(np.interp(grid, time, source), bins)[0]
    output_amplitudes = _amplitudes(np.interp(grid, time, output), bins)

    fundamental = output_amplitudes[0]
    distortion = math.sqrt(float(np.sum(output_amplitudes[1:] ** 2)))
    if source_amplitude == 0 or fundamental == 0 or distortion == 0:
        raise MeasureError("the source, the output or its harmonics are exactly zero")
    return {
        "thd_dbc": 20 * math.log10(distortion / fundamental),
        "hd2_dbc": _dbc(output_amplitudes[1], fundamental),
        "hd3_dbc": _dbc(output_amplitudes[2], fundamental),
        "tone_gain_db": 20 * math.log10(fundamental / source_amplitude),
        "offset_mv": 1e3 * float(np.mean(np.interp(grid, time, output) - np.interp(grid, time, source))),
    }


def _dbc(harmonic, fundamental):
    # an exactly zero harmonic has no level in dB; the floor stands for it
    return 20 * math.log10(max(harmonic / fundamental, 1e-15))


def _amplitudes(samples, bins):
    return np.abs(np.fft.rfft(samples)[bins]) * 2 / samples.size


def load(path, freq, start, harmonics=9):
    data = wrdata.read(path, "tran")
    if len(data.vectors) != 2:
        raise MeasureError(f"{path}: {len(data.vectors)} vectors, where the source "
                           "and the output are expected")
    source, output = data.vectors
    return analyse(data.scale, source, output, freq, start, harmonics)


def main(argv=None):
    parser = Parser(prog="python3 -m measure.tone",
                    description="THD and gain of a tone from an ngspice transient wrdata file "
                                "holding the source and the output.")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic in THD")
    args = parser.parse_args(argv)

    for name, value in load(args.file, args.freq, args.start, args.harmonics).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main)
