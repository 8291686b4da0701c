#!/usr/bin/env python3
"""Datasheet plots from the run folders of the whole bench and the model's records.

    python3 doc/plot_datasheet.py build/signoff/mellow_quad/spec/whole [build/model]

writes doc/response.png, doc/calibration.png, doc/tone.png and doc/noise.png, and with the
records of make model doc/thd_model.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def response(runs):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        data = wrdata.read(runs / corner / "ac.txt", "ac")
        h = data.vectors[0]
        gain.semilogx(data.scale, 20 * np.log10(np.abs(h)), label=corner)
        phase.semilogx(data.scale, np.degrees(np.unwrap(np.angle(h))), label=corner)
    gain.set_ylabel("gain (dB)")
    gain.set_ylim(-80, 5)
    gain.axhline(-3, color="grey", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    phase.axhline(-90, color="grey", linewidth=0.5)
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(10, 1e6)
    gain.legend()
    gain.set_title("Calibrated response, vout over the source")
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/response.png", dpi=90)


def calibration(runs):
    data = wrdata.read(runs / "tt" / "calibration.txt", "tran")
    wave = dict(zip(data.names, data.vectors))
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(data.scale * 1e6, wave["v(xcore.cr)"], linewidth=0.8, label="replica ramp (cr)")
    code = sum((wave[f"v(c{bit})"] > 0.6) * (1 << bit) for bit in range(5))
    twin = axes.twinx()
    twin.step(data.scale * 1e6, code, color="tab:red", linewidth=0.8, label="code")
    twin.set_ylabel("code")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_xlim(550, 790)
    axes.set_title("Calibration at tt")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/calibration.png", dpi=90)


def tone(runs):
    data = wrdata.read(runs / "tt" / "tone.txt", "tran")
    time = data.scale
    output = data.vectors[1]
    start = time[-1] - 2 / 2e3
    grid = np.linspace(start, time[-1], 4096, endpoint=False)
    samples = np.interp(grid, time, output)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * np.hanning(grid.size)))
    freq = np.fft.rfftfreq(grid.size, grid[1] - grid[0])
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(freq / 1e3, 20 * np.log10(spectrum / spectrum.max() + 1e-12), linewidth=0.8)
    axes.set_xlim(0, 20)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dB below the tone")
    axes.set_title("2 kHz, 150 mVpp tone at the output, tt (Hann window)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/tone.png", dpi=90)


def columns(path, names):
    """Named columns of a whitespace table whose first line holds the names."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SystemExit(f"{path}: empty")
    header = lines[0].split()
    if any(name not in header for name in names):
        raise SystemExit(f"{path}: columns {header}, not {names}")
    table = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(header):
        raise SystemExit(f"{path}: too few rows or a ragged table")
    return [table[:, header.index(name)] for name in names]


def noise(runs):
    figure, axes = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        frequency, density = columns(runs / corner / "noise.txt", ["frequency", "onoise_spectrum"])
        axes.loglog(frequency, density * 1e9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("nV/sqrt(Hz)")
    axes.set_title("Output noise density at the calibrated code")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/noise.png", dpi=90)


def thd_model(records):
    figure, axes = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        path = records / corner / "thd_amplitude.csv"
        rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
        header = rows[0].split(",")
        if "amplitude_mvpp" not in header or "thd_dbc" not in header:
            raise SystemExit(f"{path}: no amplitude_mvpp or thd_dbc column")
        table = np.array([[float(value) for value in row.split(",")] for row in rows[1:]])
        axes.plot(table[:, header.index("amplitude_mvpp")], table[:, header.index("thd_dbc")], marker=".",
                  label=corner)
    for level in (-40, -46):
        axes.axhline(level, color="grey", linewidth=0.5)
    axes.set_xlabel("input amplitude (mVpp), 2 kHz")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("THD against amplitude, real-number model")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/thd_model.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: plot_datasheet.py RUNS_OF_THE_WHOLE_BENCH [RECORDS_OF_MAKE_MODEL]")
    runs = Path(sys.argv[1])
    response(runs)
    calibration(runs)
    tone(runs)
    noise(runs)
    if len(sys.argv) == 3:
        thd_model(Path(sys.argv[2]))
